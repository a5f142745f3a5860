import os
import shutil
import subprocess
from pathlib import Path

import pytest

from invref import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
BENCH = str(ROOT / logic.BENCH)

COUNTS_TEXT = "checks = 201\nfailures = 3\nunknown_outputs = 1\n"


@pytest.fixture(autouse=True)
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


# reading the counts

def test_counts_known_answer():
    assert logic.read_counts(COUNTS_TEXT, "case") == {
        "checks": 201, "failures": 3, "unknown_outputs": 1}


@pytest.mark.parametrize("text", [
    "checks = 201\nfailures = 0\n",
    "checks = 201\nfailures = 0\nfailures = 0\nunknown_outputs = 0\n",
    "checks = 201\nfailures = x\nunknown_outputs = 0\n",
    "checks = 201\nfailures = -1\nunknown_outputs = 0\n",
    "checks = 0\nfailures = 0\nunknown_outputs = 0\n",
    "",
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(logic.LogicError):
        logic.read_counts(text, "case")


def patched_rtl(patch, folder):
    """A copy of the RTL with a deliberate test bug applied."""
    copy = folder / logic.RTL
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / logic.RTL, copy)
    with open(patch) as handle:
        subprocess.run(["patch", "-s", "-p1", "-d", str(folder)], stdin=handle, check=True)
    return str(copy)


# the testbench on known designs

def test_rtl_passes(tmp_path):
    counts = logic.simulate("rtl", [BENCH, str(ROOT / logic.RTL)], str(tmp_path))
    assert counts == {"checks": 1575, "failures": 0, "unknown_outputs": 0}


def test_netlist_passes(tmp_path):
    cells = [os.path.join(PDK_ROOT, path) for path in logic.CELLS]
    counts = logic.simulate("netlist", [BENCH, str(CASES / "tctl/final.v"), *cells], str(tmp_path))
    assert counts == {"checks": 1575, "failures": 0, "unknown_outputs": 0}


def test_swapped_sel_fails_every_test_mode_check(tmp_path):
    # 8 reset checks and the 384 of the 1536 sequence steps with EN and TEST high
    rtl = patched_rtl(ROOT / "tests/faults/sel_polarity.patch", tmp_path / "copy")
    counts = logic.simulate("rtl", [BENCH, rtl], str(tmp_path))
    assert counts["failures"] == 392
    assert counts["unknown_outputs"] == 0


def test_unknown_enable_at_reset_is_counted(tmp_path):
    # 17 reset checks have SEL unknown or open: 8 in power-down, 5 with
    # EN high and TEST low, and 4 as EN falls with TEST high
    rtl = patched_rtl(CASES / "logic/x_pessimistic.patch", tmp_path / "copy")
    counts = logic.simulate("rtl", [BENCH, rtl], str(tmp_path))
    assert counts["unknown_outputs"] == 17
    assert counts["failures"] == 17


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module invref_tctl (input logic test); assign nothing = test; endmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate("rtl", [BENCH, str(broken)], str(tmp_path))


def test_missing_netlist_fails(tmp_path):
    assert logic.main(["--netlist", str(tmp_path / "none.v"), "--out", str(tmp_path)]) == 1
