import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import controller_flow as flow  # noqa: E402

SHORT = """violation type: Short
\tsrcs: net:_054_ net:_055_
\tbbox = (9.8200, 33.7600) - (9.9600, 33.9000) on Layer met1
"""
SPACING = """violation type: Metal Spacing
\tsrcs: net:_032_ net:net41
\tbbox = (18.5600, 34.4300) - (18.7000, 34.5250) on Layer met2
"""


def route_log(*counts, finished=True):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for iteration, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {iteration}th optimization iteration.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    if finished:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def write_route(folder, report, log):
    folder.mkdir(parents=True, exist_ok=True)
    if report is not None:
        (folder / "5_route_drc.rpt").write_text(report)
    if log is not None:
        (folder / "5_2_route.log").write_text(log)
    return folder / "5_route_drc.rpt", folder / "5_2_route.log"


def slack_log(values):
    lines = ["[INFO RCX-0443] 159 nets finished"]
    lines += [f"slack {check} {value}" for check, value in values]
    lines += ["[INFO ANT-0002] Found 0 net violations.", "[INFO ANT-0001] Found 0 pin violations."]
    return "\n".join(lines) + "\n"


BASE = [("setup", 985.4774), ("hold", 0.5661), ("recovery", 988.4276), ("removal", 0.5154)]


# Routing

def test_route_known_answer(cases):
    paths = write_route(cases / "flow_route_three", SHORT + SPACING + SHORT, route_log(42, 23, 3))
    assert flow.route_violations(*paths) == 3


def test_route_clean_report_is_empty(cases):
    paths = write_route(cases / "flow_route_clean", "", route_log(42, 16, 0))
    assert flow.route_violations(*paths) == 0


def test_route_garbled_report_fails(cases):
    paths = write_route(cases / "flow_route_garbled", SHORT + "Short at met1\n" + SPACING,
                        route_log(2))
    with pytest.raises(flow.FlowError):
        flow.route_violations(*paths)


def test_route_violation_without_bbox_fails(cases):
    report = "violation type: Short\n\tsrcs: net:_054_ net:_055_\n"
    paths = write_route(cases / "flow_route_no_bbox", report, route_log(1))
    with pytest.raises(flow.FlowError):
        flow.route_violations(*paths)


def test_route_report_and_log_disagree_fails(cases):
    paths = write_route(cases / "flow_route_disagree", "", route_log(42, 5))
    with pytest.raises(flow.FlowError):
        flow.route_violations(*paths)


def test_route_unfinished_log_fails(cases):
    paths = write_route(cases / "flow_route_unfinished", "", route_log(42, 0, finished=False))
    with pytest.raises(flow.FlowError):
        flow.route_violations(*paths)


@pytest.mark.parametrize("missing", ["report", "log"])
def test_route_missing_file_fails(cases, missing):
    report = None if missing == "report" else ""
    log = None if missing == "log" else route_log(0)
    folder = cases / f"flow_route_missing_{missing}"
    for old in folder.glob("*"):
        old.unlink()
    paths = write_route(folder, report, log)
    with pytest.raises(flow.FlowError):
        flow.route_violations(*paths)


# Slack

def test_slack_known_answer():
    figures = flow.corner_figures("slow", slack_log(BASE))
    assert figures["setup_slow_ns"] == pytest.approx(985.4774)
    assert figures["hold_slow_ns"] == pytest.approx(0.5661)
    assert figures["recovery_slow_ns"] == pytest.approx(988.4276)
    assert figures["removal_slow_ns"] == pytest.approx(0.5154)
    assert figures["slack_slow_ns"] == pytest.approx(0.5154)


@pytest.mark.parametrize("reverse", [False, True])
def test_slack_worst_endpoint_in_both_orders(reverse):
    values = BASE + [("hold", -0.0421), ("hold", 0.3012)]
    if reverse:
        values = values[::-1]
    figures = flow.corner_figures("fast", slack_log(values))
    assert figures["hold_fast_ns"] == pytest.approx(-0.0421)
    assert figures["slack_fast_ns"] == pytest.approx(-0.0421)


@pytest.mark.parametrize("reverse", [False, True])
def test_slack_worst_check_in_both_orders(reverse):
    setup_worst = [("setup", 0.21), ("hold", 0.84), ("recovery", 5.0), ("removal", 0.97)]
    hold_worst = [("setup", 0.84), ("hold", 0.21), ("recovery", 5.0), ("removal", 0.97)]
    for values in (setup_worst, hold_worst):
        if reverse:
            values = values[::-1]
        assert flow.corner_figures("slow", slack_log(values))["slack_slow_ns"] == pytest.approx(0.21)


@pytest.mark.parametrize("line", ["slack setup abc", "slack setup INF", "slack setup nan",
                                  "slack max_delay 3.0", "slack hold"])
def test_slack_garbled_line_fails(line):
    text = slack_log(BASE) + line + "\n"
    with pytest.raises(flow.FlowError):
        flow.corner_figures("slow", text)


@pytest.mark.parametrize("check", flow.CHECKS)
def test_slack_missing_check_fails(check):
    values = [(name, value) for name, value in BASE if name != check]
    with pytest.raises(flow.FlowError):
        flow.corner_figures("slow", slack_log(values))


def test_slack_missing_log_fails(cases):
    with pytest.raises(flow.FlowError):
        flow.read(cases / "flow_no_such_slack.log")


# Antennas and constraints

def test_antenna_known_answer():
    text = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    assert flow.antenna_violations(text) == 2


def test_antenna_missing_count_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(slack_log(BASE).replace("Found 0 pin", "Found no pin"))


def test_constraint_warning_fails(cases):
    clean = cases / "flow_check_clean.txt"
    clean.write_text("\n")
    flow.constraint_problems(clean)
    warned = cases / "flow_check_warned.txt"
    warned.write_text("Warning: There are 2 input ports missing set_input_delay.\n")
    with pytest.raises(flow.FlowError):
        flow.constraint_problems(warned)
    with pytest.raises(flow.FlowError):
        flow.constraint_problems(cases / "flow_check_missing.txt")
