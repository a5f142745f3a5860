import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "macro_pins.lef"
SCRIPT = ROOT / "tools" / "lef_pins.py"
sys.path.insert(0, str(ROOT / "tools"))
import lef_pins  # noqa: E402

TEXT = CASE.read_text()

# supplies first, then counter-clockwise from the top left corner
ROWS = [
    ["VDD", "inout", "power", "Metal3", "top, full width", "y = 9.00 to 9.80", "0.80"],
    ["VSS", "inout", "ground", "Metal3", "bottom and top edges, full width",
     "y = 0.20 to 1.00, y = 8.00 to 8.60", "0.80, 0.60"],
    ["IN_P", "input", "analog", "Metal3", "left", "y = 6.00 to 6.29", "0.29"],
    ["IN_N", "input", "analog", "Metal3", "left", "y = 4.14 to 4.43", "0.29"],
    ["OUT", "output", "signal", "Metal2", "bottom", "x = 11.50 to 12.50", "1.00"],
    ["FLAG", "output", "signal", "Metal3", "right", "y = 5.00 to 5.40", "0.40"],
    ["CLK", "input", "clock", "Metal2", "top", "x = 5.00 to 5.20", "0.20"],
]


def edited(old, new, text=TEXT):
    assert old in text
    return text.replace(old, new)


def reversed_pins(text):
    """The same LEF with its PIN blocks in the opposite order."""
    pins = re.findall(r"  PIN (\S+)\n.*?\n  END \1\n", text, re.S)
    blocks = [re.search(rf"  PIN {name}\n.*?\n  END {name}\n", text, re.S).group(0) for name in pins]
    first = text.index(blocks[0])
    last = text.index(blocks[-1]) + len(blocks[-1])
    assert text[first:last] == "".join(blocks)
    return text[:first] + "".join(reversed(blocks)) + text[last:]


# reading

def test_known_macro():
    macros = lef_pins.parse(TEXT, "case")
    assert list(macros) == ["cell"]
    macro = macros["cell"]
    assert macro.size == (20.0, 10.0)
    assert macro.origin == (0.0, 0.0)
    assert list(macro.pins) == ["out", "in_n", "clk", "in_p", "flag", "vss", "vdd"]
    assert len(macro.obstructions) == 2

    out = macro.pins["out"]
    assert (out.direction, out.use) == ("OUTPUT", "SIGNAL")
    # MASK dropped, corners put in order
    assert out.shapes == [lef_pins.Rect("Metal2", 11.5, 0.0, 12.5, 2.0)]

    vss = macro.pins["vss"]
    assert (vss.direction, vss.use) == ("INOUT", "GROUND")
    assert vss.ports == [[lef_pins.Rect("Metal3", 0.0, 0.2, 20.0, 1.0)],
                         [lef_pins.Rect("Metal3", 0.0, 8.0, 20.0, 8.6)]]
    assert macro.pins["in_p"].shapes == [lef_pins.Rect("Metal3", 0.0, 6.0, 3.0, 6.29)]
    assert macro.pins["clk"].use == "CLOCK"


def test_pin_order_in_the_file_does_not_change_the_table():
    forward = lef_pins.parse(TEXT, "case")["cell"]
    backward = lef_pins.parse(reversed_pins(TEXT), "case")["cell"]
    assert list(backward.pins) == list(reversed(forward.pins))
    assert lef_pins.rows(forward) == lef_pins.rows(backward) == ROWS


def test_use_defaults_to_signal():
    text = edited("    USE CLOCK ;\n", "")
    assert lef_pins.parse(text, "case")["cell"].pins["clk"].use == "SIGNAL"


@pytest.mark.parametrize("old, new, message", [
    ("  END in_n\n", "", "no END"),
    ("    END\n  END clk\n", "  END clk\n", "PIN clk ends with END in_p"),
    ("  END in_p\n", "  END in_n\n", "ends with END in_n"),
    ("END cell\n", "", "MACRO cell ends with END LIBRARY"),
    ("END LIBRARY\n", "", "no END LIBRARY"),
    ("RECT 5.000 9.000 5.200 10.000", "RECT 5.000 9.000 5.200", "3 numbers"),
    ("RECT 5.000 9.000 5.200 10.000", "RECT 5.000 9.000 5.200 10.000 11.000", "5 numbers"),
    ("RECT 5.000 9.000 5.200 10.000", "RECT 5.000 9.000 5.2OO 10.000", "not a number"),
    ("RECT 5.000 9.000 5.200 10.000 ;", "RECT 5.000 9.000 5.200 10.000", "missing ';'"),
    ("      LAYER Metal2 ;\n        RECT 5.000", "        RECT 5.000", "RECT before any LAYER"),
    ("RECT 5.000 9.000 5.200 10.000 ;", "POLYGON 5 9 5.2 9 5.2 10 5 10 ;", "POLYGON"),
    ("    DIRECTION INPUT ;\n    USE CLOCK", "    USE CLOCK", "no DIRECTION"),
    ("DIRECTION INPUT ;\n    USE CLOCK", "DIRECTION IN ;\n    USE CLOCK", "DIRECTION"),
    ("DIRECTION INPUT ;\n    USE CLOCK", "DIRECTION INPUT TRISTATE ;\n    USE CLOCK", "DIRECTION"),
    ("USE CLOCK ;", "USE CLOCK SIGNAL ;", "USE"),
    ("  SIZE 20.000 BY 10.000 ;\n", "", "no SIZE"),
    ("  SIZE 20.000 BY 10.000 ;", "  SIZE 20.000 10.000 ;", "SIZE"),
    ("    PORT\n      LAYER Metal2 ;\n        RECT 5.000 9.000 5.200 10.000 ;\n    END\n", "",
     "has no RECT"),
    ("  PIN vdd", "  PIN vss", "appears twice"),
    ("  SYMMETRY X Y ;", "  SYMMETRY X Y ;;", "empty statement"),
])
def test_garbled_lef_fails(old, new, message):
    with pytest.raises(lef_pins.LefError, match=message):
        lef_pins.parse(edited(old, new), "case")


def test_truncated_lef_fails():
    with pytest.raises(lef_pins.LefError, match="file ends|no END"):
        lef_pins.parse(TEXT[:TEXT.index("  END in_p")], "case")


def test_one_macro_a_file(tmp_path):
    second = TEXT[TEXT.index("MACRO cell"):TEXT.index("END LIBRARY")].replace("cell", "other")
    path = tmp_path / "two.lef"
    path.write_text(edited("END LIBRARY\n", second + "END LIBRARY\n"))
    assert list(lef_pins.parse(path.read_text(), "case")) == ["cell", "other"]
    with pytest.raises(lef_pins.LefError, match="2 macros"):
        lef_pins.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(lef_pins.LefError, match="missing.lef"):
        lef_pins.read(tmp_path / "missing.lef")


# placing the pins

@pytest.mark.parametrize("rect, place", [
    ((0.0, 4.0, 3.0, 4.5), ("left", False, "y", "4.0", "4.5")),
    ((17.0, 4.0, 20.0, 4.5), ("right", False, "y", "4.0", "4.5")),
    ((2.0, 0.0, 2.2, 1.0), ("bottom", False, "x", "2.0", "2.2")),
    ((2.0, 9.0, 2.2, 10.0), ("top", False, "x", "2.0", "2.2")),
    ((0.0, 0.0, 20.0, 1.0), ("bottom", True, "y", "0.0", "1.0")),
    ((0.0, 9.5, 20.0, 10.0), ("top", True, "y", "9.5", "10.0")),
    ((19.0, 0.0, 20.0, 10.0), ("right", True, "x", "19.0", "20.0")),
])
def test_place_known_answers(rect, place):
    found = lef_pins.place(lef_pins.Rect("Metal3", *rect), (20.0, 10.0), "pin")
    assert (found.edge, found.trunk, found.axis, str(found.start), str(found.stop)) == place


@pytest.mark.parametrize("rect, message", [
    ((5.0, 4.0, 6.0, 5.0), "touches no edge"),
    ((0.0, 0.0, 1.0, 1.0), "touches left and bottom edge"),
    ((0.0, 0.0, 20.0, 10.0), "touches left and bottom and right and top edge"),
    ((-1.0, 4.0, 1.0, 5.0), "sticks out"),
    ((19.0, 4.0, 20.5, 5.0), "sticks out"),
])
def test_place_refuses_shapes_off_the_edges(rect, message):
    with pytest.raises(lef_pins.LefError, match=message):
        lef_pins.place(lef_pins.Rect("Metal3", *rect), (20.0, 10.0), "pin")


def test_half_way_positions_round_up():
    # 4.135 is stored as 4.13499..., which plain rounding takes down
    assert f"{4.135:.2f}" == "4.13"
    assert lef_pins.rows(lef_pins.parse(TEXT, "case")["cell"])[3][5] == "y = 4.14 to 4.43"


def test_pin_off_the_edges_fails_the_table():
    macro = lef_pins.parse(edited("RECT 18.000 5.000 20.000 5.400", "RECT 18.000 5.000 19.800 5.400"),
                           "case")["cell"]
    with pytest.raises(lef_pins.LefError, match="flag: Metal3 shape touches no edge"):
        lef_pins.rows(macro)


def test_moved_origin_fails_the_table():
    macro = lef_pins.parse(edited("ORIGIN 0.000 0.000", "ORIGIN 1.000 0.000"), "case")["cell"]
    with pytest.raises(lef_pins.LefError, match="ORIGIN"):
        lef_pins.rows(macro)


# the table on the command line

def test_command_line_writes_the_table(tmp_path):
    table = tmp_path / "pins.rst"
    subprocess.run([sys.executable, str(SCRIPT), "tests/cases/macro_pins.lef", "--rst", str(table)],
                   cwd=ROOT, check=True)
    lines = table.read_text().splitlines()
    assert lines[0] == (".. Generated by tools/lef_pins.py from tests/cases/macro_pins.lef, "
                        "the LEF abstract of make macro.")
    assert lines[2].startswith("The macro cell is 20.00 um wide and 10.00 um tall (LEF SIZE)")
    body = lines[lines.index("   * - Pin"):]
    assert len(body) == 7 * (len(ROWS) + 1)
    for number, row in enumerate(ROWS, 1):
        block = body[7 * number:7 * number + 7]
        assert block == [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]


def test_command_line_fails_on_a_garbled_lef(tmp_path):
    lef = tmp_path / "garbled.lef"
    lef.write_text(edited("  END in_n\n", ""))
    table = tmp_path / "pins.rst"
    result = subprocess.run([sys.executable, str(SCRIPT), str(lef), "--rst", str(table)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "PIN in_n has no END" in result.stderr
    assert not table.exists()


def test_lower_metal_pieces_of_a_trunk_are_dropped():
    # a Metal5 trunk over vias shows its Metal3 only as pieces at the ends
    pieces = """      LAYER Metal3 ;
        RECT 0.000 9.000 20.000 9.800 ;
      LAYER Metal5 ;
        RECT 0.000 9.000 20.000 9.800 ;
      LAYER Metal3 ;
        RECT 0.000 9.000 0.400 9.800 ;
"""
    text = edited("""      LAYER Metal3 ;
        RECT 0.000 9.000 20.000 9.800 ;
    END
  END vdd""", pieces + """    END
  END vdd""")
    vdd = lef_pins.rows(lef_pins.parse(text, "case")["cell"])[0]
    assert vdd == ["VDD", "inout", "power", "Metal3, Metal5", "top, full width",
                   "y = 9.00 to 9.80, y = 9.00 to 9.80", "0.80"]

    only_pieces = edited("""      LAYER Metal3 ;
        RECT 0.000 9.000 20.000 9.800 ;
    END
  END vdd""", """      LAYER Metal5 ;
        RECT 0.000 9.000 20.000 9.800 ;
      LAYER Metal3 ;
        RECT 0.000 9.000 0.400 9.800 ;
        RECT 19.600 9.000 20.000 9.800 ;
    END
  END vdd""")
    vdd = lef_pins.rows(lef_pins.parse(only_pieces, "case")["cell"])[0]
    assert vdd == ["VDD", "inout", "power", "Metal5", "top, full width", "y = 9.00 to 9.80", "0.80"]


def test_edge_shape_beside_a_trunk_still_fails():
    text = edited("""      LAYER Metal3 ;
        RECT 0.000 9.000 20.000 9.800 ;
    END
  END vdd""", """      LAYER Metal3 ;
        RECT 0.000 9.000 20.000 9.800 ;
        RECT 0.000 5.000 0.400 5.400 ;
    END
  END vdd""")
    with pytest.raises(lef_pins.LefError, match="trunks and edge shapes mixed"):
        lef_pins.rows(lef_pins.parse(text, "case")["cell"])


def test_markdown_table_known_answer():
    block = lef_pins.markdown(lef_pins.parse(TEXT, "case")["cell"])
    lines = block.splitlines()
    assert lines[0] == lef_pins.MARKDOWN_START and lines[-1] == lef_pins.MARKDOWN_END
    assert lines[1] == "| Pin | Direction | Use | Layer | Edge | Position (um) | Width (um) |"
    assert lines[3] == "| " + " | ".join(ROWS[0]) + " |"
    assert len(lines) == 3 + len(ROWS) + 1


def test_markdown_block_is_replaced_in_place():
    block = lef_pins.markdown(lef_pins.parse(TEXT, "case")["cell"])
    text = f"before\n{lef_pins.MARKDOWN_START}\nold row\n{lef_pins.MARKDOWN_END}\nafter\n"
    assert lef_pins.replace_block(text, block, "readme") == "before\n" + block + "after\n"
    again = lef_pins.replace_block(lef_pins.replace_block(text, block, "readme"), block, "readme")
    assert again == "before\n" + block + "after\n"


@pytest.mark.parametrize("text", ["no markers\n",
                                  f"{lef_pins.MARKDOWN_END}\n{lef_pins.MARKDOWN_START}\n",
                                  f"{lef_pins.MARKDOWN_START}\n{lef_pins.MARKDOWN_START}\n{lef_pins.MARKDOWN_END}\n"])
def test_markdown_without_one_marked_block_fails(text):
    with pytest.raises(lef_pins.LefError, match="no single pin table"):
        lef_pins.replace_block(text, "block\n", "readme")
