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

from model import decks, equations, measure, predict, runner, timing  # noqa: E402
from model.parameters import ParameterError, load, save  # noqa: E402

PARAMETERS = CASES / "model_parameters.json"

# Hand-worked figures of model_parameters.json at code 8:
# Vgs1 = 1.41421*0.6 - 0.41421*0.2 = 0.765685 V
# R(8) = 20*8000 + 100 + (64000 || 100) + 32000 + 16000 + 8000 = 216199.84 ohm
# Ir = 3.541563 uA, start = 3000*Ir = 10.6247 mV
# ramp = 1.2 pF * (0.6 - 0.0106247) / Ir = 199.700 ns, half = 229.700 ns
VGS1    = 0.765685
R_MID   = 216199.84
IR_MID  = 3.541563e-6
RAMP    = 199.700e-9
FREQ    = 2.176752e6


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
    assert ramp == pytest.approx(RAMP, rel=1e-5)
    assert (kick, delay) == (5e-9, 25e-9)
    assert predict.frequency(parameters, 8) == pytest.approx(FREQ, rel=1e-6)


def test_frequency_rises_with_code(parameters):
    freqs = [predict.frequency(parameters, code) for code in range(16)]
    assert freqs == sorted(freqs)
    assert freqs[0] == pytest.approx(1.725402e6, rel=1e-6)
    assert freqs[15] == pytest.approx(2.819738e6, rel=1e-6)


@pytest.mark.parametrize("target, code", [
    (2.00e6, 5),     # 1.9813 against 2.0422 MHz
    (2.03e6, 6),     # 2.0422 against 1.9813 MHz
    (2.10e6, 7),     # 2.1061 against 2.0422 MHz
    (2.05e6, 6),     # 2.0422 against 2.1061 MHz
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


def test_branches_add_alike(parameters):
    data = json.loads(PARAMETERS.read_text())["parameters"]
    data["cap_a"], data["cap_b"] = 1.0e-12, 1.4e-12
    first = predict.frequency(_from(data), 8)
    data["cap_a"], data["cap_b"] = 1.4e-12, 1.0e-12
    assert predict.frequency(_from(data), 8) == pytest.approx(first)
    assert first == pytest.approx(FREQ, rel=2e-3)


def _from(data):
    from model.parameters import from_dict
    return from_dict(data)


# ----------------------------------------------------------------------------
# Clock timing
# ----------------------------------------------------------------------------

def test_clock_timing(parameters):
    period_ns, first_edge_ns = timing.clock_timing(parameters)
    assert period_ns == pytest.approx(1e9 / FREQ, rel=1e-6)
    # CA from 0 V: 1.2 pF * 0.6 V / Ir, then td
    assert first_edge_ns == pytest.approx(228.300, abs=1e-3)


def timing_command(path):
    return subprocess.run([sys.executable, "-m", "model.timing", str(path)], cwd=ROOT,
                          capture_output=True, text=True, env={"PYTHONDONTWRITEBYTECODE": "1"})


def test_timing_command():
    done = timing_command(PARAMETERS)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["period_ns", "first_edge_ns"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(459.400, abs=2e-3)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(228.300, abs=2e-3)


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


RAMP_VALUES = {"start_a": 0.01, "start_b": 0.01, "ic_a": 3.3e-6, "ic_b": 3.3e-6,
               "droop_a": 0.0, "droop_b": 0.0}


def test_ramp_values():
    figures = runner.read_figures((CASES / "model_ramps_ok.log").read_text(),
                                  measure.RAMP_NAMES, "ok")
    figures["held_b"] = 3.3e-6 * 240e-9
    figures["held_a"] = 3.3e-6 * 246e-9
    marks = {"begin_b": 2254.781 + 250, "begin_a2": 2761.458 + 250}
    result = measure.ramp_values(figures, marks, RAMP_VALUES)
    assert result["delay_a"] == pytest.approx(25.396e-9, abs=1e-15)
    assert result["delay_b"] == pytest.approx(27.137e-9, abs=1e-15)
    assert result["kick_b"] == pytest.approx(10e-9, abs=1e-14)
    assert result["kick_a"] == pytest.approx(4e-9, abs=1e-14)


def test_ramp_refuses_toggle_before_crossing():
    figures = runner.read_figures((CASES / "model_ramps_ok.log").read_text(),
                                  measure.RAMP_NAMES, "ok")
    figures["cross_b"], figures["toggle_b"] = figures["toggle_b"], figures["cross_b"]
    marks = {"begin_b": 2504.781, "begin_a2": 3011.458}
    with pytest.raises(measure.MeasureError):
        measure.ramp_values(figures, marks, RAMP_VALUES)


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
    _, tail, _ = decks.ramp_deck(0.01, 0.0027, 220, 0.01, 0.0027, 220)
    assert sorted(decks.measured_names(tail)) == sorted(measure.RAMP_NAMES)


def test_branch_windows_are_symmetric():
    points, windows, stop = decks.branch_schedule()
    length = {name: end - start for name, (start, end) in windows.items()}
    assert length["up"] == length["down"]
    assert length["up_base"] == length["down_base"] == length["up_top"] == length["down_top"]
    assert all(0 < start < end <= stop for start, end in windows.values())


def test_ramp_schedule_crosses_vref_on_time():
    points_a, points_b, marks, stop = decks.ramp_schedule(0.01, 0.0025, 220, 0.02, 0.005, 200)
    assert marks["cross_a1"] == pytest.approx(decks.SETTLED_NS + 0.59 / 0.0025)
    assert marks["begin_b"] == pytest.approx(marks["cross_a1"] + decks.GAP_NS + 200)
    assert marks["cross_b"] == pytest.approx(marks["begin_b"] + 0.58 / 0.005)
    times = [time for time, _ in points_a]
    assert times == sorted(times) and times[-1] == stop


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
