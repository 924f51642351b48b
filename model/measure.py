# ============================================================================
# measure.py : model parameters from the parameter decks' figures
# ============================================================================

import math

from . import decks, equations
from .parameters import LAW_NAMES, ParameterError, Parameters, check

BRANCH_NAMES = ("va", "t3", "rf", "vref_pin", "rest", "ic_mid", "ic_low", "ic_high",
                "q_up", "q_down", "q_up_base", "q_down_base", "q_up_top", "q_down_top")
SHORTED_NAMES = BRANCH_NAMES + ("ir",)
RAMP_NAMES = ("supply", "cross_a1", "toggle_a1", "cross_b1", "toggle_b1", "cross_a2",
              "toggle_a2", "cross_b2", "toggle_b2", "held_a", "held_b", "settled_a",
              "settled_b")
RATIO_A   = math.sqrt(2.0)
FAR_SPLIT = 8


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


def far_code(code):
    """The code at the other end of the string, whose slope gives td's law."""
    return equations.CODES[0] if code >= FAR_SPLIT else equations.CODES[-1]


def slope_ratio(values, code):
    """Slope at far_code(code) over the slope at code: Ir scales as 1/R."""
    return (equations.string_ohm(code, values["seg_ohm"], values["switch_ohm"]) /
            equations.string_ohm(far_code(code), values["seg_ohm"], values["switch_ohm"]))


def ramp_inputs(values, code):
    """Start levels, slopes at vref (V/ns) and the far code's slope ratio."""
    return (values["start_a"], values["slope_a"] * 1e-9, values["start_b"],
            values["slope_b"] * 1e-9, slope_ratio(values, code))


# ----------------------------------------------------------------------------
# Ramp deck
# ----------------------------------------------------------------------------

def ramp_values(figures, marks, ratio):
    """td of each branch at two slopes, and the kick: time lost while a held
    node takes less than its own settled current after a toggle."""
    result = {}
    for name in ("a1", "b1", "a2", "b2"):
        if figures[f"toggle_{name}"] > (marks[f"cross_{name}"] + decks.PAST_NS) * 1e-9:
            raise MeasureError(f"toggle of ramp {name} came after its forced rise ended")
    for side, own, far in (("a", "a1", "a2"), ("b", "b1", "b2")):
        delay = figures[f"toggle_{own}"] - figures[f"cross_{own}"]
        delay_far = figures[f"toggle_{far}"] - figures[f"cross_{far}"]
        positive(f"td of {side.upper()}", delay)
        positive(f"td of {side.upper()} at the far slope", delay_far)
        result[f"delay_{side}"] = delay
        result[f"delay_far_{side}"] = delay_far
        try:
            result[f"delay_exponent_{side}"] = equations.delay_exponent(delay, delay_far, ratio)
        except ValueError as error:
            raise MeasureError(f"td law of {side.upper()}: {error}") from None

    for side, toggle in (("b", "a1"), ("a", "b1")):
        window = marks[f"hold_{toggle}"] * 1e-9 - figures[f"toggle_{toggle}"]
        if window <= 0:
            raise MeasureError(f"toggle before the hold of {side.upper()} came after its end")
        settled = positive(f"settled current of {side.upper()}", figures[f"settled_{side}"])
        result[f"settled_{side}"] = settled
        result[f"kick_{side}"] = window - figures[f"held_{side}"] / settled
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
