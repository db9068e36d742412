# ---------------------------------------------------------------------------
# flow_report.py  Slack and routing figures of the stock flow
# ---------------------------------------------------------------------------

import json
import math
import re

CORNERS = ("slow", "fast")
KINDS = ("setup", "hold")
UNCONSTRAINED_NS = 1e6

SLACK_LINE = re.compile(r"slack (\S+) (\S+) (\S+)")


class ReportError(ValueError):
    pass


def read_slack(text):
    """Return {(corner, kind): slack_ns} from the 'slack CORNER KIND NS' lines."""
    slack = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line.startswith("slack "):
            continue

        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise ReportError(f"line {number} does not parse: {line!r}")
        corner, kind, text_value = match.groups()
        if corner not in CORNERS or kind not in KINDS:
            raise ReportError(f"line {number}: unknown corner or check: {line!r}")
        if (corner, kind) in slack:
            raise ReportError(f"line {number}: {corner} {kind} reported twice")
        try:
            value = float(text_value)
        except ValueError:
            raise ReportError(f"line {number}: slack is not a number: {line!r}") from None

        # an endpoint-free corner reports an infinite slack
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"line {number}: {corner} {kind} has no constrained path ({text_value})")
        slack[(corner, kind)] = value

    missing = [f"{corner} {kind}" for corner in CORNERS for kind in KINDS if (corner, kind) not in slack]
    if missing:
        raise ReportError(f"no slack for {', '.join(missing)}")
    return slack


def worst(slack, kind):
    """Smallest slack of one check over the corners, with its corner."""
    corner = min(CORNERS, key=lambda name: slack[(name, kind)])
    return slack[(corner, kind)], corner


def read_route_violations(text):
    """Detailed-routing violations left, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics do not parse: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"route metrics have no {key}")
    value = metrics[key]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{key} is not a count: {value!r}")
    return value
