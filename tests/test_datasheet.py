import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet  # noqa: E402


def values(ugf, power):
    return {
        "ugf": {corner: [value] for corner, value in zip(datasheet.CORNERS, ugf)},
        "power_corners": {corner: [value] for corner, value in zip(datasheet.CORNERS, power)},
    }


def test_figure_of_merit_known_answer():
    lines = datasheet.figure_of_merit(values([50, 40, 45, 60], [0.4, 0.2, 0.3, 0.5]))
    text = "\n".join(lines)
    # 50 MHz x 2 pF / 0.4 mW and 40 x 2 / 0.2
    assert "     - 250" in text
    assert "     - 400" in text
    assert "     - 300" in text
    assert "     - 240" in text


def test_figure_of_merit_keeps_corners_apart():
    lines = datasheet.figure_of_merit(values([40, 60, 45, 50], [0.2, 0.5, 0.3, 0.4]))
    typical = lines.index("   * - typical")
    assert lines[typical + 3] == "     - 400"
    slow_hot = lines.index("   * - slow_hot")
    assert lines[slow_hot + 3] == "     - 240"


def test_missing_power_fails():
    broken = values([50, 40, 45, 60], [0.4, 0.2, 0.3, 0.5])
    del broken["power_corners"]["fast_cold"]
    with pytest.raises(SystemExit):
        datasheet.figure_of_merit(broken)
    with pytest.raises(SystemExit):
        datasheet.figure_of_merit({"ugf": broken["ugf"]})


def test_source_names_the_model_and_the_logic():
    drawn = ["invref_ota"]
    assert datasheet.source_text({"figure": "model.rise_error_pct"}, {"schematic"}, drawn).startswith("model")
    assert "RTL" in datasheet.source_text({"figure": "logic.failures"}, {"configured"}, drawn)
    assert datasheet.source_text({"figure": "loop.ugf_mhz"}, {"schematic"}, drawn).startswith("extracted invref_ota")
