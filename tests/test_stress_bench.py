"""Stress bench drive and time step"""

import re
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import amp  # noqa: E402
import stress  # noqa: E402
from measure import MeasureError, spice  # noqa: E402

TONES = [(24.5e9, -10.0), (30e9, -10.0), (36.5e9, -10.0)]


@pytest.mark.parametrize("frequency, crest, phase", [(24.5e9, 1.5e-9, 180.0), (30e9, 1.5e-9, 90.0),
                                                     (36.5e9, 1.5e-9, 180.0), (1e9, 0.1e-9, 54.0),
                                                     (1e9, 0.3e-9, 342.0)])
def test_crest_phase_of_known_cases(frequency, crest, phase):
    # sin(2 pi f t + phase) peaks where 360 f t + phase is 90 degrees
    assert amp.crest_phase_deg(frequency, crest) == pytest.approx(phase, abs=1e-6)


def test_zero_phase_lines_carry_no_phase():
    lines, _ = amp.source_lines(TONES)
    assert all(re.search(r"sin\(0 0\.2 \S+\)$", line) for line in lines.splitlines()[:3])


def source_wave(tmp_path, monkeypatch, crest):
    """EMF of the three series sources against time, from ngspice."""
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    lines, top = amp.source_lines(TONES, crest)
    (tmp_path / "tones.sp").write_text(f"""* three tones
{lines}
rload rf_in 0 1meg
.control
set wr_singlescale
tran 0.01p 2n 0 0.01p
wrdata tones.txt v({top})
.endc
.end
""")
    spice.run("tones.sp", "tones.log", cwd=tmp_path)
    data = spice.read_wrdata(tmp_path / "tones.txt", columns=2)
    return data[:, 0], data[:, 1]


def test_aligned_crests_add_at_the_crest_time(tmp_path, monkeypatch):
    time, emf = source_wave(tmp_path, monkeypatch, 1.5e-9)
    at = np.argmax(emf)
    print(f"highest EMF {emf[at]:.4f} V at {time[at] * 1e9:.4f} ns")
    assert emf[at] == pytest.approx(0.6, abs=0.001)
    assert time[at] == pytest.approx(1.5e-9, abs=0.02e-12)
    # At t = 0 the phases alone remain: 0.2 V times sin 180 + sin 90 + sin 180
    assert emf[0] == pytest.approx(0.2, abs=0.001)


def test_zero_phase_starts_at_zero_and_never_crests_together(tmp_path, monkeypatch):
    time, emf = source_wave(tmp_path, monkeypatch, None)
    print(f"highest EMF {emf.max():.4f} V")
    assert emf[0] == pytest.approx(0, abs=1e-9)
    assert emf.max() < 0.59


def test_bench_step_and_method_by_default(monkeypatch):
    monkeypatch.delenv("SIGNOFF_STEP", raising=False)
    monkeypatch.delenv("SIGNOFF_TRAP", raising=False)
    assert stress.integration() == (stress.STEP_S, "gear")


@pytest.mark.parametrize("trap, method", [("1.0", "trap"), ("0.0", "gear")])
def test_given_step_and_method_replace_the_bench_own(monkeypatch, trap, method):
    monkeypatch.setenv("SIGNOFF_STEP", "6.25e-14")
    monkeypatch.setenv("SIGNOFF_TRAP", trap)
    assert stress.integration() == (6.25e-14, method)


@pytest.mark.parametrize("step", ["", "fast", "0", "-6.25e-14", "2e-12", "nan"])
def test_garbled_or_unreasonable_step_fails(monkeypatch, step):
    monkeypatch.setenv("SIGNOFF_STEP", step)
    with pytest.raises(MeasureError, match="SIGNOFF_STEP"):
        stress.integration()


@pytest.mark.parametrize("trap", ["", "gear", "2", "0.5"])
def test_unknown_method_fails(monkeypatch, trap):
    monkeypatch.delenv("SIGNOFF_STEP", raising=False)
    monkeypatch.setenv("SIGNOFF_TRAP", trap)
    with pytest.raises(MeasureError, match="SIGNOFF_TRAP"):
        stress.integration()
