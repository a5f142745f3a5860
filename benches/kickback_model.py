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
from invref.kickback import (MeasureError, case_name, kicks_from_file, print_figures,  # noqa: E402
                             sequence, write_kicks)

PARAMETERS = ["gm1", "go1", "c1", "gm3", "c3", "cc", "rz", "gm6", "go2", "c2", "cin", "i5", "i7"]
LEVELS = ["0.65", "0.75", "0.85"]
CHARGES = ["10f", "30f", "100f"]
DECK = ROOT / "benches/kickback.sp"
MODEL_TOP = ROOT / "model/invref_top.spice"
TOP_LINE = ".include circuits/invref.spice"
CASE_LINE = ".param level=0.75 charge=100f samples=20"
# a lost operating point must fail the run, not fall back to a transient one
OP_TROUBLE = ("Transient op started", "stepping failed")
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
    """The transistor deck with the model's top level in place of the circuit."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not os.path.isfile(header):
        raise MeasureError("SIGNOFF_HEADER is not set or missing")
    if not MODEL_TOP.is_file():
        raise MeasureError(f"{MODEL_TOP}: missing")
    for line in (TOP_LINE, CASE_LINE):
        if template.count(line + "\n") != 1:
            raise MeasureError(f"{DECK.name} has not exactly one line '{line}'")
    top = "\n".join([f".include {header}", f".include {folder.parent / 'model_params.spice'}",
                     f".include {MODEL_TOP}"])
    deck = (template.replace(TOP_LINE + "\n", top + "\n")
            .replace(CASE_LINE + "\n", f".param level={level} charge={charge} samples={samples}\n"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kickback.sp").write_text(deck)


def run_case(folder, compare):
    with open(folder / "run.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", "kickback.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text()
    trouble = [line for line in log.splitlines()
               if re.match(r"\s*error", line, re.I) or any(text in line for text in OP_TROUBLE)]
    if result.returncode != 0 or trouble:
        detail = trouble[0].strip() if trouble else f"exit status {result.returncode}"
        raise MeasureError(f"{folder.name}: {detail} (see {folder / 'run.log'})")
    try:
        figures = kicks_from_file(str(folder / "kickback.txt"))
    except MeasureError as error:
        raise MeasureError(f"{folder.name}: {error}") from None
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
    template = DECK.read_text()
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
