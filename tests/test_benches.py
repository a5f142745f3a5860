"""The benches on ideal stand-in blocks with known answers, under plain ngspice."""

import math

import numpy as np
import pytest

from decks import ROOT, run_bench as run_deck
from invref import measure

STANDIN = ROOT / "tests/cases/standin_blocks.spice"
TOP = ROOT / "circuits/invref.spice"


def run_bench(tmp_path, bench, params="", top=TOP):
    result, figures = run_deck(tmp_path, bench, [STANDIN, top], params)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "Error" not in output and "failed" not in output, output
    return figures


def test_offset_bench(tmp_path):
    assert run_bench(tmp_path, "offset")["offset_mv"] == pytest.approx(1.0, abs=1e-3)


def test_psrr_bench(tmp_path):
    # 1 % of vdd through a high pass at 159.15 kHz, read at 1 MHz
    expected = -20 * math.log10(0.01 / (1 + (159.155e3 / 1e6) ** 2) ** 0.5)
    assert run_bench(tmp_path, "psrr")["psrr_db"] == pytest.approx(expected, abs=0.02)


def test_power_bench(tmp_path):
    # 10 uA bias, 60 uA tail and 100 uA in 12 kOhm, all from 1.2 V; the
    # replica is off outside the vbn readout
    assert run_bench(tmp_path, "power")["power_mw"] == pytest.approx(1.2 * 170e-6 * 1e3, rel=1e-3)


def test_itest_bench(tmp_path):
    figures = run_bench(tmp_path, "itest")
    assert figures["copy_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["top_copy_pct"] == pytest.approx(0.0, abs=0.01)
    # the replica has 40 kOhm behind it, the gate 100 kOhm, the meter 10 MOhm,
    # and vbn itself carries no meter
    replica = 10e-6 / (1 / 40e3 + 1 / 10.1e6)
    readout = replica * 10e6 / 10.1e6 - 0.4
    assert figures["vbn_readout_mv"] == pytest.approx(readout * 1e3, abs=0.01)


def test_itest_bench_sees_swapped_enables(tmp_path):
    top = TOP.read_text()
    swapped = top.replace("atest en_i en_ib en_v en_vb invref_tmux", "atest en_v en_vb en_i en_ib invref_tmux")
    assert swapped != top
    (tmp_path / "swapped.spice").write_text(swapped)
    figures = run_bench(tmp_path, "itest", top=tmp_path / "swapped.spice")
    assert abs(figures["top_copy_pct"]) > 1 or abs(figures["vbn_readout_mv"]) > 3


def largest_step(folder, name, columns):
    time, _ = measure.read_wrdata(str(folder / name), columns)
    return float(np.diff(time).max())


def test_step_bench(tmp_path):
    # the stand-in follows its input at once, so VOUT is the 1 ns source edge plus 1 mV
    run_bench(tmp_path, "step")
    assert largest_step(tmp_path, "step.txt", 2) == pytest.approx(200e-12, rel=1e-3)
    figures = measure.step_figures(str(tmp_path))
    assert figures["settle_rise_ns"] == pytest.approx(1.0, abs=0.05)
    assert figures["settle_fall_ns"] == pytest.approx(1.0, abs=0.05)
    assert figures["error_low_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["swing_error_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("ramp, ramp_s", [("100n", 100e-9), ("50u", 50e-6)])
def test_startup_bench(tmp_path, ramp, ramp_s):
    figures = run_bench(tmp_path, "startup", f"vdd_ramp={ramp}")
    assert figures["live_error_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["live_current_pct"] == pytest.approx(0.0, abs=0.01)

    # The ramp charges the 1 us high pass of the stand-in, and 1 % of it
    # reaches VOUT: 11.4 mV after the 100 ns ramp, 0.24 mV after the 50 us one.
    tau = 1e-6
    peak = 0.01 * tau * (1.2 / ramp_s) * (1 - math.exp(-ramp_s / tau))
    expected = tau * math.log(peak / 2e-3) if peak > 2e-3 else 0.0
    ready = measure.startup_figures(str(tmp_path))["ready_us"]
    assert ready == pytest.approx(expected * 1e6, abs=0.01)
    # 10 ns steps after the fast ramp, a thousandth of the slow one
    assert largest_step(tmp_path, "startup.txt", 2) == pytest.approx(max(10e-9, ramp_s / 1000), rel=1e-3)


@pytest.mark.parametrize("start", ["0", "0.75", "1.5"])
def test_wake_bench(tmp_path, start):
    # With EN low the stand-ins draw nothing and leave VOUT on its capacitor,
    # at 0.751 V after EN falls; once pd_b is up VOUT follows within the 1 ns
    # edge of EN, at once when the capacitor holds it already.
    figures = run_bench(tmp_path, "wake", f"start={start}")
    assert figures["standby_ua"] == pytest.approx(0.0, abs=1e-3)
    assert figures["fall_low_mv"] == pytest.approx(751.0, abs=0.01)
    assert figures["fall_headroom_mv"] == pytest.approx(449.0, abs=0.01)
    assert figures["fall_peak_ua"] == pytest.approx(170.0, abs=0.1)
    assert figures["fall_end_ua"] == pytest.approx(0.0, abs=1e-3)
    assert figures["fall_move_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["fall_inner_low_mv"] == pytest.approx(0.0, abs=0.01)
    assert largest_step(tmp_path, "wake.txt", 2) == pytest.approx(2e-9, rel=1e-3)
    wake = measure.wake_figures(str(tmp_path))["wake_us"]
    if start == "0.75":
        assert wake == 0.0
    else:
        assert 0.0 < wake < 1e-3
