"""Report parsing of the logic flow script."""

import json

import pytest

from flow import run_flow
from flow.run_flow import FlowError

SLACK_REPORT = """\
Startpoint: valid$_DFF_PN0_ (rising edge-triggered flip-flop clocked by CLK)
Endpoint: valid (output port clocked by CLK)
           0.12   slack (MET)

Warning: There is 1 input port missing set_input_delay.
  rst_n
worst slack max 7.8343
worst slack min 0.1126
"""

DRC_REPORT = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>tally_ctrl</top-cell>
 <categories>
  <category><name>M1.b</name></category>
  <category><name>M2.b</name></category>
 </categories>
 <items>
{items} </items>
</report-database>
"""

DRC_ITEM = "  <item><category>M1.b</category><cell>tally_ctrl</cell><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>\n"


def write(path, text):
    path.write_text(text)
    return path


# worst slack lines

def test_slack_reads_each_side_from_the_file(tmp_path):
    text = run_flow.read_text(write(tmp_path / "slack_fast.log", SLACK_REPORT))
    assert run_flow.parse_worst_slack(text, "max") == pytest.approx(7.8343)
    assert run_flow.parse_worst_slack(text, "min") == pytest.approx(0.1126)


def test_slack_keeps_the_sign():
    text = "worst slack max -0.25\nworst slack min -1.5e-2\n"
    assert run_flow.parse_worst_slack(text, "max") == pytest.approx(-0.25)
    assert run_flow.parse_worst_slack(text, "min") == pytest.approx(-0.015)


@pytest.mark.parametrize("text, words", [
    ("worst slack min 0.11\n", "found 0"),
    ("worst slack max 1.0\nworst slack max 2.0\n", "found 2"),
    ("worst slack max 1.0 ns\n", "found 0"),
    ("worst slack max 7,83\n", "not a number"),
    ("worst slack max INF\n", "no path was timed"),
    ("worst slack max nan\n", "no path was timed"),
    ("worst slack max 1.0000e+30\n", "no path was timed"),
    ("", "found 0"),
])
def test_slack_garbled_fails(text, words):
    with pytest.raises(FlowError, match=words):
        run_flow.parse_worst_slack(text, "max")


def test_slack_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        run_flow.read_text(tmp_path / "slack_slow.log")


# worst of the corners

@pytest.mark.parametrize("slacks, expected", [
    ({"slow": 7.83, "fast": 9.08}, ("slow", 7.83)),
    ({"slow": 9.08, "fast": 7.83}, ("fast", 7.83)),
    ({"slow": 0.33, "fast": -0.11}, ("fast", -0.11)),
    ({"slow": -0.11, "fast": 0.33}, ("slow", -0.11)),
])
def test_worst_picks_the_least_slack_in_either_order(slacks, expected):
    assert run_flow.worst(slacks) == expected


def test_worst_of_no_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        run_flow.worst({})


# router violations

def test_router_violations_read_the_final_count(tmp_path):
    metrics = {"detailedroute__route__drc_errors__iter:0": 165, "detailedroute__route__drc_errors__iter:3": 0,
               "detailedroute__route__drc_errors": 3}
    text = run_flow.read_text(write(tmp_path / "5_2_route.json", json.dumps(metrics)))
    assert run_flow.parse_router_violations(text) == 3


@pytest.mark.parametrize("text, words", [
    ('{"detailedroute__route__drc_errors__iter:0": 0}', "have no"),
    ('{"detailedroute__route__drc_errors": -1}', "not a count"),
    ('{"detailedroute__route__drc_errors": 0.0}', "not a count"),
    ('{"detailedroute__route__drc_errors": "0"}', "not a count"),
    ('{"detailedroute__route__drc_errors": 0', "not JSON"),
    ("[0]", "have no"),
])
def test_router_violations_garbled_fails(text, words):
    with pytest.raises(FlowError, match=words):
        run_flow.parse_router_violations(text)


# KLayout DRC

@pytest.mark.parametrize("count", [0, 1, 3])
def test_drc_counts_markers(tmp_path, count):
    path = write(tmp_path / "main.lyrdb", DRC_REPORT.format(items=DRC_ITEM * count))
    assert run_flow.parse_drc_report(run_flow.read_text(path)) == count


@pytest.mark.parametrize("text, words", [
    (DRC_REPORT.format(items=DRC_ITEM)[:200], "not a report database"),
    ("<report>\n</report>\n", "not a report database"),
    ("<report-database>\n <categories>\n </categories>\n <items>\n </items>\n</report-database>\n", "lists no rules"),
    ("<report-database>\n <categories>\n  <category><name>M1.b</name></category>\n </categories>\n</report-database>\n",
     "no item list"),
])
def test_drc_garbled_fails(text, words):
    with pytest.raises(FlowError, match=words):
        run_flow.parse_drc_report(text)


def test_drc_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        run_flow.read_text(tmp_path / "extra.lyrdb")
