"""Run a bench under plain ngspice, with stand-ins in place of the kit's circuits."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_bench(folder, bench, includes, params=""):
    """Run benches/BENCH.sp in folder with `includes` for circuits/invref.spice.

    Returns ngspice's output and the figures it printed as "name = number".
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = [f".param vdd=1.2 {params}"] + [f".include {path}" for path in includes]
    # the first include of a circuit takes the stand-ins, the others go
    deck = (ROOT / f"benches/{bench}.sp").read_text()
    circuits = re.compile(r"^\.include circuits/\S+\.spice\n", re.M)
    first = circuits.search(deck)
    if first is None:
        pytest.fail(f"benches/{bench}.sp includes no circuit")
    deck = deck[:first.start()] + "\n".join(lines) + "\n" + circuits.sub("", deck[first.start():])
    (Path(folder) / f"{bench}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result, figures
