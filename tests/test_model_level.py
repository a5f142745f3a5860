import re
import shutil
import subprocess

import pytest
from decks import ROOT
from test_extract import KNOWN, write_core_run

from invref import extract, kickback, model
from invref.extract import INN, INP, OUT, X1
from invref.model import BenchError


def plain_deck(part):
    return model.with_lines(model.CORE_DECK, [model.include("header.spice"), model.include("cells.spice"),
                                              f".param part={part}"])


def test_core_deck_at_the_default_level_is_unchanged():
    # the sign-off model bench runs this deck, so it must stay as it was before the level was added
    assert model.core_deck("header.spice", "cells.spice") == plain_deck(1)
    assert model.core_deck("header.spice", "cells.spice", 0.75) == plain_deck(1)
    assert model.core_deck("header.spice", "cells.spice", 0.75, "ac") == plain_deck(2)


@pytest.mark.parametrize("level", [0.65, 0.85])
@pytest.mark.parametrize("part, number", [("rest", 1), ("ac", 2)])
def test_core_deck_rests_at_its_level(level, part, number):
    deck = model.core_deck("header.spice", "cells.spice", level, part)
    assert f"\nvref ref 0 {level:g}\n" in deck
    assert "vref ref 0 0.75" not in deck
    assert deck.replace(f"vref ref 0 {level:g}", "vref ref 0 0.75") == plain_deck(number)


REST = {"vx1": 0.8123456789, "vd3": 0.7012345678, "vout": 0.7518804, "i5": 6.066e-05, "i7": 2.0216e-04}


@pytest.mark.parametrize("part, number", [("m6", 3), ("mirror", 4)])
def test_sweeps_force_the_rest_point(part, number):
    deck = model.core_deck("header.spice", "cells.spice", 0.75, part, REST)
    assert f"\n.param part={number}\n" in deck
    for line in ("vin_forced in_forced 0 0.7518804", "vout_forced out_forced 0 0.7518804",
                 "vx1_forced xforced.xota.x1 0 0.8123456789", "vd3_forced xforced.xota.d3 0 0.7012345678"):
        assert f"\n{line}\n" in deck
    for line in model.FORCED_LINES:
        assert f"\n{line}\n" not in deck


@pytest.mark.parametrize("part", ["m6", "mirror"])
def test_sweep_without_the_rest_point_fails(part):
    with pytest.raises(BenchError, match="rest point"):
        model.core_deck("header.spice", "cells.spice", 0.75, part)


def test_core_deck_without_a_forced_source_fails(tmp_path, monkeypatch):
    deck = tmp_path / "model_core.sp"
    deck.write_text(model.CORE_DECK.read_text().replace("vx1_forced xforced.xota.x1 0 0.8", "vx1_forced xforced.xota.x1 0 0.7"))
    monkeypatch.setattr(model, "CORE_DECK", deck)
    with pytest.raises(BenchError, match="exactly once"):
        model.core_deck("header.spice", "cells.spice", 0.75, "m6", REST)


def test_core_deck_without_its_reference_line(tmp_path, monkeypatch):
    deck = tmp_path / "model_core.sp"
    deck.write_text(model.CORE_DECK.read_text().replace(model.REST_LINE, "vref ref 0 0.7"))
    monkeypatch.setattr(model, "CORE_DECK", deck)
    with pytest.raises(BenchError, match="exactly once"):
        model.core_deck("header.spice", "cells.spice", 0.65)


@pytest.mark.parametrize("level, text", [(0.65, "0.65"), (0.75, "0.75"), (0.85, "0.85")])
def test_parameter_file_carries_its_level(tmp_path, level, text):
    path = tmp_path / model.PARAMS_FILE
    path.write_text(model.param_text(KNOWN, level))
    assert path.read_text().count("\n") == 1
    values = kickback.read_parameters(path, text)
    assert values["extraction_level"] == pytest.approx(level)
    assert values["gm6"] == pytest.approx(KNOWN["gm6"], rel=1e-5)
    other = "0.75" if text != "0.75" else "0.65"
    with pytest.raises(kickback.MeasureError, match=f"not at {other} V"):
        kickback.read_parameters(path, other)


@pytest.mark.parametrize("argument", ["0.95", "0.5", "abc", ""])
def test_level_outside_the_input_range_or_garbled_fails(argument, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        model.main(["--level", argument])
    assert stop.value.code == 2


def test_core_run_at_another_level_fails(tmp_path):
    write_core_run(tmp_path)
    extract.extract(*model.core_responses(tmp_path, 0.75))
    for level in (0.65, 0.85):
        with pytest.raises(BenchError, match=f"not at its {level} V input"):
            model.core_responses(tmp_path, level)


# A stand-in OTA with the inner nodes that the core deck reaches: d3 0.3 V
# below the mirror's supply, x1 at 0.7 V plus 100 times the input difference
# and 2 mV of offset, and M6 as 0.5 mS from its supply less x1 into 3 kOhm.
CORE_OTA = """
.subckt invref_ota inp inn out vdd vdd1 vss ibias vcn pd_b
rdiode ibias vss 40k
rmirror vdd1 d3 5k
itail d3 vss 60u
rx1 x1 vss 100k
bx1 vss x1 i = 7u + 1m*(v(inp) - v(inn) + 2m)
bstage vdd out i = 0.5m*(v(vdd) - v(x1))
rload out vss 3k
.ends invref_ota
"""


def run_part(folder, part, rest=None):
    text = model.core_deck(folder / "header.spice", folder / "blocks.spice", 0.75, part, rest)
    (folder / f"{part}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{part}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "rror" not in output and "failed" not in output, output


def test_core_parts_on_a_known_core(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    blocks = (ROOT / "tests/cases/standin_blocks.spice").read_text()
    blocks, count = re.subn(r"(?ms)^\.subckt invref_ota .*?^\.ends invref_ota\n", "", blocks)
    assert count == 1
    (tmp_path / "blocks.spice").write_text(blocks + CORE_OTA)
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")

    run_part(tmp_path, "rest")
    rest = extract.read_figures(tmp_path / "rest.txt", model.REST_NAMES)
    # the follower closed: out = 1.5 (1.2 V - x1) and x1 = 0.7 V + 100 (0.752 V - out)
    vout = 1.5 * (0.5 - 75.2) / (1 - 150)
    vx1 = 1.2 - vout / 1.5
    assert rest["vout"] == pytest.approx(vout, abs=1e-6)
    assert rest["vx1"] == pytest.approx(vx1, abs=1e-6)
    assert rest["vd3"] == pytest.approx(0.9, abs=1e-6)
    assert rest["i5"] == pytest.approx(60e-6, rel=1e-5)
    assert rest["i7"] == pytest.approx(0.5e-3 * (1.2 - vx1), rel=1e-5)
    for part in ("ac", "m6", "mirror"):
        run_part(tmp_path, part, rest)

    frequency, admittance, _, _, laws = model.core_responses(tmp_path, 0.75)
    assert len(frequency) == 121
    low = admittance[:, :, 0].real
    assert low[X1, X1] == pytest.approx(1e-5, rel=1e-3)
    assert low[X1, INP] == pytest.approx(-1e-3, rel=1e-3)
    assert low[X1, INN] == pytest.approx(1e-3, rel=1e-3)
    assert low[OUT, X1] == pytest.approx(0.5e-3, rel=1e-3)
    assert low[OUT, OUT] == pytest.approx(1 / 3e3, rel=1e-3)

    # x1 from 0.3 V below rest to 0.15 V above it, d3 0.15 V either side, in 1 mV steps
    drive, stage = laws["m6"]
    assert len(drive) == 451 and drive.min() == pytest.approx(-0.15) and drive.max() == pytest.approx(0.3)
    assert stage == pytest.approx(0.5e-3 * (1.2 - vx1 + drive), rel=1e-4)
    drive, mirror = laws["m3"]
    assert len(drive) == 301 and drive.min() == pytest.approx(-0.15) and drive.max() == pytest.approx(0.15)
    assert mirror == pytest.approx((0.3 + drive) / 5e3 / 2, rel=1e-4)
