import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from invref import kickback
from invref.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import kickback_model  # noqa: E402

PERIOD = 25e-9
FIRST = 50e-9
DELAY = 1e-9
REST = 0.7512


def write_wrdata(path, time, *signals):
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write(" ".join(f"{t:.14e} {signal[k]:.14e}" for signal in signals) + "\n")


def sequence_run(amplitudes, tau=3e-9, growth=0.0, packet=100e-15, samples=None):
    """VOUT with a delayed step of -amplitude decaying with tau at each sampling edge,
    plus a ramp of `growth` volts a period, and a square packet current 1 ns wide.
    """
    count = len(amplitudes)
    time = np.arange(0.0, FIRST + count * PERIOD + 2e-9, 10e-12 if samples is None else samples)
    edges = FIRST + PERIOD * np.arange(count + 1)
    phase = np.mod(time - FIRST, PERIOD)
    drive = np.where((time >= FIRST) & (phase < 8e-9), 1.2, 0.0)
    ramp = np.clip((phase) / 1e-9, 0.0, 1.0)
    drive = np.where((time >= FIRST) & (phase < 1e-9), 1.2 * ramp, drive)
    output = np.full_like(time, REST) + growth * np.clip(time - FIRST, 0.0, None) / PERIOD
    current = np.zeros_like(time)
    for edge, amplitude in zip(edges, amplitudes):
        after = time >= edge + DELAY
        output[after] -= amplitude * np.exp(-(time[after] - edge - DELAY) / tau)
        current[(time >= edge + 0.5e-9) & (time < edge + 1.5e-9)] = packet / 1e-9
    source = np.full_like(time, 0.75)
    return time, drive, source, output, current, edges


def measured(amplitudes, **options):
    time, drive, source, output, current, _ = sequence_run(amplitudes, **options)
    edges = kickback.sampling_edges(time, drive)
    return kickback.kicks(time, output, current, edges)


def expected_residual(amplitudes, k, tau=3e-9):
    # the residual is read where the drive has risen 1 %, 10 ps into its 1 ns ramp
    edges = FIRST + PERIOD * np.arange(len(amplitudes) + 1)
    reading = edges[k + 1] + 0.01e-9
    return -sum(a * math.exp(-(reading - edges[j] - DELAY) / tau) for j, a in enumerate(amplitudes[:k + 1]))


# per kick

def test_edges_are_found_where_the_drive_leaves_ground():
    time, drive, *_ , edges = sequence_run([10e-3] * 4)
    found = kickback.sampling_edges(time, drive)
    assert found == pytest.approx(edges + 0.01e-9, abs=2e-12)


def test_kick_known_answer():
    rest, figures = measured([10e-3] * 5)
    assert rest == pytest.approx(REST, abs=1e-9)
    first = figures[0]
    assert first["peak"] == pytest.approx(-10e-3, rel=1e-3)
    assert first["recovery"] == pytest.approx(DELAY + 3e-9 * math.log(10e-3 / 0.1e-3), abs=0.02e-9)
    assert first["residual"] == pytest.approx(expected_residual([10e-3] * 5, 0), rel=1e-3)
    assert first["packet"] == pytest.approx(100e-15, rel=1e-3)


def test_residual_adds_the_tails_of_earlier_kicks():
    amplitudes = [10e-3] * 5
    _, figures = measured(amplitudes, tau=6e-9)
    for k in (0, 4):
        assert figures[k]["residual"] == pytest.approx(expected_residual(amplitudes, k, 6e-9), rel=1e-3)
    assert abs(figures[4]["residual"]) > abs(figures[0]["residual"])


def test_a_rising_kick_keeps_its_sign():
    _, figures = measured([-10e-3] * 3, packet=-30e-15)
    assert figures[0]["peak"] == pytest.approx(10e-3, rel=1e-3)
    assert figures[0]["residual"] > 0
    assert figures[0]["packet"] == pytest.approx(-30e-15, rel=1e-3)


def test_kick_not_back_in_band_has_no_recovery():
    _, figures = measured([10e-3] * 3, tau=10e-9)
    assert all(kick["recovery"] is None for kick in figures)
    result = kickback.sequence(figures)
    assert result["unrecovered"] == 3
    assert "recovery_ns" not in result


def test_small_kick_inside_the_band_recovers_at_once():
    _, figures = measured([50e-6] * 3)
    assert figures[0]["recovery"] == 0.0


# over a sequence

def test_sequence_known_answer():
    amplitudes = [10e-3] * 20
    _, figures = measured(amplitudes, growth=1e-6)
    result = kickback.sequence(figures)
    assert result["kicks"] == 20
    assert result["packet_fc"] == pytest.approx(100.0, rel=1e-3)
    assert result["drift_uv"] == pytest.approx(19.0, abs=0.05)
    residuals = [expected_residual(amplitudes, k) + (k + 1) * 1e-6 for k in range(20)]
    assert result["residual_mean_uv"] == pytest.approx(np.mean(residuals) * 1e6, abs=0.01)
    assert result["residual_worst_uv"] == pytest.approx(residuals[-1] * 1e6, abs=0.01)


def test_falling_drift_is_negative():
    _, figures = measured([10e-3] * 20, growth=-2e-6)
    assert kickback.sequence(figures)["drift_uv"] == pytest.approx(-38.0, abs=0.05)


@pytest.mark.parametrize("amplitudes", [[20e-3, 10e-3, 10e-3], [10e-3, 10e-3, 20e-3]])
def test_worst_peak_in_either_order(amplitudes):
    _, figures = measured(amplitudes)
    result = kickback.sequence(figures)
    assert result["peak_mv"] == pytest.approx(-20.0, rel=1e-3)
    assert result["recovery_ns"] == pytest.approx((DELAY + 3e-9 * math.log(200)) * 1e9, abs=0.02)


@pytest.mark.parametrize("values, answer", [([-3, 5], 5), ([5, -3], 5), ([-5, 3], -5), ([3, -5], -5)])
def test_worst_keeps_the_sign(values, answer):
    assert kickback.worst(values) == answer


def test_compare_known_answer():
    transistors = {"peak_mv": -24.0, "recovery_ns": 15.0, "residual_worst_uv": -2.5}
    model = {"peak_mv": -27.6, "recovery_ns": 12.0, "residual_worst_uv": -0.5}
    result = kickback.compare(transistors, model)
    assert result["peak_error_pct"] == pytest.approx(15.0)
    assert result["recovery_error_pct"] == pytest.approx(-20.0)
    assert result["residual_difference_uv"] == pytest.approx(2.0)
    assert result["residual_error_pct"] == pytest.approx(-80.0)


@pytest.mark.parametrize("measured, modelled, error", [(-2.71, -1.42, -47.6), (-1.42, -2.71, 90.8),
                                                       (3.2, 4.0, 25.0), (4.0, 3.2, -20.0), (0.5, -0.5, -200.0)])
def test_residual_error_against_the_transistors(measured, modelled, error):
    transistors = {"peak_mv": -24.0, "recovery_ns": 15.0, "residual_worst_uv": measured}
    model = {"peak_mv": -24.0, "recovery_ns": 15.0, "residual_worst_uv": modelled}
    assert kickback.compare(transistors, model)["residual_error_pct"] == pytest.approx(error, abs=0.05)


def test_residual_error_of_a_zero_residual_is_none():
    transistors = {"peak_mv": -24.0, "recovery_ns": 15.0, "residual_worst_uv": 0.0}
    model = {"peak_mv": -24.0, "recovery_ns": 15.0, "residual_worst_uv": 0.3}
    result = kickback.compare(transistors, model)
    assert result["residual_difference_uv"] == pytest.approx(0.3)
    assert result["residual_error_pct"] is None


def test_compare_without_recovery_fails():
    with pytest.raises(MeasureError, match="recovery_ns"):
        kickback.compare({"peak_mv": -24.0, "residual_worst_uv": 0.0},
                         {"peak_mv": -24.0, "recovery_ns": 12.0, "residual_worst_uv": 0.0})


# runs that are no sequence

def test_drive_that_never_switches():
    time, drive, source, output, current, _ = sequence_run([10e-3] * 3)
    with pytest.raises(MeasureError, match="never switches"):
        kickback.sampling_edges(time, np.zeros_like(drive))


def test_moving_before_the_first_kick():
    time, drive, source, output, current, _ = sequence_run([10e-3] * 3)
    output = output + 20e3 * np.clip(FIRST - time, 0.0, None)
    with pytest.raises(MeasureError, match="still moving"):
        kickback.kicks(time, output, current, kickback.sampling_edges(time, drive))


def test_dead_buffer_fails(tmp_path):
    time, drive, source, output, current, _ = sequence_run([10e-3] * 3)
    write_wrdata(tmp_path / "kickback.txt", time, drive, source, output - 0.5, current)
    with pytest.raises(MeasureError, match="not live"):
        kickback.sequence_from_file(str(tmp_path / "kickback.txt"))


# files

def test_cli_writes_kicks_and_prints(tmp_path, capsys):
    time, drive, source, output, current, _ = sequence_run([10e-3] * 4, samples=20e-12)
    write_wrdata(tmp_path / "kickback.txt", time, drive, source, output, current)
    assert kickback.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["peak_mv"]) == pytest.approx(-10.0, rel=1e-3)
    table = kickback.read_kicks(str(tmp_path / "kicks.csv"))
    assert len(table) == 4
    assert table[1]["peak"] == pytest.approx(-10e-3, rel=1e-3)
    assert table[1]["recovery"] == pytest.approx(DELAY + 3e-9 * math.log(100), abs=0.05e-9)


def test_cli_missing_waveform(tmp_path, capsys):
    assert kickback.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_cli_garbled_waveform(tmp_path, capsys):
    shutil.copy(CASES / "kickback_garbled.txt", tmp_path / "kickback.txt")
    assert kickback.main([str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_kicks_table_garbled(tmp_path):
    (tmp_path / "kicks.csv").write_text(",".join(kickback.FIELDS) + "\n0,50.0,-24.0,15.2,x,100.0\n")
    with pytest.raises(MeasureError, match="not a number"):
        kickback.read_kicks(str(tmp_path / "kicks.csv"))


def test_kicks_table_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        kickback.read_kicks(str(tmp_path / "kicks.csv"))


# model parameters

PARAMS = ("gm1=400u go1=8u c1=60f gm3=500u c3=150f cc=0.77p rz=693 gm6=4.5m "
          "go2=15u c2=150f cin=15f i5=60u i7=200u")


def write_parameters(path, level="0.65", values=PARAMS):
    tail = "" if level is None else f" extraction_level={level}"
    path.write_text(f".param {values}{tail}\n")
    return path


def test_parameters_with_suffixes(tmp_path):
    values = kickback.read_parameters(write_parameters(tmp_path / "model_params.spice"), "0.65")
    assert values["gm6"] == pytest.approx(4.5e-3)
    assert values["cc"] == pytest.approx(0.77e-12)
    assert values["rz"] == pytest.approx(693.0)
    assert values["extraction_level"] == pytest.approx(0.65)


@pytest.mark.parametrize("written, wanted", [("0.75", "0.65"), ("0.65", "0.75"), ("0.85", "0.75")])
def test_parameters_of_another_level_fail(tmp_path, written, wanted):
    path = write_parameters(tmp_path / "model_params.spice", written)
    with pytest.raises(MeasureError, match=f"extracted at {written} V, not at {wanted} V"):
        kickback.read_parameters(path, wanted)


def test_parameters_without_a_level_fail(tmp_path):
    path = write_parameters(tmp_path / "model_params.spice", None)
    with pytest.raises(MeasureError, match="level of these parameters is unknown"):
        kickback.read_parameters(path, "0.75")


def test_parameters_with_two_levels_fail(tmp_path):
    path = write_parameters(tmp_path / "model_params.spice", "0.65 extraction_level=0.75")
    with pytest.raises(MeasureError, match="given twice"):
        kickback.read_parameters(path, "0.65")


def test_parameters_missing_one():
    with pytest.raises(MeasureError, match="i7"):
        kickback.read_parameters(CASES / "model_params_short.spice", "0.75")


def test_parameters_not_finite(tmp_path):
    path = write_parameters(tmp_path / "model_params.spice", values=PARAMS.replace("gm1=400u", "gm1=nan"))
    with pytest.raises(MeasureError, match="gm1"):
        kickback.read_parameters(path, "0.65")


def test_parameters_garbled(tmp_path):
    path = tmp_path / "model_params.spice"
    path.write_text(".param gm1=four go1=8u\n")
    with pytest.raises(MeasureError, match="not a number"):
        kickback.read_parameters(path, "0.65")


def test_parameters_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        kickback.read_parameters(tmp_path / "model_params.spice", "0.65")


def test_failing_parameter_bench(tmp_path):
    with pytest.raises(MeasureError, match="exited with 1"):
        kickback_model.run_parameter_bench("false", tmp_path, "0.65")


# stand-in parameter bench: writes the level it was given into its own SIGNOFF_DIR
STAND_IN = ("python3 -c 'import os, sys; open(os.path.join(os.environ[\"SIGNOFF_DIR\"], \"model_params.spice\"), \"w\")"
            ".write(\".param {values} extraction_level=\" + sys.argv[-1] + chr(10))'")


def test_parameter_bench_runs_at_its_level(tmp_path):
    command = STAND_IN.format(values=PARAMS)
    for level in ("0.85", "0.65"):
        folder = kickback_model.parameter_folder(tmp_path, level)
        values = kickback_model.run_parameter_bench(command, folder, level)
        assert values["extraction_level"] == pytest.approx(float(level))
    assert sorted(path.name for path in tmp_path.iterdir()) == ["params_v065", "params_v085"]


def test_parameter_bench_that_ignores_the_level_fails(tmp_path):
    command = f"echo '.param {PARAMS} extraction_level=0.75' > $SIGNOFF_DIR/model_params.spice; true"
    with pytest.raises(MeasureError, match="not at 0.85 V"):
        kickback_model.run_parameter_bench(command, tmp_path, "0.85")


def test_parameter_bench_that_writes_nothing_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        kickback_model.run_parameter_bench("true", tmp_path, "0.65")


def test_levels_are_written_as_two_decimals():
    assert kickback.level_name("0.85") == "v085"
    for level in ("0.7", "1.2", "0.65V", ""):
        with pytest.raises(MeasureError, match="0.NN"):
            kickback.level_name(level)


def test_case_names():
    assert kickback.case_name("0.75", "100f") == "v075_q100"
    assert kickback.case_name("0.65", "10f") == "v065_q10"


@pytest.mark.parametrize("row", ["1e-9 0 1e-9 0.75 1e-9 7.4 mV 1e-9 0\n", "1e-9 0 1e-9 0.75 1e-9 0.751\n",
                                 "1e-9 0 1e-9 0.75 1e-9 nan 1e-9 0\n"])
def test_waveform_with_a_bad_row(tmp_path, row):
    good = "0 0 0 0.75 0 0.751 0 0\n"
    (tmp_path / "kickback.txt").write_text(good * 3 + row + good)
    with pytest.raises(MeasureError):
        kickback.read_waveform(str(tmp_path / "kickback.txt"), 4)


def test_waveform_reads_its_columns(tmp_path):
    (tmp_path / "kickback.txt").write_text("".join(f"{k}e-9 1.2 {k}e-9 0.75 {k}e-9 0.7{k} {k}e-9 -{k}e-6\n"
                                                   for k in range(4)))
    time, (drive, source, output, current) = kickback.read_waveform(str(tmp_path / "kickback.txt"), 4)
    assert time[3] == pytest.approx(3e-9)
    assert output[2] == pytest.approx(0.72)
    assert current[1] == pytest.approx(-1e-6)


def model_deck_setup(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    top = tmp_path / "invref_top.spice"
    top.write_text("* model top level\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setattr(kickback_model, "MODEL_TOP", top)
    return header, top


def test_model_deck_swaps_the_top_level(tmp_path, monkeypatch):
    header, top = model_deck_setup(tmp_path, monkeypatch)
    parameters = write_parameters(tmp_path / "params_v065.spice", "0.65")
    template = kickback_model.DECK.read_text()
    kickback_model.write_deck(tmp_path / "v065_q30", template, "0.65", "30f", 4000, parameters)
    deck = (tmp_path / "v065_q30" / "kickback.sp").read_text()
    assert ".include circuits/invref.spice" not in deck
    assert f".include {top}" in deck and f".include {header}" in deck
    assert f".include {parameters}" in deck
    assert ".param level=0.65 charge=30f samples=4000" in deck


def test_model_deck_refuses_parameters_of_another_level(tmp_path, monkeypatch):
    model_deck_setup(tmp_path, monkeypatch)
    parameters = write_parameters(tmp_path / "model_params.spice", "0.75")
    with pytest.raises(MeasureError, match="not at 0.85 V"):
        kickback_model.write_deck(tmp_path / "v085_q30", kickback_model.DECK.read_text(), "0.85", "30f", 4000,
                                  parameters)
    assert not (tmp_path / "v085_q30" / "kickback.sp").exists()


def test_model_deck_without_its_case_line(tmp_path, monkeypatch):
    model_deck_setup(tmp_path, monkeypatch)
    parameters = write_parameters(tmp_path / "model_params.spice", "0.65")
    template = kickback_model.DECK.read_text().replace(kickback_model.CASE_LINE, ".param level=0.75")
    with pytest.raises(MeasureError, match="exactly one line"):
        kickback_model.write_deck(tmp_path / "case", template, "0.65", "30f", 4000, parameters)


def test_sequences_take_their_own_levels_parameters(tmp_path, monkeypatch):
    """Three levels through main, with ngspice replaced by a stub that records each deck."""
    model_deck_setup(tmp_path, monkeypatch)
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    decks = {}

    def stub(folder, compare):
        decks[folder.name] = (folder / "kickback.sp").read_text()
        _, figures = measured([10e-3] * 4)
        return kickback.sequence(figures), kickback.sequence(figures[:compare])

    monkeypatch.setattr(kickback_model, "run_case", stub)
    code = kickback_model.main(["--params", STAND_IN.format(values=PARAMS), "--samples", "4", "--compare", "2",
                                "--levels", "0.65,0.75,0.85", "--charges", "10f"])
    assert code == 0
    for level, name in (("0.65", "v065"), ("0.75", "v075"), ("0.85", "v085")):
        included = run / f"params_{name}" / "model_params.spice"
        assert f".include {included}\n" in decks[f"{name}_q10"]
        assert f".param level={level} charge=10f samples=4\n" in decks[f"{name}_q10"]
        assert kickback.read_parameters(included, level)["extraction_level"] == pytest.approx(float(level))


def test_a_failed_level_stops_before_any_sequence(tmp_path, monkeypatch, capsys):
    model_deck_setup(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ran = []
    monkeypatch.setattr(kickback_model, "run_case", lambda folder, compare: ran.append(folder))
    command = f"test $SIGNOFF_DIR != {tmp_path}/params_v085 && " + STAND_IN.format(values=PARAMS)
    assert kickback_model.main(["--params", command, "--levels", "0.65,0.85"]) == 1
    assert "at 0.85 V exited" in capsys.readouterr().err
    assert ran == []
