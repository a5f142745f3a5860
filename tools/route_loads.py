#!/usr/bin/env python3
"""Route loads of the top level from the extracted macro, against the schematic's loads."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GROUND = "vss"
# a schematic load within this ratio of the route load is kept
KEEP_RATIO = (0.5, 1.5)

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?")


class NetlistError(Exception):
    pass


def value(text):
    """SPICE number with an optional scale and an optional F for farads (1.2f, 3e-15, 10fF)."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"not a capacitance: {text!r}")
    number, scale, _ = match.groups()
    # 1f alone is femto, never the unit
    return float(number) * SCALES.get(scale or "", 1.0)


def logical_lines(path):
    """(line number, text) with '+' continuations joined and comments dropped."""
    joined = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = re.split(r";|\s\$", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            continue
        joined.append((number, line))
    return joined


def read_netlist(path):
    """Cells of a SPICE file: ports, capacitors (name, a, b, farads) and instances (name, nodes, cell)."""
    cells = {}
    current = None
    for number, line in logical_lines(path):
        words = line.lower().split()
        where = f"{path}:{number}"
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            current = words[1]
            cells[current] = {"ports": [w for w in words[2:] if "=" not in w],
                              "capacitors": [], "instances": []}
            continue
        if words[0] == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            current = None
            continue
        if words[0].startswith("."):
            continue
        cell = cells.setdefault(current, {"ports": [], "capacitors": [], "instances": []})
        if words[0].startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{where}: capacitor line is not 'Cname a b value': {line!r}")
            try:
                farads = value(words[3])
            except NetlistError as error:
                raise NetlistError(f"{where}: {error}") from None
            cell["capacitors"].append((words[0], words[1], words[2], farads))
        elif words[0].startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            if len(plain) < 2:
                raise NetlistError(f"{where}: instance with no cell: {line!r}")
            cell["instances"].append((words[0], plain[:-1], plain[-1]))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return cells


def cell_of(path, name):
    cells = read_netlist(path)
    if name not in cells:
        raise NetlistError(f"{path}: no .subckt {name}")
    cell = cells[name]
    # capacitors inside an instance of a cell of the same file would go uncounted
    for instance, _, child in cell["instances"]:
        if child in cells:
            raise NetlistError(f"{path}: {name} is not flat ({instance} is a {child})")
    return cell


def net_totals(capacitors):
    """Farads on each net, from every capacitor that touches it."""
    totals = {}
    for _, first, second, farads in capacitors:
        # a capacitor from a net to itself holds no charge
        if first == second:
            continue
        totals[first] = totals.get(first, 0.0) + farads
        totals[second] = totals.get(second, 0.0) + farads
    return totals


def schematic_loads(top):
    """Load capacitors of the top level by net: {net: (name, farads)}."""
    loads = {}
    for name, first, second, farads in top["capacitors"]:
        if GROUND not in (first, second) or first == second:
            raise NetlistError(f"{name} is not a load to {GROUND}")
        net = second if first == GROUND else first
        if net in loads:
            raise NetlistError(f"{net} has two loads, {loads[net][0]} and {name}")
        loads[net] = (name, farads)
    return loads


def block_ports(top, ports_of, net):
    """(cell, port) pairs that a top-level net reaches in the extracted blocks."""
    reached = []
    for instance, nodes, cell in top["instances"]:
        if cell not in ports_of:
            continue
        ports = ports_of[cell]
        if len(nodes) != len(ports):
            raise NetlistError(f"{instance} has {len(nodes)} nodes, {cell} has {len(ports)} ports")
        hits = [port for node, port in zip(nodes, ports) if node == net]
        if len(hits) > 1:
            raise NetlistError(f"{net} reaches {len(hits)} ports of {instance}")
        reached += [(cell, port) for port in hits]
    return reached


def route_loads(top, ports_of, macro, blocks, extra=()):
    """Rows (net, capacitor, schematic farads, route farads, [(cell, port)]) for each load of the top level.

    top: the top-level cell of the schematic; ports_of: {cell: schematic ports} of the
    extracted blocks; macro: the flat extracted macro; blocks: {cell: its own extraction};
    extra: nets with no load in the schematic, reported with capacitor None and 0 F.
    """
    macro_totals = net_totals(macro["capacitors"])
    block_totals = {cell: net_totals(block["capacitors"]) for cell, block in blocks.items()}
    missing = sorted(set(ports_of) - set(blocks))
    if missing:
        raise NetlistError(f"no extraction of {', '.join(missing)}")
    loads = schematic_loads(top)
    for net in extra:
        if net in loads:
            raise NetlistError(f"{net} already has a load, {loads[net][0]}")
        loads[net] = (None, 0.0)
    rows = []
    for net, (name, farads) in loads.items():
        if net not in macro_totals:
            raise NetlistError(f"net {net} is missing from the extracted macro")
        reached = block_ports(top, ports_of, net)
        inside = 0.0
        for cell, port in reached:
            if port not in block_totals[cell]:
                raise NetlistError(f"port {port} is missing from the extraction of {cell}")
            inside += block_totals[cell][port]
        rows.append((net, name, farads, macro_totals[net] - inside, reached))
    return rows


def extracted_cells(config):
    """Cells that the configuration simulates from their layout."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    return [cell["name"] for cell in settings.get("cell", []) if "layout" in cell]


def revised(farads, route):
    """The schematic's load, or the route load rounded to 1 fF where they differ by more than half."""
    if farads > 0 and KEEP_RATIO[0] <= route / farads <= KEEP_RATIO[1]:
        return farads
    return round(route * 1e15) * 1e-15


def table(rows):
    lines = [f"{'net':8} {'schematic fF':>12} {'route fF':>9} {'ratio':>6} {'revised fF':>10}"]
    for net, name, farads, route, _ in rows:
        if name is None:
            lines.append(f"{net:8} {'-':>12} {route * 1e15:9.2f} {'-':>6} {'-':>10}")
            continue
        ratio = f"{route / farads:6.2f}" if farads else f"{'-':>6}"
        lines.append(f"{net:8} {farads * 1e15:12.1f} {route * 1e15:9.2f} {ratio} "
                     f"{revised(farads, route) * 1e15:10.0f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("macro", help="flat extracted netlist of the macro")
    parser.add_argument("leaves", help="folder with CELL.spice, each block's own extraction")
    parser.add_argument("--top", default=str(ROOT / "circuits/invref.spice"))
    parser.add_argument("--cell", default="invref", help="top-level cell")
    parser.add_argument("--circuits", default=str(ROOT / "circuits"), help="folder with each block's schematic")
    parser.add_argument("--net", action="append", default=[],
                        help="a top-level net with no load in the schematic, also reported")
    parser.add_argument("--config", default=str(ROOT / "signoff/invref.toml"),
                        help="configuration whose cells with a layout are extracted blocks")
    args = parser.parse_args(argv)

    try:
        top = cell_of(args.top, args.cell)
        cells = extracted_cells(args.config)
        if not cells:
            raise NetlistError(f"{args.config} has no cell with a layout")
        ports_of = {cell: cell_of(Path(args.circuits) / f"{cell}.spice", cell)["ports"] for cell in cells}
        blocks = {}
        for cell in cells:
            path = Path(args.leaves) / f"{cell}.spice"
            if not path.is_file():
                raise NetlistError(f"{path} is missing")
            blocks[cell] = cell_of(path, cell)
        rows = route_loads(top, ports_of, cell_of(args.macro, args.cell), blocks,
                           [net.lower() for net in args.net])
    except (NetlistError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"route_loads: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
