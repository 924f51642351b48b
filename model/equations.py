# ============================================================================
# equations.py : frequency of tick from its parameters
# ============================================================================

import math

# ----------------------------------------------------------------------------
# Trim string
# ----------------------------------------------------------------------------

TOP_SEGMENTS = 20
GROUPS       = {3: 8, 2: 4, 1: 2, 0: 1}
TARGET_HZ    = 2.00e6
CODES        = range(16)


def vgs1(vref, vth, ratio_a):
    """Vgs1 = a*VREF - (a - 1)*Vth."""
    return ratio_a * vref - (ratio_a - 1) * vth


def parallel(first, second):
    return first * second / (first + second)


def string_ohm(code, seg_ohm, switch_ohm):
    """R(code): 20 fixed segments, binary groups shorted by their closed
    switches, and the footer, which is a switch of the same size."""
    if code not in CODES:
        raise ValueError(f"trim code {code} is outside 0..15")
    total = TOP_SEGMENTS * seg_ohm + switch_ohm
    for bit, count in GROUPS.items():
        group = count * seg_ohm
        total += parallel(group, switch_ohm) if (code >> bit) & 1 else group
    return total


def string_current(vgs, code, seg_ohm, switch_ohm):
    """Ir = Vgs1 / R(code)."""
    return vgs / string_ohm(code, seg_ohm, switch_ohm)


# ----------------------------------------------------------------------------
# Charge branch
# ----------------------------------------------------------------------------

def charge_current(ir, mirror):
    """Ic = mirror ratio * Ir, at mid-ramp."""
    return mirror * ir


def current_at(level, ic_mid, droop, mid_level):
    """Ic over the ramp, falling with the output resistance of P6 and P7."""
    return ic_mid * (1 + droop * (level - mid_level))


def start_level(ic_mid, droop, mid_level, discharge_ohm):
    """Rest level of a discharged node, Ic through the closed switch."""
    # Solved exactly for V = R * Ic(V); the level is a few tens of mV.
    return discharge_ohm * ic_mid * (1 - droop * mid_level) / (1 - discharge_ohm * ic_mid * droop)


def ramp_time(cap, start, trip, ic_mid, droop, mid_level):
    """Time for Ic(V) to charge cap from start to trip."""
    if droop == 0:
        return cap * (trip - start) / ic_mid
    top = 1 + droop * (trip - mid_level)
    bottom = 1 + droop * (start - mid_level)
    return cap / (ic_mid * droop) * math.log(top / bottom)


def trip_slope(ic_trip, cap):
    """Slope of the ramp at the trip level, Ic(vref) / C."""
    return ic_trip / cap


def decision_delay(delay_ref, slope, slope_ref, exponent):
    """td = td_ref * (slope / slope_ref)^(-n)."""
    # The comparator integrates its overdrive, so a steeper ramp trips it
    # sooner. The power law fitted td of the extracted macro at tt within
    # 0.1 ns from half to twice the slope, with n near 0.3.
    return delay_ref * (slope / slope_ref) ** (-exponent)


def delay_exponent(delay_ref, delay_other, slope_ratio):
    """n of the delay law from td at two slopes, slope_ratio = other / ref."""
    if not (delay_ref > 0 and delay_other > 0 and slope_ratio > 0 and slope_ratio != 1):
        raise ValueError(f"delays {delay_ref}, {delay_other} at slope ratio {slope_ratio} "
                         f"do not fix a law")
    return math.log(delay_ref / delay_other) / math.log(slope_ratio)


def half_period(ramp, kick, delay):
    """Ramp, the charge lost to the toggle's disturbance, and td."""
    return ramp + kick + delay


def frequency(half_a, half_b):
    """f = 1 / (half period A + half period B)."""
    return 1 / (half_a + half_b)


# ----------------------------------------------------------------------------
# Temperature laws
# ----------------------------------------------------------------------------

def with_law(value, tc1, tc2, temp, reference):
    delta = temp - reference
    return value * (1 + tc1 * delta + tc2 * delta ** 2)


def law_from_points(points):
    """tc1 and tc2 of a quadratic through three (temp, value) points,
    relative to the value at the first point's temperature."""
    if len(points) != 3:
        raise ValueError("a quadratic law needs three points")
    (t0, v0), (t1, v1), (t2, v2) = points
    if len({t0, t1, t2}) != 3 or v0 == 0:
        raise ValueError(f"points {points} do not fix a law")
    d1, d2 = t1 - t0, t2 - t0
    r1, r2 = v1 / v0 - 1, v2 / v0 - 1
    # r = tc1 d + tc2 d^2 at both points
    tc2 = (r2 / d2 - r1 / d1) / (d2 - d1)
    tc1 = r1 / d1 - tc2 * d1
    return tc1, tc2
