"""Recovery of VOUT from the ADC's sampling kicks."""

import argparse
import csv
import math
import os
import re
import sys
import warnings

import numpy as np

from invref.measure import MeasureError, last_exit, value_at

BAND = 0.1e-3
EDGE_SHARE = 0.01
QUIET = 10e-9
QUIET_LIMIT = 2e-6
LIVE_LIMIT = 10e-3
FIELDS = ["kick", "edge_ns", "peak_mv", "recovery_ns", "residual_uv", "packet_fc"]

# the model's parameters, as the sequences read them
PARAMETERS = ["gm1", "go1", "c1", "gm3", "c3", "cc", "rz", "gm6", "go2", "c2", "cin", "i5", "i7"]
LEVEL_NAME = "extraction_level"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


def case_name(level, charge):
    """v075_q100 for 0.75 V and 100 fC."""
    return f"{level_name(level)}_q{charge.rstrip('f')}"


def level_name(level):
    """v075 for 0.75 V."""
    if not re.fullmatch(r"0\.\d\d", level):
        raise MeasureError(f"input level '{level}' is not written as 0.NN V")
    return f"v{level.replace('0.', '0')}"


def spice_number(text):
    """A SPICE number such as 4.5m or 0.77p."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_parameters(path, level):
    """The model's parameters from one '.param name=value ...' line, which must
    have been extracted at `level` (a string such as "0.65")."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing, the parameter bench wrote nothing")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip() and not line.startswith("*")]
    if len(lines) != 1 or not lines[0].lower().startswith(".param "):
        raise MeasureError(f"{path}: expected one .param line, found {len(lines)} lines")
    values = {}
    for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", lines[0]):
        if name.lower() in values:
            raise MeasureError(f"{path}: {name} given twice")
        try:
            values[name.lower()] = spice_number(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {value} is not a number") from None
        if not math.isfinite(values[name.lower()]):
            raise MeasureError(f"{path}: {name} = {value} is not finite")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {' '.join(missing)}")
    # parameters of another level must never stand in for this one's
    if LEVEL_NAME not in values:
        raise MeasureError(f"{path}: no {LEVEL_NAME}, so the level of these parameters is unknown")
    if abs(values[LEVEL_NAME] - float(level)) > 1e-6:
        raise MeasureError(f"{path}: extracted at {values[LEVEL_NAME]:g} V, not at {level} V")
    return values


def read_waveform(path, columns):
    """An ngspice wrdata file as one time axis and `columns` signals.

    A long sequence writes millions of rows, so numpy parses them in one call,
    and the count of values against the count of lines catches a garbled row.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, "rb") as handle:
        lines = sum(chunk.count(b"\n") for chunk in iter(lambda: handle.read(1 << 24), b""))
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        try:
            values = np.fromfile(path, sep=" ")
        except (DeprecationWarning, ValueError):
            raise MeasureError(f"{path}: not a table of numbers") from None
    width = 2 * columns
    if lines < 3 or values.size != lines * width:
        raise MeasureError(f"{path}: {values.size} values on {lines} lines, expected {width} a line")
    data = values.reshape(lines, width)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    time = np.ascontiguousarray(data[:, 0])
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [np.ascontiguousarray(data[:, 2 * k + 1]) for k in range(columns)]


def sampling_edges(time, drive):
    """Times at which the sampling drive leaves its low level, interpolated."""
    low, high = float(drive.min()), float(drive.max())
    if high - low < 0.1:
        raise MeasureError("the sampling drive never switches")
    threshold = low + EDGE_SHARE * (high - low)
    rising = np.flatnonzero((drive[:-1] <= threshold) & (drive[1:] > threshold))
    share = (threshold - drive[rising]) / (drive[rising + 1] - drive[rising])
    return time[rising] + share * (time[rising + 1] - time[rising])


def kicks(time, output, current, edges, band=BAND):
    """Figures of each kick, from its sampling edge to the next one.

    VOUT at the first edge is the rest value. A kick whose VOUT is still
    outside the band at the next edge has no recovery time (None).
    """
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} sampling edges, too few for a sequence")
    if edges[0] - QUIET < time[0]:
        raise MeasureError("the run has no rest before the first kick")
    rest = value_at(time, output, edges[0])
    before = (time >= edges[0] - QUIET) & (time <= edges[0])
    # residuals are microvolts, so the rest must hold to a couple of them
    if np.ptp(output[before]) > QUIET_LIMIT:
        raise MeasureError(f"VOUT is still moving before the first kick ({np.ptp(output[before]) * 1e6:.1f} uV in 10 ns)")

    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    figures = []
    firsts = np.searchsorted(time, edges[:-1], side="left")
    lasts = np.searchsorted(time, edges[1:], side="right")
    for number, (start, end) in enumerate(zip(edges[:-1], edges[1:])):
        window = slice(firsts[number], lasts[number])
        if lasts[number] - firsts[number] < 3:
            raise MeasureError(f"kick {number}: fewer than three samples")
        deviation = output[window] - rest
        exit_time = last_exit(time[window], output[window], rest, band)
        if exit_time is None:
            recovery = 0.0
        elif abs(value_at(time, output, end) - rest) > band:
            recovery = None
        else:
            recovery = exit_time - start
        figures.append({
            "kick": number,
            "edge": float(start),
            "peak": float(deviation[np.argmax(np.abs(deviation))]),
            "recovery": recovery,
            "residual": value_at(time, output, end) - rest,
            "packet": float(np.interp(end, time, charge) - np.interp(start, time, charge)),
        })
    return rest, figures


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values, key=abs)


def sequence(figures):
    """Figures of a whole sequence of kicks."""
    if len(figures) < 2:
        raise MeasureError(f"{len(figures)} kicks, too few for a sequence")
    residuals = np.array([kick["residual"] for kick in figures])
    recovered = [kick["recovery"] for kick in figures if kick["recovery"] is not None]
    # drift is the fitted change of the residual from the first kick to the last
    slope = np.polyfit(np.arange(len(residuals)), residuals, 1)[0]
    result = {
        "kicks": len(figures),
        "packet_fc": float(np.mean([kick["packet"] for kick in figures])) * 1e15,
        "peak_mv": worst(kick["peak"] for kick in figures) * 1e3,
        "unrecovered": len(figures) - len(recovered),
        "residual_mean_uv": float(residuals.mean()) * 1e6,
        "residual_worst_uv": float(worst(residuals)) * 1e6,
        "drift_uv": float(slope * (len(residuals) - 1)) * 1e6,
    }
    if recovered:
        result["recovery_ns"] = max(recovered) * 1e9
    return result


def write_kicks(path, figures):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for kick in figures:
            recovery = "" if kick["recovery"] is None else f"{kick['recovery'] * 1e9:.4f}"
            writer.writerow([kick["kick"], f"{kick['edge'] * 1e9:.4f}", f"{kick['peak'] * 1e3:.5f}",
                             recovery, f"{kick['residual'] * 1e6:.4f}", f"{kick['packet'] * 1e15:.4f}"])


def read_kicks(path):
    """Per-kick figures from a table written by write_kicks, in SI units."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != FIELDS:
        raise MeasureError(f"{path}: not a table of kicks")
    figures = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(FIELDS):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(FIELDS)}")
        try:
            kick, edge, peak, recovery, residual, packet = (float(field) if field else None for field in row)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if None in (kick, edge, peak, residual, packet):
            raise MeasureError(f"{path}:{number}: empty field")
        figures.append({
            "kick": int(kick),
            "edge": edge * 1e-9,
            "peak": peak * 1e-3,
            "recovery": None if recovery is None else recovery * 1e-9,
            "residual": residual * 1e-6,
            "packet": packet * 1e-15,
        })
    if not figures:
        raise MeasureError(f"{path}: no kicks")
    return figures


def compare(transistors, model):
    """Model against transistors on one sequence: peak and recovery in %, residual in uV
    and in % as the peak (None where the transistors' residual is zero)."""
    for name in ("peak_mv", "recovery_ns", "residual_worst_uv"):
        if name not in transistors or name not in model:
            raise MeasureError(f"{name} is missing from a sequence, so the two can't be compared")
        if name != "residual_worst_uv" and transistors[name] == 0:
            raise MeasureError(f"{name} of the transistors is zero")
    reference = transistors["residual_worst_uv"]
    return {
        "peak_error_pct": (model["peak_mv"] / transistors["peak_mv"] - 1) * 100,
        "recovery_error_pct": (model["recovery_ns"] / transistors["recovery_ns"] - 1) * 100,
        "residual_difference_uv": model["residual_worst_uv"] - reference,
        "residual_error_pct": (model["residual_worst_uv"] / reference - 1) * 100 if reference else None,
    }


def kicks_from_file(path):
    """Per-kick figures of a kickback waveform: sampling drive, source, VOUT and packet current."""
    time, (drive, source, output, current) = read_waveform(path, 4)
    edges = sampling_edges(time, drive)
    rest, figures = kicks(time, output, current, edges)
    level = value_at(time, source, edges[0])
    if abs(rest - level) > LIVE_LIMIT:
        raise MeasureError(f"VOUT rests {(rest - level) * 1e3:.1f} mV from its input, the buffer is not live")
    return figures


def sequence_from_file(path, output_path=None):
    figures = kicks_from_file(path)
    if output_path:
        write_kicks(output_path, figures)
    return sequence(figures)


def print_figures(figures, suffix=""):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name}{suffix} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    try:
        figures = sequence_from_file(os.path.join(args.folder, "kickback.txt"),
                                     os.path.join(args.folder, "kicks.csv"))
        print_figures(figures)
    except MeasureError as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
