import sys
from pathlib import Path

import pytest

from invref.kickback import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import kickback_record  # noqa: E402


def result(peak=-24.0, recovery=15.0, residual=-2.0, drift=0.0, unrecovered=0):
    figures = {"kicks": 20, "packet_fc": 100.0, "peak_mv": peak, "unrecovered": unrecovered,
               "residual_mean_uv": residual, "residual_worst_uv": residual, "drift_uv": drift}
    if recovery is not None:
        figures["recovery_ns"] = recovery
    return [], figures


def records(corner="typical"):
    return {(corner, level, charge): result() for level in kickback_record.LEVELS
            for charge in kickback_record.CHARGES}


@pytest.mark.parametrize("first, last", [(-3.0, 5.0), (5.0, -3.0)])
def test_worst_over_levels_in_either_order(first, last):
    table = records()
    table["typical", "0.65", "100f"] = result(residual=first, peak=-30.0, recovery=18.0)
    table["typical", "0.85", "100f"] = result(residual=last, peak=-20.0, recovery=12.0)
    row = [row for row in kickback_record.worst_over_levels(table, ["typical"]) if row[1] == "100"][0]
    assert row[2] == "-30.0"
    assert row[3] == "18.0"
    assert row[5] == "5.00"


def test_comparison_verdicts():
    transistors = records()
    model = records()
    model["typical", "0.75", "100f"] = result(peak=-27.84)
    model["typical", "0.85", "100f"] = result(residual=0.5)
    model["typical", "0.65", "100f"] = result(peak=-24.0 * 1.14, recovery=15.0 * 0.86, residual=-0.1)
    verdicts = {(row[1], row[2]): row[12] for row in kickback_record.comparisons(transistors, model)}
    assert verdicts["0.75", "100"] == "outside"
    assert verdicts["0.85", "100"] == "outside"
    assert verdicts["0.65", "100"] == "within"
    assert verdicts["0.75", "10"] == "within"


def test_comparison_without_recovery():
    transistors = records()
    model = records()
    model["typical", "0.75", "30f"] = result(recovery=None, unrecovered=20)
    verdicts = {(row[1], row[2]): row[12] for row in kickback_record.comparisons(transistors, model)}
    assert verdicts["0.75", "30"] == "not recovered"


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        kickback_record.collect(tmp_path, ["typical"], kickback_record.transistor_path)


def test_rounded_zero_has_no_sign():
    assert kickback_record.fmt(-0.0004, 3) == "0.000"
    assert kickback_record.fmt(-0.0006, 3) == "-0.001"
