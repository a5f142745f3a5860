"""Datasheet curves from the typical runs of the loop, step, start-up and wake benches."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from invref.measure import read_wrdata  # noqa: E402


def loop_plot(folder, path):
    frequency, (magnitude, phase) = read_wrdata(os.path.join(folder, "loop.txt"), 2)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.semilogx(frequency, magnitude)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("loop gain (dB)")
    bottom.semilogx(frequency, phase)
    bottom.axhline(-180, color="grey", linewidth=0.5)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("Loop gain at 0.75 V, typical, extracted core")
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def step_plot(folder, path):
    time, (source, output) = read_wrdata(os.path.join(folder, "step.txt"), 2)
    shown = time >= 380e-9
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot((time[shown] - 400e-9) * 1e9, source[shown], label="source (before 5 kOhm)")
    axis.plot((time[shown] - 400e-9) * 1e9, output[shown], label="VOUT")
    axis.set_xlabel("time from the rising edge (ns)")
    axis.set_ylabel("V")
    axis.set_title("0.2 V steps into 2 pF, typical, extracted core")
    axis.legend(loc="center right")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def startup_plot(fast_folder, slow_folder, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.5), sharey=True)
    for axis, folder, ramp in ((axes[0], fast_folder, "100 ns"), (axes[1], slow_folder, "50 us")):
        time, (supply, output) = read_wrdata(os.path.join(folder, "startup.txt"), 2)
        axis.plot(time * 1e6, supply, label="VDD")
        axis.plot(time * 1e6, output, label="VOUT")
        axis.set_xlabel("time (us)")
        axis.set_title(f"{ramp} supply ramp")
        axis.grid(True, linewidth=0.3)
    # the fast ramp settles in the first microseconds of its 20 us run
    axes[0].set_xlim(0, 5)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right")
    figure.suptitle("Start-up at 0.75 V, typical, extracted core")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def wake_plot(folders, path):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for folder, start in zip(folders, ("from 0 V", "held at 0.75 V", "from VDD")):
        time, (enable, output) = read_wrdata(os.path.join(folder, "wake.txt"), 2)
        axis.plot(time * 1e6, output, label=f"VOUT {start}")
    axis.plot(time * 1e6, enable, color="grey", linewidth=0.8, label="EN")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_xlim(0.8, 4.6)
    axis.set_title("Wake-up from EN and power-down, typical, extracted core")
    axis.legend(loc="upper right", fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def load_margin_plot(sweeps, largest, limit, path):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, (loads, margins) in sweeps.items():
        line, = axis.plot(loads, margins, marker="o", markersize=3,
                          label=f"{corner}, {limit:g} deg up to {largest[corner]:.2f} pF")
        axis.plot(largest[corner], limit, marker="x", markersize=8, color=line.get_color())
    axis.axhline(limit, color="grey", linewidth=0.5)
    axis.set_xlabel("load on VOUT (pF)")
    axis.set_ylabel("phase margin (deg)")
    axis.set_title("Phase margin at 0.75 V against load, extracted core")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def psrr_plot(curves, points, path):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, (frequency, psrr) in curves.items():
        shown = frequency <= 100e6 * 1.001
        line, = axis.semilogx(frequency[shown], psrr[shown], label=corner)
        marks = sorted(points[corner])
        axis.plot([mhz * 1e6 for mhz in marks], [points[corner][mhz] for mhz in marks],
                  linestyle="none", marker="o", markersize=3, color=line.get_color())
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlim(1e3, 100e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR from VDD (dB)")
    axis.set_title("Supply rejection at 0.75 V into 2 pF, extracted core")
    axis.legend(loc="upper right")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loop_run")
    parser.add_argument("step_run")
    parser.add_argument("out")
    parser.add_argument("--startup", nargs=2, metavar=("FAST_RUN", "SLOW_RUN"),
                        help="start-up runs of the 100 ns and 50 us ramps")
    parser.add_argument("--wake", nargs=3, metavar=("FROM_ZERO", "HELD", "FROM_VDD"),
                        help="wake runs from VOUT at 0 V, held at 0.75 V and at VDD")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    loop_plot(args.loop_run, os.path.join(args.out, "loop_typical.png"))
    step_plot(args.step_run, os.path.join(args.out, "step_typical.png"))
    if args.startup:
        startup_plot(*args.startup, os.path.join(args.out, "startup_typical.png"))
    if args.wake:
        wake_plot(args.wake, os.path.join(args.out, "wake_typical.png"))


if __name__ == "__main__":
    main()
