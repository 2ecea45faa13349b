"""The decode flow's figures: router violations and worst slacks from known reports, both orders
of the worst-corner pick, and missing or garbled inputs that must fail."""
from pathlib import Path

import pytest

from laidra import flowfig
from laidra.flowfig import FlowFigureError

CASES = Path(__file__).parent / "cases"
STA = (CASES / "flow_sta_known.log").read_text()


def sta_log(setup_slow, setup_fast, hold_slow, hold_fast, timed=4, outputs=4):
    lines = [f"outputs = {outputs}"]
    for check, slow, fast in (("setup", setup_slow, setup_fast), ("hold", hold_slow, hold_fast)):
        lines += [f"timed {check} slow = {timed}", f"slack {check} slow = {slow}",
                  f"timed {check} fast = {timed}", f"slack {check} fast = {fast}"]
    return "\n".join(lines) + "\n"


def test_slack_known_answer():
    # the routed decode's own log: setup worst at slow, hold worst at fast
    assert flowfig.worst_slacks(STA) == (3.1852, 0.6078)


def test_slack_worst_in_both_orders():
    assert flowfig.worst_slacks(sta_log(1.5, 2.5, 0.4, 0.9)) == (1.5, 0.4)
    assert flowfig.worst_slacks(sta_log(2.5, 1.5, 0.9, 0.4)) == (1.5, 0.4)


def test_negative_slack_keeps_its_sign():
    assert flowfig.worst_slacks(sta_log(-0.25, 0.5, 0.1, -0.031)) == (-0.25, -0.031)


@pytest.mark.parametrize("text", [
    "",
    STA.replace("slack hold fast = 0.6078\n", ""),                       # a corner missing
    STA.replace("slack setup slow = 3.1852", "slack setup slow = abc"),  # garbled
    STA.replace("slack setup slow = 3.1852", "slack setup slow = INF"),
    STA.replace("slack hold slow = 1.1680", "slack hold slow = 1e+30"),  # nothing timed
    STA.replace("timed hold fast = 4", "timed hold fast = 3"),           # an output untimed
    STA.replace("outputs = 4\n", ""),
    STA.replace("outputs = 4", "outputs = 0"),
    STA + "slack setup fast = 9.0\n",                                    # two answers
])
def test_slack_refuses_a_bad_log(text):
    with pytest.raises(FlowFigureError):
        flowfig.worst_slacks(text)


def test_violations_known_answers():
    assert flowfig.route_violations(CASES / "flow_route_clean.json",
                                    CASES / "flow_route_clean.rpt") == 0
    # two DRC markers (the final iteration's, not the first one's five) and one antenna net
    assert flowfig.route_violations(CASES / "flow_route_markers.json",
                                    CASES / "flow_route_markers.rpt") == 3


def test_violations_refuse_bad_reports(tmp_path):
    with pytest.raises(FlowFigureError):   # missing metrics
        flowfig.route_violations(tmp_path / "none.json", CASES / "flow_route_clean.rpt")
    with pytest.raises(FlowFigureError):   # missing marker report
        flowfig.route_violations(CASES / "flow_route_clean.json", tmp_path / "none.rpt")
    with pytest.raises(FlowFigureError):   # metrics and report disagree
        flowfig.route_violations(CASES / "flow_route_clean.json", CASES / "flow_route_markers.rpt")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowFigureError):
        flowfig.route_violations(garbled, CASES / "flow_route_clean.rpt")
    for bad in ('{"detailedroute__route__drc_errors": 0}',
                '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
                '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}'):
        garbled.write_text(bad)
        with pytest.raises(FlowFigureError):
            flowfig.route_violations(garbled, CASES / "flow_route_clean.rpt")
    text = tmp_path / "text.rpt"
    text.write_text("detailed route: report cut off\n")
    with pytest.raises(FlowFigureError):
        flowfig.route_violations(CASES / "flow_route_clean.json", text)


def test_main_prints_figures_or_fails(tmp_path, capsys):
    args = [str(CASES / "flow_route_markers.json"), str(CASES / "flow_route_markers.rpt"),
            str(CASES / "flow_sta_known.log")]
    assert flowfig.main(args) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 3", "setup_slack_ns = 3.1852", "hold_slack_ns = 0.6078"]
    args[2] = str(tmp_path / "no_sta.log")
    assert flowfig.main(args) == 1
    assert capsys.readouterr().out == ""
