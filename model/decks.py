# ============================================================================
# decks.py : parameter decks on the extracted macro
# ============================================================================

# Times are in ns and levels in V. Every deck uses the osc fixture, so the
# macro sees the same sources, PD edge and OSC load as in the osc bench.

VREF_V          = 0.6
RELEASE_NS      = 102
SETTLED_NS      = 2000
LEVEL_NS        = 400
AVERAGE_NS      = 150
LOW_V           = 0.05
MID_V           = 0.30
HIGH_V          = 0.55
RAMP_NS         = 200
HOLD_NS         = 100
BASE_V          = 0.04
TOGGLE_NS       = 250
BRANCH_STEP_NS  = 2
RAMP_STEP_NS    = 1
PAST_NS         = 80
COLLAPSE_NS     = 150
EDGE_NS         = 1
KICK_HOLD_NS    = 1600
KICK_AVERAGE_NS = 200
HOLD_SIEMENS    = 0.1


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
# Ramp deck: forced ramps, comparators and latch free
# ----------------------------------------------------------------------------

def ramp_order(slope_a, slope_b, ratio):
    """Branch, slope and what follows its toggle: a hold for the kick of the
    other branch, or only the collapse before the next ramp."""
    return [("a", slope_a, "hold"), ("b", slope_b, "hold"),
            ("a", slope_a * ratio, "collapse"), ("b", slope_b * ratio, "collapse")]


def ramp_schedule(start_a, slope_a, start_b, slope_b, ratio):
    """Forced levels of CA and CB, and the marks.

    A ramp runs PAST_NS above vref, later than any toggle, and returns to
    its start level well before its node is held again. The other node is
    held for KICK_HOLD_NS after the first two crossings. The last two ramps
    are at ratio times the slope and give td at another code's slope.
    """
    starts = {"a": start_a, "b": start_b}
    points = {"a": [(0, start_a)], "b": [(0, start_b)]}
    marks = {}
    begin = SETTLED_NS
    for index, (side, slope, after) in enumerate(ramp_order(slope_a, slope_b, ratio)):
        name = f"{side}{index // 2 + 1}"
        start = starts[side]
        cross = begin + (VREF_V - start) / slope
        top = cross + PAST_NS
        points[side] += [(begin, start), (top, start + slope * (top - begin)),
                         (top + EDGE_NS, start)]
        marks[f"begin_{name}"] = begin
        marks[f"cross_{name}"] = cross
        if after == "hold":
            marks[f"hold_{name}"] = cross + KICK_HOLD_NS
            begin = cross + KICK_HOLD_NS
        else:
            begin = cross + COLLAPSE_NS
    stop = begin
    for side in ("a", "b"):
        points[side].append((stop, starts[side]))
    return points, marks, stop


def ramp_deck(start_a, slope_a, start_b, slope_b, ratio):
    """Levels in V, slopes in V/ns; ratio scales both slopes of the last
    two ramps."""
    if not ratio > 0:
        raise ValueError(f"slope ratio {ratio}")
    points, marks, stop = ramp_schedule(start_a, slope_a, start_b, slope_b, ratio)

    # Each source holds its node through 10 ohm only while the node's own
    # discharge gate is low, so the switch collapses the node at the real
    # toggle and the source takes it back from wherever the toggle left it.
    # The conductance is cut off at 80 % of the supply because the gate
    # settles a few mV short of the rail.
    lines = []
    for side, gate in (("a", "da"), ("b", "db")):
        source = f"src{side}"
        opened = f"min(1, max(0, (v(xdut.{gate})/v(vdd)-0.2)/0.6))"
        lines += [
            f"VR{side.upper()}   {source} 0   {pwl(points[side])}",
            f"BS{side.upper()}   {source} xdut.c{side} "
            f"I = (v({source})-v(xdut.c{side}))*{HOLD_SIEMENS:g}*(1-{opened})",
        ]

    # The toggle that ends a ramp is the fall of the other branch's
    # discharge gate, which starts the next ramp.
    early = 100
    average_from = KICK_HOLD_NS - KICK_AVERAGE_NS
    measures = [
        average("supply", "v(vdd)", 0, RELEASE_NS - 2),
        "let half = m_supply/2",
    ]
    for name, node, other in (("a1", "ca", "db"), ("b1", "cb", "da"),
                              ("a2", "ca", "db"), ("b2", "cb", "da")):
        cross = marks[f"cross_{name}"]
        measures += [
            crossing(f"cross_{name}", f"v(xdut.{node})", VREF_V, "rise", cross - early),
            crossing(f"toggle_{name}", f"v(xdut.{other})", "$&half", "fall", cross - early),
        ]

    # The held source carries nothing until its gate falls, so the charge
    # is integrated from the crossing.
    for name, held in (("a1", "b"), ("b1", "a")):
        cross, hold = marks[f"cross_{name}"], marks[f"hold_{name}"]
        source = f"i(VR{held.upper()})"
        measures += [
            integral(f"held_{held}", source, cross, hold),
            average(f"settled_{held}", source, cross + average_from, hold),
        ]
    return lines, control(measures, stop, RAMP_STEP_NS), marks
