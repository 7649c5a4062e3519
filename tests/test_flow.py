# ==============================================================================
# test_flow.py  -  known answers for the flow's report reader
# ==============================================================================

import json
import shutil
from pathlib import Path

import pytest

from tsense import flow

CASES = Path(__file__).parent / "cases"

# The cases are reports of flow/run.sh as written. The route report comes from
# a rerun of its detailed route step with DETAILED_ROUTE_ARGS=-droute_end_iter 1,
# which leaves ten violations in place.
SETUP_SLOW = (CASES / "flow_setup_slow.rpt").read_text()
HOLD_FAST = (CASES / "flow_hold_fast.rpt").read_text()
ROUTE_DRC = (CASES / "flow_route_drc.rpt").read_text()


def paths(text):
    """The path blocks of a report, in order."""
    return ["Startpoint: " + block for block in text.split("Startpoint: ")[1:]]


def with_slack(path, old, new, verdict="MET"):
    line = f"{old:.3f}   slack (MET)"
    assert line in path
    return path.replace(line, f"{new:.3f}   slack ({verdict})")


# ------------------------------------------------------------------------------
# Path reports
# ------------------------------------------------------------------------------

def test_setup_report_worst():
    assert flow.worst_slack(SETUP_SLOW, "slow", "max") == pytest.approx(998.541)


def test_hold_report_worst():
    assert flow.worst_slack(HOLD_FAST, "fast", "min") == pytest.approx(0.124)


def test_worst_in_either_order():
    first, second = paths(HOLD_FAST)
    assert flow.worst_slack(second + first, "fast", "min") == pytest.approx(0.124)
    low_first = with_slack(first, 0.279, 0.05)
    assert flow.worst_slack(low_first + second, "fast", "min") == pytest.approx(0.05)
    assert flow.worst_slack(second + low_first, "fast", "min") == pytest.approx(0.05)


def test_violated_slack_is_negative():
    first, second = paths(HOLD_FAST)
    late = with_slack(second, 0.124, -0.2, "VIOLATED")
    assert flow.worst_slack(first + late, "fast", "min") == pytest.approx(-0.2)


def test_verdict_against_sign_fails():
    first, second = paths(HOLD_FAST)
    with pytest.raises(ValueError, match="marked"):
        flow.worst_slack(first + with_slack(second, 0.124, 0.124, "VIOLATED"), "fast", "min")


def test_no_paths_fails():
    with pytest.raises(ValueError, match="no path"):
        flow.worst_slack("No paths found.\n", "slow", "max")
    with pytest.raises(ValueError, match="no path"):
        flow.worst_slack("", "slow", "max")


def test_wrong_corner_or_side_fails():
    with pytest.raises(ValueError, match="corner"):
        flow.worst_slack(HOLD_FAST, "slow", "min")
    with pytest.raises(ValueError, match="path type"):
        flow.worst_slack(HOLD_FAST, "fast", "max")


def test_cut_report_fails():
    cut = HOLD_FAST[:HOLD_FAST.rindex("0.124   slack")]
    with pytest.raises(ValueError, match="slack lines"):
        flow.worst_slack(cut, "fast", "min")


def test_garbled_slack_fails():
    with pytest.raises(ValueError, match="no number"):
        flow.worst_slack(HOLD_FAST.replace("0.124   slack", "0.1x4   slack"), "fast", "min")
    with pytest.raises(ValueError):
        flow.worst_slack(HOLD_FAST.replace("0.124   slack", "nan   slack"), "fast", "min")


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_route_report_count():
    assert flow.drc_violations(ROUTE_DRC, {flow.DRC_METRIC: 10}) == 10


def test_clean_route():
    assert flow.drc_violations("", {flow.DRC_METRIC: 0}) == 0


def test_route_counts_disagree_fails():
    with pytest.raises(ValueError, match="lists 10"):
        flow.drc_violations(ROUTE_DRC, {flow.DRC_METRIC: 0})
    with pytest.raises(ValueError, match="lists 0"):
        flow.drc_violations("", {flow.DRC_METRIC: 3})


def test_route_metric_missing_fails():
    with pytest.raises(ValueError, match="whole number"):
        flow.drc_violations("", {})
    with pytest.raises(ValueError, match="whole number"):
        flow.drc_violations("", {flow.DRC_METRIC: "0"})


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def run_folder(root, slow_setup=998.541, fast_setup=999.583, slow_hold=0.528, fast_hold=0.124):
    """A WORK_HOME holding the reports and metrics that the reader takes."""
    reports = root / "reports" / flow.STAGE
    logs = root / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    (logs / "5_2_route.json").write_text(json.dumps({flow.DRC_METRIC: 10}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count__stdcell": 138,
        "finish__design__instance__area__stdcell": 1232.43,
        "finish__design__die__area": 3600}))

    setup = paths(SETUP_SLOW)
    for corner, worst in (("slow", slow_setup), ("fast", fast_setup)):
        text = "".join(setup[:1] + [with_slack(setup[1], 998.541, worst)] + setup[2:])
        (reports / f"6_timing_setup_{corner}.rpt").write_text(text.replace("Corner: slow", f"Corner: {corner}"))
    hold = paths(HOLD_FAST)
    for corner, worst in (("slow", slow_hold), ("fast", fast_hold)):
        text = hold[0] + with_slack(hold[1], 0.124, worst)
        (reports / f"6_timing_hold_{corner}.rpt").write_text(text.replace("Corner: fast", f"Corner: {corner}"))
    return root


def test_figures(tmp_path):
    found = flow.figures(run_folder(tmp_path))
    assert found["drc_violations"] == 10
    assert found["setup_slack_ns"] == pytest.approx(998.541)
    assert found["hold_slack_ns"] == pytest.approx(0.124)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.279)
    assert found["cell_count"] == 138
    assert found["die_area_um2"] == 3600


@pytest.mark.parametrize("slow, fast", [(0.05, 0.15), (0.15, 0.05)])
def test_worst_corner_either_way(tmp_path, slow, fast):
    found = flow.figures(run_folder(tmp_path, slow_hold=slow, fast_hold=fast,
                                    slow_setup=slow + 500, fast_setup=fast + 500))
    assert found["hold_slack_ns"] == pytest.approx(0.05)
    assert found["setup_slack_ns"] == pytest.approx(500.05)


@pytest.mark.parametrize("name", ["reports/{stage}/6_timing_hold_fast.rpt",
                                  "reports/{stage}/5_route_drc.rpt",
                                  "logs/{stage}/5_2_route.json",
                                  "logs/{stage}/6_report.json"])
def test_missing_file_fails(tmp_path, name):
    root = run_folder(tmp_path)
    (root / name.format(stage=flow.STAGE)).unlink()
    with pytest.raises(OSError):
        flow.figures(root)
    assert flow.main(["flow", str(root)]) == 1


def test_garbled_metrics_fail(tmp_path):
    root = run_folder(tmp_path)
    (root / "logs" / flow.STAGE / "6_report.json").write_text('{"finish__design__die__area": ')
    with pytest.raises(ValueError):
        flow.figures(root)


def test_main_prints_figures(tmp_path, capsys):
    assert flow.main(["flow", str(run_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["drc_violations = 10", "setup_slack_ns = 998.541", "hold_slack_ns = 0.124"]
