"""The logic bench: invref_tctl's testbench in Icarus on the RTL and on the final netlist."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = "benches/logic/invref_tctl_tb.sv"
RTL = "rtl/invref_tctl.sv"
NETLIST = "build/flow/results/ihp-sg13g2/invref_tctl/base/6_final.v"
CELLS = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
         "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")
COUNTS = ("checks", "failures", "unknown_outputs")

# 1575 checks take well under a second; this only stops a hung run
RUN_TIMEOUT_S = 120


class LogicError(Exception):
    pass


def read_counts(text, where):
    """The testbench's counts, each printed exactly once as "name = N"."""
    counts = {}
    for name in COUNTS:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise LogicError(f"{where}: {len(found)} lines of {name}, expected 1")
        if not found[0].isdigit():
            raise LogicError(f"{where}: {name} = {found[0]!r} is not a count")
        counts[name] = int(found[0])
    if counts["checks"] == 0:
        raise LogicError(f"{where}: the testbench made no checks")
    return counts


def simulate(view, sources, folder):
    """Compile and run the testbench on one view; its counts."""
    for source in sources:
        if not os.path.isfile(source):
            raise LogicError(f"{view}: {source} missing")
    image = os.path.join(folder, f"{view}.vvp")
    if os.path.exists(image):
        os.remove(image)
    compile_log = os.path.join(folder, f"{view}.compile.log")
    with open(compile_log, "w") as log:
        status = subprocess.run(["iverilog", "-g2012", "-o", image, *sources],
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0 or not os.path.isfile(image):
        raise LogicError(f"{view}: iverilog failed (exit {status}), see {compile_log}")
    try:
        result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{view}: vvp ran past {RUN_TIMEOUT_S} s") from None
    with open(os.path.join(folder, f"{view}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{view}: vvp failed (exit {result.returncode})")
    return read_counts(result.stdout, view)


def run(netlist, folder, pdk_root):
    os.makedirs(folder, exist_ok=True)
    bench = os.path.join(ROOT, BENCH)
    cells = [os.path.join(pdk_root, path) for path in CELLS]
    views = {
        "rtl": simulate("rtl", [bench, os.path.join(ROOT, RTL)], folder),
        "netlist": simulate("netlist", [bench, netlist, *cells], folder),
    }
    if views["rtl"]["checks"] != views["netlist"]["checks"]:
        raise LogicError(f"the RTL made {views['rtl']['checks']} checks and the netlist "
                         f"{views['netlist']['checks']}")
    figures = {name: sum(view[name] for view in views.values()) for name in COUNTS[1:]}
    for view, counts in views.items():
        figures[f"{view}_failures"] = counts["failures"]
        figures[f"{view}_unknown_outputs"] = counts["unknown_outputs"]
    figures["checks"] = views["rtl"]["checks"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.path.join(ROOT, NETLIST),
                        help="final netlist of the flow (default: make flow's)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build/logic")))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)
    try:
        figures = run(args.netlist, args.out, args.pdk_root)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
