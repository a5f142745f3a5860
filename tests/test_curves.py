import importlib.util
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from decks import ROOT, run_bench

spec = importlib.util.spec_from_file_location("curves", ROOT / "tools/curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)

STANDIN = ROOT / "tests/cases/standin_blocks.spice"
TOP = ROOT / "circuits/invref.spice"
TWO_POLE = ROOT / "tests/cases/two_pole_buffer.spice"


# crossing by interpolation

def test_largest_load_known_answer():
    # 55 deg at 2 pF and 45 deg at 3 pF put 50 deg at 2.5 pF
    assert curves.largest_load([1, 2, 3, 4], [60, 55, 45, 40]) == pytest.approx(2.5)
    assert curves.largest_load([1.5, 2.5], [52, 48], limit=51) == pytest.approx(1.75)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_largest_load_in_any_order(order):
    loads = [1.5, 2.0, 2.5, 3.0]
    margins = [58.7, 55.2, 52.2, 49.5]
    answer = 2.5 + 0.5 * (52.2 - 50) / (52.2 - 49.5)
    assert curves.largest_load([loads[k] for k in order], [margins[k] for k in order]) == pytest.approx(answer)


def test_first_fall_below_the_limit_counts():
    assert curves.largest_load([1, 2, 3, 4], [55, 45, 52, 40]) == pytest.approx(1.5)


def test_margin_exactly_at_the_limit_is_kept():
    assert curves.largest_load([1, 2, 3], [55, 50, 45]) == pytest.approx(2.0)


@pytest.mark.parametrize("loads, margins", [
    ([1, 2, 3], [60, 56, 51]),          # never falls below 50 deg
    ([1, 2, 3], [49, 45, 40]),          # below from the first load
    ([1, 2], [60, 40, 30]),             # lengths differ
    ([2], [40]),                        # one point
    ([1, 2, 2], [60, 55, 45]),          # a load twice
    ([1, 2, 3], [60, float("nan"), 45]),
    ([0, 2, 3], [60, 55, 45]),
    ([1, "two", 3], [60, 55, 45]),
])
def test_unusable_sweep_fails(loads, margins):
    with pytest.raises((curves.CurveError, ValueError)):
        curves.largest_load(loads, margins)


def test_ripple_known_answer():
    assert curves.ripple_mv(10, 20) == pytest.approx(1.0)
    assert curves.ripple_mv(10, -6.0206) == pytest.approx(20.0, rel=1e-4)


# run folders

def write_load_runs(folder, corner, points):
    for load, margin in points:
        run = folder / f"{corner}_load_{load}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"ngspice header\nugf_mhz = 50\npm_deg = {margin}\n")


def write_psrr_run(folder, corner, points=None, frequency=None):
    run = folder / corner
    run.mkdir(parents=True)
    points = points or {1: 35.0, 10: 15.0, 40: 3.0, 100: -2.0}
    (run / "run.log").write_text("".join(f"psrr_{mhz}mhz_db = {value}\n" for mhz, value in points.items()))
    frequency = np.logspace(3, np.log10(200e6), 50) if frequency is None else frequency
    (run / "psrr.txt").write_text("".join(f" {f:.10e}  {60 - 20 * np.log10(f / 1e3):.10e} \n" for f in frequency))


def test_load_sweep_reads_units_and_sorts(tmp_path):
    write_load_runs(tmp_path, "typical", [("3p", 45), ("1500f", 60), ("2p", 55)])
    write_load_runs(tmp_path, "fast_cold", [("2p", 40)])
    sweep = curves.load_sweep(tmp_path, "typical")
    assert [point[0] for point in sweep] == pytest.approx([1.5, 2.0, 3.0])
    assert [point[1] for point in sweep] == [60, 55, 45]


@pytest.mark.parametrize("damage", ["garbled", "missing_figure", "missing_log", "bad_name"])
def test_load_sweep_damage_fails(tmp_path, damage):
    write_load_runs(tmp_path, "typical", [("2p", 55), ("3p", 45)])
    log = tmp_path / "typical_load_3p" / "run.log"
    if damage == "garbled":
        log.write_text("pm_deg = 4x5\nugf_mhz = 50\n")
    elif damage == "missing_figure":
        log.write_text("ugf_mhz = 50\npm_deg = \n")
    elif damage == "missing_log":
        log.unlink()
    else:
        (tmp_path / "typical_load_4q").mkdir()
    with pytest.raises(curves.CurveError):
        curves.load_sweep(tmp_path, "typical")


def test_no_runs_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.load_sweep(tmp_path, "typical")


def test_psrr_run_reads_points_and_curve(tmp_path):
    write_psrr_run(tmp_path, "typical")
    frequency, psrr, points = curves.psrr_run(tmp_path, "typical")
    assert points[40] == 3.0
    assert psrr[0] == pytest.approx(60)
    assert frequency[-1] == pytest.approx(200e6)


def test_psrr_run_missing_point_fails(tmp_path):
    write_psrr_run(tmp_path, "typical", points={1: 35.0, 10: 15.0, 100: -2.0})
    with pytest.raises(curves.CurveError):
        curves.psrr_run(tmp_path, "typical")


def test_psrr_run_short_curve_fails(tmp_path):
    write_psrr_run(tmp_path, "typical", frequency=np.logspace(3, 7, 20))
    with pytest.raises(curves.CurveError):
        curves.psrr_run(tmp_path, "typical")


def test_psrr_run_garbled_curve_fails(tmp_path):
    write_psrr_run(tmp_path, "typical")
    with open(tmp_path / "typical" / "psrr.txt", "a") as handle:
        handle.write(" 3.0e+08  nan \n")
    with pytest.raises(curves.CurveError):
        curves.psrr_run(tmp_path, "typical")


def arguments(tmp_path, corners=("typical", "fast_cold")):
    return ["--load-runs", str(tmp_path / "load"), "--load-corners", *corners,
            "--psrr-runs", str(tmp_path / "psrr"), "--psrr-corners", "typical",
            "--plots", str(tmp_path / "plots"), "--record", str(tmp_path / "curves.txt"), "--run", "make curves"]


def test_main_writes_record_and_plots(tmp_path):
    write_load_runs(tmp_path / "load", "typical", [("2p", 60), ("4p", 50.5), ("5p", 47.5)])
    write_load_runs(tmp_path / "load", "fast_cold", [("2p", 55), ("3p", 49)])
    write_psrr_run(tmp_path / "psrr", "typical")
    assert curves.main(arguments(tmp_path)) == 0
    text = (tmp_path / "curves.txt").read_text()
    assert "largest load at 50 deg, typical: 4.17 pF" in text
    assert "largest load at 50 deg, fast_cold: 2.83 pF" in text
    # 3 dB at 40 MHz lets 7.08 mV of 10 mV through
    assert re.search(r"^\s+40\s+3\.00\s+7\.079$", text, re.M)
    for name in ("load_margin.png", "psrr.png"):
        assert (tmp_path / "plots" / name).stat().st_size > 1000


def test_main_fails_on_a_corner_that_never_crosses(tmp_path):
    write_load_runs(tmp_path / "load", "typical", [("2p", 60), ("4p", 55)])
    write_load_runs(tmp_path / "load", "fast_cold", [("2p", 55), ("3p", 49)])
    write_psrr_run(tmp_path / "psrr", "typical")
    assert curves.main(arguments(tmp_path)) == 1
    assert not (tmp_path / "curves.txt").exists()


def test_main_fails_on_missing_runs(tmp_path):
    assert curves.main(arguments(tmp_path)) == 1


# the decks on known circuits under plain ngspice

def run_deck(tmp_path, bench, includes, replace=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (ROOT / f"benches/{bench}.sp").read_text()
    if replace:
        assert replace[0] in deck
        deck = deck.replace(*replace)
    lines = ".param vdd=1.2\n" + "".join(f".include {path}\n" for path in includes)
    deck = re.sub(r"^\.include circuits/invref\.spice\n", lambda _: lines, deck, count=1, flags=re.M)
    (tmp_path / f"{bench}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "rror" not in output and "failed" not in output, output
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))


def two_pole_loop(frequency, load):
    amplifier = 1000 / ((1 + 1j * frequency / 50e3) * (1 + 1j * frequency / 100e6))
    impedance = 1 / (1 / 10e3 + 2j * np.pi * frequency * load)
    return amplifier * impedance / (impedance + 1e3)


@pytest.mark.parametrize("load", [2e-12, 4e-12])
def test_load_margin_bench_known_answer(tmp_path, load):
    figures = run_deck(tmp_path, "load_margin", [TWO_POLE], (".param load=2p", f".param load={load:g}"))
    frequency = np.logspace(6, 9, 300001)
    loop = two_pole_loop(frequency, load)
    crossing = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    margin = 180 + np.degrees(np.angle(two_pole_loop(crossing, load)))
    assert float(figures["ugf_mhz"]) == pytest.approx(crossing / 1e6, rel=0.01)
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.5)


def test_load_margin_bench_sees_the_load(tmp_path):
    light = run_deck(tmp_path, "load_margin", [TWO_POLE], (".param load=2p", ".param load=1p"))
    (tmp_path / "heavy").mkdir()
    heavy = run_deck(tmp_path / "heavy", "load_margin", [TWO_POLE], (".param load=2p", ".param load=4p"))
    assert float(heavy["pm_deg"]) < float(light["pm_deg"]) - 5


def test_psrr_curve_bench_known_answer(tmp_path):
    # the stand-in passes 1 % of vdd through a high pass at 159.15 kHz
    figures = run_deck(tmp_path, "psrr_curve", [STANDIN, TOP])
    for mhz in curves.PSRR_MHZ:
        expected = -20 * math.log10(0.01 / (1 + (159.155e3 / (mhz * 1e6)) ** 2) ** 0.5)
        assert float(figures[f"psrr_{mhz}mhz_db"]) == pytest.approx(expected, abs=0.02)
    frequency, (psrr,) = curves.read_wrdata(str(tmp_path / "psrr.txt"), 1)
    assert frequency[0] == pytest.approx(1e3)
    assert np.interp(1e3, frequency, psrr) == pytest.approx(-20 * math.log10(0.01 / (1 + 159.155**2) ** 0.5),
                                                            abs=0.02)


def test_psrr_curve_bench_agrees_with_the_row_bench_at_1mhz(tmp_path):
    (tmp_path / "row").mkdir()
    (tmp_path / "curve").mkdir()
    _, row = run_bench(tmp_path / "row", "psrr", [STANDIN, TOP])
    curve = run_deck(tmp_path / "curve", "psrr_curve", [STANDIN, TOP])
    assert float(curve["psrr_1mhz_db"]) == pytest.approx(row["psrr_db"], abs=0.01)
