from pathlib import Path

import pytest

from qtank import logic_flow
from qtank.logic_flow import ReportError

# cases made by tests/cases/logic_flow_cases.sh
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# router violations

def test_clean_route_has_no_violations():
    assert logic_flow.router_violations(case("logic_route_clean.rpt"), case("logic_route_clean.log")) == 0


def test_stopped_route_counts_thirteen():
    report = case("logic_route_13.rpt")
    assert logic_flow.count_drc_report(report) == 13
    assert logic_flow.router_violations(report, case("logic_route_13.log")) == 13


def test_last_iteration_counts_not_the_first():
    assert logic_flow.final_router_count(case("logic_route_clean.log")) == 0
    assert logic_flow.final_router_count(case("logic_route_13.log")) == 13


def test_report_and_log_must_agree():
    with pytest.raises(ReportError, match="13 violations"):
        logic_flow.router_violations(case("logic_route_13.rpt"), case("logic_route_clean.log"))


def test_garbled_drc_report_fails():
    garbled = case("logic_route_13.rpt").replace("violation type:", "violation kind:", 1)
    with pytest.raises(ReportError, match="not understood"):
        logic_flow.count_drc_report(garbled)


def test_unfinished_route_log_fails():
    log = case("logic_route_clean.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(ReportError, match="does not end"):
        logic_flow.final_router_count(log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        logic_flow.read(tmp_path / "5_route_drc.rpt")


# timing sessions

def test_slacks_of_the_slow_session():
    setup, hold = logic_flow.sta_slacks(case("logic_sta_slow.log"))
    assert setup == pytest.approx(9.6412, abs=1e-4)
    assert hold == pytest.approx(0.4376, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    log = case("logic_sta_slow.log").replace("worst slack min 0.4376", "worst slack min -0.0821")
    assert logic_flow.sta_slacks(log)[1] == pytest.approx(-0.0821, abs=1e-4)


def test_missing_slack_line_fails():
    log = case("logic_sta_slow.log").replace("worst slack max 9.6412", "")
    with pytest.raises(ReportError, match="worst slack max"):
        logic_flow.sta_slacks(log)


def test_garbled_slack_fails():
    log = case("logic_sta_slow.log").replace("worst slack min 0.4376", "worst slack min 0.43.76")
    with pytest.raises(ReportError, match="not a number"):
        logic_flow.sta_slacks(log)


def test_check_setup_warning_fails():
    log = case("logic_sta_slow.log").replace(
        "check_setup begin\n", "check_setup begin\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(ReportError, match="unconstrained endpoint"):
        logic_flow.sta_slacks(log)


def test_check_setup_missing_fails():
    log = case("logic_sta_slow.log").replace("check_setup end\n", "")
    with pytest.raises(ReportError, match="check_setup"):
        logic_flow.sta_slacks(log)


def test_unannotated_signal_driver_fails():
    log = case("logic_sta_slow.log").replace(
        "Found 2 unannotated drivers.\n", "Found 3 unannotated drivers.\n _123_/Y\n")
    with pytest.raises(ReportError, match="_123_/Y"):
        logic_flow.sta_slacks(log)


def test_empty_session_fails():
    with pytest.raises(ReportError):
        logic_flow.sta_slacks("")


# routed bench

def test_routed_bench_passes():
    assert logic_flow.bench_failures(case("logic_routed_vvp.log")) == 0


def test_failing_bench_counts():
    text = "FAIL 10.0 ns, threshold 3: code\nfailures = 2\nBENCH FAIL\n"
    assert logic_flow.bench_failures(text) == 2


def test_bench_without_verdict_fails():
    with pytest.raises(ReportError, match="verdict"):
        logic_flow.bench_failures("clocks from start to done: 20\nfailures = 0\n")


def test_verdict_against_count_fails():
    with pytest.raises(ReportError, match="verdict"):
        logic_flow.bench_failures("failures = 3\nBENCH PASS\n")


def test_margin_parameter_is_added_to_the_module():
    netlist = "module qtank_cal (clk,\n    code);\n input clk;\n output [4:0] code;\nendmodule\n"
    text = logic_flow.netlist_with_margin(netlist, 3)
    assert " parameter MARGIN = 3;\n input clk;" in text


def test_netlist_without_module_fails():
    with pytest.raises(ReportError, match="no module"):
        logic_flow.netlist_with_margin("module other (a);\nendmodule\n", 3)
