from pathlib import Path

import numpy as np
import pytest

from invref import extract, model
from invref.extract import INN, INP, OUT, X1, ExtractError

CASES = Path(__file__).parent / "cases"

# a core unlike the drawn one, so no default of the model can pass for an answer
KNOWN = dict(gm1=350e-6, go1=25e-6, c1=0.8e-12, gm3=500e-6, c3=0.45e-12, nvt3=26e-3, cc=0.9e-12, rz=800.0,
             cgd=0.15e-12, gm6=4e-3, go2=120e-6, c2=0.25e-12, cin=60e-15, cpair=25e-15,
             i5=55e-6, i7=180e-6, nvt6=31e-3, vx1=0.78, vout=0.752)
FREQUENCY = np.logspace(3, 9, 121)
DRIVE = np.linspace(-0.3, 0.15, 451)
REST_D3 = 0.66


def known_responses(p=KNOWN):
    rest = {name: p[name] for name in ("vx1", "vout", "i5", "i7")}
    rest["vd3"] = REST_D3
    laws = {"m3": (DRIVE, extract.ekv_current(DRIVE, p["gm3"], p["i5"] / 2, p["nvt3"])),
            "m6": (DRIVE, extract.ekv_current(DRIVE, p["gm6"], p["i7"], p["nvt6"]))}
    return (FREQUENCY, extract.core_admittance(p, FREQUENCY), extract.mirror_admittance(p, FREQUENCY),
            rest, laws)


def write_core_run(folder, p=KNOWN, sign=1):
    """The files of the core deck for a known core; the probes read minus the admittance."""
    frequency, admittance, mirror, rest, laws = known_responses(p)
    admittance = admittance.copy()
    admittance[INP, INP] += 1 / 5e3
    for column, port in enumerate(extract.PORTS):
        vectors = [-sign * admittance[row, column] for row in range(4)]
        write_ac(folder / f"ac_{port}.txt", frequency, vectors)
    write_ac(folder / "ac_d3.txt", frequency, [1 / mirror])
    (folder / "rest.txt").write_text("".join(f"{name} = {value:.10g}\n" for name, value in rest.items()))
    # sweeps rise in gate voltage, so VSG falls along them; the mirror's supply feeds M3 and M4
    for name, law, node, share in (("m6", "m6", "vx1", 1), ("mirror", "m3", "vd3", 2)):
        drive, current = laws[law]
        level = rest[node] - drive
        order = np.argsort(level)
        np.savetxt(folder / f"{name}.txt", np.column_stack([level[order], share * current[order]]))


def write_ac(path, frequency, vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


# extraction

def test_known_core_returns_its_parameters():
    params, misfits = extract.extract(*known_responses())
    for name, _, _ in extract.PARAMETERS:
        assert params[name] == pytest.approx(KNOWN[name], rel=0.02), name
    assert max(misfits.values()) < 0.01


def test_core_files_return_the_parameters(tmp_path):
    write_core_run(tmp_path)
    params, _ = extract.extract(*model.core_responses(tmp_path))
    for name, _, _ in extract.PARAMETERS:
        assert params[name] == pytest.approx(KNOWN[name], rel=0.02), name


def test_probe_sign_is_caught(tmp_path):
    write_core_run(tmp_path, sign=-1)
    with pytest.raises(ExtractError):
        extract.extract(*model.core_responses(tmp_path))


def test_swapped_inputs_fail():
    frequency, admittance, *others = known_responses()
    swapped = admittance.copy()
    swapped[:, [INP, INN]] = admittance[:, [INN, INP]]
    with pytest.raises(ExtractError, match="wrong sign"):
        extract.extract(frequency, swapped, *others)


def test_inverted_second_stage_fails():
    frequency, admittance, *others = known_responses()
    inverted = admittance.copy()
    inverted[OUT, X1] -= 2 * KNOWN["gm6"]
    with pytest.raises(ExtractError, match="gm6"):
        extract.extract(frequency, inverted, *others)


def test_foreign_response_fails():
    # a second pole at out that the model does not have
    frequency, admittance, *others = known_responses()
    s = 2j * np.pi * frequency
    changed = admittance.copy()
    changed[X1, OUT] *= 1 / (1 + s / (2 * np.pi * 30e6))
    with pytest.raises(ExtractError, match="misses"):
        extract.extract(frequency, changed, *others)


def test_ekv_law_at_rest():
    drive = np.array([-1e-4, 0.0, 1e-4])
    current = extract.ekv_current(drive, 4e-3, 180e-6, 31e-3)
    assert current[1] == pytest.approx(180e-6, rel=1e-9)
    assert (current[2] - current[0]) / 2e-4 == pytest.approx(4e-3, rel=1e-4)
    # weak inversion far below rest: the slope per current tends to 1/nvt
    low = extract.ekv_current(np.array([-0.4, -0.399]), 4e-3, 180e-6, 31e-3)
    assert np.log(low[1] / low[0]) / 1e-3 == pytest.approx(1 / 31e-3, rel=0.01)


def test_law_that_is_no_ekv_fails():
    frequency, admittance, mirror, rest, laws = known_responses()
    drive, _ = laws["m6"]
    laws = dict(laws, m6=(drive, KNOWN["i7"] + KNOWN["gm6"] * drive))
    with pytest.raises(ExtractError, match="M6"):
        extract.extract(frequency, admittance, mirror, rest, laws)


# loop of the follower

def test_two_pole_crossing():
    frequency = np.logspace(3, 10, 20001)
    loop = 1000 / ((1 + 1j * frequency / 50e3) * (1 + 1j * frequency / 60e6))
    hertz, margin = extract.crossing(frequency, loop)
    # |T| = 1 solved by hand for these poles
    fine = np.logspace(7, 8, 200001)
    exact = fine[np.argmin(np.abs(np.abs(1000 / ((1 + 1j * fine / 50e3) * (1 + 1j * fine / 60e6))) - 1))]
    assert hertz == pytest.approx(exact, rel=1e-3)
    expected = 180 - np.degrees(np.arctan(exact / 50e3) + np.arctan(exact / 60e6))
    assert margin == pytest.approx(expected, abs=0.05)


def test_loop_without_crossing_fails():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(ExtractError):
        extract.crossing(frequency, 1000 / (1 + 1j * frequency / 1e9))


# files

def test_missing_files_fail(tmp_path):
    with pytest.raises(ExtractError, match="missing"):
        extract.read_ac(tmp_path / "ac_inp.txt", 4)
    with pytest.raises(ExtractError, match="missing"):
        extract.read_figures(tmp_path / "rest.txt", ["vx1"])
    with pytest.raises(ExtractError, match="missing"):
        extract.read_sweep(tmp_path / "m6.txt", 1)


def test_garbled_ac_file_fails():
    with pytest.raises(ExtractError, match="not a number"):
        extract.read_ac(CASES / "ac_garbled.txt", 2)


def test_truncated_core_run_fails(tmp_path):
    write_core_run(tmp_path)
    lines = (tmp_path / "ac_x1.txt").read_text().splitlines()
    (tmp_path / "ac_x1.txt").write_text("\n".join(lines[:60] + [lines[60][:40]]) + "\n")
    with pytest.raises(ExtractError):
        model.core_responses(tmp_path)


def test_rest_file_needs_every_value(tmp_path):
    (tmp_path / "rest.txt").write_text("vx1 = 0.81\nvout = 0.75\ni5 = 6.0e-05\n")
    with pytest.raises(ExtractError, match="i7"):
        extract.read_figures(tmp_path / "rest.txt", ["vx1", "vout", "i5", "i7"])
    (tmp_path / "rest.txt").write_text("vx1 = 0.81\nvout = 0.75\ni5 = 6.0e-05\ni7 = nan\n")
    with pytest.raises(ExtractError, match="non-finite"):
        extract.read_figures(tmp_path / "rest.txt", ["vx1", "vout", "i5", "i7"])


def test_param_line_holds_every_parameter():
    line = extract.param_line(KNOWN)
    assert line.startswith(".param ") and "\n" not in line
    values = dict(field.split("=") for field in line.split()[1:])
    assert {name: float(value) for name, value in values.items()} == pytest.approx(KNOWN, rel=1e-5)


# comparison

def test_settling_errors_keep_edge_and_sign():
    transistors = {"settle_rise_ns": 10.0, "settle_fall_ns": 25.0}
    modelled = {"settle_rise_ns": 11.0, "settle_fall_ns": 20.0}
    errors = model.settling_errors(modelled, transistors)
    assert errors["rise_error_pct"] == pytest.approx(10.0)
    assert errors["fall_error_pct"] == pytest.approx(-20.0)
    reverse = model.settling_errors(transistors, modelled)
    assert reverse["rise_error_pct"] == pytest.approx(100 * (10 - 11) / 11)
    assert reverse["fall_error_pct"] == pytest.approx(25.0)


def test_settling_errors_need_a_transistor_time():
    with pytest.raises(model.BenchError):
        model.settling_errors({"settle_rise_ns": 1.0, "settle_fall_ns": 1.0},
                              {"settle_rise_ns": 0.0, "settle_fall_ns": 1.0})


def test_step_deck_include_is_replaced_once(tmp_path):
    text = model.with_lines(model.STEP_DECK, ["* one", "* two"], replaces=".include circuits/invref.spice")
    assert "circuits/invref.spice" not in text and "* one\n* two\n" in text
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include circuits/other.spice\n")
    with pytest.raises(model.BenchError):
        model.with_lines(deck, ["* one"], replaces=".include circuits/invref.spice")
