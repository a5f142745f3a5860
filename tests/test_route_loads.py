import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "routeloads"
sys.path.insert(0, str(ROOT / "tools"))
import route_loads  # noqa: E402

FF = 1e-15


def case_rows(folder=CASES):
    top = route_loads.cell_of(folder / "top.spice", "top")
    ports_of = {cell: route_loads.cell_of(folder / f"{cell}.spice", cell)["ports"] for cell in ("one", "two")}
    blocks = {cell: route_loads.cell_of(folder / "leaves" / f"{cell}.spice", cell) for cell in ("one", "two")}
    return route_loads.route_loads(top, ports_of, route_loads.cell_of(folder / "macro.spice", "top"), blocks)


def by_net(rows):
    return {row[0]: row for row in rows}


def copy_case(folder, edits):
    """The case folder with some files replaced: {name: text}."""
    for path in CASES.rglob("*"):
        if path.is_file():
            target = folder / path.relative_to(CASES)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(path.read_text())
    for name, text in edits.items():
        (folder / name).write_text(text)
    return folder


def run_main(folder, capsys):
    code = route_loads.main([str(folder / "macro.spice"), str(folder / "leaves"),
                             "--top", str(folder / "top.spice"), "--cell", "top",
                             "--circuits", str(folder), "--config", str(folder / "config.toml")])
    return code, capsys.readouterr()


# values
@pytest.mark.parametrize("text, farads", [
    ("1.2f", 1.2e-15), ("3e-15", 3e-15), ("9.23884e-15", 9.23884e-15), ("10fF", 10e-15),
    ("2.5p", 2.5e-12), ("1meg", 1e6), (".5u", 0.5e-6), ("-1E-3", -1e-3),
])
def test_values(text, farads):
    assert route_loads.value(text) == pytest.approx(farads, rel=1e-12)


def test_lone_f_is_femto():
    assert route_loads.value("0.5F") == pytest.approx(0.5e-15)


@pytest.mark.parametrize("text", ["", "f", "abc", "1.2.3f", "1.2x", "1e", "3fFF", "1f2"])
def test_garbled_values_fail(text):
    with pytest.raises(route_loads.NetlistError, match="not a capacitance"):
        route_loads.value(text)


# netlists
def test_continuation_lines_are_joined():
    caps = route_loads.cell_of(CASES / "macro.spice", "top")["capacitors"]
    assert ("c7", "mid", "vss", pytest.approx(2.5 * FF)) in caps
    caps = route_loads.cell_of(CASES / "leaves" / "two.spice", "two")["capacitors"]
    assert caps[0] == ("c0", "in", "vss", pytest.approx(3 * FF))


def test_net_totals_known_answer():
    totals = route_loads.net_totals(route_loads.cell_of(CASES / "macro.spice", "top")["capacitors"])
    assert totals["mid"] == pytest.approx(13 * FF)
    assert totals["b"] == pytest.approx(6.2 * FF)
    assert totals["vss"] == pytest.approx(24.6 * FF)
    assert "net_1_2_3" not in totals


def test_net_totals_either_node_order():
    caps = route_loads.cell_of(CASES / "macro.spice", "top")["capacitors"]
    swapped = [(name, second, first, farads) for name, first, second, farads in caps]
    assert route_loads.net_totals(swapped) == pytest.approx(route_loads.net_totals(caps))


def test_garbled_capacitor_line_fails():
    with pytest.raises(route_loads.NetlistError, match=r"garbled.spice:4: capacitor line"):
        route_loads.read_netlist(CASES / "garbled.spice")


@pytest.mark.parametrize("line", ["C9 mid vss 1.2.3f", "C9 mid vss 1f m=2", "C9 mid vss ten"])
def test_bad_capacitors_fail(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(f"* bad\n.subckt top a\n{line}\n.ends top\n")
    with pytest.raises(route_loads.NetlistError, match="bad.spice:3"):
        route_loads.read_netlist(path)


def test_hierarchical_netlist_is_refused():
    with pytest.raises(route_loads.NetlistError, match="not flat"):
        route_loads.cell_of(CASES / "nested.spice", "top")


def test_unclosed_subcircuit_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text("* open\n.subckt top a\nC0 a 0 1f\n")
    with pytest.raises(route_loads.NetlistError, match="no .ends"):
        route_loads.read_netlist(path)


def test_missing_cell_fails():
    with pytest.raises(route_loads.NetlistError, match="no .subckt invref"):
        route_loads.cell_of(CASES / "macro.spice", "invref")


# route loads
def test_route_loads_known_answer():
    rows = by_net(case_rows())
    assert set(rows) == {"mid", "b"}
    net, name, farads, route, reached = rows["mid"]
    assert (name, farads) == ("cmid", pytest.approx(10 * FF))
    assert route == pytest.approx(6.5 * FF)
    assert reached == [("one", "tap"), ("two", "in")]
    net, name, farads, route, reached = rows["b"]
    # the load is written ground first
    assert (name, farads) == ("cb", pytest.approx(4 * FF))
    assert route == pytest.approx(1.7 * FF)
    assert reached == [("one", "out"), ("two", "out")]


def test_instance_order_does_not_matter(tmp_path):
    lines = (CASES / "top.spice").read_text().splitlines()
    first, second = lines.index("xone vdd vss a b mid one"), lines.index("xtwo vdd vss mid b two")
    lines[first], lines[second] = lines[second], lines[first]
    rows = by_net(case_rows(copy_case(tmp_path, {"top.spice": "\n".join(lines) + "\n"})))
    assert rows["mid"][3] == pytest.approx(6.5 * FF)
    assert rows["b"][3] == pytest.approx(1.7 * FF)


def test_net_without_a_schematic_load():
    top = route_loads.cell_of(CASES / "top.spice", "top")
    ports_of = {cell: route_loads.cell_of(CASES / f"{cell}.spice", cell)["ports"] for cell in ("one", "two")}
    blocks = {cell: route_loads.cell_of(CASES / "leaves" / f"{cell}.spice", cell) for cell in ("one", "two")}
    macro = route_loads.cell_of(CASES / "macro.spice", "top")
    rows = by_net(route_loads.route_loads(top, ports_of, macro, blocks, ["a"]))
    # a reaches in of one, which holds 1 fF of its own
    assert rows["a"][1:4] == (None, 0.0, pytest.approx(0.6 * FF))
    with pytest.raises(route_loads.NetlistError, match="mid already has a load, cmid"):
        route_loads.route_loads(top, ports_of, macro, blocks, ["mid"])


def test_net_missing_from_macro_fails(tmp_path):
    text = (CASES / "macro.spice").read_text()
    kept = [line for line in text.splitlines() if not (line.startswith("C") and " b " in f" {line} ")]
    text = "\n".join(kept) + "\n"
    copy_case(tmp_path, {"macro.spice": text})
    with pytest.raises(route_loads.NetlistError, match="net b is missing from the extracted macro"):
        case_rows(tmp_path)


def test_port_missing_from_block_fails(tmp_path):
    copy_case(tmp_path, {"leaves/one.spice": "* one, extracted\n.subckt one vdd vss in out tap\n"
                                             "C0 tap vss 2f\nC3 in vss 1f\n.ends one\n"})
    with pytest.raises(route_loads.NetlistError, match="port out is missing from the extraction of one"):
        case_rows(tmp_path)


def test_load_not_to_ground_fails(tmp_path):
    text = (CASES / "top.spice").read_text().replace("cb vss b 4f", "cb a b 4f")
    copy_case(tmp_path, {"top.spice": text})
    with pytest.raises(route_loads.NetlistError, match="cb is not a load to vss"):
        case_rows(tmp_path)


def test_port_count_mismatch_fails(tmp_path):
    text = (CASES / "top.spice").read_text().replace("xtwo vdd vss mid b two", "xtwo vdd vss mid two")
    copy_case(tmp_path, {"top.spice": text})
    with pytest.raises(route_loads.NetlistError, match="xtwo has 3 nodes, two has 4 ports"):
        case_rows(tmp_path)


@pytest.mark.parametrize("farads, route, revised", [
    (10, 6.5, 10), (4, 1.7, 2), (24, 11.6, 12), (4, 6.61, 7), (4, 5.79, 4), (6, 3.0, 6), (6, 9.0, 6),
])
def test_revised_loads(farads, route, revised):
    assert route_loads.revised(farads * FF, route * FF) == pytest.approx(revised * FF)


# command line
def test_main_prints_the_table(tmp_path, capsys):
    code, out = run_main(copy_case(tmp_path, {}), capsys)
    assert code == 0, out.err
    lines = out.out.splitlines()
    assert lines[0].split() == ["net", "schematic", "fF", "route", "fF", "ratio", "revised", "fF"]
    assert lines[1].split() == ["mid", "10.0", "6.50", "0.65", "10"]
    assert lines[2].split() == ["b", "4.0", "1.70", "0.42", "2"]


def test_main_reports_an_extra_net(tmp_path, capsys):
    folder = copy_case(tmp_path, {})
    code = route_loads.main([str(folder / "macro.spice"), str(folder / "leaves"),
                             "--top", str(folder / "top.spice"), "--cell", "top", "--net", "A",
                             "--circuits", str(folder), "--config", str(folder / "config.toml")])
    out = capsys.readouterr()
    assert code == 0, out.err
    assert out.out.splitlines()[3].split() == ["a", "-", "0.60", "-", "-"]


def test_main_fails_on_a_missing_extraction(tmp_path, capsys):
    folder = copy_case(tmp_path, {})
    (folder / "leaves" / "two.spice").unlink()
    code, out = run_main(folder, capsys)
    assert code == 1
    assert "two.spice is missing" in out.err
    assert out.out == ""


def test_main_fails_on_a_garbled_macro(tmp_path, capsys):
    folder = copy_case(tmp_path, {"macro.spice": (CASES / "garbled.spice").read_text()})
    code, out = run_main(folder, capsys)
    assert code == 1
    assert "capacitor line" in out.err
