# ============================================================================
# test_flow_bench.py : flow bench report parsers, no flow run
# ============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Importing writes no bytecode, so the tree stays as the run found it.
sys.dont_write_bytecode = True
_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "tools" / "flow_bench.py")
flow_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow_bench)


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Routing DRC report
# ----------------------------------------------------------------------------

def test_clean_drc_report_counts_zero():
    assert flow_bench.count_drc(case("flow_drc_clean.rpt"), "clean") == 0


def test_drc_violations_counted():
    assert flow_bench.count_drc(case("flow_drc_three.rpt"), "three") == 3


@pytest.mark.parametrize("name", ["flow_drc_cut.rpt", "flow_drc_garbled.rpt"])
def test_broken_drc_report_fails(name):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.count_drc(case(name), name)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_report(tmp_path / "5_route_drc.rpt", "route DRC")


# ----------------------------------------------------------------------------
# Antenna check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, nets", [
    ("flow_antennas_clean.log", 0),
    ("flow_antennas_two.log",   2),
])
def test_antenna_nets_counted(name, nets):
    assert flow_bench.count_antenna_nets(case(name), name) == nets


@pytest.mark.parametrize("name", ["flow_antennas_missing.log", "flow_antennas_error.log"])
def test_broken_antenna_log_fails(name):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.count_antenna_nets(case(name), name)


# ----------------------------------------------------------------------------
# Liberty of each corner
# ----------------------------------------------------------------------------

def test_corner_libraries_from_flow_log():
    libraries = flow_bench.corner_libraries(case("flow_final_report.log"), "log")
    assert [Path(p).name for p in libraries["slow"]] == ["sg13g2_stdcell_slow_1p08V_125C.lib"]
    assert [Path(p).name for p in libraries["fast"]] == ["sg13g2_stdcell_fast_1p32V_m40C.lib"]


def test_corner_missing_from_flow_log_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_libraries(case("flow_final_report_one_corner.log"), "log")


# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["flow_sta_setup_worst_first.log",
                                  "flow_sta_setup_worst_last.log"])
def test_worst_setup_slack_in_either_order(name):
    # 124.1219 on the half-period path against 249.2514 on a whole period
    assert flow_bench.worst_slack(case(name), "max", name) == pytest.approx(124.1219, abs=1e-6)


def test_negative_hold_slack_keeps_its_sign():
    slack = flow_bench.worst_slack(case("flow_sta_hold_violated.log"), "min", "hold")
    assert slack == pytest.approx(-0.0421, abs=1e-6)


def test_report_of_the_other_check_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst_slack(case("flow_sta_hold_violated.log"), "max", "swapped")


@pytest.mark.parametrize("name, check", [
    ("flow_sta_no_paths.log",      "max"),
    ("flow_sta_sign_mismatch.log", "min"),
    ("flow_sta_disagree.log",      "max"),
    ("flow_sta_garbled.log",       "max"),
    ("flow_sta_no_worst.log",      "max"),
    ("flow_sta_crashed.log",       "min"),
])
def test_broken_timing_log_fails(name, check):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst_slack(case(name), check, name)


# ----------------------------------------------------------------------------
# Clock gating check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, check, slack", [
    ("flow_sta_gating_setup.log", "max", 124.2591),
    ("flow_sta_gating_hold.log",  "min", 0.2293),
])
def test_gating_slack_known_answer(name, check, slack):
    text = case(name)
    assert flow_bench.gating_slack(text, check, name) == pytest.approx(slack, abs=1e-6)
    # the gating path is one of the report's own, so the worst slack still agrees
    assert flow_bench.worst_slack(text, check, name) <= slack


@pytest.mark.parametrize("name", ["flow_sta_gating_two_first.log",
                                  "flow_sta_gating_two_last.log"])
def test_worst_gating_slack_in_either_order(name):
    # 0.2293 on the rising pd against 0.3120 on the falling one
    assert flow_bench.gating_slack(case(name), "min", name) == pytest.approx(0.2293, abs=1e-6)


@pytest.mark.parametrize("name, check", [
    ("flow_sta_gating_missing.log",   "min"),
    ("flow_sta_gating_garbled.log",   "min"),
    ("flow_sta_gating_other_end.log", "min"),
    ("flow_sta_gating_hold.log",      "max"),
    ("flow_sta_hold_violated.log",    "min"),
    ("flow_sta_crashed.log",          "min"),
])
def test_broken_gating_report_fails(name, check):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.gating_slack(case(name), check, name)


def test_gating_marker_twice_fails():
    text = case("flow_sta_gating_hold.log")
    with pytest.raises(flow_bench.FlowError, match="expected one"):
        flow_bench.gating_slack(text + text, "min", "twice")


def test_gating_check_names_the_rtl_instance():
    rtl = (ROOT / "rtl" / "tick_ready.sv").read_text()
    assert f"sg13g2_lgcp_1 {flow_bench.GATE_INSTANCE} (" in rtl
    sta = (ROOT / "flow" / "final_sta.tcl").read_text()
    assert f"[get_pins {flow_bench.GATE_INSTANCE}/GATE]" in sta


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_missing_openroad_fails(tmp_path, capsys):
    environ = {"SIGNOFF_DIR": str(tmp_path), "FLOW_HOME": str(tmp_path), "PATH": str(tmp_path)}
    assert flow_bench.main(environ) == 1
    assert "openroad" in capsys.readouterr().err


def test_missing_work_folder_fails(capsys):
    assert flow_bench.main({"PATH": "/usr/bin"}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
