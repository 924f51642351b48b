# ============================================================================
# test_jitter.py : jitter estimate pieces, no simulation
# ============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.dont_write_bytecode = True
_spec = importlib.util.spec_from_file_location("jitter", ROOT / "tools" / "jitter.py")
jitter = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(jitter)

FREQ = np.logspace(3, 10, 141)


def case(name):
    return (CASES / name).read_text()


# Spectra as wrdata writes them: a frequency column before every vector
def write_spectrum(path, *columns, freq=FREQ):
    np.savetxt(path, np.column_stack([part for column in columns for part in (freq, column)]),
               fmt="%.6e")
    return path


# Comparator noise with poles: the input-referred density is white to
# 1 MHz, and the gain is 100 to 10 MHz. Neither is flat where the decision
# time (25 ns) averages, so a gain read at the top of the band, or the
# output noise taken for the input's, gives another answer.
INPUT_WHITE = 1e-7
INPUT_POLE  = 1e6
GAIN        = 100
GAIN_POLE   = 1e7


def comparator_input(freq=FREQ):
    return INPUT_WHITE / np.sqrt(1 + (freq / INPUT_POLE) ** 2)


def comparator_output(freq=FREQ):
    return comparator_input(freq) * GAIN / np.sqrt(1 + (freq / GAIN_POLE) ** 2)


def averaged_pole_sigma(white, pole, span):
    # Mean over span of noise with a one-pole density: variance
    # (pi/2) S f_p (2 tau / T) (1 - (tau / T)(1 - exp(-T / tau))), tau = 1/(2 pi f_p)
    tau = 1 / (2 * math.pi * pole)
    variance = (math.pi / 2) * white ** 2 * pole
    return math.sqrt(variance * (2 * tau / span) * (1 - (tau / span) * (1 - math.exp(-span / tau))))


@pytest.fixture
def spectra(tmp_path):
    flat = write_spectrum(tmp_path / "charge.dat", np.full_like(FREQ, 2e-12))
    gain = write_spectrum(tmp_path / "comparator.dat", comparator_output(), comparator_input())
    falling = write_spectrum(tmp_path / "falling.dat", np.full_like(FREQ, 2e-12),
                             freq=FREQ[::-1])
    return {"flat": flat, "gain": gain, "falling": falling}


# ----------------------------------------------------------------------------
# Ramp and comparator
# ----------------------------------------------------------------------------

def test_white_current_gives_textbook_ramp_error():
    # sigma_t = sqrt(S * t / 2) / I for white noise of density S (A^2/Hz)
    density, ramp, current = 2e-12, 200e-9, 3e-6
    expected = math.sqrt(density ** 2 * ramp / 2) / current
    got = jitter.ramp_sigma_s(FREQ, np.full_like(FREQ, density), ramp, current)
    assert got == pytest.approx(expected, rel=0.03)


def test_ramp_error_scales_with_current_and_ramp():
    density = np.full_like(FREQ, 2e-12)
    base = jitter.ramp_sigma_s(FREQ, density, 200e-9, 3e-6)
    assert jitter.ramp_sigma_s(FREQ, density, 200e-9, 6e-6) == pytest.approx(base / 2)
    assert jitter.ramp_sigma_s(FREQ, 2 * density, 200e-9, 3e-6) == pytest.approx(2 * base)
    assert jitter.ramp_sigma_s(FREQ, density, 800e-9, 3e-6) == pytest.approx(2 * base, rel=0.03)


def test_comparator_error_of_white_input_noise():
    # A mean over T of white noise S has variance S^2 / (2 T): 100 nV/rtHz
    # over 25 ns is 447.2 uV, and 2.5 V/us makes it 178.9 ps
    got = jitter.comparator_sigma_s(FREQ, np.full_like(FREQ, 1e-7), 25e-9, 2.5e6)
    assert got == pytest.approx(178.885e-12, rel=0.03)


def test_comparator_error_of_input_noise_with_a_pole():
    # 100 nV/rtHz to 1 MHz is 125.3 uV rms, and the 25 ns mean keeps 97.4 %
    # of it: 122.1 uV, 48.83 ps at 2.5 V/us
    expected = averaged_pole_sigma(INPUT_WHITE, INPUT_POLE, 25e-9) / 2.5e6
    assert expected == pytest.approx(48.83e-12, rel=1e-3)
    got = jitter.comparator_sigma_s(FREQ, comparator_input(), 25e-9, 2.5e6)
    assert got == pytest.approx(expected, rel=0.01)


def test_comparator_error_scales_with_decision_time_and_slope():
    density = np.full_like(FREQ, 1e-7)
    base = jitter.comparator_sigma_s(FREQ, density, 25e-9, 2.5e6)
    assert jitter.comparator_sigma_s(FREQ, density, 100e-9, 2.5e6) == pytest.approx(base / 2,
                                                                                   rel=0.03)
    assert jitter.comparator_sigma_s(FREQ, density, 25e-9, 5e6) == pytest.approx(base / 2)


def test_period_jitter_adds_two_halves():
    # 100 ps per half from the ramp alone, half period 250 ns
    got = jitter.period_jitter_pct(100e-12, 0, 250e-9)
    assert got == pytest.approx(100 * math.sqrt(2) * 100e-12 / 500e-9)
    both = jitter.period_jitter_pct(100e-12, 100e-12, 250e-9)
    assert both == pytest.approx(got * math.sqrt(2))
    with pytest.raises(jitter.JitterError):
        jitter.period_jitter_pct(100e-12, 0, 0)


def test_thermal_ratio_of_an_ideal_resistor_is_one():
    resistance = 8.4e3
    density = math.sqrt(4 * jitter.BOLTZMANN * 300.15 * resistance)
    assert jitter.thermal_ratio(density, resistance, 27) == pytest.approx(1.0)
    assert jitter.thermal_ratio(density / 2, resistance, 27) == pytest.approx(0.5)
    assert jitter.thermal_ratio(0, resistance, 27) == 0
    with pytest.raises(jitter.JitterError):
        jitter.thermal_ratio(density, -resistance, 27)


# ----------------------------------------------------------------------------
# Netlist and simulator output
# ----------------------------------------------------------------------------

SEGMENT = "X1 a b VSS rppd l=32.5u w=1u"
LOOP    = "X4 c d VSS rppd l=40u w=0.5u"


@pytest.mark.parametrize("lines", [[SEGMENT, SEGMENT, LOOP], [LOOP, SEGMENT, SEGMENT]])
def test_string_segment_is_the_common_size_in_either_order(lines):
    assert jitter.string_segment("\n".join(lines)) == ("1u", "32.5u")


def test_string_segment_needs_a_resistor():
    with pytest.raises(jitter.JitterError):
        jitter.string_segment("X2 a b VSS VSS sg13_lv_nmos w=1u l=1u")


def test_read_figures_of_a_good_log():
    values = jitter.read_figures(case("jitter_run_ok.log"))
    assert values["ca_trip"] == pytest.approx(0.5988166)
    assert values["charge_current"] == pytest.approx(3.3643166217e-06)
    assert values["comparator_rms"] == pytest.approx(7.3207889020e-03)


@pytest.mark.parametrize("name", ["jitter_run_no_current.log", "jitter_run_two_noise.log",
                                  "jitter_run_garbled.log", "jitter_run_aborted.log"])
def test_read_figures_refuses_a_bad_log(name):
    with pytest.raises(jitter.JitterError):
        jitter.read_figures(case(name))


def test_read_spectrum_columns(spectra):
    freq, (output, referred) = jitter.read_spectrum(spectra["gain"], 2)
    assert len(freq) == len(FREQ)
    assert output[0] / referred[0] == pytest.approx(GAIN, rel=1e-5)
    assert output[-1] / referred[-1] == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("name", ["jitter_spectrum_garbled.dat", "jitter_no_such_file.dat"])
def test_read_spectrum_refuses_a_bad_file(name):
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(CASES / name, 1)


def test_read_spectrum_refuses_falling_frequencies(spectra):
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(spectra["falling"], 1)


def test_read_spectrum_refuses_the_wrong_column_count(spectra):
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(spectra["flat"], 2)


# ----------------------------------------------------------------------------
# Whole estimate
# ----------------------------------------------------------------------------

@pytest.fixture
def work(tmp_path, spectra):
    return tmp_path


def values(**changes):
    base = {"ca_trip": 0.6, "charge_current": 3e-6, "comparator_rms": 1e-3,
            "rppd_density": 1.18e-8, "rppd_resistance": 8.4e3}
    base.update(changes)
    return base


# 240 ns ramps, a slope of 2.5 V/us at the trip, a 25 ns decision and a
# 560 ns period
RAMP, SLOPE, DECISION, PERIOD = 240e-9, 2.5e6, 25e-9, 560e-9
TIMING = (RAMP, SLOPE, DECISION, PERIOD)


def test_estimate_known_answer(work):
    figures = jitter.estimate(work, values(), TIMING, 27)
    # the gain at the lowest frequency, not at the top of the band (0.1)
    assert figures["comparator_gain"] == pytest.approx(GAIN, rel=1e-5)
    assert figures["comparator_output_mv"] == pytest.approx(1.0)
    comparator = averaged_pole_sigma(INPUT_WHITE, INPUT_POLE, DECISION) / SLOPE
    assert figures["comparator_jitter_ps"] == pytest.approx(comparator * 1e12, rel=0.01)
    ramp = math.sqrt((2e-12) ** 2 * RAMP / 2) / 3e-6
    assert figures["ramp_jitter_ps"] == pytest.approx(ramp * 1e12, rel=0.03)
    total = 100 * math.sqrt(2 * (ramp ** 2 + comparator ** 2)) / PERIOD
    assert figures["period_jitter_pct"] == pytest.approx(total, rel=0.03)
    assert figures["rppd_noise_ratio"] == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("changes", [{"charge_current": -3e-6}, {"charge_current": 0}])
def test_estimate_refuses_a_current_of_the_wrong_sign(work, changes):
    with pytest.raises(jitter.JitterError):
        jitter.estimate(work, values(**changes), TIMING, 27)


@pytest.mark.parametrize("timing", [(RAMP, -SLOPE, DECISION, PERIOD),
                                    (-RAMP, SLOPE, DECISION, PERIOD),
                                    (RAMP, SLOPE, 0, PERIOD),
                                    (RAMP, SLOPE, DECISION, RAMP)])
def test_estimate_refuses_model_timing_that_is_no_clock(work, timing):
    with pytest.raises(jitter.JitterError):
        jitter.estimate(work, values(), timing, 27)


def test_estimate_needs_its_spectra(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.estimate(tmp_path, values(), TIMING, 27)
