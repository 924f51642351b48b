# ============================================================================
# decks.py : parameter decks on the extracted macro
# ============================================================================

# Times are in ns and levels in V. Every deck uses the osc fixture, so the
# macro sees the same sources, PD edge and OSC load as in the osc bench.

VREF_V         = 0.6
RELEASE_NS     = 102
SETTLED_NS     = 2000
LEVEL_NS       = 400
AVERAGE_NS     = 150
LOW_V          = 0.05
MID_V          = 0.30
HIGH_V         = 0.55
RAMP_NS        = 200
HOLD_NS        = 100
BASE_V         = 0.04
TOGGLE_NS      = 250
GAP_NS         = 60
BRANCH_STEP_NS = 2
RAMP_STEP_NS   = 1


# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------

def level_text(level):
    return level if isinstance(level, str) else f"{level:.6g}"


def pwl(points):
    return "PWL(" + " ".join(f"{time:g}n {level_text(level)}" for time, level in points) + ")"


# Measures are named m_NAME and printed again as NAME, so that each figure
# is on exactly one line of its own whatever the measure prints.
def average(name, expression, start, stop):
    return f"meas tran m_{name} avg {expression} from={start:g}n to={stop:g}n"


def integral(name, expression, start, stop):
    return f"meas tran m_{name} integ {expression} from={start:g}n to={stop:g}n"


def crossing(name, expression, level, edge, start):
    return f"meas tran m_{name} when {expression}={level} {edge}=1 from={start:g}n"


def measured_names(lines):
    return [line.split()[2][2:] for line in lines if line.startswith("meas ")]


def control(lines, stop, step=0.5):
    prints = []
    for name in measured_names(lines):
        prints += [f"let {name} = m_{name}", f"print {name}"]
    return [f".tran {step:g}n {stop:g}n", ".control", "run"] + lines + prints + [".endc", ".end"]


# ----------------------------------------------------------------------------
# Branch deck: bias, charge current over the ramp, capacitance
# ----------------------------------------------------------------------------

def branch_schedule():
    """Forced levels on the ramp node, with the windows that are measured.

    Each charge window starts or ends in a hold, so the current's step at a
    ramp corner is never sampled. Up and down windows hold the same levels
    for the same time, and Ic cancels in their difference.
    """
    low_at  = SETTLED_NS
    high_at = low_at + LEVEL_NS
    zero_at = high_at + LEVEL_NS
    up_at   = zero_at + 2 * HOLD_NS
    down_at = up_at + RAMP_NS + HOLD_NS
    stop    = down_at + RAMP_NS + HOLD_NS
    points = [(0, MID_V), (low_at, MID_V), (low_at + 10, LOW_V),
              (high_at, LOW_V), (high_at + 10, HIGH_V),
              (zero_at, HIGH_V), (zero_at + 10, 0.0),
              (up_at, 0.0), (up_at + RAMP_NS, VREF_V),
              (down_at, VREF_V), (down_at + RAMP_NS, 0.0), (stop, 0.0)]
    base = RAMP_NS * BASE_V / VREF_V
    margin = HOLD_NS / 2
    windows = {
        "mid":       (low_at - AVERAGE_NS, low_at),
        "low":       (high_at - AVERAGE_NS, high_at),
        "high":      (zero_at - AVERAGE_NS, zero_at),
        "up":        (up_at - margin, up_at + RAMP_NS + margin),
        "down":      (down_at - margin, down_at + RAMP_NS + margin),
        "up_base":   (up_at - margin, up_at + base),
        "down_base": (down_at + RAMP_NS - base, down_at + RAMP_NS + margin),
        "up_top":    (up_at + RAMP_NS - base, up_at + RAMP_NS + margin),
        "down_top":  (down_at - margin, down_at + base),
    }
    return points, windows, stop


def branch_deck(branch):
    """Branch A with the string footer shorted, or branch B as built.

    The comparator outputs are forced high so that neither comparator trips
    while the ramp node is forced up to vref. Branch B's deck pulls TA low
    once after release, which puts the latch in state B.
    """
    if branch not in ("a", "b"):
        raise ValueError(f"branch {branch!r}")
    node, other = ("ca", "cb") if branch == "a" else ("cb", "ca")
    points, windows, stop = branch_schedule()

    if branch == "a":
        toggle = "VTA   xdut.ta 0   {vdd}"
    else:
        toggle = ("VTA   xdut.ta 0   " +
                  pwl([(0, "{vdd}"), (TOGGLE_NS, "{vdd}"), (TOGGLE_NS + 2, 0),
                       (TOGGLE_NS + 20, 0), (TOGGLE_NS + 22, "{vdd}")]))
    lines = [
        f"VRAMP xdut.{node} 0   {pwl(points)}",
        toggle,
        "VTB   xdut.tb 0   {vdd}",
    ]
    if branch == "a":
        # The footer is shorted so that its current is Ir itself.
        lines.append("VRF   xdut.xv2i_rf 0 0")

    start, stop_mid = windows["mid"]
    measures = [
        average("va", "v(xdut.va)", start, stop_mid),
        average("t3", "v(xdut.xv2i_t3)", start, stop_mid),
        average("rf", "v(xdut.xv2i_rf)", start, stop_mid),
        average("vref_pin", "v(vref)", start, stop_mid),
        average("rest", f"v(xdut.{other})", start, stop_mid),
        average("ic_mid", "i(VRAMP)", *windows["mid"]),
        average("ic_low", "i(VRAMP)", *windows["low"]),
        average("ic_high", "i(VRAMP)", *windows["high"]),
        integral("q_up", "i(VRAMP)", *windows["up"]),
        integral("q_up_base", "i(VRAMP)", *windows["up_base"]),
        integral("q_down", "i(VRAMP)", *windows["down"]),
        integral("q_down_base", "i(VRAMP)", *windows["down_base"]),
        integral("q_up_top", "i(VRAMP)", *windows["up_top"]),
        integral("q_down_top", "i(VRAMP)", *windows["down_top"]),
    ]
    if branch == "a":
        measures.append(average("ir", "i(VRF)", start, stop_mid))
    return lines, control(measures, stop, BRANCH_STEP_NS)


# ----------------------------------------------------------------------------
# Ramp deck: forced ramps of the real slope, comparators and latch free
# ----------------------------------------------------------------------------

def ramp_schedule(start_a, slope_a, ramp_a, start_b, slope_b, ramp_b):
    """CA, CB, then CA again, each ramped from its start level (V/ns, ns).

    A ramp node is held at its start level from the toggle that would start
    its ramp until the ramp is forced, so the current it takes there is Ic
    as disturbed by the toggle. Each ramp runs GAP_NS past vref before it is
    pulled back, which is later than any toggle.
    """
    def ramp(begin, start, slope):
        cross = begin + (VREF_V - start) / slope
        top = cross + GAP_NS
        return cross, [(begin, start), (top, start + slope * (top - begin)),
                       (top + 10, start)]

    first = SETTLED_NS
    cross_a1, rise_a1 = ramp(first, start_a, slope_a)
    begin_b = cross_a1 + GAP_NS + ramp_b
    cross_b, rise_b = ramp(begin_b, start_b, slope_b)
    begin_a2 = cross_b + GAP_NS + ramp_a
    cross_a2, rise_a2 = ramp(begin_a2, start_a, slope_a)
    stop = cross_a2 + GAP_NS + 60

    points_a = [(0, start_a)] + rise_a1 + rise_a2 + [(stop, start_a)]
    points_b = [(0, start_b)] + rise_b + [(stop, start_b)]
    marks = {"cross_a1": cross_a1, "begin_b": begin_b, "cross_b": cross_b,
             "begin_a2": begin_a2, "cross_a2": cross_a2}
    return points_a, points_b, marks, stop


def ramp_deck(start_a, slope_a, ramp_a, start_b, slope_b, ramp_b):
    points_a, points_b, marks, stop = ramp_schedule(start_a, slope_a, ramp_a,
                                                    start_b, slope_b, ramp_b)
    lines = [
        f"VRA   xdut.ca 0   {pwl(points_a)}",
        f"VRB   xdut.cb 0   {pwl(points_b)}",
    ]
    # The toggle that ends a ramp is the fall of the other branch's
    # discharge gate, which starts the next ramp.
    early = 100
    measures = [
        average("supply", "v(vdd)", 0, RELEASE_NS - 2),
        "let half = m_supply/2",
        crossing("cross_a1", "v(xdut.ca)", VREF_V, "rise", marks["cross_a1"] - early),
        crossing("toggle_a1", "v(xdut.db)", "$&half", "fall", marks["cross_a1"] - early),
        crossing("cross_b", "v(xdut.cb)", VREF_V, "rise", marks["cross_b"] - early),
        crossing("toggle_b", "v(xdut.da)", "$&half", "fall", marks["cross_b"] - early),
        crossing("cross_a2", "v(xdut.ca)", VREF_V, "rise", marks["cross_a2"] - early),
        crossing("toggle_a2", "v(xdut.db)", "$&half", "fall", marks["cross_a2"] - early),
        f"meas tran m_held_b integ i(VRB) from=$&m_toggle_a1 to={marks['begin_b']:g}n",
        f"meas tran m_held_a integ i(VRA) from=$&m_toggle_b to={marks['begin_a2']:g}n",
    ]
    return lines, control(measures, stop, RAMP_STEP_NS), marks
