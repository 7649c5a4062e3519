# ==============================================================================
# flow.py  -  figures of the routed trim logic
# ==============================================================================

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
STAGE = Path("sky130hd/ts_cal/base")
DRC_METRIC = "detailedroute__route__drc_errors"

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$")


# ------------------------------------------------------------------------------
# OpenSTA path reports
# ------------------------------------------------------------------------------

def worst_slack(text, corner, side):
    """Smallest slack of the paths in one report_checks text, in its own unit.

    Every path must be of the given corner and side and end in exactly one
    slack line whose verdict agrees with its sign."""
    paths = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    if not paths:
        raise ValueError(f"no path in the {side} report of corner {corner}")
    slacks = []
    for number, path in enumerate(paths, 1):
        lines = path.splitlines()
        corners = [match.group(1) for match in map(CORNER.match, lines) if match]
        sides = [match.group(1) for match in map(PATH_TYPE.match, lines) if match]
        found = [match for match in map(SLACK.match, lines) if match]
        if corners != [corner]:
            raise ValueError(f"path {number}: corner {corners}, expected {corner}")
        if sides != [side]:
            raise ValueError(f"path {number}: path type {sides}, expected {side}")
        if len(found) != 1:
            raise ValueError(f"path {number}: {len(found)} slack lines")
        try:
            slack = float(found[0].group(1))
        except ValueError:
            raise ValueError(f"path {number}: slack {found[0].group(1)!r} is no number") from None
        if not math.isfinite(slack):
            raise ValueError(f"path {number}: slack {slack}")
        if (found[0].group(2) == "VIOLATED") != (slack < 0):
            raise ValueError(f"path {number}: slack {slack} marked {found[0].group(2)}")
        slacks.append(slack)
    return min(slacks)


# ------------------------------------------------------------------------------
# Detailed-route violations
# ------------------------------------------------------------------------------

def drc_violations(report, metrics):
    """Violations left by the detailed router. The count in its report and
    the count in the step's metrics must agree."""
    listed = sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))
    counted = metrics.get(DRC_METRIC)
    if not isinstance(counted, int) or isinstance(counted, bool):
        raise ValueError(f"metrics hold {DRC_METRIC} = {counted!r}, not a whole number")
    if listed != counted:
        raise ValueError(f"the route report lists {listed} violations and the metrics count {counted}")
    return counted


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ValueError(f"{path}: no table of metrics")
    return metrics


def figures(work):
    """Figures of one run of the flow under WORK_HOME, in print order."""
    reports = Path(work) / "reports" / STAGE
    logs = Path(work) / "logs" / STAGE

    found = {"drc_violations": drc_violations((reports / "5_route_drc.rpt").read_text(),
                                              read_metrics(logs / "5_2_route.json"))}

    by_corner = {}
    for check, side in CHECKS.items():
        for corner in CORNERS:
            text = (reports / f"6_timing_{check}_{corner}.rpt").read_text()
            by_corner[f"{check}_slack_{corner}_ns"] = worst_slack(text, corner, side)
        found[f"{check}_slack_ns"] = min(by_corner[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
    found.update(by_corner)

    final = read_metrics(logs / "6_report.json")
    for name, key in (("cell_count", "finish__design__instance__count__stdcell"),
                      ("cell_area_um2", "finish__design__instance__area__stdcell"),
                      ("die_area_um2", "finish__design__die__area")):
        if not isinstance(final.get(key), (int, float)) or isinstance(final.get(key), bool):
            raise ValueError(f"final metrics hold {key} = {final.get(key)!r}")
        found[name] = final[key]
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tsense.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except (OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
