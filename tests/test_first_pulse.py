# ============================================================================
# test_first_pulse.py : first-pulse bench pieces, no simulation
# ============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.dont_write_bytecode = True
_spec = importlib.util.spec_from_file_location("first_pulse", ROOT / "tools" / "first_pulse.py")
first_pulse = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(first_pulse)


def log(first_edge="2.1e+02", pulse="4.75e+01", period="5.3e+02", extra=""):
    return (f"Doing analysis at TEMP = -40.000000\n{extra}"
            f"first_edge_ns = {first_edge}\npulse_pct = {pulse}\nperiod_ns = {period}\n")


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def test_codes_put_mid_code_first_and_drop_repeats():
    assert first_pulse.codes_for("tt") == (8,)
    assert first_pulse.codes_for("slow") == (8, 13)
    assert first_pulse.codes_for("fast") == (8, 2)


def test_unknown_corner_fails():
    with pytest.raises(first_pulse.PulseError):
        first_pulse.codes_for("nokit_corner")


def test_deck_sets_the_code_bits():
    class Setup:
        header = ["* corner"]
        netlist = Path("/nowhere/netlist.spice")
        cells = []
    text = first_pulse.deck_text(Setup, 13)
    assert ".param trim3=1 trim2=1 trim1=0 trim0=1" in text
    assert "rise=2 from" in text and "rise=3 from" in text
    assert "(osc_late - osc_early)/1" in text
    assert ".tran 5n 2.9e-06" in text


# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------

def test_reads_known_values():
    values = first_pulse.read_pulse(log(), "case")
    assert values == {"first_edge_ns": 210.0, "pulse_pct": 47.5, "period_ns": 530.0}


@pytest.mark.parametrize("text", [
    log(pulse="nan"),
    log(pulse="oops"),
    log(period="-5.3e+02"),
    log(first_edge="-1.0"),
    log(pulse="0"),
    log(pulse="120"),
    log(extra="Error: measure clk_fall failed\n"),
    log(extra="doAnalyses: TRAN:  Timestep too small\n"),
    "first_edge_ns = 210\nperiod_ns = 530\n",
    log() + "pulse_pct = 47.5\n",
    "",
])
def test_garbled_or_failed_log_fails(text):
    with pytest.raises(first_pulse.PulseError):
        first_pulse.read_pulse(text, "case")


# ----------------------------------------------------------------------------
# Worst over codes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(12, 13), (13, 12)])
def test_worst_takes_shortest_pulse_and_latest_edge(order):
    results = {12: {"pulse_pct": 46.2, "first_edge_ns": 300.0},
               13: {"pulse_pct": 48.9, "first_edge_ns": 341.0}}
    assert first_pulse.worst(results, order) == (46.2, 341.0)
    results[12], results[13] = results[13], results[12]
    assert first_pulse.worst(results, order) == (46.2, 341.0)


def test_worst_fails_on_a_missing_code():
    with pytest.raises(first_pulse.PulseError):
        first_pulse.worst({8: {"pulse_pct": 47.0, "first_edge_ns": 200.0}}, (8, 13))


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------

NOMINAL = [".lib /kit/cornerMOSlv.lib mos_ss", ".lib /kit/cornerRES.lib res_wcs", ".temp -40"]
SAMPLE  = [".lib /kit/cornerMOSlv.lib mos_ss_mismatch", ".lib /kit/cornerRES.lib res_wcs_mismatch"]


def test_mismatch_is_read_from_the_libraries():
    assert not first_pulse.has_mismatch(NOMINAL)
    assert first_pulse.has_mismatch(SAMPLE)


def test_header_without_libraries_fails():
    with pytest.raises(first_pulse.PulseError):
        first_pulse.has_mismatch(["* slow", ".temp -40"])


def test_mismatch_samples_run_the_model_code_alone():
    assert first_pulse.codes_for("slow", mismatch=True) == (13,)
    assert first_pulse.codes_for("fast", mismatch=True) == (2,)
    with pytest.raises(first_pulse.PulseError):
        first_pulse.codes_for("tt", mismatch=True)
