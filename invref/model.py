"""Model bench: the Verilog-A model's parameters from the core, and its settling against the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from invref import extract, measure

ROOT = Path(__file__).resolve().parents[1]
CORE_DECK = ROOT / "benches/model_core.sp"
STEP_DECK = ROOT / "benches/step.sp"
TOP = ROOT / "circuits/invref.spice"
MODEL_TOP = ROOT / "model/invref_top.spice"
PARAMS_FILE = "model_params.spice"

# the core deck's reference source, which sets the rest level of the follower
REST_LEVEL = 0.75
REST_LINE = "vref ref 0 0.75"
INPUT_RANGE = (0.65, 0.85)

# parts of the core deck, and the sources of its forced copy with the rest
# value that each takes in the sweeps
CORE_PARTS = {"rest": 1, "ac": 2, "m6": 3, "mirror": 4}
REST_NAMES = ["vx1", "vd3", "vout", "i5", "i7"]
FORCED_LINES = {"vin_forced in_forced 0 0.75": "vout", "vout_forced out_forced 0 0.75": "vout",
                "vx1_forced xforced.xota.x1 0 0.8": "vx1", "vd3_forced xforced.xota.d3 0 0.8": "vd3"}

# VOUT and the 2 fF route load of the top level on it, which the model leaves
# out. VFB's own route load sits on the driven side of the broken loop.
LOOP_LOAD = 2e-12 + 2e-15

# a lost operating point must fail the run, not fall back to a transient one
OP_TROUBLE = ("Transient op started", "stepping failed")


class BenchError(Exception):
    pass


def include(path):
    return f".include {path}"


def with_lines(deck, lines, replaces=None):
    """The deck's text with `lines` in place of the line `replaces`, which must
    be there exactly once, or else straight after the title line."""
    text = Path(deck).read_text()
    if replaces is None:
        title, _, body = text.partition("\n")
        return "\n".join([title] + lines + [body])
    return replace_line(text, replaces, lines, deck)


def replace_line(text, line, lines, source):
    pattern = re.compile(rf"^{re.escape(line)}[ \t]*$", re.M)
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"{source}: '{line}' is not there exactly once")
    return pattern.sub(lambda _: "\n".join(lines), text)


def core_deck(header, netlist, level=REST_LEVEL, part="rest", rest=None):
    """One part of the core deck on this corner's circuit, its follower resting
    at `level`. The sweeps force their copy to `rest`, the rest part's figures."""
    text = with_lines(CORE_DECK, [include(header), include(netlist), f".param part={CORE_PARTS[part]}"])
    text = replace_line(text, REST_LINE, [f"vref ref 0 {level:g}"], CORE_DECK)
    if rest is None:
        if part in ("m6", "mirror"):
            raise BenchError(f"the {part} sweep needs the rest point")
        return text
    for line, name in FORCED_LINES.items():
        source = line.rsplit(" ", 1)[0]
        text = replace_line(text, line, [f"{source} {rest[name]!r}"], CORE_DECK)
    return text


def param_text(params, level):
    """The .param line of the model, with the level it was extracted at."""
    return f"{extract.param_line(params)} extraction_level={level:g}\n"


def start_deck(folder, name, text):
    """Start one deck in its own folder under plain ngspice."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    # the log takes the output as it comes, so a long run never stalls on a full pipe
    with open(folder / f"{name}.log", "w") as log:
        try:
            return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError("ngspice is not installed") from None


def run_deck(folder, name, text, strict_op):
    """Run one deck in its own folder under plain ngspice; fail on any error."""
    finish_deck(start_deck(folder, name, text), folder, name, strict_op)


def finish_deck(process, folder, name, strict_op):
    """Wait for a deck that start_deck began; fail on any error."""
    returncode = process.wait()
    output = (folder / f"{name}.log").read_text()
    trouble = [line for line in output.splitlines()
               if re.match(r"\s*error", line, re.I) or "aborted" in line]
    if strict_op:
        trouble += [line for line in output.splitlines() if any(text in line for text in OP_TROUBLE)]
    if returncode != 0 or trouble:
        detail = trouble[0] if trouble else f"exit status {returncode}"
        raise BenchError(f"{name}: {detail.strip()} (see {folder / name}.log)")


def core_responses(folder, level=0.75):
    """Port admittances, mirror admittance, rest point and the DC laws of M3 and
    M6 from the core deck, whose follower rests at `level`."""
    columns = []
    frequency = None
    for port in extract.PORTS:
        axis, currents = extract.read_ac(folder / f"ac_{port}.txt", 4)
        if frequency is not None and not np.array_equal(axis, frequency):
            raise BenchError(f"ac_{port}.txt: another frequency axis")
        frequency = axis
        # the probes measure the current into themselves, out of the port
        columns.append([-current for current in currents])
    admittance = np.array([[columns[j][i] for j in range(4)] for i in range(4)])
    axis, (mirror_voltage,) = extract.read_ac(folder / "ac_d3.txt", 1)
    if not np.array_equal(axis, frequency):
        raise BenchError("ac_d3.txt: another frequency axis")
    # the 5 kOhm source is the bench's, not the core's
    admittance[extract.INP, extract.INP] -= 1 / 5e3
    rest = extract.read_figures(folder / "rest.txt", REST_NAMES)
    if not abs(rest["vout"] - level) < 0.02:
        raise BenchError(f"the follower rests at {rest['vout']:.4f} V, not at its {level} V input")
    # M6 alone draws from its supply; M3 and M4 share theirs at the same gate
    x1, (stage,) = extract.read_sweep(folder / "m6.txt", 1)
    d3, (mirror,) = extract.read_sweep(folder / "mirror.txt", 1)
    laws = {"m6": (rest["vx1"] - x1, stage), "m3": (rest["vd3"] - d3, mirror / 2)}
    return frequency, admittance, 1 / mirror_voltage, rest, laws


def print_figure(name, value, digits=6):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


def settling_errors(model, transistors):
    """Model against transistors, in percent of the transistors, for each edge."""
    errors = {}
    for edge in ("rise", "fall"):
        reference = transistors[f"settle_{edge}_ns"]
        if not reference > 0:
            raise BenchError(f"the transistors settle their {edge} in {reference:g} ns")
        errors[f"{edge}_error_pct"] = 100 * (model[f"settle_{edge}_ns"] - reference) / reference
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--level", type=float, default=REST_LEVEL,
                        help="input level of the core deck, at which the parameters are extracted (V)")
    args = parser.parse_args(argv)
    if not INPUT_RANGE[0] - 1e-9 <= args.level <= INPUT_RANGE[1] + 1e-9:
        parser.error(f"--level {args.level:g} V is outside the input range, {INPUT_RANGE[0]} to {INPUT_RANGE[1]} V")
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set ({error})",
              file=sys.stderr)
        return 1
    started = []
    try:
        # The transistors' step and the AC runs of the core need nothing from
        # the other runs, so they run beside them. The sweeps wait for the
        # rest point only.
        transistor_step = with_lines(STEP_DECK, [include(header), include(netlist), include(TOP)],
                                     replaces=".include circuits/invref.spice")
        transistor_run = start_deck(run / "step_transistors", "step", transistor_step)
        started.append(transistor_run)

        # block measurements
        core = run / "core"
        core_runs = {"ac": start_deck(core, "model_core_ac", core_deck(header, netlist, args.level, "ac"))}
        started.append(core_runs["ac"])
        run_deck(core, "model_core_rest", core_deck(header, netlist, args.level, "rest"), strict_op=True)
        rest = extract.read_figures(core / "rest.txt", REST_NAMES)
        for part in ("m6", "mirror"):
            core_runs[part] = start_deck(core, f"model_core_{part}", core_deck(header, netlist, args.level, part, rest))
            started.append(core_runs[part])
        for part, process in core_runs.items():
            finish_deck(process, core, f"model_core_{part}", strict_op=True)
        frequency, admittance, mirror, rest, laws = core_responses(core, args.level)
        params, misfits = extract.extract(frequency, admittance, mirror, rest, laws)
        (run / PARAMS_FILE).write_text(param_text(params, args.level))
        for name, unit, scale in extract.PARAMETERS:
            print_figure(f"model_{name}_{unit}", params[name] * scale)
        print_figure("fit_misfit_pct", 100 * max(misfits.values()), 3)

        # the follower's loop from the measured ports and from the model's equations
        for source, matrix in (("core", admittance), ("model", extract.core_admittance(params, frequency))):
            hertz, margin = extract.crossing(frequency, extract.follower_loop(frequency, matrix, LOOP_LOAD))
            print_figure(f"{source}_ugf_mhz", hertz / 1e6, 4)
            print_figure(f"{source}_pm_deg", margin, 4)

        # the same step on the model and on the transistors
        model_step = with_lines(STEP_DECK, [f".param vdd={vdd:g}", include(run / PARAMS_FILE), include(MODEL_TOP)],
                                replaces=".include circuits/invref.spice")
        run_deck(run / "step_model", "step", model_step, strict_op=True)
        finish_deck(transistor_run, run / "step_transistors", "step", strict_op=False)
        model = measure.step_figures(str(run / "step_model"))
        transistors = measure.step_figures(str(run / "step_transistors"))
        for edge in ("rise", "fall"):
            print_figure(f"model_{edge}_ns", model[f"settle_{edge}_ns"], 5)
            print_figure(f"transistor_{edge}_ns", transistors[f"settle_{edge}_ns"], 5)
        for name, value in settling_errors(model, transistors).items():
            print_figure(name, value, 4)
    except (BenchError, extract.ExtractError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        for process in started:
            if process.poll() is None:
                process.kill()
                process.wait()
    return 0


if __name__ == "__main__":
    sys.exit(main())
