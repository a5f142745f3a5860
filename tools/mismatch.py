#!/usr/bin/env python3
"""Mean, sigma and worst samples of the figures of fixed-seed mismatch runs."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class MismatchError(ValueError):
    pass


def read_figures(log):
    figures = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MismatchError(f"{log}: unreadable figure in '{line}'") from error
        if not math.isfinite(value):
            raise MismatchError(f"{log}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures


def collect(folder):
    """Figures of every sample folder under one bench folder, by sample number."""
    samples = {}
    for path in Path(folder).glob("*_sample_*"):
        match = SAMPLE.search(path.name)
        if not match:
            continue
        log = path / "run.log"
        if not log.is_file():
            raise MismatchError(f"{path}: no run.log")
        samples[int(match.group(1))] = read_figures(log)
    if not samples:
        raise MismatchError(f"{folder}: no sample runs")
    return samples


def summarise(samples, name):
    missing = [number for number, figures in samples.items() if name not in figures]
    if missing:
        raise MismatchError(f"{name} missing in samples {sorted(missing)}")
    values = [(samples[number][name], number) for number in sorted(samples)]
    data = [value for value, _ in values]
    mean = statistics.fmean(data)
    sigma = statistics.stdev(data) if len(data) > 1 else 0.0
    low = min(values)
    high = max(values)
    return {"name": name, "count": len(data), "mean": mean, "sigma": sigma,
            "low": low[0], "low_sample": low[1], "high": high[0], "high_sample": high[1]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="bench folders holding CORNER_sample_N runs")
    args = parser.parse_args(argv)
    try:
        rows = []
        for folder in args.folders:
            samples = collect(folder)
            names = sorted(set().union(*samples.values()))
            rows += [(Path(folder).name, summarise(samples, name)) for name in names]
    except (MismatchError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':8} {'figure':18} {'n':>3} {'mean':>10} {'sigma':>9} {'lowest':>10} {'at':>3} {'highest':>10} {'at':>3}")
    for bench, row in rows:
        print(f"{bench:8} {row['name']:18} {row['count']:3d} {row['mean']:10.4g} {row['sigma']:9.3g} "
              f"{row['low']:10.4g} {row['low_sample']:3d} {row['high']:10.4g} {row['high_sample']:3d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
