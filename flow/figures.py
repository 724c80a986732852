# ------------------------------------------------------------------------------
# figures.py                 figures of a khucap_ctrl flow run
# ------------------------------------------------------------------------------

import json
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Liberty views timed one at a time by sta.tcl
SLOW_VIEWS = ("ss_100C_1v60", "ss_n40C_1v60")
FAST_VIEWS = ("ff_n40C_1v95",)

STAGE = Path("sky130hd") / "khucap_ctrl" / "base"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what}: {text!r} is not finite")
    return value


def metric(text, key):
    """Return one number from an ORFS metrics file."""
    data = json.loads(text)
    if not isinstance(data, dict) or key not in data:
        raise ValueError(f"metric {key} is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"metric {key} is not a number: {value!r}")
    return number(str(value), key)


def drc_count(text):
    """Count the markers of a detailed-routing DRC report."""
    markers = 0
    boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif line.startswith("\tbbox = "):
            boxes += 1
        elif not line.startswith("\t"):
            raise ValueError(f"DRC report: unread line {line!r}")
    if boxes != markers:
        raise ValueError(f"DRC report: {markers} markers but {boxes} boxes")
    return markers


def violations(route_metrics, drc_report, antenna_report):
    """Routing DRC markers plus nets that break the antenna rule."""
    drc = drc_count(drc_report)
    reported = metric(route_metrics, "detailedroute__route__drc_errors")
    if drc != reported:
        raise ValueError(f"DRC report has {drc} markers, the router counted {reported:g}")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets")
    if (antenna == 0) != (antenna_report.strip() == ""):
        raise ValueError(f"antenna report and count ({antenna:g}) disagree")
    return int(drc + antenna)


def slacks(text):
    """Return (setup, hold) in ns from the output of sta.tcl."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in ("setup_slack_ns", "hold_slack_ns"):
            name, value = match.groups()
            if name in found:
                raise ValueError(f"{name} printed twice")
            found[name] = number(value, name)
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in found:
            raise ValueError(f"{name} is missing")
    return found["setup_slack_ns"], found["hold_slack_ns"]


def worst(values):
    values = list(values)
    if not values:
        raise ValueError("no slack to judge")
    return min(values)


def corner_slacks(work, views):
    pairs = [slacks((work / f"sta_{view}.log").read_text()) for view in views]
    return worst(pair[0] for pair in pairs), worst(pair[1] for pair in pairs)


def figures(work):
    """Return the figures of the run in the folder given to run.sh."""
    work = Path(work)
    logs = work / "orfs" / "logs" / STAGE
    reports = work / "orfs" / "reports" / STAGE

    finish = (logs / "6_report.json").read_text()
    if metric(finish, "finish__flow__errors__count") != 0:
        raise ValueError("the flow logged errors")

    setup_slow, hold_slow = corner_slacks(work, SLOW_VIEWS)
    setup_fast, hold_fast = corner_slacks(work, FAST_VIEWS)
    return {
        "violations": violations((logs / "5_2_route.json").read_text(),
                                 (reports / "5_route_drc.rpt").read_text(),
                                 (reports / "drt_antennas.log").read_text()),
        "setup_slack_slow_ns": setup_slow,
        "hold_slack_slow_ns": hold_slow,
        "setup_slack_fast_ns": setup_fast,
        "hold_slack_fast_ns": hold_fast,
        "area_um2": metric(finish, "finish__design__instance__area__stdcell"),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
