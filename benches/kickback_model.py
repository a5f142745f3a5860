"""Kickback sequences on the Verilog-A model, with its parameters from the model's own bench at this corner."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from invref.kickback import (MeasureError, case_name, kicks, print_figures, read_waveform,  # noqa: E402
                             sampling_edges, sequence, write_kicks)
from invref.measure import value_at  # noqa: E402

PARAMETERS = ["gm1", "go1", "c1", "gm3", "c3", "cc", "rz", "gm6", "go2", "c2", "cin", "i5", "i7"]
LEVELS = ["0.65", "0.75", "0.85"]
CHARGES = ["10f", "30f", "100f"]
CASE_LINE = ".param level=0.75 charge=100f samples=4000"
LIVE_LIMIT = 10e-3
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


def spice_number(text):
    """A SPICE number such as 4.5m or 0.77p."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_parameters(path):
    """The model's parameters from one '.param name=value ...' line."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing, the parameter bench wrote nothing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    if len(lines) != 1 or not lines[0].lower().startswith(".param "):
        raise MeasureError(f"{path}: expected one .param line, found {len(lines)} lines")
    values = {}
    for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", lines[0]):
        try:
            values[name.lower()] = spice_number(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {value} is not a number") from None
        if not math.isfinite(values[name.lower()]):
            raise MeasureError(f"{path}: {name} = {value} is not finite")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {' '.join(missing)}")
    return values


def run_parameter_bench(command, folder):
    log = folder / "model_params.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, shell=True, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"the parameter bench '{command}' exited with {result.returncode}, see {log}")
    return read_parameters(folder / "model_params.spice")


def write_deck(folder, template, level, charge, samples):
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not os.path.isfile(header):
        raise MeasureError("SIGNOFF_HEADER is not set or missing")
    for line in (".include header.spice", ".include model_params.spice", CASE_LINE):
        if line not in template:
            raise MeasureError(f"the model deck has no line '{line}'")
    deck = (template.replace(".include header.spice", f".include {header}")
            .replace(".include model_params.spice", f".include {folder.parent / 'model_params.spice'}")
            .replace(CASE_LINE, f".param level={level} charge={charge} samples={samples}"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kickback.sp").write_text(deck)


def run_case(folder, compare):
    with open(folder / "run.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", "kickback.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise MeasureError(f"ngspice failed in {folder}, see run.log")
    time, (drive, source, output, current) = read_waveform(str(folder / "kickback.txt"), 4)
    edges = sampling_edges(time, drive)
    rest, figures = kicks(time, output, current, edges)
    level = value_at(time, source, edges[0])
    if abs(rest - level) > LIVE_LIMIT:
        raise MeasureError(f"{folder.name}: VOUT rests {(rest - level) * 1e3:.1f} mV from its input")
    write_kicks(folder / "kicks.csv", figures)
    # the waveform of a long sequence is hundreds of megabytes, and kicks.csv holds what it gave
    (folder / "kickback.txt").unlink()
    return sequence(figures), sequence(figures[:compare])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="the model's parameter bench, run as it is")
    parser.add_argument("--samples", type=int, default=4000)
    parser.add_argument("--compare", type=int, default=20, help="kicks of the short sequence beside the transistors")
    parser.add_argument("--levels", default=",".join(LEVELS))
    parser.add_argument("--charges", default=",".join(CHARGES))
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("kickback_model: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    template = (ROOT / "benches/kickback_model.sp").read_text()
    try:
        run_parameter_bench(args.params, folder)
        for level in args.levels.split(","):
            for charge in args.charges.split(","):
                name = case_name(level, charge)
                write_deck(folder / name, template, level, charge, args.samples)
                whole, short = run_case(folder / name, args.compare)
                print_figures(whole, f"_{name}")
                print_figures(short, f"_{name}_short")
    except MeasureError as error:
        print(f"kickback_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
