# ============================================================================
# counter_bench.py : tick_ready kit cells at every edge order
# ============================================================================

import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

# trim.py beside this file holds the logged tool run and waves.py reads the
# data; no bytecode is written
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402
import waves  # noqa: E402

# ----------------------------------------------------------------------------
# Files and netlist
# ----------------------------------------------------------------------------

ROOT           = Path(__file__).resolve().parent.parent
COUNTER        = ROOT / "build" / "logic" / "tick_ready.spice"
PARAMETER_SETS = ROOT / "doc" / "records"
COUNTER_NAME   = "tick_ready"
COUNTER_PORTS  = ("osc", "pd", "rst_n", "clk", "clk_ok", "osc_pd", "vdd", "vss")
DRIVER         = "sg13g2_inv_1"
DECK_NAME      = "counter.sp"
LOG_NAME       = "counter.log"
DATA_NAME      = "counter.dat"
COLUMNS        = ("time", "v(vdd)", "v(osc)", "v(pd)", "v(rst_n)", "v(clk)",
                  "v(clk_ok)", "v(osc_pd)")
RUN_TIMEOUT_S  = 1800

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

# The run starts from an operating point at full supply with rst_n low,
# which defines every flop and latch of the counter. The project's reltol of
# 1e-4 and chgtol of 1e-15 cost four times the time points of reltol 1e-3
# and chgtol 1e-14 on the same edges; with the looser pair a supply ramp
# stopped ngspice with timestep too small near 0.4 V, hence no ramp.
OSC_START_S     = 400e-9
EDGE_S          = 200e-12
TRAN_STEP_S     = 50e-9
TRAN_MAX_S      = 200e-9
TRAN_OPTIONS    = "reltol=1e-3 chgtol=1e-14"
TAIL_CYCLES     = 2
CORNER_GAP_S    = 1e-12

# Cycles from a release to the next event. CLK_OK needs five rising edges
# after a release, so the pd pulses that meet one falling edge and the last
# case of each group wait for it. The others only need CLK running again.
RECOVERY_CYCLES = 6
SHORT_CYCLES    = 2
SLEEP_CYCLES    = 4

# pd falls are placed from 50 ps before to 1.075 ns after a falling edge at
# the sources. The driver chains of OSC and pd carry different loads, so the
# sweep is judged at the counter's pins, where it must still span 0 to 1 ns.
SWEEP_FROM_S  = -50e-12
SWEEP_STEP_S  = 45e-12
SWEEP_CASES   = 26

# pd rises are placed from 195 to 24 ps before a falling edge at the
# sources, with CLK_OK high, and pd falls a quarter period later. The pd
# chain reaches the counter 30 to 40 ps after the OSC chain, so at the pins
# the sweep spans 150 ps before the edge to the edge itself.
RISE_FROM_S   = -195e-12
RISE_STEP_S   = 9.5e-12
RISE_CASES    = 19

RESET_WIDTHS_S = (2e-9, 20e-9, None)
RESET_PHASES   = ("high", "low", "before_rise", "after_rise", "before_fall", "after_fall")
NEAR_EDGE_S    = 0.15e-9

# ----------------------------------------------------------------------------
# Measure
# ----------------------------------------------------------------------------

SUPPLY_UP       = 0.90
RUNT_LOW        = 0.10
RUNT_HIGH       = 0.90
READY_EDGES     = 5
SWEEP_SPAN_S    = 1e-9
SWEEP_GAP_S     = 50e-12
SWEEP_MIN_CASES = 21
RISE_SPAN_S     = 150e-12
RISE_GAP_S      = 10e-12
RISE_MIN_CASES  = 15
RISE_WINDOW_S   = 100e-12

# A reset asserted within this window about a rising OSC edge may park the
# macro during that OSC pulse and cut it to about 1 ns. Only CLK pulses and
# osc_pd rises inside the cut are excused.
WINDOW_BEFORE_S = 0.5e-9
WINDOW_AFTER_S  = 0.5e-9
CUT_S           = 2e-9

NOTE_TIMES      = 8
TRAN_USAGE      = re.compile(r"^Transient (analysis time|iterations|timepoints) = (\S+)", re.MULTILINE)


class CounterError(Exception):
    pass


# ----------------------------------------------------------------------------
# Period from the model
# ----------------------------------------------------------------------------

def settled_period(corner, folder=PARAMETER_SETS):
    """Period (s) of the model's parameter set of this corner, at its own code."""
    sys.path.insert(0, str(ROOT))
    from model import timing
    from model.parameters import ParameterError, load

    path = Path(folder) / f"model_parameters_{corner}.json"
    try:
        parameters = load(path)
        if parameters.corner != corner:
            raise CounterError(f"{path} holds corner {parameters.corner}, not {corner}")
        period_ns, _first_edge = timing.clock_timing(parameters)
    except (ParameterError, ValueError, ZeroDivisionError) as error:
        raise CounterError(f"model period: {error}") from None
    if not math.isfinite(period_ns) or period_ns <= 0:
        raise CounterError(f"model period of {corner} is {period_ns} ns")
    return period_ns * 1e-9, parameters.code


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

class Schedule:
    """Source times of OSC, pd and rst_n; edges are given at their 50 % point."""

    def __init__(self, period):
        self.period = period
        self.pd = []
        self.rst_n = []
        self.cycle = 0
        self.swept = {1: [], 2: [], "rise": []}

    def rise(self, cycle):
        return OSC_START_S + EDGE_S / 2 + cycle * self.period

    def fall(self, cycle):
        return self.rise(cycle) + self.period / 2

    def cycle_of(self, when):
        return math.floor((when - self.rise(0)) / self.period)

    def start(self):
        release = self.fall(1) + self.period / 4
        self.rst_n.append(release)
        self.cycle = self.cycle_of(release) + RECOVERY_CYCLES

    def pd_pulse(self, falls, offset, gap):
        # pd rises a quarter period after a rising edge and falls offset
        # after the falls-th falling edge
        self.pd += [self.rise(self.cycle) + self.period / 4,
                    self.fall(self.cycle + falls - 1) + offset]
        self.swept[falls].append((self.pd[-1], offset))
        self.cycle += falls - 1 + gap

    def pd_rise(self, offset):
        # pd rises offset from a falling edge and falls a quarter period
        # after it
        self.pd += [self.fall(self.cycle) + offset, self.fall(self.cycle) + self.period / 4]
        self.swept["rise"].append((self.pd[-2], offset))
        self.cycle += RECOVERY_CYCLES

    def sleep(self, reset_inside=False):
        start = self.cycle
        self.pd.append(self.rise(start) + self.period / 4)
        if reset_inside:
            asserted = self.rise(start + SLEEP_CYCLES // 2) + self.period / 4
            self.rst_n += [asserted, asserted + RESET_WIDTHS_S[1]]
        self.pd.append(self.fall(start + SLEEP_CYCLES) + self.period / 4)
        self.cycle = start + SLEEP_CYCLES + RECOVERY_CYCLES

    def reset(self, phase, width, gap):
        rise, fall = self.rise(self.cycle), self.fall(self.cycle)
        asserted = {
            "high":        rise + self.period / 4,
            "low":         fall + self.period / 4,
            "before_rise": rise - NEAR_EDGE_S,
            "after_rise":  rise + NEAR_EDGE_S,
            "before_fall": fall - NEAR_EDGE_S,
            "after_fall":  fall + NEAR_EDGE_S,
        }[phase]

        # A long reset ends in the middle of a low phase, where the parked
        # macro would hold OSC, at least one period after it began.
        if width is None:
            cycle = self.cycle_of(asserted + self.period)
            release = self.fall(cycle) + self.period / 4
            if release < asserted + self.period:
                release += self.period
        else:
            release = asserted + width
        self.rst_n += [asserted, release]
        self.cycle = self.cycle_of(release) + gap

    def stop(self):
        return self.rise(self.cycle + TAIL_CYCLES)

    # OSC is written out edge by edge. A PULSE source of the same period
    # stopped ngspice at slow with timestep too small on an OSC edge after
    # about 30 us.
    def osc(self):
        toggles = []
        for cycle in range(self.cycle + TAIL_CYCLES):
            toggles += [self.rise(cycle), self.fall(cycle)]
        return toggles


def sweep_offsets():
    return [SWEEP_FROM_S + index * SWEEP_STEP_S for index in range(SWEEP_CASES)]


def rise_offsets():
    return [RISE_FROM_S + index * RISE_STEP_S for index in range(RISE_CASES)]


def build_schedule(period):
    schedule = Schedule(period)
    schedule.start()
    schedule.sleep()

    offsets = sweep_offsets()
    for offset in offsets:
        schedule.pd_pulse(1, offset, RECOVERY_CYCLES)
    for offset in rise_offsets():
        schedule.pd_rise(offset)
    for index, offset in enumerate(offsets):
        last = index == len(offsets) - 1
        schedule.pd_pulse(2, offset, RECOVERY_CYCLES if last else SHORT_CYCLES)

    resets = [(phase, width) for width in RESET_WIDTHS_S for phase in RESET_PHASES]
    for index, (phase, width) in enumerate(resets):
        last = index == len(resets) - 1
        schedule.reset(phase, width, RECOVERY_CYCLES if last else SHORT_CYCLES)

    schedule.sleep(reset_inside=True)
    return schedule


def corners(toggles):
    return sorted(when + side * EDGE_S / 2 for when in toggles for side in (-1, 1))


def check_corners(*sources):
    # Corners of two sources that nearly meet can stop ngspice with timestep
    # too small, so they must coincide or stand 1 ps apart.
    times = np.array(sorted(time for toggles in sources for time in corners(toggles)))
    gaps = np.diff(times)
    close = gaps[(gaps > 0) & (gaps < CORNER_GAP_S)]
    if close.size:
        raise CounterError(f"source corners {1e15 * close.min():.3f} fs apart")


def pwl_points(toggles, start_high=False):
    times = sorted(toggles)
    if any(later - earlier < 2 * EDGE_S for earlier, later in zip(times, times[1:])):
        raise CounterError("two toggles of one source closer than two edges")
    levels = ("0", "{vdd}")
    high = start_high
    points = [f"0 {levels[high]}"]
    for when in times:
        points.append(f"{when - EDGE_S / 2:.12e} {levels[high]}")
        high = not high
        points.append(f"{when + EDGE_S / 2:.12e} {levels[high]}")
    lines = []
    for index in range(0, len(points), 4):
        lines.append(("PWL(" if index == 0 else "+     ") + " ".join(points[index:index + 4]))
    return "\n".join(lines) + ")"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

DECK = """\
* counter: tick_ready kit cells at every edge order, {corner}, period {period_ns:.3f} ns
.include {header}
.include {cells}
.include {counter}

VDD   VDD   0    {{vdd}}

* OSC, pd and rst_n through two kit inverters each
VOSCS OSCS  0    {osc_source}
XOSC1 OSCB  OSCS VDD 0 {driver}
XOSC2 OSC   OSCB VDD 0 {driver}
VPDS  PDS   0    {pd_source}
XPD1  PDB   PDS  VDD 0 {driver}
XPD2  PD    PDB  VDD 0 {driver}
VRSTS RSTS  0    {rst_source}
XRST1 RSTB  RSTS VDD 0 {driver}
XRST2 RST_N RSTB VDD 0 {driver}

* counter and its loads
XCNT  OSC PD RST_N CLK CLK_OK OSC_PD VDD 0 {counter_name}
XLC1  CLKN1 CLK    VDD 0 {driver}
XLC2  CLKN2 CLK    VDD 0 {driver}
XLK1  OKN   CLK_OK VDD 0 {driver}
XLP1  PDN1  OSC_PD VDD 0 {driver}
XLP2  PDN2  OSC_PD VDD 0 {driver}

.option {options}
.tran {step:.6e} {stop:.12e} 0 {max_step:.6e}

.control
save {vectors}
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {data} {vectors}
rusage trantime traniter tranpoints
.endc

.end
"""


def write_deck(corner, header, cells, counter, schedule):
    check_corners(schedule.osc(), schedule.pd, schedule.rst_n)
    vectors = " ".join(COLUMNS[1:])
    return DECK.format(
        corner=corner, period_ns=schedule.period * 1e9, header=header, cells=cells,
        counter=counter, driver=DRIVER, osc_source=pwl_points(schedule.osc()),
        pd_source=pwl_points(schedule.pd), rst_source=pwl_points(schedule.rst_n),
        counter_name=COUNTER_NAME, options=TRAN_OPTIONS, step=TRAN_STEP_S, stop=schedule.stop(),
        max_step=TRAN_MAX_S, vectors=vectors, data=DATA_NAME)


def subckt_ports(text):
    ports = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)(.*)$", text, re.IGNORECASE | re.MULTILINE):
        ports[match.group(1).lower()] = [word.lower() for word in match.group(2).split()
                                         if "=" not in word]
    return ports


def counter_cells(text):
    """Kit cells that the counter's subcircuit instantiates."""
    ports = subckt_ports(text).get(COUNTER_NAME)
    if ports is None:
        raise CounterError(f"no .subckt {COUNTER_NAME} in the counter netlist")
    if tuple(ports) != COUNTER_PORTS:
        raise CounterError(f"{COUNTER_NAME} ports are {' '.join(ports)}, "
                           f"expected {' '.join(COUNTER_PORTS)}")
    used = trim.instantiated(text)
    if not used:
        raise CounterError(f"{COUNTER_NAME} instantiates no cell")
    return used


def check_cells(counter_text, cells_text):
    listed = subckt_ports(cells_text)
    wanted = counter_cells(counter_text) | {DRIVER}
    missing = sorted(wanted - listed.keys())
    if missing:
        raise CounterError(f"cells {', '.join(missing)} are not in the netlist that signoff "
                           f"supplies; list them in the counter bench's cell key")
    return sorted(wanted)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_data(path, stop=None):
    data = waves.read_columns(path, COLUMNS, CounterError)
    if stop is not None and data["time"][-1] < stop - EDGE_S:
        raise CounterError(f"{path}: ends at {1e6 * data['time'][-1]:.3f} us, "
                           f"before the run's end at {1e6 * stop:.3f} us")
    return data


# ----------------------------------------------------------------------------
# Edges and pulses
# ----------------------------------------------------------------------------

crossings = waves.crossings


def runs(flags):
    """(first, last) sample indices of each run of True bounded on both sides."""
    edges = np.diff(flags.astype(np.int8))
    starts = np.nonzero(edges == 1)[0] + 1
    stops = np.nonzero(edges == -1)[0]
    if flags[0]:
        stops = stops[1:]
    count = min(len(starts), len(stops))
    return zip(starts[:count], stops[:count])


def runts(time, value, vdd):
    """(start, end) of excursions past 10 % of the swing that never reach half of it."""
    found = []
    for first, last in runs(value > RUNT_LOW * vdd):
        if value[first:last + 1].max() < vdd / 2:
            found.append((time[first], time[last]))
    for first, last in runs(value < RUNT_HIGH * vdd):
        if value[first:last + 1].min() > vdd / 2:
            found.append((time[first], time[last]))
    return found


def pulses(time, value, vdd):
    """(start, end, width) of every whole pulse, runts at zero width."""
    edges = np.sort(np.concatenate([crossings(time, value, vdd / 2, rising)
                                    for rising in (True, False)]))
    found = [(start, end, end - start) for start, end in zip(edges[:-1], edges[1:])]
    found += [(start, end, 0.0) for start, end in runts(time, value, vdd)]
    return sorted(found)


def last_before(edges, when):
    earlier = edges[edges <= when]
    return earlier[-1] if earlier.size else None


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def supplied(data):
    time = data["time"]
    tail = data["v(vdd)"][time >= time[0] + 0.9 * (time[-1] - time[0])]
    vdd = float(np.median(tail))
    if not vdd > 0.5:
        raise CounterError(f"supply at the end of the run is {vdd:.3f} V")
    first = int(np.nonzero(data["v(vdd)"] >= SUPPLY_UP * vdd)[0][0])
    return vdd, {name: values[first:] for name, values in data.items()}


def excusable_rises(osc_rises, resets):
    return [rise for rise in osc_rises
            if np.any((resets >= rise - WINDOW_BEFORE_S) & (resets <= rise + WINDOW_AFTER_S))]


def cut_by(rises, start, end):
    for rise in rises:
        if start >= rise - WINDOW_BEFORE_S and end <= rise + CUT_S:
            return rise
    return None


def shortest(found, period):
    if not found:
        return None
    start, _end, width = min(found, key=lambda pulse: pulse[2])
    return 100 * width / period, start


def event_starts(time, pd_rises, resets):
    return np.unique(np.concatenate(([time[0]], pd_rises, resets)))


def extra_changes(time, clk_ok, vdd, starts):
    """(event start, count) of CLK_OK changes beyond one fall and one rise
    after it."""
    edges = np.sort(np.concatenate([crossings(time, clk_ok, vdd / 2, rising)
                                    for rising in (True, False)]))
    found = []
    bounds = list(starts) + [time[-1]]
    for begin, end in zip(bounds[:-1], bounds[1:]):
        count = int(np.sum((edges > begin) & (edges <= end)))
        allowed = 2 if np.interp(begin, time, clk_ok) >= vdd / 2 else 1
        if count > allowed:
            found.append((begin, count - allowed))
    return found


def early_ready(data, vdd, osc_rises, releases):
    """CLK_OK rises in reset or before READY_EDGES rising OSC edges since
    the last release of pd or rst_n."""
    time = data["time"]
    level = vdd / 2
    early = []
    for rise in crossings(time, data["v(clk_ok)"], level, True):
        in_reset = np.interp(rise, time, data["v(rst_n)"]) < level
        release = last_before(releases, rise)
        start = time[0] if release is None else release
        edges = int(np.sum((osc_rises > start) & (osc_rises <= rise)))
        if in_reset or edges < READY_EDGES:
            early.append(rise)
    return early


def late_ready(data, vdd, osc_rises, osc_falls, releases, events, period):
    """Releases after which CLK_OK is still low a quarter period after the
    falling OSC edge that follows the READY_EDGES-th rising edge, with no
    pd rise or reset before then, and the count of releases judged."""
    time = data["time"]
    late = []
    judged = 0
    for release in releases:
        rises = osc_rises[osc_rises > release]
        if rises.size < READY_EDGES:
            continue
        falls = osc_falls[osc_falls > rises[READY_EDGES - 1]]
        if not falls.size:
            continue
        deadline = falls[0] + period / 4
        if deadline > time[-1] or np.any((events > release) & (events <= deadline)):
            continue
        judged += 1
        if np.interp(deadline, time, data["v(clk_ok)"]) < vdd / 2:
            late.append(release)
    return late, judged


def releases_and_events(data, level):
    """Times at which pd is low and rst_n high from then on (releases), and
    pd rises and rst_n falls (events)."""
    time = data["time"]
    pd_falls = crossings(time, data["v(pd)"], level, False)
    rst_rises = crossings(time, data["v(rst_n)"], level, True)
    releases = [when for when in pd_falls if np.interp(when, time, data["v(rst_n)"]) >= level]
    releases += [when for when in rst_rises if np.interp(when, time, data["v(pd)"]) < level]
    events = np.concatenate((crossings(time, data["v(pd)"], level, True),
                             crossings(time, data["v(rst_n)"], level, False)))
    return np.sort(np.array(releases)), np.sort(events)


def check_start(data, vdd):
    # rst_n is low at the operating point, so the counter starts parked
    level = vdd / 2
    start = {name: data[name][0] for name in ("v(rst_n)", "v(osc_pd)", "v(clk)", "v(clk_ok)")}
    if not (start["v(rst_n)"] < level and start["v(osc_pd)"] >= level
            and start["v(clk)"] < level and start["v(clk_ok)"] < level):
        shown = ", ".join(f"{name} {value:.3f} V" for name, value in start.items())
        raise CounterError(f"the run does not start in reset and parked: {shown}")


def listed(label, times):
    shown = ", ".join(f"{1e6 * when:.6f}" for when in times[:NOTE_TIMES])
    more = f" and {len(times) - NOTE_TIMES} more" if len(times) > NOTE_TIMES else ""
    return f"# {label} at {shown}{more} us"


def measure(data, period):
    """Figures of a counter run; period (s) is the settled one of the corner."""
    vdd, data = supplied(data)
    check_start(data, vdd)
    time = data["time"]
    level = vdd / 2

    osc_rises = crossings(time, data["v(osc)"], level, True)
    if osc_rises.size < READY_EDGES + 1:
        raise CounterError(f"{osc_rises.size} rising OSC edges in the run")
    resets = crossings(time, data["v(rst_n)"], level, False)
    pd_rises = crossings(time, data["v(pd)"], level, True)
    releases = np.sort(np.concatenate((crossings(time, data["v(pd)"], level, False),
                                       crossings(time, data["v(rst_n)"], level, True))))
    starts = event_starts(time, pd_rises, resets)
    if starts.size < 2:
        raise CounterError("no pd pulse and no reset in the run")

    window = excusable_rises(osc_rises, resets)
    excused = set()

    clk = []
    for start, end, width in pulses(time, data["v(clk)"], vdd):
        rise = cut_by(window, start, end)
        if rise is None:
            clk.append((start, end, width))
        else:
            excused.add(rise)

    in_high = []
    for rise_at in crossings(time, data["v(osc_pd)"], level, True):
        if np.interp(rise_at, time, data["v(osc)"]) < level:
            continue
        rise = cut_by(window, rise_at, rise_at)
        if rise is None:
            in_high.append(rise_at)
        else:
            excused.add(rise)

    results = {}
    notes = []
    for name, found in (("clk", clk),
                        ("clk_ok", pulses(time, data["v(clk_ok)"], vdd)),
                        ("osc_pd", pulses(time, data["v(osc_pd)"], vdd))):
        least = shortest(found, period)
        if least is None:
            raise CounterError(f"no whole pulse on {name}")
        results[f"{name}_min_pulse_pct"] = least[0]
        notes.append(f"# shortest {name} pulse starts at {1e6 * least[1]:.6f} us")

    extra = extra_changes(time, data["v(clk_ok)"], vdd, starts)
    early = early_ready(data, vdd, osc_rises, releases)
    ready_from, events = releases_and_events(data, level)
    osc_falls = crossings(time, data["v(osc)"], level, False)
    late, judged = late_ready(data, vdd, osc_rises, osc_falls, ready_from, events, period)
    if judged == 0:
        raise CounterError("no release is followed by a whole recount, so CLK_OK's return is unjudged")
    results["clk_ok_extra_changes"] = sum(count for _start, count in extra)
    results["clk_ok_early"] = len(early)
    results["clk_ok_late"] = len(late)
    results["osc_pd_rise_in_high"] = len(in_high)
    results["reset_excused"] = len(excused)

    notes.append(f"# {starts.size - 1} events: {pd_rises.size} pd pulses, {resets.size} resets")
    notes.append(f"# {judged} releases followed by a whole recount")
    for label, times in (("extra CLK_OK changes in the events", [start for start, _ in extra]),
                         ("early CLK_OK rises", early),
                         ("releases with CLK_OK late", late),
                         ("osc_pd rises in OSC high", in_high),
                         ("excused reset cuts at the OSC rises", sorted(excused))):
        if times:
            notes.append(listed(label, times))
    return results, notes


# ----------------------------------------------------------------------------
# Sweep coverage
# ----------------------------------------------------------------------------

def pd_sweeps(data):
    """(offset, ready, time) of pd pulses that met exactly one and exactly
    two falling OSC edges: the pd fall after the last of them, whether
    CLK_OK was high as pd rose, and the pd fall."""
    vdd, data = supplied(data)
    time = data["time"]
    level = vdd / 2
    osc_falls = crossings(time, data["v(osc)"], level, False)
    rises = crossings(time, data["v(pd)"], level, True)
    falls = crossings(time, data["v(pd)"], level, False)
    sweeps = {1: [], 2: []}
    for rise in rises:
        after = falls[falls > rise]
        if not after.size:
            continue
        met = osc_falls[(osc_falls > rise) & (osc_falls <= after[0])]
        if met.size in sweeps:
            ready = bool(np.interp(rise, time, data["v(clk_ok)"]) >= level)
            sweeps[met.size].append((after[0] - met[-1], ready, after[0]))
    return sweeps


def check_sweep(cases, label, need_ready):
    inside = sorted(case for case in cases if 0 <= case[0] <= SWEEP_SPAN_S + SWEEP_GAP_S)
    offsets = [case[0] for case in inside]
    if not offsets:
        raise CounterError(f"{label}: no pd fall from 0 to {1e9 * SWEEP_SPAN_S:g} ns after the edge")
    gaps = np.diff([0.0] + offsets)
    if offsets[-1] < SWEEP_SPAN_S or gaps.max() > SWEEP_GAP_S * (1 + 1e-6):
        raise CounterError(f"{label}: pd falls span {1e9 * offsets[0]:.3f} to "
                           f"{1e9 * offsets[-1]:.3f} ns with a gap of {1e12 * gaps.max():.1f} ps")
    count = sum(1 for offset in offsets if offset <= SWEEP_SPAN_S)
    if count < SWEEP_MIN_CASES:
        raise CounterError(f"{label}: {count} pd falls from 0 to {1e9 * SWEEP_SPAN_S:g} ns "
                           f"after the edge, fewer than {SWEEP_MIN_CASES}")
    if need_ready and not all(case[1] for case in inside):
        raise CounterError(f"{label}: CLK_OK was low as pd rose, so the sweep misses its drop")
    return offsets[0], offsets[-1], count


def rise_sweep(data):
    """(offset, ready, time) of pd rises within a falling OSC edge's window:
    the rise against the nearest falling edge, whether CLK_OK was high as pd
    rose, and the rise."""
    vdd, data = supplied(data)
    time = data["time"]
    level = vdd / 2
    osc_falls = crossings(time, data["v(osc)"], level, False)
    cases = []
    if not osc_falls.size:
        return cases
    for rise in crossings(time, data["v(pd)"], level, True):
        nearest = osc_falls[np.argmin(np.abs(osc_falls - rise))]
        offset = rise - nearest
        if -RISE_SPAN_S - RISE_WINDOW_S <= offset <= RISE_WINDOW_S:
            cases.append((offset, bool(np.interp(rise, time, data["v(clk_ok)"]) >= level), rise))
    return cases


# A case that finds CLK_OK low follows a recount that did not end, which
# clk_ok_late counts, so it is listed and does not stop the run.
def check_rise_sweep(cases, label):
    offsets = sorted(case[0] for case in cases)
    if not offsets:
        raise CounterError(f"{label}: no pd rise within {1e12 * RISE_SPAN_S:g} ps of a falling edge")
    gaps = np.diff(offsets) if len(offsets) > 1 else np.array([np.inf])
    if offsets[0] > -RISE_SPAN_S or offsets[-1] < 0 or gaps.max() > RISE_GAP_S * (1 + 1e-6):
        raise CounterError(f"{label}: pd rises span {1e12 * offsets[0]:.1f} to "
                           f"{1e12 * offsets[-1]:.1f} ps with a gap of {1e12 * gaps.max():.1f} ps")
    count = sum(1 for offset in offsets if -RISE_SPAN_S <= offset <= 0)
    if count < RISE_MIN_CASES:
        raise CounterError(f"{label}: {count} pd rises from {1e12 * RISE_SPAN_S:g} ps before the "
                           f"edge to the edge, fewer than {RISE_MIN_CASES}")
    return offsets[0], offsets[-1], count, sum(1 for case in cases if not case[1])


# A crossing read from the saved points can be off by 10 ps at the loose
# tolerance, because an edge at the pins often has only two points. The two
# driver chains add the same skew to every case of a sweep, so each case is
# placed at its source offset plus the median skew measured at the pins.
def aligned(cases, placed, tolerance, window):
    """Cases of a sweep within window at their source offsets plus the
    median skew, and the largest difference from a single crossing. placed
    holds (source time, source offset) of the scheduled cases."""
    cases = [case for case in cases if window[0] <= case[0] <= window[1]]
    if not cases:
        return [], 0.0
    times = np.array([when for when, _offset in placed])
    matched = []
    for offset, ready, when in cases:
        index = int(np.argmin(np.abs(times - when))) if times.size else -1
        if index < 0 or abs(times[index] - when) > tolerance:
            raise CounterError(f"a swept edge at {1e6 * when:.6f} us has no scheduled case")
        matched.append((offset, ready, when, placed[index][1]))
    skew = float(np.median([offset - source for offset, _ready, _when, source in matched]))
    spread = max(abs(offset - source - skew) for offset, _ready, _when, source in matched)
    return [(source + skew, ready, when) for _offset, ready, when, source in matched], spread


# ----------------------------------------------------------------------------
# Run at one corner
# ----------------------------------------------------------------------------

def emit(line):
    print(line, flush=True)


def run(environ, counter):
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_CORNER") if not environ.get(key)]
    if missing:
        raise CounterError(f"environment lacks {', '.join(missing)}")
    corner = environ["SIGNOFF_CORNER"]
    work = Path(environ["SIGNOFF_DIR"])
    header = Path(environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(environ["SIGNOFF_NETLIST"]).resolve()
    ngspice = shutil.which("ngspice", path=environ.get("PATH", os.defpath))
    if ngspice is None:
        raise CounterError("ngspice is not on PATH")

    period, code = settled_period(corner)
    try:
        used = check_cells(counter.read_text(), cells.read_text())
        header.read_text()
    except OSError as error:
        raise CounterError(f"cannot read {error.filename}: {error.strerror}") from None

    schedule = build_schedule(period)
    work.mkdir(parents=True, exist_ok=True)
    (work / DATA_NAME).unlink(missing_ok=True)
    (work / DECK_NAME).write_text(write_deck(corner, header, cells, counter, schedule))
    try:
        log_text = trim.run_ngspice(ngspice, work, dict(environ), f"counter {corner}",
                                    deck=DECK_NAME, log=LOG_NAME, timeout=RUN_TIMEOUT_S)
    except trim.TrimError as error:
        raise CounterError(str(error)) from None
    errors = [line.strip() for line in log_text.splitlines() if trim.SIM_ERROR.search(line)]
    if errors:
        raise CounterError(f"counter {corner}: simulator error: {errors[0]}")

    data = read_data(work / DATA_NAME, schedule.stop())
    sweeps = pd_sweeps(data)
    coverage = []
    for falls in (1, 2):
        cases, spread = aligned(sweeps[falls], schedule.swept[falls], period / 4,
                                (-SWEEP_GAP_S, SWEEP_SPAN_S + 3 * SWEEP_GAP_S))
        coverage.append((*check_sweep(cases, f"pd falls at falling edge {falls}", falls == 1), spread))
    cases, spread = aligned(rise_sweep(data), schedule.swept["rise"], period / 4,
                            (-np.inf, np.inf))
    rise_coverage = (*check_rise_sweep(cases, "pd rises at a falling edge"), spread)
    figures, notes = measure(data, period)

    emit(f"# {corner}: period {1e9 * period:.3f} ns from the model at code {code}")
    usage = dict(TRAN_USAGE.findall(log_text))
    if len(usage) == 3:
        emit(f"# ngspice transient: {usage['analysis time']} s, {usage['timepoints']} time points, "
             f"{usage['iterations']} iterations")
    emit(f"# {counter}: {' '.join(used)}")
    for falls, (first, last, count, spread) in zip((1, 2), coverage):
        emit(f"# pd falls after falling edge {falls}: {count} cases from {1e12 * first:.1f} "
             f"to {1e12 * last:.1f} ps at the pins, single crossings within {1e12 * spread:.1f} ps")
    first, last, count, unready, spread = rise_coverage
    emit(f"# pd rises at a falling edge: {count} cases from {1e12 * first:.1f} to "
         f"{1e12 * last:.1f} ps at the pins, single crossings within {1e12 * spread:.1f} ps")
    if unready:
        emit(f"# {unready} of the pd rises found CLK_OK low after the recount before them")
    for line in notes:
        emit(line)
    for name, value in figures.items():
        emit(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(description="Transistor bench of tick_ready for signoff.")
    parser.add_argument("--counter", type=Path, default=COUNTER,
                        help=f"counter netlist (default: {COUNTER.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    try:
        run(os.environ if environ is None else environ, args.counter.resolve())
    except CounterError as error:
        print(f"counter_bench: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
