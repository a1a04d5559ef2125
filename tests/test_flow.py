import json
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import figures  # noqa: E402
import run  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
FINAL = os.path.join(CASES, "flow_final.json")
ROUTE = os.path.join(CASES, "flow_route.json")
DRC = os.path.join(CASES, "flow_drc.rpt")


def load(path):
    with open(path) as handle:
        return json.load(handle)


def write_json(path, metrics):
    path.write_text(json.dumps(metrics))
    return str(path)


# KNOWN ANSWER

def test_figures_of_the_cases():
    # setup is worst at the slow corner, hold at the fast one: a swapped min or max gives
    # 1249.1 or 0.42; 3 routing violations and 2 antenna nets
    assert figures.figures(FINAL, ROUTE, DRC) == {
        "setup_slack_ns": 1247.5, "hold_slack_ns": 0.17, "violations": 5}


def test_worst_slack_with_the_corners_swapped(tmp_path):
    metrics = load(FINAL)
    for check in ("setup", "hold"):
        slow = metrics[f"finish__timing__{check}__ws__corner:slow"]
        metrics[f"finish__timing__{check}__ws__corner:slow"] = metrics[f"finish__timing__{check}__ws__corner:fast"]
        metrics[f"finish__timing__{check}__ws__corner:fast"] = slow
    values = figures.figures(write_json(tmp_path / "final.json", metrics), ROUTE, DRC)
    assert (values["setup_slack_ns"], values["hold_slack_ns"]) == (1247.5, 0.17)


def test_negative_slack_is_kept(tmp_path):
    metrics = load(FINAL)
    metrics["finish__timing__hold__ws__corner:fast"] = -0.03
    metrics["finish__timing__hold__ws"] = -0.03
    assert figures.figures(write_json(tmp_path / "final.json", metrics), ROUTE, DRC)["hold_slack_ns"] == -0.03


def test_clean_route_counts_zero(tmp_path):
    route = load(ROUTE)
    route["detailedroute__route__drc_errors"] = 0
    route["detailedroute__antenna__violating__nets"] = 0
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    assert figures.figures(FINAL, write_json(tmp_path / "route.json", route), str(drc))["violations"] == 0


def test_figures_are_printed_as_name_equals_number():
    assert figures.format_figures(figures.figures(FINAL, ROUTE, DRC)) == [
        "setup_slack_ns = 1247.5", "hold_slack_ns = 0.17", "violations = 5"]


# MISSING OR GARBLED REPORTS

def test_missing_reports_fail(tmp_path):
    missing = str(tmp_path / "absent")
    for paths in ((missing, ROUTE, DRC), (FINAL, missing, DRC), (FINAL, ROUTE, missing)):
        with pytest.raises(figures.FlowReportError):
            figures.figures(*paths)


def test_garbled_metrics_fail(tmp_path):
    path = tmp_path / "final.json"
    path.write_text('{"finish__timing__setup__ws": 1247.5,')
    with pytest.raises(figures.FlowReportError):
        figures.figures(str(path), ROUTE, DRC)


@pytest.mark.parametrize("key", [
    "finish__timing__setup__ws__corner:fast", "finish__timing__hold__ws__corner:slow",
    "finish__timing__setup__ws"])
def test_missing_metric_fails(tmp_path, key):
    metrics = load(FINAL)
    del metrics[key]
    with pytest.raises(figures.FlowReportError):
        figures.figures(write_json(tmp_path / "final.json", metrics), ROUTE, DRC)


@pytest.mark.parametrize("value", ["N/A", None, True, 1e30, float("inf")])
def test_slack_that_is_no_figure_fails(tmp_path, value):
    metrics = load(FINAL)
    metrics["finish__timing__hold__ws__corner:slow"] = value
    with pytest.raises(figures.FlowReportError):
        figures.figures(write_json(tmp_path / "final.json", metrics), ROUTE, DRC)


def test_corners_that_disagree_with_the_flow_fail(tmp_path):
    metrics = load(FINAL)
    metrics["finish__timing__setup__ws"] = 1249.1
    with pytest.raises(figures.FlowReportError):
        figures.figures(write_json(tmp_path / "final.json", metrics), ROUTE, DRC)


@pytest.mark.parametrize("key, value", [
    ("detailedroute__route__drc_errors", -1), ("detailedroute__route__drc_errors", 3.5),
    ("detailedroute__antenna__violating__nets", "0"), ("detailedroute__antenna__violating__nets", None)])
def test_count_that_is_no_count_fails(tmp_path, key, value):
    route = load(ROUTE)
    route[key] = value
    with pytest.raises(figures.FlowReportError):
        figures.figures(FINAL, write_json(tmp_path / "route.json", route), DRC)


def test_drc_report_that_disagrees_with_the_metric_fails(tmp_path):
    drc = tmp_path / "drc.rpt"
    with open(DRC) as handle:
        drc.write_text("".join(handle.readlines()[:3]))
    with pytest.raises(figures.FlowReportError):
        figures.figures(FINAL, ROUTE, str(drc))


@pytest.mark.parametrize("text", [
    "\tsrcs: net:clk_leaf\n",
    "violation type: Short\nNumber of violations = 1\n",
])
def test_unparsed_drc_line_fails(text):
    with pytest.raises(figures.FlowReportError):
        figures.count_drc_report(text)


# THE SCRIPT

def test_script_without_the_flow_fails_with_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert run.main(["run.py"]) != 0
    assert "=" not in capsys.readouterr().out


def test_script_with_a_failing_flow_fails_with_no_figure(tmp_path, monkeypatch, capsys):
    if shutil.which("make") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("make and PDK_ROOT are needed for this test")
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n\tfalse\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    assert run.main(["run.py"]) != 0
    assert "=" not in capsys.readouterr().out


def test_run_folder_order(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run.run_folder(["run.py"]) == os.path.join(ROOT, "build", "flow")
    assert run.run_folder(["run.py", str(tmp_path)]) == str(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert run.run_folder(["run.py", str(tmp_path)]) == str(tmp_path / "signoff")
