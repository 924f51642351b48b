# ============================================================================
# wake_measure.py : wake-up and park figures of the wake decks
# ============================================================================

import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

# waves.py beside this file reads the data; no bytecode is written
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

# ----------------------------------------------------------------------------
# Data file and limits of the measurement
# ----------------------------------------------------------------------------

DATA_NAME       = "wake.dat"
COLUMNS         = ("time", "v(vdd)", "v(pd)", "v(rst_n)", "v(osc)", "v(clk)",
                   "v(clk_ok)", "v(osc_pd)", "v(pdm)", "v(xdut.ta)", "v(xdut.tb)",
                   "v(xdut.ca)", "v(xdut.cb)", "v(xdut.nd)", "v(xdut.vb1)",
                   "v(xdut.vb2)")
RAIL_NETS       = ("v(xdut.vb1)", "v(xdut.vb2)", "v(xdut.ta)", "v(xdut.tb)")
SETTLED_PERIODS = 2
SETTLE_AFTER_S  = 1e-6
SETTLE_BAND     = 0.01
SETTLE_STEP_S   = 1e-9
QUIET_S         = 100e-9
RAMP_LEVEL      = 0.25
RUNT_LEVEL      = 0.10
SUPPLY_UP       = 0.90
PARKED_S        = 100e-9
RELEASE_S       = 1e-6
TRIP_LAG_S      = 5e-9
HOLD_CHECK_S    = 5e-9


# ----------------------------------------------------------------------------
# Scenarios, one a deck
# ----------------------------------------------------------------------------

class Scenario(NamedTuple):
    releases: tuple
    parks: int


# Releases in their order and the number of short parks. In the wake
# scenarios the last release is the wake-up that is timed; the others only
# bring the macro to its sleep.
SCENARIOS = {
    "power": Scenario(("rst_n",), 0),
    "trip":  Scenario(("rst_n", "pd"), 0),
    "short": Scenario(("rst_n", "pd"), 0),
    "long":  Scenario(("pd",), 0),
    "park":  Scenario(("rst_n",), 2),
}


class WakeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_data(path):
    return waves.read_columns(path, COLUMNS, WakeError)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

crossings = waves.crossings


def all_crossings(time, value, level):
    return np.concatenate([crossings(time, value, level, rising) for rising in (True, False)])


def first_after(edges, start, stop=math.inf):
    inside = edges[(edges > start) & (edges < stop)]
    return inside[0] if inside.size else None


def high_pulses(time, value, level):
    # A pulse needs both edges in the data; a high start or end is no pulse.
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    pulses = []
    for rise in rises:
        fall = first_after(falls, rise)
        if fall is not None:
            pulses.append((rise, fall - rise))
    return pulses


def runts(time, value, low, high):
    # An excursion above low that never reaches high is a runt of no width.
    found = []
    above = value > low
    starts = np.nonzero(~above[:-1] & above[1:])[0] + 1
    for start in starts:
        stop = start
        while stop < len(value) and above[stop]:
            stop += 1
        if stop < len(value) and value[start:stop].max() < high:
            found.append(time[start])
    return found


# ----------------------------------------------------------------------------
# Wake-up figures
# ----------------------------------------------------------------------------

def mean_over(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def settle_time(time, value, start, stop, final, period):
    # ND and VB1 ripple by a few per cent at each trip, so the band is held
    # by their mean over one settled period, centred on each point in turn.
    steps = np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) * np.diff(time) / 2)))
    centres = np.arange(start + period / 2, stop - period / 2, SETTLE_STEP_S)
    if centres.size == 0:
        return None
    means = (np.interp(centres + period / 2, time, steps)
             - np.interp(centres - period / 2, time, steps)) / period
    outside = np.nonzero(np.abs(means - final) > SETTLE_BAND * abs(final))[0]
    if outside.size == 0:
        return centres[0] - start
    if outside[-1] + 1 >= centres.size:
        return None
    return centres[outside[-1] + 1] - start


def releases(data, level):
    time = data["time"]
    found = []
    for edge in crossings(time, data["v(rst_n)"], level, True):
        if np.interp(edge, time, data["v(pd)"]) < level:
            found.append((edge, "rst_n"))
    for edge in crossings(time, data["v(pd)"], level, False):
        if np.interp(edge, time, data["v(rst_n)"]) > level:
            found.append((edge, "pd"))
    return sorted(found)


def stretch_end(data, level, release):
    time = data["time"]
    entries = np.concatenate((crossings(time, data["v(pd)"], level, True),
                              crossings(time, data["v(rst_n)"], level, False),
                              [start for start, _width in short_parks(data, level)]))
    end = first_after(entries, release)
    return time[-1] if end is None else end


def check_parked(data, level, release, kind):
    # A release counts as a wake-up only from a parked macro: osc_pd high and
    # OSC quiet for PARKED_S before it. A sleep shorter than the entry
    # latency never parks, and its release is refused.
    time = data["time"]
    at = f"{kind} release at {1e6 * release:.3f} us"
    before = release - PARKED_S
    if before < time[0]:
        raise WakeError(f"the {at} comes too early to see the macro parked")

    osc_pd = data["v(osc_pd)"]
    falls = crossings(time, osc_pd, level, False)
    if np.interp(before, time, osc_pd) < level or np.any((falls > before) & (falls < release)):
        raise WakeError(f"the macro was never parked before the {at} (osc_pd low)")

    osc = data["v(osc)"]
    edges = all_crossings(time, osc, level)
    if np.any((edges > before) & (edges < release)) or np.interp(before, time, osc) >= level:
        raise WakeError(f"OSC was not quiet before the {at}, so the macro was never parked")


def rail_excursion(data, start, stop):
    # worst excursion beyond either rail on the bias and comparator nets
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise WakeError(f"no sample from {1e6 * start:.3f} to {1e6 * stop:.3f} us "
                        f"to take the rail excursion from")
    vdd = data["v(vdd)"][inside]
    worst = 0.0
    for column in RAIL_NETS:
        value = data[column][inside]
        worst = max(worst, float(np.max(value - vdd)), float(np.max(-value)))
    return worst


class Release:
    """A release from a park: its first CLK edge and, once completed, its
    CLK_OK and the period at CLK_OK."""

    def __init__(self, data, level, release, kind):
        time = data["time"]
        self.release = release
        self.kind = kind
        self.end = stretch_end(data, level, release)
        self.at = f"{kind} release at {1e6 * release:.3f} us"
        check_parked(data, level, release, kind)

        clk_rises = crossings(time, data["v(clk)"], level, True)
        self.rises = clk_rises[(clk_rises > release) & (clk_rises < self.end)]
        if self.rises.size == 0:
            raise WakeError(f"no CLK edge after the {self.at}")
        self.clk_ok = None

    def complete(self, data, level):
        time = data["time"]
        self.clk_ok = first_after(crossings(time, data["v(clk_ok)"], level, True),
                                  self.release, self.end)
        if self.clk_ok is None:
            raise WakeError(f"no CLK_OK after the {self.at}")

        # CLK_OK is taken on a falling OSC edge, so the period at CLK_OK is
        # the one from the last rising CLK edge before it.
        before = np.nonzero(self.rises < self.clk_ok)[0]
        if before.size == 0:
            raise WakeError(f"CLK_OK before the first CLK edge, {self.at}")
        self.ok_index = int(before[-1])
        if self.ok_index + 1 >= self.rises.size:
            raise WakeError(f"no CLK period after CLK_OK, {self.at}")
        self.period_at_ok = self.rises[self.ok_index + 1] - self.rises[self.ok_index]

    def settled_window(self, stop=math.inf):
        # The periods right after the one at CLK_OK, or for an untimed
        # release those from SETTLE_AFTER_S on. figures() refuses a window
        # that starts before ND and VB1 have settled.
        if self.clk_ok is not None:
            late = self.rises[self.ok_index + 1:]
            where = "after the period at CLK_OK"
        else:
            late = self.rises[self.rises >= self.release + SETTLE_AFTER_S]
            where = f"from {1e6 * SETTLE_AFTER_S:g} us on"
        late = late[late < stop]
        if late.size < SETTLED_PERIODS + 1:
            raise WakeError(f"fewer than {SETTLED_PERIODS} CLK periods {where}, {self.at}")
        return late[0], late[SETTLED_PERIODS]

    def excursion(self, data):
        return 1e3 * rail_excursion(data, self.release,
                                    min(self.release + RELEASE_S, self.end))

    def figures(self, data, level, window, finals):
        time = data["time"]
        settled = (window[1] - window[0]) / SETTLED_PERIODS
        result = {
            "first_edge_ns":    1e9 * (self.rises[0] - self.release),
            "clk_ok_us":        1e6 * (self.clk_ok - self.release),
            "period_error_pct": 100 * abs(self.period_at_ok - settled) / settled,
            "release_excursion_mv": self.excursion(data),
        }
        for name, column in (("nd", "v(xdut.nd)"), ("vb1", "v(xdut.vb1)")):
            lapse = settle_time(time, data[column], self.release, self.end,
                                finals[column], settled)
            if lapse is None or self.release + lapse > window[0]:
                raise WakeError(f"{column} not within {100 * SETTLE_BAND:g} % of its "
                                f"final value when the settled window of the "
                                f"{self.at} starts")
            result[f"{name}_settle_ns"] = 1e9 * lapse

        if self.kind == "pd":
            osc_edges = all_crossings(time, data["v(osc)"], level)
            result["early_osc_edges"] = int(np.sum((osc_edges > self.release)
                                                   & (osc_edges < self.release + QUIET_S)))
            ramp = RAMP_LEVEL * 2 * level
            ca = first_after(crossings(time, data["v(xdut.ca)"], ramp, True),
                             self.release, self.end)
            cb = first_after(crossings(time, data["v(xdut.cb)"], ramp, True),
                             self.release, self.end)
            if ca is None and cb is None:
                raise WakeError(f"neither timing cap ramps after the {self.at}")
            result["first_ramp_ca"] = int(cb is None or (ca is not None and ca < cb))
        return result


# ----------------------------------------------------------------------------
# Sleeps
# ----------------------------------------------------------------------------

def sleep_entry(data, level, release):
    entry = crossings(data["time"], data["v(pd)"], level, True)
    entry = entry[entry < release]
    return entry[-1] if entry.size else None


def trip_lag(data, level, release):
    # time from the last TA fall to the rise of pd that starts the sleep
    time = data["time"]
    start = sleep_entry(data, level, release)
    if start is None:
        raise WakeError(f"no rise of pd before the pd release at {1e6 * release:.3f} us")
    trips = crossings(time, data["v(xdut.ta)"], level, False)
    trips = trips[trips <= start]
    if trips.size == 0 or start - trips[-1] > TRIP_LAG_S:
        raise WakeError(f"pd did not rise at a TA fall before the pd release at "
                        f"{1e6 * release:.3f} us, so the sleep did not start at a trip")
    return start - trips[-1]


def check_discharged(data, level, release):
    # TA and TB held low by the bench up to the release
    time = data["time"]
    when = release - HOLD_CHECK_S
    for column in ("v(xdut.ta)", "v(xdut.tb)"):
        if np.interp(when, time, data[column]) > RUNT_LEVEL * 2 * level:
            raise WakeError(f"{column} was not discharged before the pd release at "
                            f"{1e6 * release:.3f} us")


def sleep_note(data, level, release):
    start = sleep_entry(data, level, release)
    if start is None:
        return "pd high from the supply ramp on"
    return f"after {1e6 * (release - start):.2f} us of pd"


# ----------------------------------------------------------------------------
# Shortest CLK pulse
# ----------------------------------------------------------------------------

def supplied(data, level):
    # index of the first sample with the supply up
    return int(np.nonzero(data["v(vdd)"] >= SUPPLY_UP * 2 * level)[0][0])


def min_pulse_pct(data, level, settled, stop=math.inf):
    # CLK follows the rising supply before it is up; that is no runt.
    kept = slice(supplied(data, level), int(np.searchsorted(data["time"], stop)))
    time = data["time"][kept]
    clk = data["v(clk)"][kept]
    widths = [width for _start, width in high_pulses(time, clk, level)]
    widths += [0.0 for _start in runts(time, clk, RUNT_LEVEL * 2 * level, level)]
    if not widths:
        raise WakeError("no CLK pulse in the run")
    return 100 * min(widths) / settled


# ----------------------------------------------------------------------------
# Short parks laid over osc_pd
# ----------------------------------------------------------------------------

def short_parks(data, level):
    # (start, width) of each pulse on the macro's PD while osc_pd is low,
    # once the supply is up
    time = data["time"]
    osc_pd = data["v(osc_pd)"]
    up = time[supplied(data, level)]
    return [(start, width) for start, width in high_pulses(time, data["v(pdm)"], level)
            if start > up and np.interp(start, time, osc_pd) < level]


def short_park_figures(data, level, settled, start, stop):
    # OSC must stay low through the park and then run whole high phases.
    time = data["time"]
    osc = data["v(osc)"]
    at = f"osc_pd pulse at {1e6 * start:.3f} us"
    if np.interp(start, time, osc) >= level:
        raise WakeError(f"the {at} lands in an OSC high phase")
    falls = crossings(time, osc, level, False)
    last_fall = falls[falls < start]
    if last_fall.size == 0:
        raise WakeError(f"no falling OSC edge before the {at}")

    widths = [width for rise, width in high_pulses(time, osc, level)
              if start < rise and rise + width < stop]
    if not widths:
        raise WakeError(f"no whole OSC high phase after the {at}")
    inside = (time > start) & (time < stop)
    found = runts(time[inside], osc[inside], RUNT_LEVEL * 2 * level, level)
    shortest = 0.0 if found else min(widths)
    return {
        "park_after_fall_ns": 1e9 * (start - last_fall[-1]),
        "park_high_pct":      100 * shortest / settled,
        "release_excursion_mv": 1e3 * rail_excursion(data, start, min(start + RELEASE_S, stop)),
    }


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(path, name):
    if name not in SCENARIOS:
        raise WakeError(f"no scenario {name!r}, known: {', '.join(SCENARIOS)}")
    plan = SCENARIOS[name]
    data = read_data(path)
    time = data["time"]
    tail = data["v(vdd)"][time >= time[0] + 0.9 * (time[-1] - time[0])]
    vdd = float(np.median(tail))
    if not vdd > 0.5:
        raise WakeError(f"supply at the end of the run is {vdd:.3f} V")
    level = vdd / 2

    found = releases(data, level)
    kinds = tuple(kind for _release, kind in found)
    if kinds != plan.releases:
        raise WakeError(f"the {name} scenario releases {', '.join(plan.releases)}, "
                        f"the run {', '.join(kinds) or 'nothing'}")
    parks = short_parks(data, level)
    if len(parks) != plan.parks:
        raise WakeError(f"the {name} scenario has {plan.parks} short osc_pd pulses, "
                        f"the run {len(parks)}")
    stop = parks[0][0] if parks else time[-1]
    wakes = [Release(data, level, release, kind) for release, kind in found]

    timed = None if plan.parks else wakes[-1]
    if timed is not None:
        timed.complete(data, level)
    window = wakes[-1].settled_window(stop)
    settled = (window[1] - window[0]) / SETTLED_PERIODS
    finals = {column: mean_over(time, data[column], *window)
              for column in ("v(xdut.nd)", "v(xdut.vb1)")}

    lines = []
    for number, wake in enumerate(wakes, start=1):
        title = f"# release {number}: {wake.at}"
        if wake.kind == "pd":
            title += ", " + sleep_note(data, level, wake.release)
        if name == "trip" and wake is timed:
            lag = trip_lag(data, level, wake.release)
            title += f", pd rose {1e9 * lag:.2f} ns after a TA fall"
        if name == "long" and wake is timed:
            check_discharged(data, level, wake.release)
            title += ", TA and TB held low up to it"
        lines.append(title)
        if wake is timed:
            figures = wake.figures(data, level, window, finals)
        else:
            figures = {"release_excursion_mv": wake.excursion(data)}
        lines += [f"{figure} = {value:.6g}" for figure, value in figures.items()]

    ends = [start for start, _width in parks[1:]] + [time[-1]]
    for number, ((start, width), end) in enumerate(zip(parks, ends), start=1):
        lines.append(f"# short park {number}: {1e9 * width:.2f} ns of PD "
                     f"at {1e6 * start:.3f} us")
        for figure, value in short_park_figures(data, level, settled, start, end).items():
            lines.append(f"{figure} = {value:.6g}")

    steady = [rail_excursion(data, wake.release + RELEASE_S, wake.end)
              for wake in wakes if wake.release + RELEASE_S < wake.end]
    if not steady:
        raise WakeError(f"no stretch runs longer than {1e6 * RELEASE_S:g} us after its release")
    whole = "whole run" + (" up to the first short park" if parks else "")
    lines.append(f"# {whole}, settled period {1e9 * settled:.2f} ns")
    lines.append(f"clk_min_pulse_pct = {min_pulse_pct(data, level, settled, stop):.6g}")
    lines.append(f"steady_excursion_mv = {1e3 * max(steady):.6g}")
    return lines


def main(argv):
    if len(argv) not in (2, 3):
        print(f"usage: wake_measure.py {'|'.join(SCENARIOS)} [DATA]", file=sys.stderr)
        return 2
    if len(argv) == 3:
        path = Path(argv[2])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / DATA_NAME
    else:
        print("wake_measure: SIGNOFF_DIR is not set and no data file was given",
              file=sys.stderr)
        return 2
    try:
        lines = report(path, argv[1])
    except WakeError as error:
        print(f"wake_measure: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
