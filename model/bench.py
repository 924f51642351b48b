# ============================================================================
# bench.py : model parameters, model frequency and one transistor run
# ============================================================================

import concurrent.futures
import math
import os
import sys
import threading
from pathlib import Path

from . import decks, measure, predict, runner, timing, wiring
from .parameters import Parameters, ParameterError, save

trim = runner.trim

LAW_TEMPS  = (-40, 27, 125)
PICK_VDD   = trim.TRIM_VDD
PICK_TEMP  = trim.TRIM_TEMP
PARAMETERS = "parameters.json"


class BenchError(Exception):
    pass


def emit(line):
    print(line, flush=True)


def law_temps(temp):
    if temp in LAW_TEMPS:
        return LAW_TEMPS
    return (temp,) + tuple(t for t in LAW_TEMPS if t != PICK_TEMP)


# ----------------------------------------------------------------------------
# Runs at one corner
# ----------------------------------------------------------------------------

class Corner:

    def __init__(self, environ):
        self.setup = trim.Bench(environ)
        self.name = self.setup.corner
        self.points = {}
        self.lock = threading.Lock()

    def folder(self, kind, code, vdd, temp):
        return self.setup.work / f"{kind}_code{code:02d}_{vdd:.2f}V_{temp}C"

    def deck(self, title, code, vdd, temp, lines, tail):
        return runner.deck_text(title, self.setup, code, vdd, temp, lines, tail)

    def branch(self, side, code, vdd, temp):
        lines, tail = decks.branch_deck(side)
        names = measure.SHORTED_NAMES if side == "a" else measure.BRANCH_NAMES
        label = f"{self.name} branch {side.upper()}, code {code} at {vdd} V, {temp} C"
        return runner.run_deck(self.setup, self.folder(f"branch_{side}", code, vdd, temp),
                               self.deck(f"branch {side.upper()}", code, vdd, temp, lines, tail),
                               names, label)

    def measure_point(self, code, vdd, temp):
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            shorted = pool.submit(self.branch, "a", code, vdd, temp)
            built = pool.submit(self.branch, "b", code, vdd, temp)
            values = measure.branch_values(shorted.result(), built.result())

        inputs = measure.ramp_inputs(values, code)
        lines, tail, marks = decks.ramp_deck(*inputs)
        label = f"{self.name} ramps, code {code} at {vdd} V, {temp} C"
        figures = runner.run_deck(self.setup, self.folder("ramps", code, vdd, temp),
                                  self.deck("ramps", code, vdd, temp, lines, tail),
                                  measure.RAMP_NAMES, label)
        return measure.point(values, measure.ramp_values(figures, marks, inputs[-1]))

    def point(self, code, vdd, temp):
        key = (code, vdd, temp)
        with self.lock:
            if key in self.points:
                return self.points[key]
        result = self.measure_point(code, vdd, temp)
        with self.lock:
            self.points[key] = result
        return result

    def transistors(self, code, vdd, temp, kind="osc"):
        """The osc bench's deck at code, with the first edge measured too."""
        measures = list(self.setup.measures)
        end = next(i for i, line in enumerate(measures) if line.strip().lower() == ".endc")
        measures[end:end] = [
            "meas tran m_release when v(pd)=$&half fall=1",
            "meas tran m_first when v(osc)=$&half rise=1",
            "let first_edge = m_first - m_release",
            "print first_edge",
        ]
        text = trim.write_deck(self.setup.header, self.setup.netlist, self.setup.cells,
                               measures, code, vdd, temp)
        label = f"{self.name} osc, code {code} at {vdd} V, {temp} C"

        def reader(log_text, label):
            freq = trim.read_frequency(log_text, label)
            edge = runner.read_figures(log_text, ["first_edge"], label)["first_edge"]
            return freq * 1e6, edge

        return runner.run_deck(self.setup, self.folder(kind, code, vdd, temp), text, (),
                               label, reader)


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def single(point, corner, source, vdd, temp, code):
    """Parameters at one temperature, with no law; never written."""
    fields = {name: point[name] for name in measure.LAW_NAMES}
    return Parameters(corner=corner, source=source, vdd=vdd, temp=temp, code=code,
                      vref=point["vref"], ratio_a=measure.RATIO_A, mid_level=decks.MID_V,
                      startup=timing.STARTUP_S, laws={}, **fields)


def environment_point(environ):
    try:
        vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise BenchError(f"environment lacks {error.args[0]}") from None
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    if not (math.isfinite(vdd) and math.isfinite(temp)):
        raise BenchError(f"corner point {vdd} V, {temp} C is not finite")
    return vdd, int(temp) if temp.is_integer() else temp


def wiring_figures(netlist):
    try:
        return wiring.figures(Path(netlist).read_text())
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}") from None
    except wiring.WiringError as error:
        raise BenchError(f"{netlist}: {error}") from None


def error_pct(model, transistor):
    return 100 * abs(model - transistor) / transistor


def run(environ):
    vdd, temp = environment_point(environ)
    corner = Corner(environ)
    source = f"{corner.setup.work} ({corner.name}, extracted tick_osc)"
    wires = wiring_figures(corner.setup.netlist)

    # The code is picked as the trim bench does, at 1.2 V and 27 C, but from
    # the model's own string law at mid-code.
    pick = single(corner.point(trim.MID_CODE, PICK_VDD, PICK_TEMP), corner.name, source,
                  PICK_VDD, PICK_TEMP, trim.MID_CODE)
    code = predict.best_code(pick)
    emit(f"pick_model_mhz = {predict.frequency(pick, trim.MID_CODE) / 1e6:.6f}")
    emit(f"trim_code = {code}")

    # At a corner whose own code is mid-code, one transistor run serves both
    temps = law_temps(temp)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(temps) + 2) as pool:
        osc = pool.submit(corner.transistors, code, vdd, temp)
        mid = (pool.submit(corner.transistors, trim.MID_CODE, vdd, temp, "mid")
               if code != trim.MID_CODE else osc)
        points = {t: pool.submit(corner.point, code, vdd, t) for t in temps}
        points = {t: job.result() for t, job in points.items()}
        freq_transistor, edge_transistor = osc.result()
        freq_mid_transistor, _ = mid.result()

    parameters = measure.parameters(points, temp, corner.name, source, vdd, code,
                                    timing.STARTUP_S)
    save(parameters, corner.setup.work / PARAMETERS,
         f"generated by python3 -m model.bench (model bench of signoff) from the parameter "
         f"decks in {corner.setup.work}, corner {corner.name}, extracted tick_osc")

    here = points[temp]
    freq_model = predict.frequency(parameters, code)
    freq_mid_model = predict.frequency(parameters, trim.MID_CODE)
    period_ns, first_edge_ns = timing.clock_timing(parameters)
    figures = [
        ("va_v",                 here["vgs1"]),
        ("vth_v",                here["vth"]),
        ("ir_ua",                here["ir"] * 1e6),
        ("seg_kohm",             here["seg_ohm"] / 1e3),
        ("switch_ohm",           here["switch_ohm"]),
        ("mirror_a",             here["mirror_a"]),
        ("mirror_b",             here["mirror_b"]),
        ("droop_a_pct_per_v",    here["droop_a"] * 100),
        ("droop_b_pct_per_v",    here["droop_b"] * 100),
        ("cap_a_pf",             here["cap_a"] * 1e12),
        ("cap_b_pf",             here["cap_b"] * 1e12),
        ("start_a_mv",           here["start_a"] * 1e3),
        ("start_b_mv",           here["start_b"] * 1e3),
        ("settled_a_ua",         here["settled_a"] * 1e6),
        ("settled_b_ua",         here["settled_b"] * 1e6),
        ("kick_a_ns",            here["kick_a"] * 1e9),
        ("kick_b_ns",            here["kick_b"] * 1e9),
        ("td_a_ns",              here["delay_a"] * 1e9),
        ("td_b_ns",              here["delay_b"] * 1e9),
        ("td_far_a_ns",          here["delay_far_a"] * 1e9),
        ("td_far_b_ns",          here["delay_far_b"] * 1e9),
        ("td_exponent_a",        here["delay_exponent_a"]),
        ("td_exponent_b",        here["delay_exponent_b"]),
        ("ta_wire_ff",           wires["ta_wire_ff"]),
        ("tb_wire_ff",           wires["tb_wire_ff"]),
        ("ta_tb_diff_ff",        wires["ta_tb_diff_ff"]),
        ("ca_cb_ff",             wires["ca_cb_ff"]),
        ("first_edge_model_ns",  first_edge_ns),
        ("first_edge_transistor_ns", edge_transistor * 1e9),
        ("freq_model_mhz",       freq_model / 1e6),
        ("freq_transistor_mhz",  freq_transistor / 1e6),
        ("freq_error_pct",       error_pct(freq_model, freq_transistor)),
        ("mid_model_mhz",        freq_mid_model / 1e6),
        ("mid_transistor_mhz",   freq_mid_transistor / 1e6),
        ("freq_error_mid_pct",   error_pct(freq_mid_model, freq_mid_transistor)),
    ]
    for name, number in figures:
        if not math.isfinite(number):
            raise BenchError(f"{name} = {number} is not finite")
        emit(f"{name} = {number:.6g}")


def main(environ=None):
    try:
        run(os.environ if environ is None else environ)
    except (BenchError, runner.RunError, measure.MeasureError, ParameterError,
            trim.TrimError) as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
