"""Record of the kickback sequences: text table, datasheet summary and plots."""

import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from invref import extract  # noqa: E402
from invref.kickback import (PARAMETERS, MeasureError, case_name, compare, read_kicks, read_parameters,  # noqa: E402
                             sequence)

LEVELS = ["0.65", "0.75", "0.85"]
CHARGES = ["10f", "30f", "100f"]
PEAK_LIMIT_PCT = 15
RECOVERY_LIMIT_PCT = 15
RESIDUAL_LIMIT_UV = 2


def transistor_path(root, corner, level, charge):
    return root / "transistors" / corner / "spec/kickback" / f"{corner}_charge_{charge}_level_{level}" / "kicks.csv"


def model_path(root, corner, level, charge):
    return root / "model" / corner / "spec/kickback_model" / corner / case_name(level, charge) / "kicks.csv"


def model_parameters(root, corner, level):
    """The parameters that every model sequence at this corner and level ran on.

    Each case's deck must include a parameter file extracted at the deck's own
    level, so a sequence run on another level's parameters fails here.
    """
    found = None
    for charge in CHARGES:
        deck = model_path(root, corner, level, charge).parent / "kickback.sp"
        if not deck.is_file():
            raise MeasureError(f"{deck}: missing")
        text = deck.read_text()
        if text.count(f"\n.param level={level} charge={charge} ") != 1:
            raise MeasureError(f"{deck}: not a deck at {level} V and {charge}C")
        includes = [line.split(None, 1)[1].strip() for line in text.splitlines()
                    if line.startswith(".include ") and line.rstrip().endswith("model_params.spice")]
        if len(includes) != 1:
            raise MeasureError(f"{deck}: {len(includes)} parameter files included, expected one")
        parameters = read_parameters(includes[0], level)
        if found is not None and parameters != found:
            raise MeasureError(f"{deck}: other parameters than the other packets at {level} V")
        found = parameters
    return found


def collect(root, corners, path, short=None, kicks=None):
    """Per-kick tables and sequence figures of every case, keyed by (corner, level, charge)."""
    records = {}
    for corner in corners:
        for level in LEVELS:
            for charge in CHARGES:
                figures = read_kicks(str(path(root, corner, level, charge)))
                if kicks is not None and len(figures) != kicks:
                    raise MeasureError(f"{corner} {level} V {charge}C: {len(figures)} kicks, expected {kicks}")
                if short is not None:
                    if len(figures) < short:
                        raise MeasureError(f"{corner} {level} V {charge}C: {len(figures)} kicks, fewer than {short}")
                    figures = figures[:short]
                records[corner, level, charge] = (figures, sequence(figures))
    return records


def fmt(value, digits):
    if value is None:
        return "none"
    # no "-0.000" for a figure that rounds to zero
    return f"{0.0 if round(value, digits) == 0 else value:.{digits}f}"


def table_rows(records):
    rows = []
    for (corner, level, charge), (_, result) in records.items():
        rows.append([corner, level, charge.rstrip("f"), fmt(result["packet_fc"], 1), str(result["kicks"]),
                     fmt(result["peak_mv"], 2), fmt(result.get("recovery_ns"), 2), str(result["unrecovered"]),
                     fmt(result["residual_mean_uv"], 3), fmt(result["residual_worst_uv"], 3),
                     fmt(result["drift_uv"], 4)])
    return rows


SEQUENCE_HEADER = ["Corner", "VIN (V)", "Packet (fC)", "Measured (fC)", "Kicks", "Peak (mV)", "Recovery (ns)",
                   "Unrecovered", "Mean residual (uV)", "Worst residual (uV)", "Drift (uV)"]
COMPARE_HEADER = ["Corner", "VIN (V)", "Packet (fC)", "Peak, transistors (mV)", "Peak, model (mV)", "Peak error (%)",
                  "Recovery, transistors (ns)", "Recovery, model (ns)", "Recovery error (%)",
                  "Residual, transistors (uV)", "Residual, model (uV)", "Residual difference (uV)",
                  "Residual error (%)", "Agreement"]


def comparisons(transistors, model):
    rows = []
    for key, (_, measured) in transistors.items():
        corner, level, charge = key
        modelled = model[key][1]
        if "recovery_ns" in measured and "recovery_ns" in modelled:
            errors = compare(measured, modelled)
            within = (abs(errors["peak_error_pct"]) <= PEAK_LIMIT_PCT
                      and abs(errors["recovery_error_pct"]) <= RECOVERY_LIMIT_PCT
                      and abs(errors["residual_difference_uv"]) <= RESIDUAL_LIMIT_UV)
            peak_error, recovery_error = fmt(errors["peak_error_pct"], 1), fmt(errors["recovery_error_pct"], 1)
            residual_difference = fmt(errors["residual_difference_uv"], 3)
            residual_error = fmt(errors["residual_error_pct"], 1)
            verdict = "within" if within else "outside"
        else:
            peak_error = recovery_error = residual_difference = residual_error = "none"
            verdict = "not recovered"
        rows.append([corner, level, charge.rstrip("f"),
                     fmt(measured["peak_mv"], 2), fmt(modelled["peak_mv"], 2), peak_error,
                     fmt(measured.get("recovery_ns"), 2), fmt(modelled.get("recovery_ns"), 2), recovery_error,
                     fmt(measured["residual_worst_uv"], 3), fmt(modelled["residual_worst_uv"], 3),
                     residual_difference, residual_error, verdict])
    return rows


def text_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(header, widths))]
    lines += ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def worst_over_levels(records, corners):
    """Per corner and packet, the worst sequence figures over the three inputs."""
    rows = []
    for corner in corners:
        for charge in CHARGES:
            results = [records[corner, level, charge][1] for level in LEVELS]
            recoveries = [result["recovery_ns"] for result in results if "recovery_ns" in result]
            unrecovered = sum(result["unrecovered"] for result in results)
            rows.append([corner, charge.rstrip("f"),
                         fmt(max(results, key=lambda result: abs(result["peak_mv"]))["peak_mv"], 1),
                         fmt(max(recoveries), 1) if recoveries else "none", str(unrecovered),
                         fmt(max(results, key=lambda result: abs(result["residual_worst_uv"]))["residual_worst_uv"], 2),
                         fmt(max(results, key=lambda result: abs(result["drift_uv"]))["drift_uv"], 3)])
    return rows


def steadiness(model, samples):
    drift = max(abs(result["drift_uv"]) for _, result in model.values())
    unrecovered = sum(result["unrecovered"] for _, result in model.values())
    recovery = ("every kick is back within 0.1 mV before the next sampling edge" if unrecovered == 0
                else f"{unrecovered} kicks are still outside 0.1 mV at the next sampling edge")
    return f"No sequence drifts by more than {drift:.3f} uV over its {samples} kicks, and {recovery}."


def agreement(rows):
    """One sentence on the comparison rows: how many agree, the largest residual difference and every case that fails."""
    column = {name: COMPARE_HEADER.index(name) for name in
              ("Residual difference (uV)", "Residual error (%)", "Agreement")}
    within = [row for row in rows if row[column["Agreement"]] == "within"]
    text = f"{len(within)} of the {len(rows)} cases agree."
    compared = [row for row in rows if row[column["Residual difference (uV)"]] != "none"]
    if compared:
        largest = max(compared, key=lambda row: abs(float(row[column["Residual difference (uV)"]])))
        error = largest[column["Residual error (%)"]]
        error = "" if error == "none" else f" (a residual error of {error} %)"
        text += (f" The largest residual difference is {largest[column['Residual difference (uV)']]} uV{error}, "
                 f"at {largest[0]}, {largest[1]} V and {largest[2]} fC.")
    failing = [row for row in rows if row[column["Agreement"]] != "within"]
    if failing:
        text += " The model does not agree at " + ", ".join(
            f"{row[0]} {row[1]} V {row[2]} fC ({row[column['Agreement']]})" for row in failing) + "."
    return text


def summary(path, model, transistors, model_corners, samples, command):
    rows = comparisons(*transistors)
    shown = ["Corner", "VIN (V)", "Packet (fC)", "Peak error (%)", "Recovery error (%)", "Residual, transistors (uV)",
             "Residual, model (uV)", "Residual difference (uV)", "Residual error (%)", "Agreement"]
    picks = [COMPARE_HEADER.index(name) for name in shown]
    measured = min(result["kicks"] for _, result in transistors[0].values())
    short = min(result["kicks"] for _, result in transistors[1].values())
    lines = [
        f".. Generated by tools/kickback_record.py from the runs of `{command}`; edit the script, not this file.",
        "",
        "Kickback recovery",
        "-----------------",
        "",
        "The ADC draws a packet of charge from VOUT at every sampling edge, every 25 ns (40 MS/s). "
        "Its sampler is a transmission gate of kit devices into a capacitor reset to VSS between samples, "
        "with 1 ns edges through 1 kOhm. The packet is the net charge drawn from VOUT in one sample, "
        "measured by an ammeter in series with the sampler. "
        "Recovery is the time from the sampling edge until VOUT is back within 0.1 mV of its rest, "
        "and the residual is its error at the next sampling edge. These figures are recorded and not gated.",
        "",
        f"The long sequences ({samples} kicks) run on the Verilog-A model. Its parameters are extracted from "
        "block runs of the core at each corner and at each input (0.65, 0.75 and 0.85 V), and every sequence "
        "runs on the parameters of its own input. Each row gives the worst over the three inputs. "
        + steadiness(model, samples),
        "",
        rst_table(["Corner", "Packet (fC)", "Peak (mV)", "Recovery (ns)", "Unrecovered", "Worst residual (uV)",
                   "Drift (uV)"], worst_over_levels(model, model_corners)),
        "",
        f"The first {short} kicks of the model stand beside {measured} kicks on the transistors (extracted core in "
        "the whole circuit) at every input and packet. A case agrees when the model's peak and recovery are "
        f"within {PEAK_LIMIT_PCT} % of the transistors' and its worst residual is within {RESIDUAL_LIMIT_UV} uV "
        "of theirs. " + agreement(rows),
        "",
        "The residual difference is the model's worst residual minus the transistors'. The residual error gives "
        "the same difference in percent of the transistors' residual, with the sign of the peak error, so -40 % "
        "means that the model's residual is 40 % smaller. It is not part of the verdict, because a residual of a "
        "few tenths of a microvolt makes any difference a large share, but it shows how much of the residual "
        "the model misses.",
        "",
        rst_table(shown, [[row[k] for k in picks] for row in rows]),
        "",
    ]
    Path(path).write_text("\n".join(lines))


UNITS = {name: ({"us": "uS", "ff": "fF", "ua": "uA"}.get(unit, unit), scale) for name, unit, scale in extract.PARAMETERS}
PARAMETER_HEADER = ["Corner", "VIN (V)"] + [f"{name} ({UNITS[name][0]})" for name in PARAMETERS]


def parameter_rows(parameters):
    return [[corner, level] + [f"{values[name] * UNITS[name][1]:.4g}" for name in PARAMETERS]
            for (corner, level), values in parameters.items()]


def plots(model, transistors, folder):
    colours = {"10f": "tab:blue", "30f": "tab:orange", "100f": "tab:red"}
    residuals = {charge: [kick["residual"] * 1e6 for (corner, level, packet), (figures, _) in model.items()
                          if packet == charge for kick in figures] for charge in CHARGES}
    everything = np.concatenate([values for values in residuals.values()])
    bins = np.linspace(everything.min(), everything.max(), 161)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for charge in CHARGES:
        axis.hist(residuals[charge], bins=bins, histtype="step", color=colours[charge],
                  label=f"{charge.rstrip('f')} fC")
    axis.set_yscale("log")
    axis.set_xlabel("residual at the next sampling edge (uV)")
    axis.set_ylabel("kicks")
    axis.set_title("Residual of every kick, model, four corners and three inputs")
    axis.legend()
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "kickback_residual_histogram.png"), dpi=80)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.5))
    charges = [float(charge.rstrip("f")) for charge in CHARGES]
    corners = list(dict.fromkeys(key[0] for key in model))
    colours = {corner: f"C{k}" for k, corner in enumerate(corners)}
    for corner in corners:
        worst = [max((model[corner, level, charge][1]["residual_worst_uv"] for level in LEVELS), key=abs)
                 for charge in CHARGES]
        axis.plot(charges, worst, marker="o", color=colours[corner], label=f"model, {corner}")
    for corner in dict.fromkeys(key[0] for key in transistors):
        worst = [max((transistors[corner, level, charge][1]["residual_worst_uv"] for level in LEVELS), key=abs)
                 for charge in CHARGES]
        axis.plot(charges, worst, marker="x", linestyle="none", markersize=9, color=colours.get(corner, "black"),
                  label=f"transistors, {corner}")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("packet (fC)")
    axis.set_ylabel("worst residual (uV)")
    axis.set_title("Worst residual over the inputs against the packet")
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "kickback_residual_charge.png"), dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the kickback runs (build/kickback)")
    parser.add_argument("--transistor-corners", default="typical,slow_hot")
    parser.add_argument("--model-corners", default="typical,slow_hot,slow_cold,fast_cold")
    parser.add_argument("--short", type=int, default=20, help="kicks of the model beside the transistors")
    parser.add_argument("--model-kicks", type=int, default=4000, help="kicks every model sequence must have")
    parser.add_argument("--table", required=True)
    parser.add_argument("--summary", required=True)
    parser.add_argument("--plots", required=True)
    parser.add_argument("--command", default="make kickback")
    args = parser.parse_args()
    root = Path(args.runs)
    transistor_corners = args.transistor_corners.split(",")
    model_corners = args.model_corners.split(",")
    try:
        transistors = collect(root, transistor_corners, transistor_path)
        model = collect(root, model_corners, model_path, kicks=args.model_kicks)
        model_short = collect(root, transistor_corners, model_path, short=args.short)
        parameters = {(corner, level): model_parameters(root, corner, level)
                      for corner in model_corners for level in LEVELS}
    except MeasureError as error:
        print(f"kickback_record: {error}", file=sys.stderr)
        return 1
    samples = min(result["kicks"] for _, result in model.values())

    text = [
        f"Kickback sequences, from the runs under {root} ({args.command})",
        "",
        "Transistors, extracted core in the whole circuit",
        text_table(SEQUENCE_HEADER, table_rows(transistors)),
        "",
        "Verilog-A model, parameters extracted at each corner and input",
        text_table(PARAMETER_HEADER, parameter_rows(parameters)),
        "",
        "Verilog-A model, each sequence on the parameters of its own input",
        text_table(SEQUENCE_HEADER, table_rows(model)),
        "",
        f"Model, first {args.short} kicks, against the transistors",
        text_table(COMPARE_HEADER, comparisons(transistors, model_short)),
        "",
        agreement(comparisons(transistors, model_short)),
        "",
    ]
    Path(args.table).write_text("\n".join(text))
    print("\n".join(text))
    summary(args.summary, model, (transistors, model_short), model_corners, samples, args.command)
    os.makedirs(args.plots, exist_ok=True)
    plots(model, transistors, args.plots)
    return 0


if __name__ == "__main__":
    sys.exit(main())
