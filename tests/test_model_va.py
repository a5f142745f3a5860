"""The compiled Verilog-A model against its own equations, under plain ngspice."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from decks import ROOT
from invref import extract, measure, model
from invref.extract import INN, INP, OUT, X1
from test_extract import KNOWN

PINS = [INP, INN, OUT]
PIN_NAMES = ["inp", "inn", "out"]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """A folder with the model compiled from model/invref.va and a .spiceinit that loads it."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run(["openvaf", str(ROOT / "model/invref.va"), "-o", str(folder / "invref.osdi")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'invref.osdi'}\n")
    return folder


def simulate(folder, name, text, init=None):
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init or folder))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "rror" not in output and "failed" not in output, output
    return output


def pin_deck(analysis):
    rest = KNOWN["vout"]
    # tight tolerances, so Newton's own error stays below the comparison's
    return f"""model pins
.options reltol=1e-7 vntol=1e-10 abstol=1e-15
{extract.param_line(KNOWN)}
.include {ROOT / "model/invref_top.spice"}
vinp inp 0 dc {rest} ac 0
vinn inn 0 dc {rest} ac 0
vout out 0 dc {rest + 0.01} ac 0
ncore inp inn out 0 invref_core
.control
set numdgt=10
{analysis}
.endc
.end
"""


def test_small_signal_matches_the_equations(folder):
    runs = []
    for pin in ("vinp", "vinn", "vout"):
        runs += [f"alter @{pin}[acmag] = 1", "ac dec 10 1k 1g",
                 f"wrdata ac_{pin}.txt vinp#branch vinn#branch vout#branch", f"alter @{pin}[acmag] = 0"]
    simulate(folder, "pins", pin_deck("\n".join(runs)))

    frequency = None
    measured = np.zeros((3, 3, 61), dtype=complex)
    for column, pin in enumerate(("vinp", "vinn", "vout")):
        frequency, currents = extract.read_ac(folder / f"ac_{pin}.txt", 3)
        for row in range(3):
            measured[row, column] = -currents[row]

    # the equations at the pins, x1 eliminated; the rest point moves gm6 a little
    # at out = vout + 10 mV only through go2, which is linear
    full = extract.core_admittance(KNOWN, frequency)
    expected = np.empty_like(measured)
    for k in range(len(frequency)):
        matrix = full[:, :, k]
        inner = matrix[np.ix_(PINS, PINS)]
        expected[:, :, k] = inner - np.outer(matrix[PINS, X1], matrix[X1, PINS]) / matrix[X1, X1]
    for row in range(3):
        for column in range(3):
            scale = np.abs(expected[row, column]) + 1e-9
            error = np.max(np.abs(measured[row, column] - expected[row, column]) / scale)
            assert error < 1e-3, f"{PIN_NAMES[row]} from {PIN_NAMES[column]}: {error:.2e}"


def test_large_signal_matches_the_equations(folder):
    simulate(folder, "law", pin_deck("dc vinp 0.742 0.762 0.0005\nwrdata law.txt vout#branch v(ncore#d3)"))
    level, (current, mirror) = extract.read_sweep(folder / "law.txt", 2)
    p = KNOWN
    difference = p["i5"] * np.tanh(p["gm1"] * (level - p["vout"]) / p["i5"])
    # x1 drops by id/go1, so M6's source-gate voltage rises by as much
    drive = difference / p["go1"]
    sourced = extract.ekv_current(drive, p["gm6"], p["i7"], p["nvt6"])
    expected = p["i7"] - sourced + p["go2"] * 0.01
    assert -current == pytest.approx(expected, rel=1e-6, abs=1e-10)
    # M3 carries M1's current, at a VSG that d3's rise lowers
    m1 = p["i5"] / 2 - difference / 2
    assert extract.ekv_current(-mirror, p["gm3"], p["i5"] / 2, p["nvt3"]) == pytest.approx(m1, rel=1e-5)


def test_sink_limits_the_fall(folder):
    simulate(folder, "sink", pin_deck("alter @vinp[dc] = 0.5\nop\nlet sink = -i(vout)\n"
                                      "echo \"sink = $&sink\" > sink.txt"))
    sink = extract.read_figures(folder / "sink.txt", ["sink"])["sink"]
    assert sink == pytest.approx(KNOWN["i7"] + KNOWN["go2"] * 0.01, rel=1e-3)


def test_step_bench_runs_on_the_model(folder):
    run = folder / "step"
    run.mkdir()
    (run / "model_params.spice").write_text(extract.param_line(KNOWN) + "\n")
    deck = model.with_lines(model.STEP_DECK, [".param vdd=1.2", model.include(run / "model_params.spice"),
                                              model.include(model.MODEL_TOP)],
                            replaces=".include circuits/invref.spice")
    simulate(run, "step", deck, init=folder)
    figures = measure.step_figures(str(run))
    for edge in ("rise", "fall"):
        assert 3 < figures[f"settle_{edge}_ns"] < 60
    assert abs(figures["swing_error_mv"]) < 1
