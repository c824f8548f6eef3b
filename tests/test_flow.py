import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
FlowError = flow.FlowError


def case(name):
    return (CASES / name).read_text()


def timing(corner, setup, hold):
    text = case("flow_timing_slow.rpt").replace("corner slow", f"corner {corner}")
    text = text.replace("worst slack max 297.4381", f"worst slack max {setup}")
    return text.replace("worst slack min 0.3730", f"worst slack min {hold}")


# timing
def test_timing_known_answer():
    assert flow.parse_timing(case("flow_timing_slow.rpt"), "slow") == {"setup": 297.4381, "hold": 0.3730}
    assert flow.parse_timing(case("flow_timing_fast.rpt"), "fast") == {"setup": 298.9701, "hold": 0.1523}


def test_worst_of_both_corners():
    by_corner = {
        "slow": flow.parse_timing(case("flow_timing_slow.rpt"), "slow"),
        "fast": flow.parse_timing(case("flow_timing_fast.rpt"), "fast"),
    }
    assert flow.worst_slacks(by_corner, ["slow", "fast"]) == {"setup": 297.4381, "hold": 0.1523}


@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_picked_in_both_orders(order):
    first, second = order
    by_corner = {
        first: flow.parse_timing(timing(first, "3.5", "0.40"), first),
        second: flow.parse_timing(timing(second, "7.0", "0.20"), second),
    }
    assert flow.worst_slacks(by_corner, order) == {"setup": 3.5, "hold": 0.20}
    assert flow.worst_slacks(by_corner, order[::-1]) == {"setup": 3.5, "hold": 0.20}


def test_negative_slack_stays_negative():
    by_corner = {
        "slow": flow.parse_timing(timing("slow", "-1.25e-1", "0.30"), "slow"),
        "fast": flow.parse_timing(timing("fast", "12.0", "-0.0412"), "fast"),
    }
    assert flow.worst_slacks(by_corner, ["slow", "fast"]) == {"setup": -0.125, "hold": -0.0412}


def test_missing_corner_fails():
    by_corner = {"slow": flow.parse_timing(case("flow_timing_slow.rpt"), "slow")}
    with pytest.raises(FlowError, match="fast"):
        flow.worst_slacks(by_corner, ["slow", "fast"])


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        flow.read_report(tmp_path / "timing_slow.rpt")


@pytest.mark.parametrize("old, new, message", [
    ("worst slack max 297.4381", "worst slack max INF", "not a number"),
    ("worst slack min 0.3730", "worst slack min 0.37.30", "not a number"),
    ("worst slack min 0.3730\n", "", "found 0"),
    ("worst slack max 297.4381", "worst slack max 1e+30", "no constrained setup"),
    (" time 1ns", " time 1ps", "found 0"),
    ("corner slow", "corner fast", "for corner fast"),
    ("check_setup end", "Warning: There are 2 unconstrained endpoints.\ncheck_setup end", "check_setup reports"),
    ("check_setup begin\n", "", "section missing"),
])
def test_garbled_timing_fails(old, new, message):
    text = case("flow_timing_slow.rpt")
    assert old in text
    with pytest.raises(FlowError, match=message):
        flow.parse_timing(text.replace(old, new), "slow")


def test_empty_timing_fails():
    with pytest.raises(FlowError):
        flow.parse_timing("", "slow")


# routing
def test_routing_known_answer():
    assert flow.parse_routing(case("flow_route_drc.rpt"), case("flow_route.log")) == 5


def test_clean_routing_is_zero():
    log = case("flow_route.log").replace("Number of violations = 5.", "Number of violations = 0.")
    assert flow.parse_routing("", log) == 0


def test_routing_report_and_log_must_agree():
    with pytest.raises(FlowError, match="lists 0 violations, its log 5"):
        flow.parse_routing("", case("flow_route.log"))


def test_routing_log_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow.parse_routing("", "[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_routing_report_fails():
    report = case("flow_route_drc.rpt").replace("violation type: Short", "violation tpye: Short")
    with pytest.raises(FlowError, match="unexpected line"):
        flow.parse_routing(report, case("flow_route.log"))


# layout
def test_layout_known_answer():
    figures = flow.parse_layout(case("flow_layout.rpt"))
    assert figures["die_area_um2"] == pytest.approx(56.11 * 56.11)
    assert figures["core_area_um2"] == pytest.approx(53.36 * 51.68)
    assert figures["core_width_um"] == 53.36 and figures["core_height_um"] == 51.68
    assert (figures["cells"], figures["logic_cells"], figures["fill_cells"], figures["tap_cells"]) == (406, 123, 252, 31)
    assert figures["antenna_violations"] == 2


@pytest.mark.parametrize("old, new", [
    ("antenna_nets 2\n", ""),
    ("cells 406 fill 252 tap 31", "cells 406 fill 252"),
    ("core_um 53.360 51.680", "core_um 53.360 -nan"),
    ("die_um 56.110 56.110", "die_um 0.000 56.110"),
    ("cells 406", "cells 200"),
])
def test_garbled_layout_fails(old, new):
    text = case("flow_layout.rpt")
    assert old in text
    with pytest.raises(FlowError):
        flow.parse_layout(text.replace(old, new))


# commands
def test_failed_command_fails(tmp_path):
    with pytest.raises(FlowError, match=r"failed \(3\)"):
        flow.run_logged([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "log", 1)


def test_timed_out_command_fails(tmp_path):
    with pytest.raises(FlowError, match="timed out"):
        flow.run_logged([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "log", 0.01)


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setattr(sys, "argv", ["run.py", "--out", str(tmp_path)])
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert "FLOW_HOME" in captured.err and " = " not in captured.out
