import numpy as np
import pytest

from decks import ROOT, run_bench

KNOWN = ROOT / "tests/cases/two_pole_buffer.spice"


def run_loop_bench(tmp_path, buffer):
    return run_bench(tmp_path, "loop", [buffer])


def two_pole_loop(frequency):
    """Loop gain of the known buffer, its 1 kOhm output loaded by 10 kOhm and 2 pF."""
    amplifier = 1000 / ((1 + 1j * frequency / 50e3) * (1 + 1j * frequency / 100e6))
    load = 1 / (1 / 10e3 + 2j * np.pi * frequency * 2e-12)
    return amplifier * load / (load + 1e3)


def test_two_pole_known_answer(tmp_path):
    result, figures = run_loop_bench(tmp_path, KNOWN)
    assert result.returncode == 0 and "rror" not in result.stdout + result.stderr, result.stdout

    frequency = np.logspace(6, 9, 300001)
    crossing = frequency[np.argmin(np.abs(np.abs(two_pole_loop(frequency)) - 1))]
    margin = 180 + np.degrees(np.angle(two_pole_loop(crossing)))
    assert figures["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    for name in ("gain_db", "gain_low_db", "gain_high_db"):
        assert figures[name] == pytest.approx(20 * np.log10(1000 * 10 / 11), abs=0.05)


def test_broken_buffer_gives_no_figure(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(KNOWN.read_text().replace("edifference first 0 vin vfb 1000",
                                                "edifference first 0 vin vfb 0.5"))
    result, figures = run_loop_bench(tmp_path, broken)
    assert "failed" in result.stdout + result.stderr
