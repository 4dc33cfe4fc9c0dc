"""Coil table of the datasheet against the top level."""

import re

import pytest

from conftest import ROOT

NETLIST = ROOT / "spice" / "divnotch.spice"
DATASHEET = ROOT / "doc" / "datasheet.rst"


def picohenries(text):
    match = re.fullmatch(r"(?:l=)?([\d.]+)p", text)
    if not match:
        raise ValueError(f"{text!r} is not an inductance in pH")
    return float(match.group(1))


def netlist_coils(text):
    """{coil: (coil pH, drawn path pH)}, with each path found by the node that it shares with its coil.

    A path that ends on the tilt bank carries the bank's current alone, so it
    belongs to no coil even where it leaves from a coil's node.
    """
    coils, wires, bank = {}, [], set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0].startswith("x") and words[4] == "coil":
            coils[words[0][1:].upper()] = ({words[1], words[2]} - {"gnd"}, picohenries(words[5]))
        elif len(words) == 4 and words[0].startswith("l"):
            wires.append(({words[1], words[2]}, picohenries(words[3])))
        elif words and words[0].startswith("x") and words[-1] == "lna_tilt":
            bank.update(set(words[1:-1]) - {"gnd"})
    if not coils:
        raise ValueError("no coils in the top level")
    return {name: (value, sum(wire for nodes, wire in wires if nodes & ends and not nodes & bank))
            for name, (ends, value) in coils.items()}


def datasheet_coils(text):
    """{coil: (coil, path, total)} from the list-table under the Coils heading."""
    section = text.split("\nCoils\n-----\n", 1)[1].split("\n----", 1)[0]
    cells = re.findall(r"^   \* - (.*)\n((?:     - .*\n)+)", section, re.M)
    rows = {}
    for first, rest in cells[1:]:
        values = [cell[len("     - "):] for cell in rest.splitlines()]
        path = 0.0 if values[2] == "none" else float(values[2].split()[0])
        rows[first] = (float(values[1]), path, float(values[3]))
    return rows


def test_coil_table_matches_the_top_level():
    found = netlist_coils(NETLIST.read_text())
    table = datasheet_coils(DATASHEET.read_text())
    print(f"{len(found)} coils in the top level, {len(table)} in the datasheet")
    assert sorted(table) == sorted(found)
    for name, (coil, path) in found.items():
        assert table[name][0] == pytest.approx(coil), name
        assert table[name][1] == pytest.approx(path), name
        assert table[name][2] == pytest.approx(coil + path), name


def test_paths_are_found_by_their_shared_node():
    text = "xla a b gnd coil l=100p\nlwire_a a_pin a 5p\nxlb c gnd gnd coil l=20p\nlwire_c c c_pin 2.5p\n"
    print("two coils, each with a path on a different end")
    assert netlist_coils(text) == {"LA": (100.0, 5.0), "LB": (20.0, 2.5)}


def test_path_to_the_tilt_bank_belongs_to_no_coil():
    text = ("xl4 z_out vz gnd coil l=160p\nlwire_z z z_out 11.5p\n"
            "xtilt t0 t1 t2 z_tilt gnd lna_tilt\nlwire_tilt z_out z_tilt 1.4p\n")
    print("L4 with the z strap and the bank's own strap on one node")
    assert netlist_coils(text) == {"L4": (160.0, 11.5)}


def test_garbled_inductance_fails():
    with pytest.raises(ValueError):
        netlist_coils("xla a b gnd coil l=100n\n")
    with pytest.raises(ValueError):
        netlist_coils("* no coils here\n")
