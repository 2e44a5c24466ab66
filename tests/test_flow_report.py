from pathlib import Path

import pytest

from odiris import flow_report
from odiris.flow_report import ReportError, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing.txt").read_text()
ROUTE = (CASES / "flow_route.json").read_text()


def timing_log(setup, hold):
    return f" time 1ns\n capacitance 1pF\nworst slack max {setup}\nworst slack min {hold}\n"


# TIMING

def test_slacks_of_the_routed_logic_at_the_slow_corner():
    assert worst_slacks(TIMING) == (11.1462, 0.3425)


def test_setup_and_hold_are_not_swapped():
    setup, hold = worst_slacks(timing_log(2.5, 0.125))
    assert (setup, hold) == (2.5, 0.125)
    assert worst_slacks(TIMING.replace("worst slack max 11.1462", "worst slack max -0.7"))[0] == -0.7


def test_the_order_of_the_two_lines_does_not_matter():
    swapped = " time 1ns\nworst slack min 0.2\nworst slack max 3.0\n"
    assert worst_slacks(swapped) == (3.0, 0.2)


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("worst slack min", "worst slack"),
    TIMING.replace("worst slack max", "best slack max"),
    TIMING.replace(" time 1ns", " time 1ps"),
    TIMING.replace("worst slack max 11.1462", "worst slack max 11.1.462"),
    TIMING.replace("worst slack min 0.3425", "worst slack min INF"),
    TIMING.replace("worst slack min 0.3425", "worst slack min 1e+30"),
    TIMING + "worst slack max 5.0\n",
])
def test_a_missing_or_garbled_timing_log_fails(text):
    with pytest.raises(ReportError):
        worst_slacks(text)


# ROUTE

def test_violations_of_the_routed_logic():
    assert route_violations(ROUTE) == 0
    assert route_violations('{"detailedroute__route__drc_errors": 3}') == 3


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[]",
    '{"detailedroute__route__drc_errors__iter:3": 0}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '{"detailedroute__route__drc_errors": true}',
    '{"detailedroute__route__drc_errors": "0"}',
])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(ReportError):
        route_violations(text)


# FIGURES

def flow_folder(folder, slow, fast, violations=0):
    (folder / "timing_slow.log").write_text(timing_log(*slow))
    (folder / "timing_fast.log").write_text(timing_log(*fast))
    metrics = folder / flow_report.ROUTE_METRICS
    metrics.parent.mkdir(parents=True)
    metrics.write_text(f'{{"detailedroute__route__drc_errors": {violations}}}')
    return folder


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


@pytest.mark.parametrize("slow, fast", [((9.0, 0.4), (12.0, 0.08)), ((12.0, 0.08), (9.0, 0.4))])
def test_the_worst_corner_is_taken_for_each_slack(tmp_path, capsys, slow, fast):
    assert flow_report.main(["flow_report", str(flow_folder(tmp_path, slow, fast, 2))]) == 0
    assert figures(capsys.readouterr().out) == {
        "setup_slack_ns": "9.0000", "hold_slack_ns": "0.0800", "route_violations": "2"}


def test_a_missing_corner_prints_no_figures(tmp_path, capsys):
    flow_folder(tmp_path, (9.0, 0.4), (12.0, 0.08))
    (tmp_path / "timing_fast.log").unlink()
    assert flow_report.main(["flow_report", str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == {}
