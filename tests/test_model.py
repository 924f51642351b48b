# ============================================================================
# test_model.py : model equations, parameter files and deck figures
# ============================================================================

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))

from model import decks, equations, measure, predict, runner, timing, wiring  # noqa: E402
from model.parameters import ParameterError, load, save  # noqa: E402

PARAMETERS = CASES / "model_parameters.json"

# Hand-worked figures of model_parameters.json at code 8. The branches
# differ in every term, so a slip that gives B the ratio of A, or takes Ic
# as Ir or Ir/m, moves a figure by 3 % or more.
# Vgs1 = 1.41421*0.6 - 0.41421*0.2 = 0.765685 V
# R(8) = 20*8000 + 100 + (64000 || 100) + 32000 + 16000 + 8000 = 216199.84 ohm
# Ir = 3.541563 uA
# A: Ic = 1.03 Ir = 3.647810 uA, droop -0.02/V about 0.3 V, 1.2 pF, 3000 ohm:
#    start = 3000 Ic (1 + 0.02*0.3) / (1 + 3000 Ic 0.02) = 11.00668 mV
#    ramp = C / (Ic k) ln((1 + k (0.6 - 0.3)) / (1 + k (start - 0.3))) = 193.7815 ns
# B: Ic = 0.98 Ir, droop -0.03/V, 1.26 pF, 3200 ohm: start 11.20257 mV,
#    ramp 213.7960 ns
# half periods 193.7815 + 5 + 25 and 213.7960 + 6 + 27 ns, f = 2.125049 MHz
VGS1    = 0.765685
R_MID   = 216199.84
IR_MID  = 3.541563e-6
RAMP_A  = 193.7815e-9
RAMP_B  = 213.7960e-9
START_A = 11.00668e-3
START_B = 11.20257e-3
FREQ    = 2.125049e6


@pytest.fixture
def parameters():
    return load(PARAMETERS)


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def test_vgs1_rises_as_threshold_falls():
    assert equations.vgs1(0.6, 0.2, math.sqrt(2)) == pytest.approx(VGS1, abs=1e-6)
    assert equations.vgs1(0.6, 0.1, math.sqrt(2)) == pytest.approx(0.807107, abs=1e-6)


@pytest.mark.parametrize("code, ohm", [
    (8,  R_MID),
    (0,  35 * 8000 + 100),
    (15, 160100 + 99.8439 + 99.6885 + 99.3789 + 98.7654),
    (1,  34 * 8000 + 100 + 98.7654),
])
def test_string_law(code, ohm):
    assert equations.string_ohm(code, 8000, 100) == pytest.approx(ohm, abs=0.01)


@pytest.mark.parametrize("code", [-1, 16])
def test_string_law_refuses_codes(code):
    with pytest.raises(ValueError):
        equations.string_ohm(code, 8000, 100)


def test_ramp_without_droop():
    assert equations.ramp_time(1.2e-12, 0.0, 0.6, 3.6e-6, 0.0, 0.3) == pytest.approx(200e-9)


@pytest.mark.parametrize("droop, ramp", [(-0.1, 204.15e-9), (0.1, 196.14e-9)])
def test_ramp_with_droop(droop, ramp):
    # mid level 0.1 V, so the ramp is mostly above it:
    # t = C / (Ic k) * ln((1 + 0.5 k) / (1 - 0.1 k))
    assert equations.ramp_time(1e-12, 0.0, 0.6, 3e-6, droop, 0.1) == pytest.approx(ramp, rel=1e-4)


def test_start_level_holds_its_own_current():
    level = equations.start_level(3e-6, -0.1, 0.3, 3000)
    assert level == pytest.approx(9.2617e-3, rel=1e-4)
    assert level == pytest.approx(3000 * equations.current_at(level, 3e-6, -0.1, 0.3))


def test_frequency_of_two_halves():
    assert equations.frequency(250e-9, 250e-9) == pytest.approx(2.0e6)
    assert equations.frequency(200e-9, 300e-9) == pytest.approx(2.0e6)
    assert equations.half_period(200e-9, 5e-9, 25e-9) == pytest.approx(230e-9)


def test_law_through_three_points():
    def value(temp):
        delta = temp - 27
        return 2.0 * (1 + 1e-3 * delta + 2e-6 * delta ** 2)
    points = [(27, value(27)), (-40, value(-40)), (125, value(125))]
    tc1, tc2 = equations.law_from_points(points)
    assert tc1 == pytest.approx(1e-3, rel=1e-9)
    assert tc2 == pytest.approx(2e-6, rel=1e-9)
    assert equations.with_law(2.0, tc1, tc2, 85, 27) == pytest.approx(value(85))


@pytest.mark.parametrize("points", [
    [(27, 1.0), (27, 1.1), (125, 1.2)],
    [(27, 0.0), (-40, 1.1), (125, 1.2)],
    [(27, 1.0), (125, 1.2)],
])
def test_law_refuses_points(points):
    with pytest.raises(ValueError):
        equations.law_from_points(points)


# ----------------------------------------------------------------------------
# Model of a parameter set
# ----------------------------------------------------------------------------

def test_known_frequency(parameters):
    assert predict.string_current(parameters, 8) == pytest.approx(IR_MID, rel=1e-6)
    ramp, kick, delay = predict.branch(parameters, "a", 8)
    assert ramp == pytest.approx(RAMP_A, rel=1e-5)
    assert kick == pytest.approx(5e-9) and delay == pytest.approx(25e-9)
    ramp, kick, delay = predict.branch(parameters, "b", 8)
    assert ramp == pytest.approx(RAMP_B, rel=1e-5)
    assert kick == pytest.approx(6e-9) and delay == pytest.approx(27e-9)
    assert predict.frequency(parameters, 8) == pytest.approx(FREQ, rel=1e-6)


def test_start_levels(parameters):
    for side, level in (("a", START_A), ("b", START_B)):
        ic = predict.string_current(parameters, 8) * getattr(parameters, f"mirror_{side}")
        start = equations.start_level(ic, getattr(parameters, f"droop_{side}"), 0.3,
                                      getattr(parameters, f"discharge_{side}"))
        assert start == pytest.approx(level, rel=1e-5)


def test_frequency_rises_with_code(parameters):
    freqs = [predict.frequency(parameters, code) for code in range(16)]
    assert freqs == sorted(freqs)
    assert freqs[0] == pytest.approx(1.673224e6, rel=1e-6)
    assert freqs[15] == pytest.approx(2.785437e6, rel=1e-6)


@pytest.mark.parametrize("target, code", [
    (2.00e6, 6),     # 1.9894 against 2.0537 MHz
    (2.03e6, 7),     # 2.0537 against 1.9894 MHz
    (2.02e6, 6),     # 1.9894 against 2.0537 MHz
    (1.955e6, 5),    # 1.9283 against 1.9894 MHz
])
def test_best_code_both_ways(parameters, target, code):
    assert predict.best_code(parameters, target=target) == code


def test_temperature_laws(parameters):
    assert predict.value(parameters, "seg_ohm", 77) == pytest.approx(8076.0)
    assert predict.value(parameters, "vth", 77) == pytest.approx(0.18)
    assert predict.value(parameters, "delay_a", -23) == pytest.approx(21.25e-9)
    # Hotter: R up, Vgs1 up, td up; the string and td win here
    assert predict.frequency(parameters, 8, temp=77) < FREQ


def test_lower_reference_lowers_frequency(parameters):
    assert predict.frequency(parameters, 8, vref=0.594) < FREQ


def swapped_branches(data):
    swapped = json.loads(json.dumps(data))
    for name in list(data):
        other = name[:-2] + "_b"
        if name.endswith("_a") and other in data:
            swapped[name], swapped[other] = data[other], data[name]
            swapped["laws"][name], swapped["laws"][other] = (data["laws"][other],
                                                              data["laws"][name])
    return swapped


def test_branches_add_alike(parameters):
    # Every A term given to B and the reverse leaves the period alone
    data = json.loads(PARAMETERS.read_text())["parameters"]
    swapped = _from(swapped_branches(data))
    assert predict.frequency(swapped, 8) == pytest.approx(predict.frequency(parameters, 8),
                                                          rel=1e-12)
    assert predict.branch(swapped, "b", 8)[0] == pytest.approx(RAMP_A, rel=1e-5)


def test_unequal_capacitance(parameters):
    # B's capacitance alone raised by 10 %: only B's ramp grows, by 10 %
    data = json.loads(PARAMETERS.read_text())["parameters"]
    data["cap_b"] = 1.1 * data["cap_b"]
    larger = _from(data)
    assert predict.branch(larger, "a", 8)[0] == pytest.approx(RAMP_A, rel=1e-5)
    assert predict.branch(larger, "b", 8)[0] == pytest.approx(1.1 * RAMP_B, rel=1e-5)
    period = 1 / FREQ + 0.1 * RAMP_B
    assert predict.frequency(larger, 8) == pytest.approx(1 / period, rel=1e-5)


# ----------------------------------------------------------------------------
# Decision delay against the ramp's slope
# ----------------------------------------------------------------------------

def test_delay_law():
    # Half the slope: 25 ns * 2^0.3 = 30.779 ns; twice the slope: 20.306 ns
    assert equations.decision_delay(25e-9, 1.0, 2.0, 0.3) == pytest.approx(30.7786e-9, rel=1e-5)
    assert equations.decision_delay(25e-9, 4.0, 2.0, 0.3) == pytest.approx(20.3063e-9, rel=1e-5)
    assert equations.decision_delay(25e-9, 2.0, 2.0, 0.3) == pytest.approx(25e-9)


@pytest.mark.parametrize("delay_other, ratio", [(30.7786e-9, 0.5), (20.3063e-9, 2.0)])
def test_delay_exponent_from_either_side(delay_other, ratio):
    assert equations.delay_exponent(25e-9, delay_other, ratio) == pytest.approx(0.3, rel=1e-4)


@pytest.mark.parametrize("delays", [(25e-9, 25e-9, 1.0), (0.0, 25e-9, 0.5), (25e-9, -1e-9, 0.5),
                                    (25e-9, 30e-9, 0.0)])
def test_delay_exponent_refuses(delays):
    with pytest.raises(ValueError):
        equations.delay_exponent(*delays)


def test_delay_follows_the_code(parameters):
    # Code 0: slope R(8)/R(0) = 216199.84/280100 = 0.771866 of code 8's,
    # so A takes 25 ns * 0.771866^-0.3 and B 27 ns * 0.771866^-0.32
    assert predict.delay(parameters, "a", 0) == pytest.approx(27.0195e-9, rel=1e-5)
    assert predict.delay(parameters, "b", 0) == pytest.approx(29.3326e-9, rel=1e-5)
    assert predict.delay(parameters, "a", 15) == pytest.approx(22.8625e-9, rel=1e-5)
    assert predict.delay(parameters, "a", 8) == pytest.approx(25e-9)


def test_slope_at_the_trip(parameters):
    # A: 1.03 Ir (1 - 0.02*0.3) / 1.2 pF
    assert predict.slope(parameters, "a", 8) == pytest.approx(
        1.03 * IR_MID * 0.994 / 1.2e-12, rel=1e-6)
    assert predict.slope(parameters, "b", 8) == pytest.approx(
        0.98 * IR_MID * 0.991 / 1.26e-12, rel=1e-6)


def _from(data):
    from model.parameters import from_dict
    return from_dict(data)


# ----------------------------------------------------------------------------
# Clock timing
# ----------------------------------------------------------------------------

def test_clock_timing(parameters):
    period_ns, first_edge_ns = timing.clock_timing(parameters)
    assert period_ns == pytest.approx(1e9 / FREQ, rel=1e-6)
    # CA from 0 V at 1.03 Ir with its droop, then td:
    # 1.2 pF / (Ic k) ln((1 + 0.3 k) / (1 - 0.3 k)) + 25 ns
    assert first_edge_ns == pytest.approx(222.381, abs=1e-3)


def timing_command(path):
    return subprocess.run([sys.executable, "-m", "model.timing", str(path)], cwd=ROOT,
                          capture_output=True, text=True, env={"PYTHONDONTWRITEBYTECODE": "1"})


def test_timing_command():
    done = timing_command(PARAMETERS)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["period_ns", "first_edge_ns"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(470.577, abs=2e-3)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(222.381, abs=2e-3)


@pytest.mark.parametrize("name", ["model_parameters_missing.json", "model_parameters_garbled.json",
                                  "model_no_such_file.json"])
def test_timing_command_fails(name):
    done = timing_command(CASES / name)
    assert done.returncode == 1
    assert done.stdout == ""


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_round_trip(parameters, tmp_path):
    save(parameters, tmp_path / "p.json", "written by a test")
    assert load(tmp_path / "p.json") == parameters
    assert json.loads((tmp_path / "p.json").read_text())["generated"] == "written by a test"


@pytest.mark.parametrize("name", ["model_parameters_missing.json", "model_parameters_garbled.json",
                                  "model_no_such_file.json"])
def test_bad_files(name):
    with pytest.raises(ParameterError):
        load(CASES / name)


@pytest.mark.parametrize("field, bad", [
    ("cap_a", "1.2p"),
    ("cap_a", None),
    ("cap_a", float("nan")),
    ("cap_a", -1.2e-12),
    ("cap_a", True),
    ("code", 8.0),
    ("code", 16),
    ("ratio_a", 1.0),
    ("corner", ""),
])
def test_bad_fields(field, bad, tmp_path):
    data = json.loads(PARAMETERS.read_text())
    data["parameters"][field] = bad
    (tmp_path / "p.json").write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        load(tmp_path / "p.json")


@pytest.mark.parametrize("change", ["drop", "short", "text", "extra"])
def test_bad_laws(change, tmp_path):
    data = json.loads(PARAMETERS.read_text())
    laws = data["parameters"]["laws"]
    if change == "drop":
        del laws["delay_b"]
    elif change == "short":
        laws["delay_b"] = [1e-3]
    elif change == "text":
        laws["delay_b"] = ["1e-3", 0]
    else:
        laws["slope"] = [0, 0]
    (tmp_path / "p.json").write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        load(tmp_path / "p.json")


def test_unknown_field(tmp_path):
    data = json.loads(PARAMETERS.read_text())
    data["parameters"]["c_total"] = 2.4e-12
    (tmp_path / "p.json").write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        load(tmp_path / "p.json")


# ----------------------------------------------------------------------------
# Deck figures
# ----------------------------------------------------------------------------

def branch_figures(ic_mid, droop, rest, cap, ir=None, va=0.76, t3=0.2, rf=0.0):
    """Figures that a branch deck prints for a uniform capacitance."""
    figures = {
        "va": va, "t3": t3, "rf": rf, "vref_pin": 0.6, "rest": rest,
        "ic_mid":  ic_mid,
        "ic_low":  ic_mid * (1 + droop * (decks.LOW_V - decks.MID_V)),
        "ic_high": ic_mid * (1 + droop * (decks.HIGH_V - decks.MID_V)),
    }
    for window, swing in (("", 0.6), ("_base", decks.BASE_V), ("_top", decks.BASE_V)):
        figures[f"q_up{window}"] = -cap * swing + 1e-15
        figures[f"q_down{window}"] = cap * swing + 1e-15
    if ir is not None:
        figures["ir"] = ir
    return figures


def test_branch_values():
    # segment: 0.56 V / (20 * 3.5 uA) = 8000 ohm; deck B: Ir = 0.5593 / 160000
    ir = 0.5593 / 160000
    shorted = branch_figures(3.57e-6, -0.02, 0.012, 1.2e-12, ir=3.5e-6)
    built = branch_figures(1.01 * ir, 0.0, 0.010, 1.3e-12, t3=0.2007, rf=150 * ir)
    values = measure.branch_values(shorted, built)

    assert values["seg_ohm"] == pytest.approx(8000)
    assert values["ir"] == pytest.approx(3.495625e-6)
    assert values["switch_ohm"] == pytest.approx(150)
    assert values["vgs1"] == pytest.approx(0.76)
    assert values["vth"] == pytest.approx((math.sqrt(2) * 0.6 - 0.76) / (math.sqrt(2) - 1))
    assert values["mirror_a"] == pytest.approx(1.02)
    assert values["mirror_b"] == pytest.approx(1.01)
    assert values["droop_a"] == pytest.approx(-0.02)
    assert values["droop_b"] == pytest.approx(0.0, abs=1e-12)
    assert values["cap_a"] == pytest.approx(1.2e-12)
    assert values["cap_b"] == pytest.approx(1.3e-12)
    # each deck gives the other branch's start level
    assert values["start_a"] == pytest.approx(0.010)
    assert values["start_b"] == pytest.approx(0.012)
    ic_a_start = 1.02 * 3.495625e-6 * (1 - 0.02 * (0.010 - 0.3))
    assert values["discharge_a"] == pytest.approx(0.010 / ic_a_start)
    assert values["discharge_b"] == pytest.approx(0.012 / (1.01 * 3.495625e-6))


def test_branch_refuses_swapped_ramps():
    shorted = branch_figures(3.57e-6, -0.02, 0.012, 1.2e-12, ir=3.5e-6)
    built = branch_figures(3.53e-6, 0.0, 0.010, 1.2e-12, t3=0.2007, rf=5e-4)
    built["q_up"], built["q_down"] = built["q_down"], built["q_up"]
    with pytest.raises(measure.MeasureError):
        measure.branch_values(shorted, built)


def test_branch_refuses_reversed_current():
    shorted = branch_figures(3.57e-6, -0.02, 0.012, 1.2e-12, ir=-3.5e-6)
    built = branch_figures(3.53e-6, 0.0, 0.010, 1.2e-12, t3=0.2007, rf=5e-4)
    with pytest.raises(measure.MeasureError):
        measure.branch_values(shorted, built)


def ramp_figures():
    return runner.read_figures((CASES / "model_ramps_ok.log").read_text(), measure.RAMP_NAMES,
                               "ok")


# Marks of the run that model_ramps_ok.log comes from, in ns
HOLD_MARKS = {"cross_a1": 2229.28, "cross_b1": 3658.25, "cross_a2": 5155.21,
              "cross_b2": 5601.77, "hold_a1": 3429.28, "hold_b1": 4858.25}


def test_ramp_values():
    figures = ramp_figures()
    # Held charge set for a kick of 10 ns on B and 4 ns on A, each against
    # its own settled current
    figures["settled_b"], figures["settled_a"] = 3.3e-6, 3.4e-6
    figures["held_b"] = 3.3e-6 * (3429.28e-9 - 2.254579e-6 - 10e-9)
    figures["held_a"] = 3.4e-6 * (4858.25e-9 - 3.685549e-6 - 4e-9)
    result = measure.ramp_values(figures, HOLD_MARKS, 0.77)
    assert result["delay_a"] == pytest.approx(25.299e-9, abs=1e-15)
    assert result["delay_b"] == pytest.approx(27.299e-9, abs=1e-15)
    assert result["delay_far_a"] == pytest.approx(27.403e-9, abs=1e-15)
    assert result["delay_far_b"] == pytest.approx(29.640e-9, abs=1e-15)
    # ln(25.299 / 27.403) / ln(0.77) and ln(27.299 / 29.640) / ln(0.77)
    assert result["delay_exponent_a"] == pytest.approx(0.305656, rel=1e-5)
    assert result["delay_exponent_b"] == pytest.approx(0.314789, rel=1e-5)
    assert result["kick_b"] == pytest.approx(10e-9, abs=1e-14)
    assert result["kick_a"] == pytest.approx(4e-9, abs=1e-14)


def test_kick_of_the_run():
    # kick_b = 1174.701 ns - 3.952605 pC / 3.382947 uA = 6.30995 ns
    # kick_a = 1172.701 ns - 3.944446 pC / 3.382938 uA = 6.71865 ns
    result = measure.ramp_values(ramp_figures(), HOLD_MARKS, 0.77)
    assert result["kick_b"] == pytest.approx(6.30995e-9, abs=1e-13)
    assert result["kick_a"] == pytest.approx(6.71865e-9, abs=1e-13)


def test_ramp_refuses_toggle_before_crossing():
    figures = ramp_figures()
    figures["cross_b1"], figures["toggle_b1"] = figures["toggle_b1"], figures["cross_b1"]
    with pytest.raises(measure.MeasureError):
        measure.ramp_values(figures, HOLD_MARKS, 0.77)


def test_ramp_refuses_far_toggle_before_crossing():
    figures = ramp_figures()
    figures["cross_a2"], figures["toggle_a2"] = figures["toggle_a2"], figures["cross_a2"]
    with pytest.raises(measure.MeasureError):
        measure.ramp_values(figures, HOLD_MARKS, 0.77)


def test_ramp_refuses_a_hold_that_ends_before_the_toggle():
    marks = dict(HOLD_MARKS, hold_a1=2250.0)
    with pytest.raises(measure.MeasureError):
        measure.ramp_values(ramp_figures(), marks, 0.77)


@pytest.mark.parametrize("name", ["a1", "b1", "a2", "b2"])
def test_ramp_refuses_a_toggle_after_the_forced_rise(name):
    # td longer than PAST_NS: the forced node was pulled back before it
    figures = ramp_figures()
    figures[f"toggle_{name}"] = (HOLD_MARKS[f"cross_{name}"] + decks.PAST_NS + 1) * 1e-9
    with pytest.raises(measure.MeasureError):
        measure.ramp_values(figures, HOLD_MARKS, 0.77)


@pytest.mark.parametrize("name", ["settled_a", "settled_b"])
def test_ramp_refuses_a_reversed_settled_current(name):
    figures = ramp_figures()
    figures[name] = -figures[name]
    with pytest.raises(measure.MeasureError):
        measure.ramp_values(figures, HOLD_MARKS, 0.77)


def test_ramp_refuses_slopes_that_fix_no_law():
    with pytest.raises(measure.MeasureError):
        measure.ramp_values(ramp_figures(), HOLD_MARKS, 1.0)


@pytest.mark.parametrize("code, far, ratio", [
    (8,  0,  216199.84 / 280100),
    (15, 0,  160497.68 / 280100),
    (7,  15, 224397.83 / 160497.68),
    (0,  15, 280100 / 160497.68),
])
def test_far_code_and_slope_ratio(code, far, ratio):
    values = {"seg_ohm": 8000, "switch_ohm": 100}
    assert measure.far_code(code) == far
    assert measure.slope_ratio(values, code) == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("name", ["model_ramps_nan.log", "model_ramps_missing.log",
                                  "model_ramps_garbled.log", "model_ramps_error.log",
                                  "model_ramps_twice.log"])
def test_bad_logs(name):
    with pytest.raises(runner.RunError):
        runner.read_figures((CASES / name).read_text(), measure.RAMP_NAMES, name)


def test_laws_need_three_temperatures():
    point = {name: 1.0 for name in measure.LAW_NAMES}
    point["vref"] = 0.6
    with pytest.raises(measure.MeasureError):
        measure.parameters({27: point, 125: point}, 27, "tt", "test", 1.2, 8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.parameters({-40: point, 0: point, 125: point}, 27, "tt", "test", 1.2, 8, 0.0)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_deck_figures_match_the_measure():
    _, tail = decks.branch_deck("a")
    assert sorted(decks.measured_names(tail)) == sorted(measure.SHORTED_NAMES)
    _, tail = decks.branch_deck("b")
    assert sorted(decks.measured_names(tail)) == sorted(measure.BRANCH_NAMES)
    _, tail, _ = decks.ramp_deck(0.01, 0.0027, 0.01, 0.0027, 0.77)
    assert sorted(decks.measured_names(tail)) == sorted(measure.RAMP_NAMES)


def test_branch_windows_are_symmetric():
    points, windows, stop = decks.branch_schedule()
    length = {name: end - start for name, (start, end) in windows.items()}
    assert length["up"] == length["down"]
    assert length["up_base"] == length["down_base"] == length["up_top"] == length["down_top"]
    assert all(0 < start < end <= stop for start, end in windows.values())


def test_ramp_schedule_crosses_vref_on_time():
    points, marks, stop = decks.ramp_schedule(0.01, 0.0025, 0.02, 0.005, 0.5)
    assert marks["cross_a1"] == pytest.approx(decks.SETTLED_NS + 0.59 / 0.0025)
    assert marks["begin_b1"] == pytest.approx(marks["cross_a1"] + decks.KICK_HOLD_NS)
    assert marks["cross_b1"] == pytest.approx(marks["begin_b1"] + 0.58 / 0.005)
    assert marks["begin_a2"] == pytest.approx(marks["cross_b1"] + decks.KICK_HOLD_NS)
    # the far ramps at half the slope
    assert marks["cross_a2"] == pytest.approx(marks["begin_a2"] + 0.59 / 0.00125)
    assert marks["cross_b2"] == pytest.approx(marks["begin_b2"] + 0.58 / 0.0025)
    for side in ("a", "b"):
        times = [time for time, _ in points[side]]
        assert times == sorted(times) and times[-1] == stop


def test_ramps_rise_past_every_toggle():
    points, marks, _ = decks.ramp_schedule(0.01, 0.0025, 0.02, 0.005, 0.5)
    level_a = dict(points["a"])
    top = marks["cross_a1"] + decks.PAST_NS
    assert level_a[top] == pytest.approx(0.01 + 0.0025 * (top - decks.SETTLED_NS))
    assert level_a[top + decks.EDGE_NS] == 0.01


def test_held_sources_follow_their_own_gate():
    # A source that let go on the other branch's gate would hold a node
    # through its own collapse
    lines, _, _ = decks.ramp_deck(0.01, 0.0025, 0.02, 0.005, 0.5)
    switches = {line.split()[0]: line for line in lines if line.startswith("BS")}
    assert "xdut.ca" in switches["BSA"] and "v(xdut.da)" in switches["BSA"]
    assert "xdut.cb" in switches["BSB"] and "v(xdut.db)" in switches["BSB"]
    assert "db" not in switches["BSA"] and "da" not in switches["BSB"]


def test_held_charge_is_measured_over_the_hold():
    _, tail, marks = decks.ramp_deck(0.01, 0.0025, 0.02, 0.005, 0.5)
    held_b = next(line for line in tail if line.startswith("meas tran m_held_b "))
    settled_b = next(line for line in tail if line.startswith("meas tran m_settled_b "))
    assert "i(VRB)" in held_b and "i(VRB)" in settled_b
    assert f"from={marks['cross_a1']:g}n to={marks['hold_a1']:g}n" in held_b
    start = marks["hold_a1"] - decks.KICK_AVERAGE_NS
    assert f"from={start:g}n to={marks['hold_a1']:g}n" in settled_b
    assert decks.KICK_HOLD_NS >= 1000


@pytest.mark.parametrize("ratio", [0, -0.5])
def test_ramp_deck_refuses_a_slope_ratio(ratio):
    with pytest.raises(ValueError):
        decks.ramp_deck(0.01, 0.0025, 0.02, 0.005, ratio)


# ----------------------------------------------------------------------------
# Wiring capacitance from the netlist
# ----------------------------------------------------------------------------

def wiring_case(name):
    return (CASES / name).read_text()


def test_wiring_known_answer():
    figures = wiring.figures(wiring_case("wiring_ok.spice"))
    assert figures["ta_wire_ff"] == pytest.approx(7.5)
    assert figures["tb_wire_ff"] == pytest.approx(10.0)
    assert figures["ta_tb_diff_ff"] == pytest.approx(2.5)
    assert figures["ca_cb_ff"] == pytest.approx(2.0)


def test_wiring_with_the_nets_swapped():
    figures = wiring.figures(wiring_case("wiring_swapped.spice"))
    assert figures["ta_wire_ff"] == pytest.approx(10.0)
    assert figures["tb_wire_ff"] == pytest.approx(7.5)
    assert figures["ta_tb_diff_ff"] == pytest.approx(2.5)
    assert figures["ca_cb_ff"] == pytest.approx(2.0)


@pytest.mark.parametrize("name", ["wiring_no_tb.spice", "wiring_garbled.spice",
                                  "wiring_schematic.spice"])
def test_wiring_refuses(name):
    with pytest.raises(wiring.WiringError):
        wiring.figures(wiring_case(name))


def test_wiring_needs_the_macro():
    text = wiring_case("wiring_ok.spice").replace("tick_osc", "tick_core")
    with pytest.raises(wiring.WiringError):
        wiring.figures(text)


def test_wiring_needs_the_end_of_the_macro():
    text = wiring_case("wiring_ok.spice").replace(".ends tick_osc", "")
    with pytest.raises(wiring.WiringError):
        wiring.figures(text)


@pytest.mark.parametrize("text, farad", [("1.5f", 1.5e-15), ("2.5e-15", 2.5e-15),
                                         ("0.3pF", 0.3e-12), ("1meg", 1e6)])
def test_wiring_values(text, farad):
    assert wiring.value(text) == pytest.approx(farad)


@pytest.mark.parametrize("text", ["1.5x", "abc", "-1f", "{cw}", "nan"])
def test_wiring_refuses_values(text):
    with pytest.raises(wiring.WiringError):
        wiring.value(text)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_drift_rows(parameters):
    from model import records
    rows = records.drift_rows("tt", parameters)
    temps = [row[3] for row in rows]
    assert temps[0] == -40 and temps[-1] == 125 and 27 in temps and 25 in temps
    by_temp = {row[3]: row for row in rows}
    assert by_temp[27][5] == 0
    assert by_temp[27][4] == pytest.approx(FREQ / 1e6, rel=1e-6)
    # td rises 0.3 %/K and R rises, so the frequency falls with temperature here
    assert by_temp[125][5] < 0 < by_temp[-40][5]
    spread = by_temp[-40][5] - by_temp[125][5]
    assert all(row[6] == pytest.approx(spread) for row in rows)


def test_trim_rows(parameters):
    from model import records
    rows = records.trim_rows("tt", parameters)
    assert [row[1] for row in rows] == list(range(16))
    assert rows[8][2] == pytest.approx(FREQ / 1e6, rel=1e-6)
