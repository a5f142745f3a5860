import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import sizing  # noqa: E402

OWN_CELLS = ("invref", "invref_ota", "invref_bias", "invref_itest", "invref_tmux", "invref_tctl")


def devices(cell):
    """Instance lines of a circuit file, by name, with their parameters."""
    found = {}
    for line in (ROOT / f"circuits/{cell}.spice").read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line or line[0] in "*.":
            continue
        words = line.split()
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        found[words[0].lower()] = (words, params)
    return found


def micron(text):
    return float(text.rstrip("u"))


@pytest.mark.parametrize("cell, name, unit", [
    ("invref_ota", "xm8", "m8"), ("invref_ota", "xm5", "m5"),
    ("invref_ota", "xm7", "m7"), ("invref_itest", "xm9", "copy"),
])
def test_current_sources_are_whole_units(cell, name, unit):
    words, params = devices(cell)[name]
    assert "sg13_lv_nmos" in words
    count = sizing.unit_counts()[unit]
    assert int(params["ng"]) == count
    assert micron(params["w"]) == pytest.approx(sizing.UNIT_W_UM * count)
    assert micron(params["l"]) == pytest.approx(sizing.UNIT_L_UM)


def test_copy_is_one_tenth_of_the_tail_in_the_netlists():
    tail = int(devices("invref_ota")["xm5"][1]["ng"])
    copy = int(devices("invref_itest")["xm9"][1]["ng"])
    assert copy * 10 == tail


def test_no_multiplier_on_own_subcircuits():
    for cell in OWN_CELLS:
        for words, params in devices(cell).values():
            if words[0].lower().startswith("x") and any(own in words for own in OWN_CELLS):
                assert "m" not in params, f"{cell}: {words[0]} carries m="


# route loads of the top level, which the model's decks copy

def route_loads(path, subckt):
    """{net: farads} of the capacitors to ground inside one subcircuit."""
    text = (ROOT / path).read_text()
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.M | re.S)
    assert body, f"{path} has no .subckt {subckt}"
    loads = {}
    for name, net, ground, value in re.findall(r"^(c\w+) (\w+) (vss|0) (\d+)f$", body.group(0), re.M):
        loads[net] = float(value) * 1e-15
    return loads


PIN_NETS = {"vout", "vfb", "vin"}


def test_model_decks_carry_the_top_level_route_loads():
    top = route_loads("circuits/invref.spice", "invref")
    assert {"vbn", "vcn", "vout", "vfb"} <= set(top)
    inner = route_loads("benches/model_core.sp", "core_blocks")
    pins = route_loads("model/invref_top.spice", "invref")
    assert inner == {net: value for net, value in top.items() if net not in PIN_NETS}
    assert pins == {net: value for net, value in top.items() if net in PIN_NETS}
