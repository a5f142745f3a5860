"""Violations and derated slack of the flow's run of invref_tctl."""

import argparse
import glob
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
DELAYS = ("max", "min")
ENABLES = ("en_i", "en_ib", "en_v", "en_vb")
# pd and pd_b follow EN alone
SINKS = {"en": ENABLES + ("pd", "pd_b"), "test": ENABLES, "sel": ENABLES}
PATHS = [(corner, delay, source, sink) for corner in CORNERS for delay in DELAYS
         for source, sinks in SINKS.items() for sink in sinks]

# OpenSTA gives an unconstrained slack as 1e30; anything this large is not timed
LARGEST_SLACK_NS = 1e3

RUN = "ihp-sg13g2/invref_tctl/base"


class FlowError(Exception):
    pass


def read_timing(path):
    """Slack of every path, and the antenna and unrouted counts, from flow/report.tcl."""
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    slacks = {}
    counts = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0] not in ("slack", "antenna_nets", "unrouted_nets"):
                continue
            where = f"{path}:{number}"
            if words[0] == "slack":
                if len(words) != 6:
                    raise FlowError(f"{where}: {len(words)} fields, expected 6")
                key = tuple(words[1:5])
                if key not in PATHS:
                    raise FlowError(f"{where}: unknown path {' '.join(key)}")
                if key in slacks:
                    raise FlowError(f"{where}: {' '.join(key)} given twice")
                if words[5] == "none":
                    raise FlowError(f"{where}: {' '.join(key)} is not timed")
                try:
                    value = float(words[5])
                except ValueError:
                    raise FlowError(f"{where}: slack {words[5]!r} is not a number") from None
                if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
                    raise FlowError(f"{where}: {' '.join(key)} has slack {words[5]}, not timed")
                slacks[key] = value
            else:
                if len(words) != 2 or not words[1].isdigit():
                    raise FlowError(f"{where}: {line.strip()!r} is not a count")
                if words[0] in counts:
                    raise FlowError(f"{where}: {words[0]} given twice")
                counts[words[0]] = int(words[1])
    missing = [" ".join(key) for key in PATHS if key not in slacks]
    if missing:
        raise FlowError(f"{path}: no slack for {len(missing)} paths, first {missing[0]}")
    for name in ("antenna_nets", "unrouted_nets"):
        if name not in counts:
            raise FlowError(f"{path}: no {name}")
    return slacks, counts


def read_route_errors(path):
    """The detailed router's last DRC count, from its metrics."""
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path}: no detailedroute__route__drc_errors count")
    return value


def read_drc(path):
    """Markers in a KLayout report database, each item by its multiplicity."""
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a KLayout report database")
    markers = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise FlowError(f"{path}: multiplicity {multiplicity!r}")
        markers += int(multiplicity)
    return markers


def figures(folder):
    slacks, counts = read_timing(os.path.join(folder, "timing.txt"))
    route_errors = read_route_errors(os.path.join(folder, "logs", RUN, "5_2_route.json"))
    reports = sorted(glob.glob(os.path.join(folder, "drc", "*_full.lyrdb")))
    if len(reports) != 1:
        raise FlowError(f"{folder}/drc: {len(reports)} full DRC reports, expected 1")
    drc_markers = read_drc(reports[0])
    result = {
        "violations": route_errors + drc_markers + counts["antenna_nets"] + counts["unrouted_nets"],
        "route_drc_errors": route_errors,
        "drc_markers": drc_markers,
        "antenna_nets": counts["antenna_nets"],
        "unrouted_nets": counts["unrouted_nets"],
        "setup_slack_ns": min(value for key, value in slacks.items() if key[1] == "max"),
        "hold_slack_ns": min(value for key, value in slacks.items() if key[1] == "min"),
    }
    for corner in CORNERS:
        for delay, name in (("max", "setup"), ("min", "hold")):
            result[f"{name}_slack_{corner}_ns"] = min(
                value for key, value in slacks.items() if key[:2] == (corner, delay))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the flow's output folder (flow/run.sh OUT)")
    args = parser.parse_args(argv)
    try:
        found = figures(args.folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
