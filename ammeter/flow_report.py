# ============================================================================
# flow_report.py   violations, slack and power of the sequencer's flow
# ============================================================================

import json
import math
import sys
from pathlib import Path

from .readings import ReadingError

CORNERS = ("slow", "fast")

# counts in the final metrics that are each a violation
FINISH_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
)
ROUTE_COUNTS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ReadingError(f"{path}: no such file")
    return path.read_text(errors="replace")


def _metrics(path):
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise ReadingError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise ReadingError(f"{path}: not a table of metrics")
    return metrics


def _number(metrics, key, path):
    if key not in metrics:
        raise ReadingError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReadingError(f"{path}: {key} is not a number")
    return float(value)


def _count(metrics, key, path):
    value = _number(metrics, key, path)
    if value < 0 or value != int(value):
        raise ReadingError(f"{path}: {key} is not a count")
    return int(value)


def route_drc_count(path):
    """Markers in the detailed router's DRC report; an empty report is clean."""
    return sum(1 for line in _text(path).splitlines() if line.strip().startswith("violation type:"))


def power_by_corner(path):
    """Leakage and total power in W at each corner of the finish report."""
    text = _text(path)
    start = text.find("finish report_power")
    if start < 0:
        raise ReadingError(f"{path}: no report_power section")

    power = {}
    corner = None
    for line in text[start:].splitlines()[1:]:
        if line.startswith("finish "):
            break
        words = line.split()
        if line.startswith("Corner:") and len(words) == 2:
            corner = words[1]
        elif words and words[0] == "Total" and corner is not None:
            try:
                values = [float(word) for word in words[1:5]]
            except ValueError:
                values = []
            if len(values) != 4 or not all(math.isfinite(value) and value >= 0 for value in values):
                raise ReadingError(f"{path}: unreadable Total row at {corner}")
            power[corner] = (values[2], values[3])
            corner = None

    missing = [name for name in CORNERS if name not in power]
    if missing:
        raise ReadingError(f"{path}: no power at {', '.join(missing)}")
    return power


def figures(reports, logs):
    """Figures of one finished run, from its report and log folders."""
    reports, logs = Path(reports), Path(logs)
    finish_path = logs / "6_report.json"
    route_path = logs / "5_2_route.json"
    finish = _metrics(finish_path)
    route = _metrics(route_path)

    drc = route_drc_count(reports / "5_route_drc.rpt")
    route_counts = {key: _count(route, key, route_path) for key in ROUTE_COUNTS}

    # The router's own count covers its report, so the larger of the two is taken.
    violations = max(drc, route_counts["detailedroute__route__drc_errors"])
    violations += route_counts["detailedroute__antenna__violating__nets"]
    violations += sum(_count(finish, key, finish_path) for key in FINISH_COUNTS)

    result = {
        "violations": violations,
        "setup_slack_ns": _number(finish, "finish__timing__setup__ws", finish_path),
        "hold_slack_ns": _number(finish, "finish__timing__hold__ws", finish_path),
    }

    # The fast corner's leakage in the flow's two-corner session disagrees
    # with a one-corner OpenSTA run of the same netlist, so only the slow
    # corner's leakage, which agrees, is printed.
    power = power_by_corner(reports / "6_finish.rpt")
    result["leakage_slow_nw"] = power["slow"][0] * 1e9
    for corner in CORNERS:
        result[f"power_{corner}_uw"] = power[corner][1] * 1e6
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m ammeter.flow_report REPORTS LOGS", file=sys.stderr)
        return 2
    try:
        values = figures(*argv)
    except ReadingError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
