#!/usr/bin/env python3
"""Phase margin against load and supply rejection against frequency, from the runs of tools/curves.toml."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402
import plots  # noqa: E402
from invref.measure import MeasureError, read_wrdata  # noqa: E402

LOAD = re.compile(r"_load_(\d+(?:\.\d+)?)([fpn])$")
PICOFARADS = {"f": 1e-3, "p": 1.0, "n": 1e3}
PSRR_MHZ = (1, 10, 40, 100)


class CurveError(ValueError):
    pass


def read_figures(log):
    log = Path(log)
    if not log.is_file():
        raise CurveError(f"{log}: missing")
    try:
        return mismatch.read_figures(log)
    except mismatch.MismatchError as error:
        raise CurveError(str(error)) from error


def load_sweep(folder, corner):
    """(load in pF, phase margin, UGF) of every run of one corner, by rising load."""
    runs = sorted(Path(folder).glob(f"{corner}_load_*"))
    if not runs:
        raise CurveError(f"{folder}: no load runs at {corner}")
    points = []
    for run in runs:
        match = LOAD.search(run.name)
        if not match:
            raise CurveError(f"{run}: load not readable from the folder's name")
        figures = read_figures(run / "run.log")
        for name in ("pm_deg", "ugf_mhz"):
            if name not in figures:
                raise CurveError(f"{run}: no {name} printed")
        load = float(match.group(1)) * PICOFARADS[match.group(2)]
        points.append((load, figures["pm_deg"], figures["ugf_mhz"]))
    return sorted(points)


def largest_load(loads, margins, limit=50.0):
    """Largest load up to which the margin stays at or above the limit.

    The sweep is sorted by load, and the first fall below the limit is
    interpolated linearly between the two loads around it.
    """
    if len(loads) != len(margins):
        raise CurveError(f"{len(loads)} loads against {len(margins)} margins")
    if len(loads) < 2:
        raise CurveError("a sweep needs two loads at least")
    points = sorted(zip((float(load) for load in loads), (float(margin) for margin in margins)))
    for load, margin in points:
        if not (math.isfinite(load) and math.isfinite(margin)) or load <= 0:
            raise CurveError(f"unusable point {load} pF, {margin} deg")
    if len({load for load, _ in points}) != len(points):
        raise CurveError("a load appears twice in the sweep")
    if points[0][1] < limit:
        raise CurveError(f"{points[0][1]:.2f} deg at {points[0][0]:g} pF, below {limit:g} deg already")
    for (low_load, low_margin), (high_load, high_margin) in zip(points, points[1:]):
        if high_margin < limit:
            return low_load + (low_margin - limit) * (high_load - low_load) / (low_margin - high_margin)
    raise CurveError(f"the margin stays above {limit:g} deg up to {points[-1][0]:g} pF; extend the sweep")


def psrr_run(folder, corner):
    """Frequency, PSRR curve and the printed points of one corner's run."""
    run = Path(folder) / corner
    figures = read_figures(run / "run.log")
    points = {}
    for mhz in PSRR_MHZ:
        name = f"psrr_{mhz}mhz_db"
        if name not in figures:
            raise CurveError(f"{run}: no {name} printed")
        points[mhz] = figures[name]
    try:
        frequency, (psrr,) = read_wrdata(str(run / "psrr.txt"), 1)
    except MeasureError as error:
        raise CurveError(str(error)) from error
    if frequency[0] > 1e3 * 1.001 or frequency[-1] < 100e6:
        raise CurveError(f"{run}: the curve runs from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return frequency, psrr, points


def ripple_mv(supply_ripple_mv, psrr_db):
    return supply_ripple_mv * 10 ** (-psrr_db / 20)


def record(load_sweeps, largest, limit, psrr_points, ripple, run):
    lines = [f"Phase margin at 0.75 V against the load, {run}, extracted core in the whole circuit", ""]
    corners = list(load_sweeps)
    loads = sorted({point[0] for sweep in load_sweeps.values() for point in sweep})
    lines.append(f"{'load (pF)':>10}" + "".join(f"{corner + ' (deg)':>18}" for corner in corners))
    for load in loads:
        cells = []
        for corner in corners:
            found = [margin for point_load, margin, _ in load_sweeps[corner] if point_load == load]
            cells.append(f"{found[0]:18.2f}" if found else f"{'':18}")
        lines.append(f"{load:10g}" + "".join(cells))
    lines.append("")
    for corner in corners:
        lines.append(f"largest load at {limit:g} deg, {corner}: {largest[corner]:.2f} pF")

    lines += ["", f"PSRR from VDD at 0.75 V into 2 pF, {run}, extracted core in the whole circuit", ""]
    corners = list(psrr_points)
    lines.append(f"{'MHz':>10}" + "".join(f"{corner + ' (dB)':>18}" for corner in corners)
                 + "".join(f"{corner + ' (mV)':>18}" for corner in corners))
    for mhz in PSRR_MHZ:
        lines.append(f"{mhz:10d}" + "".join(f"{psrr_points[corner][mhz]:18.2f}" for corner in corners)
                     + "".join(f"{ripple_mv(ripple, psrr_points[corner][mhz]):18.3f}" for corner in corners))
    lines.append(f"(mV: VOUT ripple for {ripple:g} mV of VDD ripple at that frequency)")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--load-runs", required=True, help="folder of the load_margin runs, CORNER_load_N")
    parser.add_argument("--load-corners", nargs="+", required=True)
    parser.add_argument("--psrr-runs", required=True, help="folder of the psrr_curve runs, one a corner")
    parser.add_argument("--psrr-corners", nargs="+", required=True)
    parser.add_argument("--limit", type=float, default=50.0, help="phase margin, deg")
    parser.add_argument("--ripple-mv", type=float, default=10.0, help="VDD ripple for the VOUT column")
    parser.add_argument("--plots", required=True, help="folder for load_margin.png and psrr.png")
    parser.add_argument("--record", required=True)
    parser.add_argument("--run", required=True, help="the command that made the runs")
    args = parser.parse_args(argv)

    try:
        load_sweeps = {corner: load_sweep(args.load_runs, corner) for corner in args.load_corners}
        largest = {corner: largest_load([point[0] for point in sweep], [point[1] for point in sweep], args.limit)
                   for corner, sweep in load_sweeps.items()}
        psrr_runs = {corner: psrr_run(args.psrr_runs, corner) for corner in args.psrr_corners}
    except (CurveError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1

    text = record(load_sweeps, largest, args.limit,
                  {corner: run[2] for corner, run in psrr_runs.items()}, args.ripple_mv, args.run)
    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    Path(args.record).write_text(text)
    print(text, end="")

    Path(args.plots).mkdir(parents=True, exist_ok=True)
    plots.load_margin_plot({corner: ([point[0] for point in sweep], [point[1] for point in sweep])
                            for corner, sweep in load_sweeps.items()},
                           largest, args.limit, Path(args.plots) / "load_margin.png")
    plots.psrr_plot({corner: run[:2] for corner, run in psrr_runs.items()},
                    {corner: run[2] for corner, run in psrr_runs.items()}, Path(args.plots) / "psrr.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
