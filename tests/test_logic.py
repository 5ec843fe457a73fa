import json

import pytest

from flow import reports
from flow.reports import ReportError

CLEAN_ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n"


def metrics(drc=0, antenna=0):
    return json.dumps({"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna})


def timing_log(setup, hold):
    return f"Startpoint: cycle\nsetup_slack {setup}\nhold_slack {hold}\n"


def write_flow(folder, slow, fast, drc=0, late=(1.0, 1.0)):
    """Slow and fast at one duty-cycle limit, and `late` at the other limit of both corners."""
    logs = folder / "logs" / "sky130hd" / "sequencer" / "base"
    found = folder / "reports" / "sky130hd" / "sequencer" / "base"
    logs.mkdir(parents=True)
    found.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(metrics(drc))
    (logs / "5_2_route.log").write_text(f"[INFO DRT-0199]   Number of violations = {drc}.\n")
    (found / "5_route_drc.rpt").write_text("violation type: Short\n" * drc)
    (folder / "sta").mkdir()
    (folder / "sta" / "slow_48.log").write_text(timing_log(*slow))
    (folder / "sta" / "fast_48.log").write_text(timing_log(*fast))
    (folder / "sta" / "slow_52.log").write_text(timing_log(*late))
    (folder / "sta" / "fast_52.log").write_text(timing_log(*late))


def test_clean_route_counts_nothing():
    assert reports.route_violations(metrics(), "", CLEAN_ROUTE_LOG)["violations"] == 0


def test_violations_add_drc_and_antenna():
    drc = "violation type: Short\n  srcs: net1\nviolation type: Metal Spacing\n"
    log = "[INFO DRT-0199]   Number of violations = 2.\n"
    assert reports.route_violations(metrics(2, 3), drc, log)["violations"] == 5


def test_stale_drc_report_fails():
    with pytest.raises(ReportError):
        reports.route_violations(metrics(0), "violation type: Short\n", CLEAN_ROUTE_LOG)


@pytest.mark.parametrize("text", ["", "{}", "not json", json.dumps({"detailedroute__route__drc_errors": 0})])
def test_missing_or_garbled_metrics_fail(text):
    with pytest.raises(ReportError):
        reports.route_violations(text, "", CLEAN_ROUTE_LOG)


def test_router_without_count_fails():
    with pytest.raises(ReportError):
        reports.route_violations(metrics(), "", "detailed routing done\n")


def test_corner_slacks_keep_sign():
    assert reports.corner_slacks(timing_log(-2.0313, 0.1519)) == (-2.0313, 0.1519)


@pytest.mark.parametrize("problem", ["Warning: There are 3 unconstrained endpoints.", "Error: sequencer.sdc, 12 no port",
                                     "[ERROR STA-0123] bad"])
def test_corner_with_a_problem_fails(problem):
    with pytest.raises(ReportError):
        reports.corner_slacks(problem + "\n" + timing_log(1.0, 1.0))


@pytest.mark.parametrize("text", ["", "setup_slack 1.0\n", "setup_slack 1.0\nhold_slack x\n",
                                  timing_log(1, 1) + timing_log(2, 2)])
def test_garbled_corner_fails(text):
    with pytest.raises(ReportError):
        reports.corner_slacks(text)


@pytest.mark.parametrize("slow, fast", [((-0.5, 0.3), (1.2, 0.1)), ((1.2, 0.1), (-0.5, 0.3))])
def test_worst_of_both_corners_in_either_order(tmp_path, slow, fast):
    write_flow(tmp_path, slow, fast)
    figures = reports.flow_figures(tmp_path)
    assert figures["setup_slack_ns"] == -0.5
    assert figures["hold_slack_ns"] == 0.1


def test_missing_corner_fails(tmp_path):
    write_flow(tmp_path, (1, 1), (1, 1))
    (tmp_path / "sta" / "fast_52.log").unlink()
    with pytest.raises(ReportError):
        reports.flow_figures(tmp_path)


@pytest.mark.parametrize("early, late", [((-0.2, 0.4), (0.3, 0.05)), ((0.3, 0.05), (-0.2, 0.4))])
def test_worst_of_both_duty_limits_in_either_order(tmp_path, early, late):
    write_flow(tmp_path, early, (2, 2), late=late)
    figures = reports.flow_figures(tmp_path)
    assert figures["setup_slack_ns"] == -0.2
    assert figures["hold_slack_ns"] == 0.05


def test_missing_drc_report_fails(tmp_path):
    write_flow(tmp_path, (1, 1), (1, 1))
    (tmp_path / "reports" / "sky130hd" / "sequencer" / "base" / "5_route_drc.rpt").unlink()
    with pytest.raises(ReportError):
        reports.flow_figures(tmp_path)
