import pytest
from test_extract import KNOWN, write_core_run

from invref import extract, kickback, model
from invref.model import BenchError


def test_core_deck_at_the_default_level_is_unchanged():
    # the sign-off model bench runs this deck, so it must stay as it was before the level was added
    plain = model.with_lines(model.CORE_DECK, [model.include("header.spice"), model.include("cells.spice")])
    assert model.core_deck("header.spice", "cells.spice") == plain
    assert model.core_deck("header.spice", "cells.spice", 0.75) == plain


@pytest.mark.parametrize("level", [0.65, 0.85])
def test_core_deck_rests_at_its_level(level):
    deck = model.core_deck("header.spice", "cells.spice", level)
    assert f"\nvref ref 0 {level:g}\n" in deck
    assert "vref ref 0 0.75" not in deck
    plain = model.with_lines(model.CORE_DECK, [model.include("header.spice"), model.include("cells.spice")])
    assert deck.replace(f"vref ref 0 {level:g}", "vref ref 0 0.75") == plain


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
