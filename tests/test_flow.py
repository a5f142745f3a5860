import json
import shutil
from pathlib import Path

import pytest

from invref import flow

CASES = Path(__file__).parent / "cases" / "flow"
ROOT = Path(__file__).resolve().parents[1]


def flow_folder(folder, timing="timing_known.txt", drc="drc_clean.lyrdb"):
    """A flow output folder from the cases, as flow/run.sh leaves it."""
    shutil.copy(CASES / timing, folder / "timing.txt")
    logs = folder / "logs" / flow.RUN
    logs.mkdir(parents=True)
    shutil.copy(CASES / "route_clean.json", logs / "5_2_route.json")
    (folder / "drc").mkdir()
    shutil.copy(CASES / drc, folder / "drc" / "6_final_invref_tctl_full.lyrdb")
    return folder


def edit_timing(folder, old, new):
    path = folder / "timing.txt"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# a known run: setup binds at slow (en to en_v), hold at fast (en to pd_b)

def test_known_run(tmp_path):
    figures = flow.figures(str(flow_folder(tmp_path)))
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(5.247658)
    assert figures["hold_slack_ns"] == pytest.approx(0.676521)
    assert figures["setup_slack_fast_ns"] == pytest.approx(5.698147)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.937054)


def test_worst_corner_either_way(tmp_path):
    folder = flow_folder(tmp_path)
    edit_timing(folder, "slack fast max sel en_vb 5.730263", "slack fast max sel en_vb 4.1")
    edit_timing(folder, "slack slow min test en_ib 1.080726", "slack slow min test en_ib 0.6")
    figures = flow.figures(str(folder))
    assert figures["setup_slack_ns"] == pytest.approx(4.1)
    assert figures["hold_slack_ns"] == pytest.approx(0.6)


def test_negative_slack_is_a_figure(tmp_path):
    folder = flow_folder(tmp_path)
    edit_timing(folder, "slack slow max test en_i 5.317873", "slack slow max test en_i -0.25")
    assert flow.figures(str(folder))["setup_slack_ns"] == pytest.approx(-0.25)


def test_violations_add_up(tmp_path):
    folder = flow_folder(tmp_path, drc="drc_density.lyrdb")
    edit_timing(folder, "antenna_nets 0", "antenna_nets 2")
    edit_timing(folder, "unrouted_nets 0", "unrouted_nets 1")
    route = folder / "logs" / flow.RUN / "5_2_route.json"
    metrics = json.loads(route.read_text())
    metrics["detailedroute__route__drc_errors"] = 4
    route.write_text(json.dumps(metrics))
    figures = flow.figures(str(folder))
    assert figures["drc_markers"] == 15
    assert figures["violations"] == 15 + 2 + 1 + 4


# what must fail

def test_unconstrained_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="not timed"):
        flow.figures(str(flow_folder(tmp_path, timing="timing_unconstrained.txt")))


@pytest.mark.parametrize("old, new", [
    ("slack fast min sel en_vb 0.717243", "slack fast min sel en_vb INF"),
    ("slack fast min sel en_vb 0.717243", "slack fast min sel en_vb 1e+30"),
    ("slack fast min sel en_vb 0.717243", "slack fast min sel en_vb nan"),
    ("slack fast min sel en_vb 0.717243", "slack fast min sel en_vb 0.72x"),
    ("slack fast min sel en_vb 0.717243", "slack fast min sel en_vb"),
    ("slack fast min sel en_vb 0.717243", ""),
    ("slack fast min sel en_vb 0.717243", "slack fast min sel en_vb 0.72\nslack fast min sel en_vb 0.72"),
    ("slack fast min sel en_vb 0.717243", "slack typical min sel en_vb 0.72"),
    ("slack slow max en pd 5.447326", ""),
    ("slack slow max en pd 5.447326", "slack slow max test pd 5.447326"),
    ("antenna_nets 0", "antenna_nets none"),
    ("unrouted_nets 0", ""),
])
def test_garbled_timing_fails(tmp_path, old, new):
    folder = flow_folder(tmp_path)
    edit_timing(folder, old, new)
    with pytest.raises(flow.FlowError):
        flow.figures(str(folder))


def test_missing_reports_fail(tmp_path):
    for part in ("timing.txt", f"logs/{flow.RUN}/5_2_route.json", "drc/6_final_invref_tctl_full.lyrdb"):
        folder = tmp_path / part.replace("/", "_")
        folder.mkdir()
        flow_folder(folder)
        (folder / part).unlink()
        with pytest.raises(flow.FlowError):
            flow.figures(str(folder))


def test_garbled_route_metrics_fail(tmp_path):
    folder = flow_folder(tmp_path)
    route = folder / "logs" / flow.RUN / "5_2_route.json"
    route.write_text('{"detailedroute__route__wirelength": 416}')
    with pytest.raises(flow.FlowError):
        flow.figures(str(folder))
    route.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(flow.FlowError):
        flow.figures(str(folder))


def test_garbled_drc_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    report = folder / "drc" / "6_final_invref_tctl_full.lyrdb"
    report.write_text(report.read_text()[:200])
    with pytest.raises(flow.FlowError):
        flow.figures(str(folder))


def test_main_exits_non_zero_on_a_bad_run(tmp_path, capsys):
    assert flow.main([str(flow_folder(tmp_path, timing="timing_unconstrained.txt"))]) == 1
    assert "=" not in capsys.readouterr().out


# the constraints that the figures rest on

def test_sdc_has_a_virtual_clock_and_derates():
    sdc = (ROOT / "flow/constraint.sdc").read_text()
    assert "create_clock -name tester -period $clk_period\n" in sdc
    for line in ("-early -cell_delay 0.95", "-early -net_delay 0.95",
                 "-late -cell_delay 1.05", "-late -net_delay 1.05"):
        assert f"set_timing_derate {line}" in sdc
