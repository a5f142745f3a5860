"""Settling and start-up figures from ngspice waveforms."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, width, least_rows):
    """Read an ngspice wrdata file as a finite array of rows of `width` numbers."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < least_rows:
        raise MeasureError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return data


def read_wrdata(path, columns):
    """Read an ngspice wrdata file as one time axis and `columns` signals."""
    data = read_table(path, 2 * columns, 3)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def value_at(time, signal, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"t = {at:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, signal))


def last_exit(time, signal, final, band):
    """Last time the signal lies outside final +- band, or None if it never does.

    The crossing is interpolated between the samples on either side of it.
    """
    outside = np.abs(signal - final) > band
    if not outside.any():
        return None
    k = int(np.flatnonzero(outside)[-1])
    if k == len(time) - 1:
        return float(time[-1])
    error_out = abs(signal[k] - final) - band
    error_in = abs(signal[k + 1] - final) - band
    share = error_out / (error_out - error_in)
    return float(time[k] + share * (time[k + 1] - time[k]))


def settling_time(time, signal, edge, end, band):
    """Time from the source edge to the last exit from the band around the value at `end`."""
    final = value_at(time, signal, end)
    window = (time >= edge) & (time <= end)
    if window.sum() < 3:
        raise MeasureError(f"fewer than three samples between {edge:g} and {end:g} s")
    exit_time = last_exit(time[window], signal[window], final, band)
    return 0.0 if exit_time is None else exit_time - edge


def ready_time(time, signal, ramp_end, band, quiet):
    """Time from the end of the supply ramp until the signal last leaves the band
    around its final value; zero if it is already inside at the end of the ramp.

    The run must end with `quiet` seconds inside the band, or it never settled.
    """
    if not time[0] < ramp_end < time[-1]:
        raise MeasureError(f"ramp end {ramp_end:g} s lies outside the run")
    if time[-1] - ramp_end <= quiet:
        raise MeasureError("the run ends before the quiet window")
    exit_time = last_exit(time, signal, float(signal[-1]), band)
    if exit_time is not None and exit_time > time[-1] - quiet:
        raise MeasureError(f"still outside the band at {exit_time:g} s, within {quiet:g} s of the end")
    if exit_time is None or exit_time <= ramp_end:
        return 0.0
    return exit_time - ramp_end


def ramp_end(time, supply):
    """First time the supply reaches its final value, to 1 uV."""
    reached = np.flatnonzero(supply >= supply[-1] - 1e-6)
    return float(time[reached[0]])


# Bench post-processors

STEP_BAND = 2e-3

def step_figures(folder):
    """Rising and falling settling of the second cycle of the step bench."""
    time, (source, output) = read_wrdata(os.path.join(folder, "step.txt"), 2)
    rise_edge, fall_edge, end = 400e-9, 550e-9, 700e-9
    low_in = value_at(time, source, rise_edge - 1e-9)
    high_in = value_at(time, source, fall_edge - 1e-9)
    low_out = value_at(time, output, end)
    high_out = value_at(time, output, fall_edge)
    if abs((high_in - low_in) - 0.2) > 1e-3:
        raise MeasureError(f"source step is {high_in - low_in:.4f} V, not 0.2 V")
    return {
        "settle_rise_ns": settling_time(time, output, rise_edge, fall_edge, STEP_BAND) * 1e9,
        "settle_fall_ns": settling_time(time, output, fall_edge, end, STEP_BAND) * 1e9,
        "error_low_mv": (low_out - low_in) * 1e3,
        "error_high_mv": (high_out - high_in) * 1e3,
        "swing_error_mv": ((high_out - low_out) - (high_in - low_in)) * 1e3,
    }


def startup_figures(folder):
    time, (supply, output) = read_wrdata(os.path.join(folder, "startup.txt"), 2)
    end_of_ramp = ramp_end(time, supply)
    return {"ready_us": ready_time(time, output, end_of_ramp, STEP_BAND, 2e-6) * 1e6}


# testmode scenarios, as numbered in benches/testmode.sp: the figure of VOUT's
# move that each prints, and the last edge, at which TEST falls or SEL rises
TESTMODE_SCENARIOS = {
    1: ("vout_sel_low_mv", 6e-6),
    2: ("vout_sel_low_mv", 6e-6),
    3: ("vout_sel_low_mv", 6e-6),
    4: ("vout_sel_high_mv", 6e-6),
    5: ("vout_sel_high_mv", 6e-6),
    6: ("vout_sel_high_mv", 6e-6),
    7: ("kick_swap_mv", 1e-6),
}
TESTMODE_READOUT = 4
TESTMODE_REST = 0.9e-6
TESTMODE_QUIET = 2e-6


def testmode_scenario(value):
    if value is None:
        raise MeasureError("no scenario: give one or set SIGNOFF_SCENARIO")
    try:
        number = float(value)
    except ValueError:
        raise MeasureError(f"scenario {value!r} is not a number") from None
    if number not in TESTMODE_SCENARIOS:
        raise MeasureError(f"there is no scenario {value}; there are 1 to {len(TESTMODE_SCENARIOS)}")
    return int(number)


def testmode_figures(folder, scenario=None):
    """VOUT's largest move from its rest at 0.9 us in one scenario of the testmode
    bench; with SEL high and a 10 pF meter, also the dip of vbn and the settling
    of ATEST while TEST is high, from 1 to 6 us."""
    if scenario is None:
        scenario = os.environ.get("SIGNOFF_SCENARIO")
    time, (output, bias, readout) = read_wrdata(os.path.join(folder, "testmode.txt"), 3)
    number = testmode_scenario(scenario)
    name, last_edge = TESTMODE_SCENARIOS[number]
    end = last_edge + TESTMODE_QUIET
    if time[-1] < end - 1e-12:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before VOUT has had until {end:g} s to settle")
    rest = value_at(time, output, TESTMODE_REST)
    after = time >= TESTMODE_REST
    moved = np.abs(output[after] - rest)
    # a largest move near the end means the run was cut while VOUT still moved
    peak = float(time[after][moved.argmax()])
    if peak > time[-1] - TESTMODE_QUIET / 2:
        raise MeasureError(f"VOUT moves most at {peak:g} s, within {TESTMODE_QUIET / 2:g} s of the end of the run")
    figures = {name: float(moved.max()) * 1e3}
    if number != TESTMODE_READOUT:
        return figures

    # the final value is taken 10 ns before TEST falls
    entry, leave = 1e-6, 5.99e-6
    before = value_at(time, bias, entry)
    entered = time >= entry
    return figures | {
        "vbn_dip_mv": (before - float(bias[entered].min())) * 1e3,
        "readout_us": settling_time(time, readout, entry, leave, STEP_BAND) * 1e6,
    }


def crossing(time, signal, level, after, rising):
    """First time after `after` that the signal crosses `level` in the given direction."""
    above = signal > level
    if rising:
        found = np.flatnonzero(~above[:-1] & above[1:] & (time[1:] > after))
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:] & (time[1:] > after))
    if not len(found):
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    k = int(found[0])
    share = (level - signal[k]) / (signal[k + 1] - signal[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


WAKE_QUIET = 1e-6


def enable_edges(time, enable):
    """EN's first rise through half its high level, and its next fall."""
    level = 0.5 * float(enable.max())
    rise = crossing(time, enable, level, time[0], True)
    return rise, crossing(time, enable, level, rise, False)


def wake_time(time, output, rise, fall, band, quiet):
    """Time from EN rising to the last exit of the output from the band around
    its value 10 ns before EN falls again."""
    end = fall - 10e-9
    if end - rise <= quiet:
        raise MeasureError("EN is high for less than the quiet window")
    window = (time >= rise) & (time <= end)
    final = value_at(time, output, end)
    exit_time = last_exit(time[window], output[window], final, band)
    if exit_time is not None and exit_time > end - quiet:
        raise MeasureError(f"still outside the band at {exit_time:g} s, within {quiet:g} s of EN falling")
    return 0.0 if exit_time is None else exit_time - rise


def wake_figures(folder):
    """Wake-up time, and how far VOUT dips below its final value on the way."""
    time, (enable, output) = read_wrdata(os.path.join(folder, "wake.txt"), 2)
    rise, fall = enable_edges(time, enable)
    wake = wake_time(time, output, rise, fall, STEP_BAND, WAKE_QUIET)
    awake = (time >= rise) & (time <= fall)
    final = value_at(time, output, fall - 10e-9)
    return {"wake_us": wake * 1e6, "wake_dip_mv": (final - float(output[awake].min())) * 1e3}


BENCHES = {"step": step_figures, "startup": startup_figures, "testmode": testmode_figures,
           "wake": wake_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    try:
        figures = BENCHES[args.bench](args.folder)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{args.bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
