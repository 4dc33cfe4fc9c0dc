"""Parallel MOS fingers of an extracted netlist."""

import pytest

from measure import DataError
from measure.netlist import fingers_merged, logical_lines

NETLIST = """* extracted
.subckt lna_reference ibias2 vcc gnd
X1 ibias2 pgate vcc vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u
X2 ibias2 pgate vcc vcc sg13_hv_pmos ad=1.9p pd=10.38u
+ as=1.9p ps=10.38u w=10u l=2u
X3 pgate pgate vcc vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u
X4 ibias2 pgate vcc vcc sg13_hv_pmos ad=1.1p pd=6.2u as=1.9p ps=10.38u w=10u l=2u
X5 ibias2 pgate vcc vcc sg13_hv_pmos w=10u l=2u as=1.9p ps=10.38u ad=1.9p pd=10.38u m=2
X6 a b gnd rppd w=2e-6 l=14.4e-6 m=1 b=0
X7 a b gnd rppd w=2e-6 l=14.4e-6 m=1 b=0
.ends
"""


def test_equal_fingers_merge_and_others_stay():
    text, fingers, instances = fingers_merged(NETLIST)
    lines = text.splitlines()
    # X1, X2 (continued) and X5 (m=2) are four fingers of one device
    assert "X1 ibias2 pgate vcc vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u m=4" in lines
    assert not any(line.startswith(("X2 ", "X5 ")) for line in lines)
    assert any(line.startswith("X3 pgate") and "m=" not in line for line in lines)
    assert any(line.startswith("X4 ") and "ad=1.1p" in line for line in lines)
    assert sum(line.startswith(("X6 ", "X7 ")) for line in lines) == 2
    assert (fingers, instances) == (5, 3)


def test_fingers_of_different_cells_stay_apart():
    cells = NETLIST + NETLIST.replace("lna_reference", "lna_dac")
    text, fingers, instances = fingers_merged(cells)
    assert (fingers, instances) == (10, 6)
    assert text.count("m=4") == 2


def test_garbled_netlist_fails():
    with pytest.raises(DataError, match="continuation"):
        logical_lines("+ w=1u\nX1 a b c d sg13_hv_nmos")
    with pytest.raises(DataError, match="m=two"):
        fingers_merged(".subckt a x\nX1 a b c d sg13_hv_nmos w=1u m=two\n.ends\n")
