# ============================================================================
# jitter.py : period jitter of tick estimated from .noise
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.dont_write_bytecode = True

from model import bench, measure, predict, runner  # noqa: E402
from model.parameters import ParameterError  # noqa: E402

trim = runner.trim

# ----------------------------------------------------------------------------
# Analysis settings
# ----------------------------------------------------------------------------

MID_CODE      = 8
F_LOW_HZ      = 1e3
F_HIGH_HZ     = 10e9
POINTS_DECADE = 20
RAMP_POINT    = 0.5
RUN_TIMEOUT_S = 600
MACRO         = "tick_osc"
FIGURES       = ("ca_trip", "onoise_total", "charge_current", "rppd_density",
                 "rppd_resistance")

RPPD_BIAS_A   = 3e-6
RPPD_F_HZ     = (1e5, 1e7)
BOLTZMANN     = 1.380649e-23
RPPD_RATIO    = (0.5, 2.0)


class JitterError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The ring is held in its CA state by forcing TB low and the latch node Q
# low, by its extracted name, because both discharge drivers decode Q. With
# TB alone the operating point at slow failed once DA decoded QN. Each
# .noise point then has one operating point. CA is
# forced at its trip point for the comparator and at mid-ramp for the
# charge current, which HSENSE turns into a voltage for .noise.
DECK = """\
* jitter: .noise of the CA comparator and charge current, code {code}
.include {header}
.include {netlist}
{cells}
.param trim3={trim3} trim2={trim2} trim1={trim1} trim0={trim0}

VDD    VDD   0     {{vdd}}
VREFS  VREFS 0     0.6
RREF   VREFS VREF  10k
CREF   VREF  0     1p
VT0    TRIM0 0     {{trim0*vdd}}
VT1    TRIM1 0     {{trim1*vdd}}
VT2    TRIM2 0     {{trim2*vdd}}
VT3    TRIM3 0     {{trim3*vdd}}
VLOG   VLOG  0     {{vdd}}
VPDS   PDS   0     0
XPDI1  PDN   PDS   VLOG 0 sg13g2_inv_1
XPDI2  PD    PDN   VLOG 0 sg13g2_inv_1
XDUT   VDD 0 VREF PD TRIM0 TRIM1 TRIM2 TRIM3 OSC {macro}

VCA    xdut.ca 0   dc 0.3 ac 1
VCB    xdut.cb 0   0
VTB    xdut.tb 0   0
VQ     xdut.xring_q 0 0
HSENSE SENSE 0     VCA 1

* one string segment alone, biased near Ir, for its thermal noise
XRCHK  RTOP  RMID  0 rppd w={segment_w} l={segment_l}
VRT    RTOP  0     0.6
IRB    RMID  0     dc {rppd_bias} ac 1

.option itl1=1000 gminsteps=20

.control
let half = {vdd_value}/2
dc VCA 0.2 0.9 0.001
meas dc ca_trip when v(xdut.ta)=$&half fall=1
let ca_ramp = ca_trip*{ramp_point}
set trip_value = "$&ca_trip"
set ramp_value = "$&ca_ramp"

alter VCA dc = $trip_value
noise v(xdut.ta) VCA dec {points} {f_low} {f_high}
setplot noise2
print onoise_total
setplot noise1
wrdata comparator.dat onoise_spectrum inoise_spectrum

alter VCA dc = $ramp_value
op
let charge_current = i(vca)
let rppd_resistance = (0.6 - v(rmid))/{rppd_bias}
print charge_current rppd_resistance

noise v(sense) VCA dec {points} {f_low} {f_high}
setplot noise3
wrdata charge.dat onoise_spectrum

noise v(rmid) IRB dec {points} {rppd_f_low} {rppd_f_high}
setplot noise5
let rppd_density = onoise_spectrum[{points}]
print rppd_density
.endc

.end
"""


def write_deck(header, netlist, cells, vdd, segment, code):
    bits = {f"trim{bit}": (code >> bit) & 1 for bit in range(4)}
    return DECK.format(code=code, header=header, netlist=netlist, cells="\n".join(cells),
                       macro=MACRO, vdd_value=vdd, points=POINTS_DECADE, f_low=F_LOW_HZ,
                       f_high=F_HIGH_HZ, ramp_point=RAMP_POINT,
                       segment_w=segment[0], segment_l=segment[1], rppd_bias=RPPD_BIAS_A,
                       rppd_f_low=RPPD_F_HZ[0], rppd_f_high=RPPD_F_HZ[1], **bits)


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def read_spectrum(path, columns):
    # wrdata writes a frequency column before every vector
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise JitterError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2 * POINTS_DECADE:
        raise JitterError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                          f"expected {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: values that are not numbers")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise JitterError(f"{path}: frequencies do not rise")
    return freq, [data[:, 2 * k + 1] for k in range(columns)]


def string_segment(netlist_text):
    # The most common rppd size is the trim string's segment
    sizes = {}
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) >= 5 and words[0][0] in "xX" and words[4].lower() == "rppd":
            params = dict(w.lower().split("=", 1) for w in words[5:] if "=" in w)
            if "w" in params and "l" in params:
                key = (params["w"], params["l"])
                sizes[key] = sizes.get(key, 0) + 1
    if not sizes:
        raise JitterError("the netlist has no rppd instance with w and l")
    return max(sizes, key=sizes.get)


def thermal_ratio(density, resistance, temp_c):
    # Measured noise voltage density of a resistor against sqrt(4kTR)
    if resistance <= 0 or density < 0:
        raise JitterError(f"resistor of {resistance} ohm with noise {density} V/rtHz")
    return density / math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance)


# ----------------------------------------------------------------------------
# Scaling to period jitter
# ----------------------------------------------------------------------------

def ramp_window(freq, ramp_s):
    # |H(f)|^2 from current to charge over the ramp time. Above f = 1/ramp_s
    # sin^2 is replaced by its mean of 1/2, because the logarithmic grid
    # cannot follow its ripple.
    x = np.pi * freq * ramp_s
    sine2 = np.where(freq * ramp_s < 1, np.sin(x) ** 2, 0.5)
    return sine2 / (np.pi * freq) ** 2


def ramp_sigma_s(freq, current_density, ramp_s, current):
    # Timing error of one ramp: charge noise at the trip over the current
    variance = np.trapezoid(current_density ** 2 * ramp_window(freq, ramp_s), freq)
    return math.sqrt(variance) / current


def average_window(freq, span_s):
    # |H(f)|^2 of a mean over span_s, with sin^2 above f = 1/span_s
    # replaced by its mean as in ramp_window
    x = np.pi * freq * span_s
    sine2 = np.where(freq * span_s < 1, np.sin(x) ** 2, 0.5)
    return sine2 / x ** 2


def comparator_sigma_s(freq, input_density, decision_s, slope):
    # Timing error of one decision: the input-referred noise averaged over
    # the decision time, over the slope at the trip
    variance = np.trapezoid(input_density ** 2 * average_window(freq, decision_s), freq)
    return math.sqrt(variance) / slope


def period_jitter_pct(ramp_sigma, comparator_sigma, half_period):
    # Two half periods a period, each with its own ramp and decision. Their
    # errors are taken as uncorrelated.
    if half_period <= 0:
        raise JitterError(f"half period {half_period} s is not positive")
    sigma = math.sqrt(2 * (ramp_sigma ** 2 + comparator_sigma ** 2))
    return 100 * sigma / (2 * half_period)


# ----------------------------------------------------------------------------
# Run at one corner
# ----------------------------------------------------------------------------

def read_figures(log_text):
    try:
        values = runner.read_figures(log_text, FIGURES, "jitter")
    except runner.RunError as error:
        raise JitterError(str(error)) from None
    values["comparator_rms"] = values.pop("onoise_total")
    return values


def simulate(setup, header, vdd, code):
    # setup is the model's trim.Bench of this corner: its netlist, kit cells,
    # simulator and work folder
    try:
        segment = string_segment(setup.netlist.read_text())
    except OSError as error:
        raise JitterError(f"cannot read {error.filename}: {error.strerror}") from None
    deck = write_deck(header, setup.netlist, setup.cells, vdd, segment, code)

    work = setup.work
    work.mkdir(parents=True, exist_ok=True)
    for name in ("comparator.dat", "charge.dat"):
        (work / name).unlink(missing_ok=True)
    (work / "jitter.sp").write_text(deck)
    try:
        log_text = trim.run_ngspice(setup.ngspice, work, setup.env, "jitter",
                                    deck="jitter.sp", log="jitter.log", timeout=RUN_TIMEOUT_S)
    except trim.TrimError as error:
        raise JitterError(str(error)) from None
    return work, read_figures(log_text)


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def estimate(work, values, timing, temp_c):
    # timing is the model's ramp (s), slope at the trip point (V/s),
    # decision time (s) and period (s)
    ramp_s, slope, decision_s, period_s = timing
    current = values["charge_current"]
    if current <= 0:
        raise JitterError(f"charge current {current} A does not charge CA")
    if ramp_s <= 0 or slope <= 0 or decision_s <= 0 or period_s <= 2 * ramp_s:
        raise JitterError(f"ramp {ramp_s} s, slope {slope} V/s, decision {decision_s} s and "
                          f"period {period_s} s do not make a clock")

    freq, (charge,) = read_spectrum(work / "charge.dat", 1)
    ramp_sigma = ramp_sigma_s(freq, charge, ramp_s, current)

    freq, (output, referred) = read_spectrum(work / "comparator.dat", 2)
    if referred[0] <= 0:
        raise JitterError("comparator input noise is zero at the lowest frequency")
    comparator_sigma = comparator_sigma_s(freq, referred, decision_s, slope)

    return {
        "charge_current_ua":     current * 1e6,
        "comparator_gain":       output[0] / referred[0],
        "comparator_output_mv":  values["comparator_rms"] * 1e3,
        "ramp_jitter_ps":        ramp_sigma * 1e12,
        "comparator_jitter_ps":  comparator_sigma * 1e12,
        "period_jitter_pct":     period_jitter_pct(ramp_sigma, comparator_sigma, period_s / 2),
        "rppd_noise_ratio":      thermal_ratio(values["rppd_density"], values["rppd_resistance"],
                                               temp_c),
    }


# ----------------------------------------------------------------------------
# Corner flow
# ----------------------------------------------------------------------------

def model_timing(corner, vdd, temp):
    # The code that the model picks for 2.00 MHz at 1.2 V and 27 C, as the
    # model bench does, then the ramp, slope, decision time and period of
    # the CA branch at that code from the model's own decks
    source = f"{corner.setup.work}"
    try:
        pick = bench.single(corner.point(MID_CODE, bench.PICK_VDD, bench.PICK_TEMP), corner.name,
                            source, bench.PICK_VDD, bench.PICK_TEMP, MID_CODE)
        code = predict.best_code(pick)
        point = corner.point(code, vdd, temp)
        parameters = bench.single(point, corner.name, source, vdd, temp, code)
        period = sum(predict.half_periods(parameters, code))
    except (bench.BenchError, runner.RunError, measure.MeasureError, ParameterError,
            trim.TrimError) as error:
        raise JitterError(f"model parameters: {error}") from None
    return code, (point["ramp_a"], point["slope_a"], point["delay_a"], period)


def run(environ):
    try:
        vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise JitterError("SIGNOFF_VDD or SIGNOFF_TEMP is missing or not a number") from None
    try:
        corner = bench.Corner(environ)
    except trim.TrimError as error:
        raise JitterError(str(error)) from None

    code, timing = model_timing(corner, vdd, int(temp) if temp.is_integer() else temp)
    work, values = simulate(corner.setup, Path(environ["SIGNOFF_HEADER"]).resolve(), vdd, code)
    figures = estimate(work, values, timing, temp)

    trim.emit(f"# estimate from .noise at code {code:04b}, ramps, decision time and period "
              f"from the model")
    trim.emit(f"trim_code = {code}")
    for name, number in figures.items():
        trim.emit(f"{name} = {number:.6g}")
    low, high = RPPD_RATIO
    if not low <= figures["rppd_noise_ratio"] <= high:
        raise JitterError(f"an rppd segment gives {figures['rppd_noise_ratio']:.3g} of its "
                          f"thermal noise, so the string's noise is not in the estimate")


def main(environ=None):
    try:
        run(os.environ if environ is None else environ)
    except JitterError as error:
        print(f"jitter: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
