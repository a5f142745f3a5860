import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from invref import measure

CASES = Path(__file__).parent / "cases"
LN100 = math.log(100.0)


def write_wrdata(path, time, *signals):
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {signal[k]:.12e}" for signal in signals) + "\n")


def step_run(folder, tau_rise, tau_fall, low=0.65, high=0.85, out_low=None, out_high=None):
    """Second cycle of the step bench with first-order edges of known time constants."""
    out_low = low if out_low is None else out_low
    out_high = high if out_high is None else out_high
    time = np.linspace(0.0, 700e-9, 70001)
    source = np.where((time >= 400e-9) & (time < 550e-9), high, low)
    output = np.full_like(time, out_low)
    rising = (time >= 400e-9) & (time < 550e-9)
    output[rising] = out_high - (out_high - out_low) * np.exp(-(time[rising] - 400e-9) / tau_rise)
    falling = time >= 550e-9
    start = output[rising][-1]
    output[falling] = out_low + (start - out_low) * np.exp(-(time[falling] - 550e-9) / tau_fall)
    write_wrdata(folder / "step.txt", time, source, output)


# settling

def test_first_order_edges_known_answer(tmp_path):
    step_run(tmp_path, 4e-9, 6e-9)
    figures = measure.step_figures(str(tmp_path))
    assert figures["settle_rise_ns"] == pytest.approx(4 * LN100, abs=0.05)
    assert figures["settle_fall_ns"] == pytest.approx(6 * LN100, abs=0.05)


def test_edges_are_not_swapped(tmp_path):
    step_run(tmp_path, 6e-9, 4e-9)
    figures = measure.step_figures(str(tmp_path))
    assert figures["settle_rise_ns"] == pytest.approx(6 * LN100, abs=0.05)
    assert figures["settle_fall_ns"] == pytest.approx(4 * LN100, abs=0.05)


def test_ringing_counts_its_last_exit():
    time = np.linspace(0.0, 200e-9, 200001)
    tau, period = 10e-9, 20e-9
    signal = 0.2 * (1 - np.exp(-time / tau) * np.cos(2 * np.pi * time / period))
    answer = measure.settling_time(time, signal, 0.0, 200e-9, 2e-3)
    envelope = tau * LN100
    assert envelope - period / 2 < answer <= envelope


def test_short_output_swing(tmp_path):
    step_run(tmp_path, 4e-9, 4e-9, out_high=0.84)
    figures = measure.step_figures(str(tmp_path))
    assert figures["swing_error_mv"] == pytest.approx(-10.0, abs=0.01)
    assert figures["error_high_mv"] == pytest.approx(-10.0, abs=0.01)
    assert figures["error_low_mv"] == pytest.approx(0.0, abs=0.01)


def test_follower_error_signs(tmp_path):
    step_run(tmp_path, 4e-9, 4e-9, out_low=0.653, out_high=0.849)
    figures = measure.step_figures(str(tmp_path))
    assert figures["error_low_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["error_high_mv"] == pytest.approx(-1.0, abs=0.01)
    assert figures["swing_error_mv"] == pytest.approx(-4.0, abs=0.01)


# testmode scenarios

def write_testmode(folder, end=8e-6, output=None, bias=None, readout=None):
    """A testmode run on a 1 ns grid; VOUT, vbn and ATEST rest at 0.75, 0.4 and 0 V."""
    time = np.linspace(0.0, end, int(round(end / 1e-9)) + 1)
    rest = np.full_like(time, 0.75)
    write_wrdata(folder / "testmode.txt", time,
                 rest if output is None else output(time),
                 rest - 0.35 if bias is None else bias(time),
                 np.zeros_like(time) if readout is None else readout(time))


def kicks(first, second, at=6e-6):
    """VOUT kicked by `first` volts as TEST rises at 1 us and by `second` at `at`,
    each decaying with 100 ns."""
    def output(time):
        moved = np.zeros_like(time)
        for kick, edge in ((first, 1e-6), (second, at)):
            # the edge falls on a sample within rounding
            since = time - edge
            moved += np.where(since > -1e-15, kick * np.exp(-np.clip(since, 0, None) / 100e-9), 0.0)
        return 0.75 + moved
    return output


@pytest.mark.parametrize("scenario, name", [
    (1, "vout_sel_low_mv"), (2, "vout_sel_low_mv"), (3, "vout_sel_low_mv"),
    (5, "vout_sel_high_mv"), (6, "vout_sel_high_mv"),
])
def test_testmode_figure_of_each_scenario(tmp_path, scenario, name):
    write_testmode(tmp_path, output=kicks(0.3e-3, -0.5e-3))
    figures = measure.testmode_figures(str(tmp_path), str(scenario))
    assert figures == {name: pytest.approx(0.5, abs=1e-6)}


def test_testmode_sel_rising_known_answer(tmp_path):
    write_testmode(tmp_path, end=3e-6, output=kicks(0.44e-3, 0.0, at=2e-6))
    assert measure.testmode_figures(str(tmp_path), "7") == {"kick_swap_mv": pytest.approx(0.44, abs=1e-6)}


@pytest.mark.parametrize("first, second", [(0.3e-3, -0.5e-3), (-0.5e-3, 0.3e-3), (0.5e-3, -0.3e-3), (-0.3e-3, 0.5e-3)])
def test_testmode_largest_move_either_way(tmp_path, first, second):
    write_testmode(tmp_path, output=kicks(first, second))
    assert measure.testmode_figures(str(tmp_path), "5")["vout_sel_high_mv"] == pytest.approx(0.5, abs=1e-6)


def test_testmode_rest_is_taken_at_900_ns(tmp_path):
    # VOUT still settles from 0.7 V during the first 0.5 us, before the rest
    def output(time):
        return np.where(time < 0.5e-6, 0.7, kicks(0.2e-3, -0.1e-3)(time))
    write_testmode(tmp_path, output=output)
    assert measure.testmode_figures(str(tmp_path), "1")["vout_sel_low_mv"] == pytest.approx(0.2, abs=1e-6)


def test_testmode_readout_known_answer(tmp_path):
    def bias(time):
        return 0.4 - np.interp(time, [0.0, 1e-6, 1.1e-6, 2e-6, 8e-6], [0.0, 0.0, 0.2, 0.0, 0.0])

    def readout(time):
        after = np.clip(time - 1e-6, 0.0, None)
        charging = np.where(time < 1e-6, 0.0, 0.4 * (1 - np.exp(-after / 0.25e-6)))
        # TEST falls at 6 us and the readout goes open
        return np.where(time < 6e-6, charging, 0.0)

    write_testmode(tmp_path, output=kicks(0.48e-3, -0.23e-3), bias=bias, readout=readout)
    figures = measure.testmode_figures(str(tmp_path), "4")
    assert figures["vout_sel_high_mv"] == pytest.approx(0.48, abs=1e-6)
    assert figures["vbn_dip_mv"] == pytest.approx(200.0, abs=0.1)
    assert figures["readout_us"] == pytest.approx(0.25 * math.log(0.4 / 2e-3), abs=0.01)


@pytest.mark.parametrize("scenario", ["1", "5", "6", "7"])
def test_testmode_readout_only_in_its_scenario(tmp_path, scenario):
    write_testmode(tmp_path, output=kicks(0.1e-3, 0.1e-3))
    assert set(measure.testmode_figures(str(tmp_path), scenario)) == {
        measure.TESTMODE_SCENARIOS[int(scenario)][0]}


@pytest.mark.parametrize("scenario, end", [("1", 7.9e-6), ("4", 6e-6), ("7", 2.9e-6)])
def test_testmode_run_too_short(tmp_path, scenario, end):
    write_testmode(tmp_path, end=end)
    with pytest.raises(measure.MeasureError, match="before VOUT has had"):
        measure.testmode_figures(str(tmp_path), scenario)


@pytest.mark.parametrize("scenario, end, drift_from", [("2", 8e-6, 7.5e-6), ("7", 3e-6, 2.2e-6)])
def test_testmode_vout_still_moving_at_the_end(tmp_path, scenario, end, drift_from):
    def output(time):
        return kicks(0.3e-3, 0.0)(time) - 1e-3 * np.clip(time - drift_from, 0.0, None) / 1e-6
    write_testmode(tmp_path, end=end, output=output)
    with pytest.raises(measure.MeasureError, match="of the end of the run"):
        measure.testmode_figures(str(tmp_path), scenario)


@pytest.mark.parametrize("scenario, message", [
    (None, "no scenario"), ("0", "no scenario 0"), ("8", "no scenario 8"), ("4.5", "no scenario 4.5"),
    ("nan", "no scenario nan"), ("high", "not a number"), ("", "not a number"),
])
def test_testmode_scenario_must_be_known(tmp_path, monkeypatch, scenario, message):
    monkeypatch.delenv("SIGNOFF_SCENARIO", raising=False)
    write_testmode(tmp_path)
    with pytest.raises(measure.MeasureError, match=message):
        measure.testmode_figures(str(tmp_path), scenario)


def test_testmode_scenario_as_signoff_gives_it(tmp_path):
    write_testmode(tmp_path, output=kicks(0.3e-3, 0.0))
    assert measure.testmode_figures(str(tmp_path), "6.0") == {"vout_sel_high_mv": pytest.approx(0.3, abs=1e-6)}


@pytest.mark.parametrize("text", [
    "",
    "0 0.75 0 0.4 0 0\n1e-9 0.75 1e-9 0.4 1e-9 0\n",
    "0 0.4 0 0\n1e-9 0.4 1e-9 0\n2e-9 0.4 2e-9 0\n",
    "0 0.75 0 0.4 0 0\n1e-9 0.75 1e-9 0.4\n2e-9 0.75 2e-9 0.4 2e-9 0\n",
    "0 0.75 0 0.4 0 0\n1e-9 inf 1e-9 0.4 1e-9 0\n2e-9 0.75 2e-9 0.4 2e-9 0\n",
    "0 0.75 0 0.4 0 0\n1e-9 0.75 1e-9 0.4v 1e-9 0\n2e-9 0.75 2e-9 0.4 2e-9 0\n",
    "0 0.75 0 0.4 0 0\n2e-9 0.75 2e-9 0.4 2e-9 0\n1e-9 0.75 1e-9 0.4 1e-9 0\n",
])
def test_testmode_garbled_waveform(tmp_path, text):
    (tmp_path / "testmode.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.testmode_figures(str(tmp_path), "4")


def test_testmode_cli_takes_the_scenario_from_signoff(tmp_path, monkeypatch, capsys):
    write_testmode(tmp_path, end=3e-6, output=kicks(0.44e-3, 0.0, at=2e-6))
    monkeypatch.setenv("SIGNOFF_SCENARIO", "7")
    assert measure.main(["testmode", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed.keys() == {"kick_swap_mv"}
    assert float(printed["kick_swap_mv"]) == pytest.approx(0.44, abs=1e-5)


def test_testmode_cli_fails_without_scenario(tmp_path, monkeypatch, capsys):
    write_testmode(tmp_path)
    monkeypatch.delenv("SIGNOFF_SCENARIO", raising=False)
    assert measure.main(["testmode", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


# missing and garbled waveforms

@pytest.mark.parametrize("bench", ["step", "startup", "testmode", "wake"])
def test_missing_waveform(tmp_path, bench):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.BENCHES[bench](str(tmp_path))


@pytest.mark.parametrize("bench, case", [("step", "step_garbled.txt"), ("startup", "startup_truncated.txt")])
def test_garbled_waveform(tmp_path, bench, case):
    shutil.copy(CASES / case, tmp_path / f"{bench}.txt")
    with pytest.raises(measure.MeasureError):
        measure.BENCHES[bench](str(tmp_path))


def test_step_cli_fails_on_garbled(tmp_path, capsys):
    shutil.copy(CASES / "step_garbled.txt", tmp_path / "step.txt")
    assert measure.main(["step", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_step_cli_prints_figures(tmp_path, capsys):
    step_run(tmp_path, 4e-9, 6e-9)
    assert measure.main(["step", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_rise_ns"]) == pytest.approx(4 * LN100, abs=0.05)


# start-up

def startup_run(folder, ramp, output):
    time = np.linspace(0.0, ramp + 20e-6, 20001)
    supply = np.clip(time / ramp, 0.0, 1.0) * 1.2
    write_wrdata(folder / "startup.txt", time, supply, output(time, ramp))
    return time


def test_inside_before_ramp_end_gives_zero(tmp_path):
    startup_run(tmp_path, 50e-6, lambda t, ramp: np.where(t < ramp - 7e-6, 0.0, 0.75))
    assert measure.startup_figures(str(tmp_path))["ready_us"] == 0.0


def test_settling_after_ramp_known_answer(tmp_path):
    tau = 0.5e-6
    startup_run(tmp_path, 100e-9,
                lambda t, ramp: np.where(t < ramp, 0.0, 0.75 * (1 - np.exp(-(t - ramp) / tau))))
    expected = tau * math.log(0.75 / 2e-3)
    assert measure.startup_figures(str(tmp_path))["ready_us"] == pytest.approx(expected * 1e6, rel=0.01)


def test_late_start_known_answer(tmp_path):
    startup_run(tmp_path, 100e-9, lambda t, ramp: np.where(t < 3.1e-6, 1.2, 0.75))
    assert measure.startup_figures(str(tmp_path))["ready_us"] == pytest.approx(3.0, abs=0.01)


def test_never_entering_fails(tmp_path):
    startup_run(tmp_path, 100e-9, lambda t, ramp: 0.75 * t / t[-1])
    with pytest.raises(measure.MeasureError, match="still outside"):
        measure.startup_figures(str(tmp_path))


# wake-up from EN

WAKE_TIME = np.linspace(0.0, 5e-6, 5001)
EN_RISE = 1.0005e-6


def enable_pulse(rise=1e-6, fall=4e-6):
    """EN of 1.2 V with 1 ns edges on the 1 ns grid, high from the start
    without `rise` and to the end without `fall`."""
    high = np.ones_like(WAKE_TIME)
    if rise is not None:
        high *= np.clip((WAKE_TIME - rise) / 1e-9, 0.0, 1.0)
    if fall is not None:
        high *= 1 - np.clip((WAKE_TIME - fall) / 1e-9, 0.0, 1.0)
    return 1.2 * high


def wake_run(folder, output, enable=None):
    enable = enable_pulse() if enable is None else enable
    write_wrdata(folder / "wake.txt", WAKE_TIME, enable, output)


def wake_output(start, begin, reach, fall=4e-6):
    """VOUT held at `start`, ramping from `begin` to reach 0.75 V at `reach`,
    then drifting to 0 V after EN falls."""
    return np.interp(WAKE_TIME, [0.0, begin, reach, fall + 1e-9, 5e-6], [start, start, 0.75, 0.75, 0.0])


def band_entry(start, begin, reach):
    """Where the ramp of wake_output comes within 2 mV of 0.75 V."""
    return reach - (reach - begin) * 2e-3 / abs(0.75 - start)


@pytest.mark.parametrize("start, begin, reach, rise, fall", [
    (0.0, 1.2e-6, 2.2e-6, 1e-6, 4e-6),
    (1.2, 1.1e-6, 1.5e-6, 1e-6, 4e-6),
    (0.0, 1.6e-6, 2.9e-6, 1e-6, 4e-6),
    (0.0, 0.6e-6, 1.6e-6, 0.3e-6, 4.6e-6),
])
def test_wake_known_answer(tmp_path, start, begin, reach, rise, fall):
    wake_run(tmp_path, wake_output(start, begin, reach, fall), enable_pulse(rise, fall))
    expected = band_entry(start, begin, reach) - (rise + 0.5e-9)
    assert measure.wake_figures(str(tmp_path))["wake_us"] == pytest.approx(expected * 1e6, abs=1e-6)


def test_wake_ignores_vout_while_en_is_low(tmp_path):
    # a 50 mV dip before EN rises, and the drift after it falls, are left out
    output = wake_output(0.75, 1.2e-6, 2.2e-6)
    output[(WAKE_TIME > 0.3e-6) & (WAKE_TIME < 0.5e-6)] = 0.7
    wake_run(tmp_path, output)
    assert measure.wake_figures(str(tmp_path))["wake_us"] == 0.0


def test_wake_held_inside_the_band_is_zero(tmp_path):
    # the charged ADC capacitor holds VOUT, and the wake-up dips 1.5 mV
    output = np.interp(WAKE_TIME, [0.0, 1.2e-6, 1.3e-6, 1.4e-6, 4.001e-6, 5e-6],
                       [0.75, 0.75, 0.7485, 0.75, 0.75, 0.0])
    wake_run(tmp_path, output)
    assert measure.wake_figures(str(tmp_path))["wake_us"] == 0.0


@pytest.mark.parametrize("low, high", [(0.5, 0.75), (0.75, 0.6)])
def test_wake_dip_below_final(tmp_path, low, high):
    # VOUT dips to `low` after EN rises and settles at `high`; a lower level
    # while EN is low and the drift after it falls are left out
    output = np.interp(WAKE_TIME, [0.0, 0.8e-6, 0.9e-6, 1.1e-6, 1.2e-6, 1.5e-6, 4.001e-6, 5e-6],
                       [0.1, 0.1, 0.75, 0.75, low, high, high, 0.0])
    wake_run(tmp_path, output)
    dip = measure.wake_figures(str(tmp_path))["wake_dip_mv"]
    assert dip == pytest.approx((high - min(low, high)) * 1e3, abs=1e-6)


@pytest.mark.parametrize("reach, settled", [(2.98e-6, True), (3.0e-6, False), (3.9e-6, False)])
def test_wake_quiet_window_before_en_falls(tmp_path, reach, settled):
    # EN falls through 0.6 V at 4.0005 us, so VOUT must be inside from 2.9905 us
    wake_run(tmp_path, wake_output(0.0, 1.2e-6, reach))
    if settled:
        expected = band_entry(0.0, 1.2e-6, reach) - EN_RISE
        assert measure.wake_figures(str(tmp_path))["wake_us"] == pytest.approx(expected * 1e6, abs=1e-6)
    else:
        with pytest.raises(measure.MeasureError, match="still outside"):
            measure.wake_figures(str(tmp_path))


@pytest.mark.parametrize("enable, message", [
    (np.zeros_like(WAKE_TIME), "no rising crossing"),
    (enable_pulse(rise=None), "no rising crossing"),
    (enable_pulse(fall=None), "no falling crossing"),
    (enable_pulse(fall=1.5e-6), "less than the quiet window"),
])
def test_wake_en_edges_must_be_there(tmp_path, enable, message):
    wake_run(tmp_path, np.full_like(WAKE_TIME, 0.75), enable)
    with pytest.raises(measure.MeasureError, match=message):
        measure.wake_figures(str(tmp_path))


@pytest.mark.parametrize("text", [
    "",
    "0 0 0 0.75\n1e-9 0 1e-9 0.75\n",
    "0 0 0 0.75\n1e-9 0 1e-9\n2e-9 0 2e-9 0.75\n",
    "0 0 0 0.75\n1e-9 0 1e-9 nan\n2e-9 0 2e-9 0.75\n",
    "0 0 0 0.75\n1e-9 0 1e-9 0.75v\n2e-9 0 2e-9 0.75\n",
    "0 0 0 0.75\n2e-9 0 2e-9 0.75\n1e-9 0 1e-9 0.75\n",
])
def test_wake_garbled_waveform(tmp_path, text):
    (tmp_path / "wake.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(str(tmp_path))


def test_wake_cli_fails_without_figure(tmp_path, capsys):
    assert measure.main(["wake", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
