# ============================================================================
# measure.py : model parameters from the parameter decks' figures
# ============================================================================

import math

from . import decks, equations
from .parameters import LAW_NAMES, ParameterError, Parameters, check

BRANCH_NAMES = ("va", "t3", "rf", "vref_pin", "rest", "ic_mid", "ic_low", "ic_high",
                "q_up", "q_down", "q_up_base", "q_down_base", "q_up_top", "q_down_top")
SHORTED_NAMES = BRANCH_NAMES + ("ir",)
RAMP_NAMES = ("supply", "cross_a1", "toggle_a1", "cross_b", "toggle_b", "cross_a2",
              "toggle_a2", "held_a", "held_b")
RATIO_A = math.sqrt(2.0)


class MeasureError(Exception):
    pass


def positive(name, number):
    if not (math.isfinite(number) and number > 0):
        raise MeasureError(f"{name} = {number} is not a positive figure")
    return number


# ----------------------------------------------------------------------------
# Branch decks
# ----------------------------------------------------------------------------

def swing_charge(figures, window=""):
    """Charge between the ramp's ends; Ic cancels between up and down."""
    suffix = f"_{window}" if window else ""
    return (figures[f"q_down{suffix}"] - figures[f"q_up{suffix}"]) / 2


def droop(figures):
    span = decks.HIGH_V - decks.LOW_V
    return (figures["ic_high"] - figures["ic_low"]) / (span * figures["ic_mid"])


def branch_values(shorted, built):
    """Deck A has the string footer shorted, so its Ir is measured outright;
    deck B is as built, and its Ir comes from the top 20 segments."""
    ir_shorted = positive("Ir with the footer shorted", shorted["ir"])
    seg_ohm = positive("segment resistance",
                       (shorted["va"] - shorted["t3"]) / (equations.TOP_SEGMENTS * ir_shorted))
    ir = positive("Ir", (built["va"] - built["t3"]) / (equations.TOP_SEGMENTS * seg_ohm))
    vgs = positive("Vgs1", built["va"])
    vref = positive("vref", built["vref_pin"])

    values = {
        "vref":       vref,
        "vgs1":       vgs,
        "vth":        (RATIO_A * vref - vgs) / (RATIO_A - 1),
        "ir":         ir,
        "seg_ohm":    seg_ohm,
        "switch_ohm": positive("footer resistance", built["rf"] / ir),
        "mirror_a":   positive("mirror ratio A", shorted["ic_mid"] / ir_shorted),
        "mirror_b":   positive("mirror ratio B", built["ic_mid"] / ir),
        "droop_a":    droop(shorted),
        "droop_b":    droop(built),
    }

    # Each deck leaves the other branch discharged, so its rest level is
    # that branch's start level.
    for side, own, other in (("a", shorted, built), ("b", built, shorted)):
        ic_mid = values[f"mirror_{side}"] * ir
        start = positive(f"start level {side.upper()}", other["rest"])
        ic_start = equations.current_at(start, ic_mid, values[f"droop_{side}"], decks.MID_V)
        values[f"discharge_{side}"] = start / ic_start

        whole = positive(f"swing charge {side.upper()}", swing_charge(own))
        base = positive(f"base charge {side.upper()}", swing_charge(own, "base"))
        top = positive(f"top charge {side.upper()}", swing_charge(own, "top"))
        values[f"cap_{side}"] = (whole - base * start / decks.BASE_V) / (vref - start)
        values[f"start_{side}"] = start
        values[f"ic_{side}"] = ic_mid
        values[f"slope_{side}"] = (equations.current_at(vref, ic_mid, values[f"droop_{side}"],
                                                         decks.MID_V)
                                   * decks.BASE_V / top)
        values[f"ramp_{side}"] = equations.ramp_time(values[f"cap_{side}"], start, vref, ic_mid,
                                                     values[f"droop_{side}"], decks.MID_V)
    return values


def ramp_inputs(values):
    """Start levels, slopes at vref (V/ns) and static ramp times (ns)."""
    return (values["start_a"], values["slope_a"] * 1e-9, values["ramp_a"] * 1e9,
            values["start_b"], values["slope_b"] * 1e-9, values["ramp_b"] * 1e9)


# ----------------------------------------------------------------------------
# Ramp deck
# ----------------------------------------------------------------------------

def ramp_values(figures, marks, values):
    """td of each branch, and the kick: time lost while a held ramp node
    takes less than its static Ic after a toggle."""
    result = {
        "delay_a": figures["toggle_a2"] - figures["cross_a2"],
        "delay_b": figures["toggle_b"] - figures["cross_b"],
    }
    for side, toggle, begin in (("b", "toggle_a1", "begin_b"), ("a", "toggle_b", "begin_a2")):
        window = marks[begin] * 1e-9 - figures[toggle]
        if window <= 0:
            raise MeasureError(f"toggle before the held ramp of {side.upper()} came after it")
        static = equations.current_at(values[f"start_{side}"], values[f"ic_{side}"],
                                      values[f"droop_{side}"], decks.MID_V)
        result[f"kick_{side}"] = window - figures[f"held_{side}"] / static
    for name in ("delay_a", "delay_b"):
        positive(name, result[name])
    return result


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

def point(branch, ramp):
    merged = dict(branch)
    merged.update(ramp)
    return merged


def parameters(points, reference_temp, corner, source, vdd, code, startup):
    """Parameters at reference_temp, with laws through three temperatures."""
    if reference_temp not in points:
        raise MeasureError(f"no point at {reference_temp} C")
    if len(points) != 3:
        raise MeasureError(f"laws need three temperatures, got {sorted(points)}")
    here = points[reference_temp]
    others = sorted(temp for temp in points if temp != reference_temp)

    laws = {}
    for name in LAW_NAMES:
        series = [(reference_temp, here[name])] + [(temp, points[temp][name]) for temp in others]
        try:
            laws[name] = list(equations.law_from_points(series))
        except ValueError as error:
            raise MeasureError(f"law of {name}: {error}") from None

    fields = {name: here[name] for name in LAW_NAMES}
    try:
        return check(Parameters(corner=corner, source=source, vdd=vdd, temp=reference_temp,
                                code=code, vref=here["vref"], ratio_a=RATIO_A,
                                mid_level=decks.MID_V, startup=startup, laws=laws, **fields))
    except ParameterError as error:
        raise MeasureError(str(error)) from None
