import json
import math
import sys
from pathlib import Path

LOGS = Path("logs/sky130hd/saarl_encoder/base")
CORNERS = ("slow", "fast")


class FlowReportError(ValueError):
    """A flow report that is missing, unreadable or lacks a key."""


class _Conflict:
    def __init__(self, values):
        self.values = values

    def __repr__(self):
        return " and ".join(map(repr, self.values))


def _keep_conflicts(pairs):
    # The flow writes some keys twice (antenna counts, power by corner). A key read with two
    # different values is marked, so that only a figure taken from it fails.
    result = {}
    for key, value in pairs:
        if key in result and result[key] != value:
            earlier = result[key].values if isinstance(result[key], _Conflict) else [result[key]]
            value = _Conflict(earlier + [value])
        result[key] = value
    return result


def read_report(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None
    try:
        report = json.loads(text, object_pairs_hook=_keep_conflicts)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise FlowReportError(f"{path} holds no metrics")
    return report


def number(report, key, path, integer=False):
    if key not in report:
        raise FlowReportError(f"{path} has no {key}")
    value = report[key]
    if isinstance(value, _Conflict):
        raise FlowReportError(f"{path} gives {key} twice, as {value!r}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path} gives {key} as {value!r}, not a number")
    if integer and (value != int(value) or value < 0):
        raise FlowReportError(f"{path} gives {key} as {value}, not a count")
    return int(value) if integer else float(value)


def figures(work):
    """Figures of one flow run, read from its WORK_HOME."""
    logs = Path(work) / LOGS
    route_path = logs / "5_2_route.json"
    final_path = logs / "6_report.json"
    route = read_report(route_path)
    final = read_report(final_path)

    # ROUTING
    drc_errors = number(route, "detailedroute__route__drc_errors", route_path, integer=True)
    antenna_nets = number(route, "detailedroute__antenna__violating__nets", route_path, integer=True)

    # SLACK BY CORNER
    # Each row takes the worse of the two corners, although setup is normally worst slow and hold fast,
    # because neither corner may show negative slack.
    setup = {corner: number(final, f"finish__timing__setup__ws__corner:{corner}", final_path) for corner in CORNERS}
    hold = {corner: number(final, f"finish__timing__hold__ws__corner:{corner}", final_path) for corner in CORNERS}

    return {
        "route_violations": drc_errors + antenna_nets,
        "route_drc_errors": drc_errors,
        "route_antenna_nets": antenna_nets,
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        **{f"setup_slack_{corner}_ns": setup[corner] for corner in CORNERS},
        **{f"hold_slack_{corner}_ns": hold[corner] for corner in CORNERS},
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m saarl.flow_report WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FlowReportError as error:
        print(f"saarl.flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
