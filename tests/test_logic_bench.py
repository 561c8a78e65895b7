"""Parsing of the controller's logic and flow benches."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
import flow  # noqa: E402
import logic  # noqa: E402

SETUP_PATH = """Startpoint: dq[0] (input port clocked by clk)
Endpoint: pol[2]$_DFFE_NN1P_ (rising edge-triggered flip-flop clocked by clk')
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       2.0000    2.0000 ^ input external delay
             0.1167    0.0002    4.6035 v pol[2]$_DFFE_NN1P_/D (sg13g2_dfrbpq_1)
                                 4.6035   data arrival time
-------------------------------------------------------------------------------
                                 5.4858   data required time
                                -4.6035   data arrival time
-------------------------------------------------------------------------------
                                 {slack}   slack ({state})

"""

RESET_PATH = """Startpoint: rst_n (input port clocked by clk)
Endpoint: pointer[0]$_DFFE_NN0P_
          (rising edge-triggered flip-flop clocked by clk')
Path Group: path delay
Path Type: max
-------------------------------------------------------------------------------
                                 {slack}   slack ({state})

"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 262.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""


def path(text, slack):
    return text.format(slack=f"{slack:.4f}", state="MET" if slack >= 0 else "VIOLATED")


def sta_log(setup_paths, hold_paths, warnings=""):
    return f"== check_setup ==\n{warnings}== setup ==\n{setup_paths}== hold ==\n{hold_paths}== end ==\n"


def route_json(errors):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 262, "detailedroute__route__drc_errors": errors})


# Slack

def test_known_report_gives_its_slack():
    report = sta_log(path(SETUP_PATH, 0.8823), path(SETUP_PATH, 0.3749))
    assert flow.worst_slack(report, "setup") == pytest.approx(0.8823)
    assert flow.worst_slack(report, "hold") == pytest.approx(0.3749)


@pytest.mark.parametrize("first, second", [(2.216, 0.8823), (0.8823, 2.216), (-0.25, 1.5), (1.5, -0.25)])
def test_worst_of_two_path_groups_in_either_order(first, second):
    report = sta_log(path(RESET_PATH, first) + path(SETUP_PATH, second), path(SETUP_PATH, 0.1))
    assert flow.worst_slack(report, "setup") == pytest.approx(min(first, second))


def test_violated_slack_is_negative():
    report = sta_log(path(SETUP_PATH, -1.2345), path(SETUP_PATH, 0.1))
    assert flow.worst_slack(report, "setup") == pytest.approx(-1.2345)


def test_missing_section_fails():
    report = sta_log(path(SETUP_PATH, 0.5), path(SETUP_PATH, 0.1)).replace("== hold ==\n", "")
    with pytest.raises(figures.MeasureError):
        flow.worst_slack(report, "hold")


def test_unterminated_section_fails():
    report = sta_log(path(SETUP_PATH, 0.5), path(SETUP_PATH, 0.1)).replace("== end ==\n", "")
    with pytest.raises(figures.MeasureError):
        flow.worst_slack(report, "hold")


@pytest.mark.parametrize("body", ["", "No paths found.\n", path(SETUP_PATH, 0.5).replace("slack (MET)", "slack")])
def test_section_without_a_slack_fails(body):
    with pytest.raises(figures.MeasureError):
        flow.worst_slack(sta_log(body, path(SETUP_PATH, 0.1)), "setup")


def test_check_setup_findings_are_listed():
    clean = sta_log(path(SETUP_PATH, 0.5), path(SETUP_PATH, 0.1))
    assert flow.setup_warnings(clean) == []
    found = sta_log(path(SETUP_PATH, 0.5), path(SETUP_PATH, 0.1), "Warning: There are 2 unconstrained endpoints.\n  ch[0]\n")
    assert len(flow.setup_warnings(found)) == 2


# Router violations

def test_route_violations_from_the_last_iteration():
    assert flow.route_violations(ROUTE_LOG.format(last=0), route_json(0)) == 0
    assert flow.route_violations(ROUTE_LOG.format(last=3), route_json(3)) == 3


@pytest.mark.parametrize("log_count, metric", [(0, 5), (5, 0)])
def test_route_violations_take_the_larger_count(log_count, metric):
    assert flow.route_violations(ROUTE_LOG.format(last=log_count), route_json(metric)) == 5


def test_route_without_a_count_fails():
    with pytest.raises(figures.MeasureError):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", route_json(0))
    with pytest.raises(figures.MeasureError):
        flow.route_violations(ROUTE_LOG.format(last=0), json.dumps({"globalroute__antenna_diodes_count": 0}))
    with pytest.raises(figures.MeasureError):
        flow.route_violations(ROUTE_LOG.format(last=0), '{"detailedroute__route__drc_errors": ')


# Capacitance spread

def test_spef_capacitance_is_scaled(tmp_path):
    source = tmp_path / "in.spef"
    source.write_text('*SPEF "ieee 1481-1999"\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n\n*D_NET n1 0.0042\n')
    flow.scaled_spef(source, tmp_path / "slow.spef", 1.12)
    text = (tmp_path / "slow.spef").read_text()
    assert "*C_UNIT 1.12 PF\n" in text
    assert "*D_NET n1 0.0042" in text


def test_spef_without_a_capacitance_unit_fails(tmp_path):
    source = tmp_path / "in.spef"
    source.write_text('*SPEF "ieee 1481-1999"\n*T_UNIT 1 NS\n')
    with pytest.raises(figures.MeasureError):
        flow.scaled_spef(source, tmp_path / "slow.spef", 1.12)


# Logic bench counts

def test_count_reads_one_line():
    assert logic.count("controller: vectors = 1676\ncontroller: failures = 3\n", "controller", "failures") == 3


@pytest.mark.parametrize("text", ["controller: vectors = 1676\n", "controller: failures = 0\ncontroller: failures = 0\n",
                                  "controller: failures = x\n", "reset: failures = 0\n"])
def test_count_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(figures.MeasureError):
        logic.count(text, "controller", "failures")


def test_simulate_fails_when_icarus_cannot_build(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; wire a = ; endmodule\n")
    with pytest.raises(figures.MeasureError):
        logic.simulate("broken", [broken], tmp_path)


def test_simulate_fails_without_finish(tmp_path):
    stops = tmp_path / "stops.sv"
    stops.write_text('module stops; initial begin $display("controller: failures = 0"); $fatal(1); end endmodule\n')
    with pytest.raises(figures.MeasureError):
        logic.simulate("stops", [stops], tmp_path)
