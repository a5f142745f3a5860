"""Kickback sequences on the Verilog-A model, with its parameters from the model's own bench at this corner and input level."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from invref.kickback import (MeasureError, case_name, kicks_from_file, level_name,  # noqa: E402
                             print_figures, read_parameters, sequence, write_kicks)

LEVELS = ["0.65", "0.75", "0.85"]
CHARGES = ["10f", "30f", "100f"]
DECK = ROOT / "benches/kickback.sp"
MODEL_TOP = ROOT / "model/invref_top.spice"
PARAMS_FILE = "model_params.spice"
TOP_LINE = ".include circuits/invref.spice"
CASE_LINE = ".param level=0.75 charge=100f samples=20"
# a lost operating point must fail the run, not fall back to a transient one
OP_TROUBLE = ("Transient op started", "stepping failed")


def parameter_folder(folder, level):
    return folder / f"params_{level_name(level)}"


def run_parameter_bench(command, folder, level):
    """The parameter bench at one input level, in a folder of its own, and the parameters it wrote."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "model_params.log"
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    with open(log, "w") as handle:
        result = subprocess.run(f"{command} --level {level}", shell=True, cwd=ROOT, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"the parameter bench '{command}' at {level} V exited with {result.returncode}, see {log}")
    return read_parameters(folder / PARAMS_FILE, level)


def write_deck(folder, template, level, charge, samples, parameters):
    """The transistor deck with the model's top level in place of the circuit."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not os.path.isfile(header):
        raise MeasureError("SIGNOFF_HEADER is not set or missing")
    if not MODEL_TOP.is_file():
        raise MeasureError(f"{MODEL_TOP}: missing")
    for line in (TOP_LINE, CASE_LINE):
        if template.count(line + "\n") != 1:
            raise MeasureError(f"{DECK.name} has not exactly one line '{line}'")
    read_parameters(parameters, level)
    top = "\n".join([f".include {header}", f".include {parameters}", f".include {MODEL_TOP}"])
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
    parser.add_argument("--params", required=True, help="the model's parameter bench, run with --level at each level")
    parser.add_argument("--samples", type=int, default=4000)
    parser.add_argument("--compare", type=int, default=20, help="kicks of the short sequence beside the transistors")
    parser.add_argument("--levels", default=",".join(LEVELS))
    parser.add_argument("--charges", default=",".join(CHARGES))
    args = parser.parse_args(argv)
    if args.samples < args.compare:
        parser.error(f"--samples {args.samples} is fewer than the {args.compare} kicks compared")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("kickback_model: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    template = DECK.read_text()
    levels = args.levels.split(",")
    try:
        # every level's parameters before the first sequence, so a failed extraction stops the run early
        for level in levels:
            run_parameter_bench(args.params, parameter_folder(folder, level), level)
        for level in levels:
            parameters = parameter_folder(folder, level) / PARAMS_FILE
            for charge in args.charges.split(","):
                name = case_name(level, charge)
                write_deck(folder / name, template, level, charge, args.samples, parameters)
                whole, short = run_case(folder / name, args.compare)
                print_figures(whole, f"_{name}")
                print_figures(short, f"_{name}_short")
    except MeasureError as error:
        print(f"kickback_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
