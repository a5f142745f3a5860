import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "views" / "invref.v"
SPICE = ROOT / "circuits" / "invref.spice"
LEF = "build/layout/invref.lef"
TABLE = ROOT / "doc" / "macro_pins.rst"
sys.path.insert(0, str(ROOT / "tools"))
import lef_pins  # noqa: E402

PORTS = ["vdd", "vss", "vin", "vfb", "vout", "en", "test", "sel", "atest"]
LEF_DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}


class ViewError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def yosys_ports(view, folder):
    """Port directions of the black box as Yosys reads it with read_slang."""
    netlist = folder / "invref.json"
    script = f"read_slang {view}; hierarchy -top invref; write_json {netlist}"
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise ViewError(f"yosys fails on {view}:\n{log[-2000:]}")
    warnings = [line for line in log.splitlines() if re.search(r"\bwarning\b", line, re.I)]
    if warnings:
        raise ViewError(f"yosys warns on {view}: {warnings}")

    module = json.loads(netlist.read_text())["modules"]["invref"]
    if module["attributes"].get("blackbox") not in ("1", "00000000000000000000000000000001"):
        raise ViewError(f"{view}: invref is not marked blackbox")
    if module["cells"]:
        raise ViewError(f"{view}: the black box holds {sorted(module['cells'])}")
    return {name: port["direction"] for name, port in module["ports"].items()}


def icarus_ports(view, folder):
    """Ports of the black box in order, with directions, from Icarus's compiled view.

    The order comes from Icarus because read_slang in this Yosys numbers the
    port named test first (its port ids follow the order in which names were
    first seen), so Yosys's own order is not the declared one.
    """
    compiled = folder / "invref.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(compiled), str(view)],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or result.stdout or result.stderr:
        raise ViewError(f"iverilog on {view}:\n{result.stdout}{result.stderr}")

    text = compiled.read_text()
    scope = re.search(r'\.scope module, "invref" "invref".*?\n((?:\s+\.(?:timescale|port_info)[^\n]*\n)*)', text)
    if scope is None:
        raise ViewError(f"{compiled}: no module invref")
    found = re.findall(r'\.port_info (\d+) /(\w+) 1 "(\w+)";', scope.group(1))
    if len(found) != scope.group(1).count(".port_info"):
        raise ViewError(f"{compiled}: can't read every .port_info line (a port wider than one bit?)")
    if [int(index) for index, _, _ in found] != list(range(len(found))):
        raise ViewError(f"{compiled}: port indices {[index for index, _, _ in found]}")
    return [(name, direction.lower()) for _, direction, name in found]


def spice_ports(path):
    """Ports of .subckt invref, continuation lines included."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    headers = [line.split() for line in lines if line.lower().split()[:2] == [".subckt", "invref"]]
    if len(headers) != 1:
        raise ViewError(f"{path}: {len(headers)} subcircuits invref, expected 1")
    ports = headers[0][2:]
    if any("=" in port for port in ports):
        raise ViewError(f"{path}: parameters on .subckt invref")
    return ports


def lef_directions(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing; make macro builds it")
    macro = lef_pins.read(path)
    if macro.name != "invref":
        raise ViewError(f"{path}: macro {macro.name}, expected invref")
    directions = {}
    for name, pin in macro.pins.items():
        if pin.direction not in LEF_DIRECTIONS:
            raise ViewError(f"{path}: pin {name} is {pin.direction}, which has no Verilog direction")
        directions[name] = LEF_DIRECTIONS[pin.direction]
    return directions


def mismatches(yosys, icarus, spice, lef):
    """Every way the view disagrees with the subcircuit and the LEF."""
    problems = []
    names = [name for name, _ in icarus]
    if names != spice:
        problems.append(f"Verilog port order {names}, subcircuit {spice}")
    if dict(icarus) != yosys:
        problems.append(f"Icarus reads {dict(icarus)}, Yosys {yosys}")
    if yosys != lef:
        wrong = sorted(set(yosys.items()) ^ set(lef.items()))
        problems.append(f"Verilog and LEF disagree on {wrong}")
    return problems


def check(view, folder, lef=ROOT / LEF):
    return mismatches(yosys_ports(view, folder), icarus_ports(view, folder),
                      spice_ports(SPICE), lef_directions(lef))


# the view against the subcircuit and the LEF

def test_subcircuit_ports():
    assert spice_ports(SPICE) == PORTS


def test_view_reads_cleanly(tmp_path):
    assert sorted(yosys_ports(VIEW, tmp_path)) == sorted(PORTS)
    assert [name for name, _ in icarus_ports(VIEW, tmp_path)] == PORTS


def test_view_matches_subcircuit_and_lef(tmp_path):
    assert check(VIEW, tmp_path) == []


def test_view_directions_known_answer(tmp_path):
    assert dict(icarus_ports(VIEW, tmp_path)) == {
        "vdd": "inout", "vss": "inout", "vin": "input", "vfb": "input", "vout": "output",
        "en": "input", "test": "input", "sel": "input", "atest": "inout"}


# the checks on broken copies of the view

def broken_view(folder, old, new):
    text = VIEW.read_text()
    assert old in text
    copy = folder / "invref.v"
    copy.write_text(text.replace(old, new))
    return copy


def test_swapped_ports_are_caught(tmp_path):
    view = broken_view(tmp_path, "input  wire vin,\n    input  wire vfb,",
                       "input  wire vfb,\n    input  wire vin,")
    problems = check(view, tmp_path)
    assert len(problems) == 1
    assert problems[0].startswith("Verilog port order ['vdd', 'vss', 'vfb', 'vin'")


def test_wrong_direction_is_caught(tmp_path):
    view = broken_view(tmp_path, "output wire vout", "inout  wire vout")
    problems = check(view, tmp_path)
    assert problems == ["Verilog and LEF disagree on [('vout', 'inout'), ('vout', 'output')]"]


def test_missing_port_is_caught(tmp_path):
    view = broken_view(tmp_path, "    input  wire sel,\n", "")
    problems = check(view, tmp_path)
    assert len(problems) == 2
    assert "('sel', 'input')" in problems[1]


def test_assignment_in_the_black_box_is_caught(tmp_path):
    view = broken_view(tmp_path, ");\nendmodule", ");\n    assign vout = vin;\nendmodule")
    with pytest.raises(ViewError, match="holds"):
        yosys_ports(view, tmp_path)


def test_missing_blackbox_attribute_is_caught(tmp_path):
    view = broken_view(tmp_path, "(* blackbox *)\n", "")
    with pytest.raises(ViewError, match="not marked blackbox"):
        yosys_ports(view, tmp_path)


def test_garbled_view_fails_both_readers(tmp_path):
    view = broken_view(tmp_path, "input  wire test,", "input  wire test")
    with pytest.raises(ViewError, match="yosys fails"):
        yosys_ports(view, tmp_path)
    with pytest.raises(ViewError, match="iverilog"):
        icarus_ports(view, tmp_path)


def test_missing_lef_fails_with_its_make_target(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="make macro builds it"):
        lef_directions(tmp_path / "invref.lef")


# the datasheet's pin table

def test_pin_table_matches_the_lef(tmp_path):
    if not (ROOT / LEF).is_file():
        pytest.fail(f"{LEF} is missing; make macro builds it")
    table = tmp_path / "macro_pins.rst"
    subprocess.run([sys.executable, "tools/lef_pins.py", LEF, "--rst", str(table)],
                   cwd=ROOT, check=True, timeout=60)
    assert table.read_text() == TABLE.read_text(), \
        f"doc/macro_pins.rst is out of date: python3 tools/lef_pins.py {LEF} --rst doc/macro_pins.rst"


def test_pin_table_lists_every_port():
    text = TABLE.read_text()
    assert text.startswith(".. Generated by tools/lef_pins.py from build/layout/invref.lef")
    pins = re.findall(r"^   \* - (\S+)$", text, re.M)
    assert pins[0] == "Pin"
    assert sorted(pins[1:]) == sorted(port.upper() for port in PORTS)



# the README's pin table

def test_readme_pin_table_matches_the_lef():
    if not (ROOT / LEF).is_file():
        pytest.fail(f"{LEF} is missing; make macro builds it")
    readme = (ROOT / "README.md").read_text()
    wanted = lef_pins.markdown(lef_pins.read(str(ROOT / LEF)))
    assert wanted in readme, "README.md's pin table is out of date: make pins"
