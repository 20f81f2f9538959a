import json

import pytest

from bench_loader import load_bench

flow = load_bench("flow")

TIMING_LOG = """\
OpenROAD 26Q2
check_setup begin
check_setup end
electrical begin
max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
_1009_/Y                                  8      9     -1 (VIOLATED)

electrical end
endpoints = 89
setup_slack = 4.539999615862823
hold_slack = 0.11018519741819849
timing done
"""


def route_folders(tmp_path, log_count, metric_count, report=True):
    logs = tmp_path / "logs"
    reports = tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    lines = [f"[INFO DRT-0199]   Number of violations = {n}." for n in (237, 71, log_count)]
    (logs / "5_2_route.log").write_text("\n".join(lines) + "\n")
    metrics = {"detailedroute__route__drc_errors__iter:0": 237}
    if metric_count is not None:
        metrics["detailedroute__route__drc_errors"] = metric_count
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    if report:
        (reports / "5_route_drc.rpt").write_text("")
    return logs, reports


def test_timing_figures_read_slacks_and_counts():
    figures = flow.timing_figures(TIMING_LOG, "log")
    assert figures["setup"] == pytest.approx(4.54, abs=1e-4)
    assert figures["hold"] == pytest.approx(0.1102, abs=1e-4)
    assert figures["endpoints"] == 89
    assert figures["setup_issues"] == 0
    assert figures["electrical"] == 1


@pytest.mark.parametrize("cut", ["timing done\n", "hold_slack = 0.11018519741819849\n",
                                 "check_setup end\n", "electrical begin\n"])
def test_timing_figures_refuse_a_log_with_a_line_missing(cut):
    with pytest.raises(flow.FlowError):
        flow.timing_figures(TIMING_LOG.replace(cut, ""), "log")


@pytest.mark.parametrize("old, new", [("setup_slack = 4.539999615862823", "setup_slack = 1e+30"),
                                      ("hold_slack = 0.11018519741819849", "hold_slack = INF"),
                                      ("endpoints = 89", "endpoints = 0"),
                                      ("OpenROAD 26Q2", "[ERROR STA-0001] no design")])
def test_timing_figures_refuse_an_unconstrained_or_failed_run(old, new):
    with pytest.raises(flow.FlowError):
        flow.timing_figures(TIMING_LOG.replace(old, new), "log")


def test_timing_figures_count_setup_warnings():
    text = TIMING_LOG.replace("check_setup begin\n", "check_setup begin\nWarning: 2 unconstrained endpoints.\n")
    assert flow.timing_figures(text, "log")["setup_issues"] == 1


def test_route_violations_take_the_last_iteration(tmp_path):
    logs, reports = route_folders(tmp_path, 0, 0)
    assert flow.route_violations(logs, reports) == 0


def test_route_violations_report_a_count_above_zero(tmp_path):
    logs, reports = route_folders(tmp_path, 3, 3)
    assert flow.route_violations(logs, reports) == 3


@pytest.mark.parametrize("log_count, metric_count, report", [(0, None, True), (0, 2, True), (0, 0, False)])
def test_route_violations_refuse_missing_or_disagreeing_reports(tmp_path, log_count, metric_count, report):
    logs, reports = route_folders(tmp_path, log_count, metric_count, report)
    with pytest.raises(flow.FlowError):
        flow.route_violations(logs, reports)


def test_route_violations_refuse_a_log_without_a_count(tmp_path):
    logs, reports = route_folders(tmp_path, 0, 0)
    (logs / "5_2_route.log").write_text("[INFO DRT-0195] Start detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(logs, reports)


def test_final_metrics_refuse_a_missing_key(tmp_path):
    metrics = {"finish__design__instance__count__stdcell": 1077,
               "finish__design__instance__area__stdcell": 14003.5,
               "finish__design__core__area": 30942.0}
    (tmp_path / "6_report.json").write_text(json.dumps(metrics))
    assert flow.final_metrics(tmp_path)["cells"] == 1077
    del metrics["finish__design__core__area"]
    (tmp_path / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError):
        flow.final_metrics(tmp_path)


def test_main_fails_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(SystemExit) as stop:
        flow.spice.bench_main(flow.main, "flow bench", also=(flow.FlowError,))
    assert stop.value.code == 1
    assert "slack" not in capsys.readouterr().out
