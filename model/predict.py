# ============================================================================
# predict.py : model frequency at a code, temperature and reference
# ============================================================================

from . import equations


def value(parameters, name, temp=None):
    """A parameter at temp, by its temperature law."""
    base = getattr(parameters, name)
    if temp is None or temp == parameters.temp:
        return base
    tc1, tc2 = parameters.laws[name]
    return equations.with_law(base, tc1, tc2, temp, parameters.temp)


def string_current(parameters, code, temp=None, vref=None):
    vref = parameters.vref if vref is None else vref
    vgs = equations.vgs1(vref, value(parameters, "vth", temp), parameters.ratio_a)
    return equations.string_current(vgs, code, value(parameters, "seg_ohm", temp),
                                    value(parameters, "switch_ohm", temp))


def slope(parameters, side, code, temp=None, vref=None):
    """Ramp slope of branch side at its trip, V/s."""
    vref = parameters.vref if vref is None else vref
    ir = string_current(parameters, code, temp, vref)
    ic_mid = equations.charge_current(ir, value(parameters, f"mirror_{side}", temp))
    ic_trip = equations.current_at(vref, ic_mid, value(parameters, f"droop_{side}", temp),
                                   parameters.mid_level)
    return equations.trip_slope(ic_trip, value(parameters, f"cap_{side}", temp))


def delay(parameters, side, code, temp=None, vref=None):
    """td at the slope of code; the set's td was taken at its own code's
    slope, at each temperature of its law."""
    return equations.decision_delay(value(parameters, f"delay_{side}", temp),
                                    slope(parameters, side, code, temp, vref),
                                    slope(parameters, side, parameters.code, temp),
                                    value(parameters, f"delay_exponent_{side}", temp))


def branch(parameters, side, code, temp=None, vref=None):
    """Ramp, kick and delay of branch side ('a' or 'b'), in s."""
    vref = parameters.vref if vref is None else vref
    ir = string_current(parameters, code, temp, vref)
    ic_mid = equations.charge_current(ir, value(parameters, f"mirror_{side}", temp))
    droop = value(parameters, f"droop_{side}", temp)
    start = equations.start_level(ic_mid, droop, parameters.mid_level,
                                  value(parameters, f"discharge_{side}", temp))
    ramp = equations.ramp_time(value(parameters, f"cap_{side}", temp), start, vref,
                               ic_mid, droop, parameters.mid_level)
    return (ramp, value(parameters, f"kick_{side}", temp),
            delay(parameters, side, code, temp, vref))


def half_periods(parameters, code, temp=None, vref=None):
    return tuple(equations.half_period(*branch(parameters, side, code, temp, vref))
                 for side in ("a", "b"))


def frequency(parameters, code, temp=None, vref=None):
    """Model frequency in Hz."""
    return equations.frequency(*half_periods(parameters, code, temp, vref))


def best_code(parameters, temp=None, target=equations.TARGET_HZ):
    """The code whose model frequency is nearest target; the lower code on a tie."""
    return min(equations.CODES, key=lambda code: (abs(frequency(parameters, code, temp) - target), code))
