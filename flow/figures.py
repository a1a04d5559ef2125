"""Sign-off figures of the sequencer from the reports and metrics of one run of the stock flow."""
import json
import math
import os

CORNERS = ("slow", "fast")

# OpenSTA's slack where no path is timed; anything this large means nothing was checked.
UNTIMED_NS = 1e20


class FlowReportError(ValueError):
    pass


# METRICS

def read_metrics(path):
    """The flow's metrics of one stage (logs/.../STAGE.json) as a dictionary."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    value = metrics.get(key)
    if value is None:
        raise FlowReportError(f"{path}: no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is {value!r}, not a number")
    return value


def count(metrics, key, path):
    value = number(metrics, key, path)
    if not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{path}: {key} is {value!r}, not a count")
    return value


def worst_slack(metrics, check, path, corners=CORNERS):
    """Worst slack of check ("setup" or "hold") over the corners, in ns.

    Each corner's own metric (written by corner_slack.tcl) must be there; their minimum must agree
    with the flow's worst over all corners."""
    values = []
    for corner in corners:
        value = number(metrics, f"finish__timing__{check}__ws__corner:{corner}", path)
        if abs(value) >= UNTIMED_NS:
            raise FlowReportError(f"{path}: no {check} path timed at corner {corner}")
        values.append(value)
    worst = min(values)
    overall = number(metrics, f"finish__timing__{check}__ws", path)
    if abs(overall - worst) > max(0.01, 1e-5 * abs(worst)):
        raise FlowReportError(
            f"{path}: worst {check} slack {overall} of the flow disagrees with {worst} over the corners")
    return worst


# ROUTING REPORT

def count_drc_report(text, path="DRC report"):
    """Violations in the detailed router's report: a "violation type:" line each, followed by
    indented lines about it. Any other line is an error."""
    violations = 0
    for number_, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            violations += 1
        elif line[0] in " \t" and violations:
            continue
        else:
            raise FlowReportError(f"{path}:{number_}: unexpected line {line!r}")
    return violations


def read_drc_report(path):
    try:
        with open(path) as handle:
            return count_drc_report(handle.read(), path)
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from error


# FIGURES

def figures(final_metrics, route_metrics, drc_report, corners=CORNERS):
    """setup_slack_ns, hold_slack_ns and violations from the final report's metrics (timed after
    routing with extracted parasitics), the detailed router's metrics and its DRC report."""
    final = read_metrics(final_metrics)
    route = read_metrics(route_metrics)
    drc = count(route, "detailedroute__route__drc_errors", route_metrics)
    listed = read_drc_report(drc_report)
    if listed != drc:
        raise FlowReportError(f"{drc_report}: {listed} violations listed, {drc} in {route_metrics}")
    antenna = count(route, "detailedroute__antenna__violating__nets", route_metrics)
    return {
        "setup_slack_ns": worst_slack(final, "setup", final_metrics, corners),
        "hold_slack_ns": worst_slack(final, "hold", final_metrics, corners),
        "violations": drc + antenna,
    }


def flow_figures(work_home, platform="sky130hd", design="sequencer", variant="base"):
    """figures() from the flow's folders under WORK_HOME."""
    logs = os.path.join(work_home, "logs", platform, design, variant)
    reports = os.path.join(work_home, "reports", platform, design, variant)
    return figures(os.path.join(logs, "6_report.json"), os.path.join(logs, "5_2_route.json"),
                   os.path.join(reports, "5_route_drc.rpt"))


def format_figures(values):
    return [f"{name} = {value:g}" for name, value in values.items()]
