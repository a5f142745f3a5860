"""LU.b and wide-metal spacing on small layouts drawn here."""

import json
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import kit_rules  # noqa: E402

KIT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"


def write_gds(folder, boxes, name="layout.gds"):
    """GDS file with one top cell holding (layer name, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*kit_rules.LAYERS[layer])).insert(db.DBox(*corners))
    path = Path(folder) / name
    layout.write(str(path))
    return path


def results(folder, boxes):
    return {result.rule: result for result in kit_rules.check(write_gds(folder, boxes))}


# Latch-up tie distance

def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def test_tie_distance_just_inside_limit(tmp_path):
    result = results(tmp_path, tie(0, 0, 1, 1) + [("Activ", 15, 0, 20.5, 1)])["LU.b"]
    assert result.passed
    assert result.value == pytest.approx(19.5, abs=0.005)
    assert re.match(r"LU\.b worst N\+ to tie 19\.50 um at .* \(limit 20 um\) ok$", result.line)


def test_tie_distance_just_outside_limit(tmp_path):
    result = results(tmp_path, tie(0, 0, 1, 1) + [("Activ", 15, 0, 21.5, 1)])["LU.b"]
    assert not result.passed
    assert result.value == pytest.approx(20.5, abs=0.005)
    assert result.line.endswith("FAIL")


def test_tie_distance_is_euclidean(tmp_path):
    result = results(tmp_path, tie(0, 0, 1, 1) + [("Activ", 10, 10, 15, 15)])["LU.b"]
    assert result.value == pytest.approx(14 * math.sqrt(2), abs=0.005)
    assert result.passed


def test_far_end_of_a_long_area_fails(tmp_path):
    # the near end is close to the tie, only the far end is out of reach
    result = results(tmp_path, tie(0, 0, 1, 1) + [("Activ", 2, 0, 30, 1)])["LU.b"]
    assert result.value == pytest.approx(29, abs=0.005)
    assert not result.passed


def test_farthest_point_between_two_ties(tmp_path):
    boxes = tie(0, 0, 1, 1) + tie(39, 0, 40, 1) + [("Activ", 1.5, 0, 38.5, 1)]
    result = results(tmp_path, boxes)["LU.b"]
    assert result.value == pytest.approx(19, abs=0.005)
    assert result.passed


def test_tie_inside_nwell_does_not_count(tmp_path):
    boxes = tie(0, 0, 1, 1) + [("NWell", -1, -1, 2, 2), ("Activ", 5, 0, 6, 1)]
    result = results(tmp_path, boxes)["LU.b"]
    assert not result.passed
    assert "no substrate tie" in result.line


def test_nplus_inside_nwell_is_not_measured(tmp_path):
    boxes = tie(0, 0, 1, 1) + [("NWell", 40, -1, 50, 2), ("Activ", 42, 0, 48, 1)]
    result = results(tmp_path, boxes)["LU.b"]
    assert result.passed
    assert result.line == "LU.b no N+ area outside n-well"


def test_nsd_block_is_not_nplus(tmp_path):
    boxes = tie(0, 0, 1, 1) + [("Activ", 40, 0, 45, 1), ("nSD.block", 39, -1, 46, 2)]
    assert results(tmp_path, boxes)["LU.b"].line == "LU.b no N+ area outside n-well"


# Wide-metal spacing

def test_metal1_space_beside_wide_line(tmp_path):
    near = results(tmp_path, [("Metal1", 0, 0, 2, 0.5), ("Metal1", 0, 0.71, 2, 0.91)])["M1.e"]
    assert not near.passed
    assert near.value == pytest.approx(0.21)
    far = results(tmp_path, [("Metal1", 0, 0, 2, 0.5), ("Metal1", 0, 0.73, 2, 0.93)])["M1.e"]
    assert far.passed
    assert re.match(r"M1\.e wide space worst 0\.230 um at .* \(limit 0\.22 um\) ok$", far.line)


@pytest.mark.parametrize("layer, rule", [("Metal2", "M2.e"), ("Metal5", "M5.e")])
def test_upper_metal_space_beside_wide_line(tmp_path, layer, rule):
    near = results(tmp_path, [(layer, 0, 0, 2, 0.5), (layer, 0, 0.73, 2, 0.93)])[rule]
    assert not near.passed
    assert near.value == pytest.approx(0.23)
    far = results(tmp_path, [(layer, 0, 0, 2, 0.5), (layer, 0, 0.75, 2, 0.95)])[rule]
    assert far.passed
    assert far.value == pytest.approx(0.25)


def test_line_exactly_at_width_limit_is_not_wide(tmp_path):
    boxes = [("Metal2", 0, 0, 2, 0.39), ("Metal2", 0, 0.6, 2, 0.8)]
    assert results(tmp_path, boxes)["M2.e"].line == "M2.e no wide line on Metal2"


def test_short_parallel_run_is_not_flagged(tmp_path):
    result = results(tmp_path, [("Metal1", 0, 0, 5, 0.5), ("Metal1", 1, 0.7, 1.9, 0.9)])["M1.e"]
    assert result.passed
    assert result.value is None


def test_narrow_pair_is_not_flagged(tmp_path):
    result = results(tmp_path, [("Metal1", 0, 0, 5, 0.2), ("Metal1", 0, 0.4, 5, 0.6)])["M1.e"]
    assert result.passed
    assert result.line == "M1.e no wide line on Metal1"


def test_notch_beside_wide_part_is_flagged(tmp_path):
    boxes = [("Metal1", 0, 0, 3, 0.5), ("Metal1", 0, 0.5, 0.2, 0.91), ("Metal1", 0, 0.71, 3, 0.91)]
    result = results(tmp_path, boxes)["M1.e"]
    assert not result.passed
    assert result.value == pytest.approx(0.21)


def test_very_wide_line_needs_larger_space(tmp_path):
    near = results(tmp_path, [("Metal3", 0, 0, 20, 12), ("Metal3", 0, 12.59, 20, 13)])
    assert not near["M3.f"].passed
    assert near["M3.f"].value == pytest.approx(0.59)
    assert near["M3.e"].passed
    far = results(tmp_path, [("Metal3", 0, 0, 20, 12), ("Metal3", 0, 12.61, 20, 13)])
    assert far["M3.f"].passed


def test_very_wide_line_with_short_run_is_not_flagged(tmp_path):
    result = results(tmp_path, [("Metal1", 0, 0, 20, 12), ("Metal1", 5, 12.3, 14, 13)])["M1.f"]
    assert result.passed
    assert result.value is None


def test_topmetal2_space_beside_wide_line(tmp_path):
    near = results(tmp_path, [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 10.9, 60, 13)])
    assert not near["TM2.bR"].passed
    assert near["TM2.bR"].value == pytest.approx(4.9)
    far = results(tmp_path, [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 11.1, 60, 13)])
    assert far["TM2.bR"].passed
    assert far["TM2.bR"].value == pytest.approx(5.1)


def test_topmetal2_inside_inductor_is_not_wide(tmp_path):
    boxes = [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 10.9, 60, 13), ("IND", -1, -1, 61, 14)]
    assert results(tmp_path, boxes)["TM2.bR"].line == "TM2.bR no wide line on TopMetal2"


# Command line and unreadable input

def test_clean_layout_passes(tmp_path, capsys):
    boxes = tie(0, 0, 1, 1) + [("Activ", 5, 0, 10, 1), ("Metal1", 0, 5, 2, 5.5),
                               ("Metal1", 0, 5.8, 2, 6)]
    assert kit_rules.main([str(write_gds(tmp_path, boxes))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 + len(kit_rules.WIDE_RULES) + 1
    assert lines[-1] == "kit_rules PASS"


def test_command_line_fails_on_violation(tmp_path):
    path = write_gds(tmp_path, [("Metal1", 0, 0, 2, 0.5), ("Metal1", 0, 0.71, 2, 0.91)])
    run = subprocess.run([sys.executable, str(ROOT / "tools/kit_rules.py"), str(path)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1] == "kit_rules FAIL"


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(kit_rules.CheckError):
        kit_rules.check(tmp_path / "absent.gds")
    assert kit_rules.main([str(tmp_path / "absent.gds")]) != 0
    captured = capsys.readouterr()
    assert "absent.gds" in captured.err
    assert captured.out.strip() == "kit_rules FAIL"


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(kit_rules.CheckError):
        kit_rules.check(path)
    assert kit_rules.main([str(path)]) != 0
    assert capsys.readouterr().out.strip() == "kit_rules FAIL"


def test_empty_cell_fails(tmp_path):
    with pytest.raises(kit_rules.CheckError, match="no shapes"):
        kit_rules.check(write_gds(tmp_path, []))


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path, [("Metal1", 0, 0, 2, 0.5)])
    with pytest.raises(kit_rules.CheckError, match="no cell nocell"):
        kit_rules.check(path, "nocell")
    assert kit_rules.main([str(path), "--cell", "nocell"]) != 0


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("ONE", "TWO"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 500, 500))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(kit_rules.CheckError, match="2 top cells"):
        kit_rules.check(path)
    assert [result.rule for result in kit_rules.check(path, "TWO")][0] == "LU.b"


# Figures against the kit's files

def test_layers_match_kit_layer_properties():
    text = (KIT_TECH / "sg13g2.lyp").read_text()
    sources = dict(re.findall(r"<name>([^<]*)</name>\s*<source>(\d+/\d+)", text))
    for name, (layer, datatype) in kit_rules.LAYERS.items():
        kit_name = name if "." in name else f"{name}.drawing"
        assert sources[kit_name] == f"{layer}/{datatype}", name


def test_limits_match_kit_deck():
    values = json.loads((KIT_TECH / "drc/rule_decks/sg13g2_tech_default.json").read_text())
    rules = values["drc_rules"]
    assert kit_rules.LU_B_LIMIT == rules["LU_b"]
    for rule in kit_rules.WIDE_RULES:
        key = rule.name.replace(".", "_")
        if re.match(r"M[2-5]_", key):
            key = "Mn_" + key[3:]
        assert (rule.width, rule.run, rule.space) == (
            rules[f"{key}_w"], rules[f"{key}_cr"], rules[key]), rule.name
