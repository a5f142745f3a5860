#!/usr/bin/env python3
"""Write circuits/invref_tctl.spice from the flow's final netlist and DEF."""

import argparse
import os
import re
import sys
from collections import Counter

PORTS = ("vdd", "vss", "en", "test", "sel", "en_i", "en_ib", "en_v", "en_vb", "pd", "pd_b")
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Fill cells hold no devices. Antenna diodes and decaps do, but the final
# netlist leaves them out with the fill, so a layout with any is refused.
FILL = re.compile(r"sg13g2_fill_\d+$")
DEVICE_PHYSICAL = re.compile(r"sg13g2_(antennanp|decap_\d+)$")


class NetlistError(Exception):
    pass


def plain(name):
    """A Verilog or DEF name without its escapes."""
    return name.replace("\\", "")


def kit_ports(path):
    """Port order of each kit cell, from the kit's SPICE."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: missing")
    ports = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"{path}: no subcircuits")
    return ports


def read_netlist(path):
    """Ports and instances of the one module in a structural Verilog netlist."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: missing")
    with open(path) as handle:
        text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", handle.read(), flags=re.S)
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise NetlistError(f"{path}: {len(modules)} modules, expected 1")
    name, _, body = modules[0]
    if name != "invref_tctl":
        raise NetlistError(f"{path}: module {name}, expected invref_tctl")

    directions = {}
    instances = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output"):
            for port in statement.split()[1:]:
                directions[plain(port.strip(","))] = keyword
        elif keyword == "wire":
            continue
        elif keyword == "assign" or "'b" in statement or "'h" in statement:
            raise NetlistError(f"{path}: {statement!r}: only cell instances are written to SPICE")
        else:
            found = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement)
            if found is None:
                raise NetlistError(f"{path}: can't read {statement!r}")
            cell, instance, connections = found.groups()
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
                if not net.strip():
                    raise NetlistError(f"{path}: {instance} leaves pin {pin} open")
                pins[pin] = plain(net.strip())
            if not pins or len(pins) != connections.count("."):
                raise NetlistError(f"{path}: can't read the pins of {instance}")
            instances.append((cell, plain(instance), pins))
    return directions, instances


def read_components(path):
    """Instance name and cell of every component in the DEF."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if section is None:
        raise NetlistError(f"{path}: no COMPONENTS section")
    components = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), re.M)
    if len(components) != int(section.group(1)):
        raise NetlistError(f"{path}: {len(components)} components, the header says {section.group(1)}")
    return {plain(name): cell for name, cell in components}


def spice(netlist, def_path, kit, source):
    directions, instances = read_netlist(netlist)
    if sorted(directions) != sorted(PORTS[2:]):
        raise NetlistError(f"{netlist}: ports {sorted(directions)}, expected {sorted(PORTS[2:])}")

    # the layout holds the netlist's cells and fill, nothing else
    components = read_components(def_path)
    for cell, instance, _ in instances:
        if components.get(instance) != cell:
            raise NetlistError(f"{def_path}: no {cell} {instance} of the netlist")
    logic = {instance for _, instance, _ in instances}
    fill = Counter()
    for instance, cell in components.items():
        if instance in logic:
            continue
        if FILL.match(cell):
            fill[cell] += 1
        elif DEVICE_PHYSICAL.match(cell):
            raise NetlistError(f"{def_path}: {cell} {instance} has devices but no place in the netlist")
        else:
            raise NetlistError(f"{def_path}: {cell} {instance} is not in the netlist")

    lines = []
    for cell, instance, pins in instances:
        if cell not in kit:
            raise NetlistError(f"{netlist}: {cell} is not a kit cell")
        nets = []
        for port in kit[cell]:
            if port in SUPPLIES:
                nets.append(SUPPLIES[port])
            elif port in pins:
                nets.append(pins.pop(port))
            else:
                raise NetlistError(f"{netlist}: {instance} has no connection to {cell} pin {port}")
        if pins:
            raise NetlistError(f"{netlist}: {instance} connects {sorted(pins)}, which {cell} lacks")
        lines.append(f"x{instance} {' '.join(nets)} {cell}")

    fill_text = ", ".join(f"{count} {cell}" for cell, count in sorted(fill.items())) or "none"
    header = [
        f"* Generated by tools/tctl_spice.py from {source}, do not edit",
        "* invref_tctl: test mode decoder, the kit cells of the stock flow's final netlist",
        "*",
        "* Fill cells hold no devices and are left out (in this layout: " + fill_text + ").",
        "* The kit has no tap cells. Antenna diodes and decaps would load the nets and",
        "* supplies, so the script refuses a layout with any; this one has none.",
        "",
        f".subckt invref_tctl {' '.join(PORTS)}",
    ]
    return "\n".join(header + lines + [".ends invref_tctl"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="6_final.v of the flow")
    parser.add_argument("--def", dest="def_path", help="6_final.def (default: beside the netlist)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)
    def_path = args.def_path or os.path.splitext(args.netlist)[0] + ".def"
    try:
        text = spice(args.netlist, def_path, kit_ports(os.path.join(args.pdk_root, KIT_SPICE)),
                     os.path.normpath(args.netlist))
    except NetlistError as error:
        print(f"tctl_spice: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
