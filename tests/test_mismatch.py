import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("mismatch", ROOT / "tools/mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)


def write_samples(folder, values, name="ugf_mhz"):
    for number, value in enumerate(values, start=1):
        run = folder / f"typical_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"ngspice header\n{name} = {value}\nother text = here\n")


def test_known_answer(tmp_path):
    write_samples(tmp_path, [50.0, 52.0, 54.0])
    row = mismatch.summarise(mismatch.collect(tmp_path), "ugf_mhz")
    assert row["count"] == 3
    assert row["mean"] == pytest.approx(52.0)
    assert row["sigma"] == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[3.0, -1.0, 7.0], [7.0, -1.0, 3.0]])
def test_worst_samples_in_both_orders(tmp_path, values):
    write_samples(tmp_path, values)
    row = mismatch.summarise(mismatch.collect(tmp_path), "ugf_mhz")
    assert (row["low"], row["low_sample"]) == (-1.0, 2)
    assert row["high"] == 7.0
    assert row["high_sample"] == values.index(7.0) + 1


def test_no_samples_fails(tmp_path):
    (tmp_path / "typical").mkdir()
    assert mismatch.main([str(tmp_path)]) == 1
    assert mismatch.main([str(tmp_path / "absent")]) == 1


def test_garbled_figure_fails(tmp_path):
    write_samples(tmp_path, ["5.0x"])
    with pytest.raises(mismatch.MismatchError):
        mismatch.collect(tmp_path)


def test_figure_missing_in_one_sample_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "typical_sample_2" / "run.log").write_text("nothing printed\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.summarise(mismatch.collect(tmp_path), "ugf_mhz")


def test_sample_without_log_fails(tmp_path):
    write_samples(tmp_path, [1.0])
    (tmp_path / "typical_sample_2").mkdir()
    assert mismatch.main([str(tmp_path)]) == 1
