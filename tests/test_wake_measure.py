# ============================================================================
# test_wake_measure.py : wake figures from synthetic waveforms
# ============================================================================

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "wake_measure.py"
CASES  = ROOT / "tests" / "cases"

sys.dont_write_bytecode = True
_spec = importlib.util.spec_from_file_location("wake_measure", SCRIPT)
wake_measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(wake_measure)

VDD    = 1.2
EDGE   = 1e-9
GRID   = 10e-9
US     = 1e-6
NS     = 1e-9
PERIOD = 0.5 * US
HIGH   = 0.2 * US


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------

class Waves:
    """Piecewise-linear logic levels with 1 ns edges centred on their times."""

    def __init__(self, stop):
        self.stop = stop
        self.points = {}
        self.extra = {}
        self.bumps = []

    def logic(self, name, start_high, toggles):
        level = VDD if start_high else 0.0
        points = [(0.0, level)]
        for when in sorted(toggles):
            points.append((when - EDGE / 2, level))
            level = VDD - level
            points.append((when + EDGE / 2, level))
        points.append((self.stop, level))
        self.points[name] = points

    def pulses(self, name, rises, highs):
        toggles = []
        for rise, high in zip(rises, highs):
            toggles += [rise, rise + high]
        self.logic(name, False, toggles)

    def analog(self, name, function):
        self.extra[name] = function

    def write(self, path):
        times = {0.0, self.stop}
        times.update(np.arange(0.0, self.stop, GRID))
        for points in self.points.values():
            times.update(t for t, _ in points)
        time = np.array(sorted(t for t in times if 0.0 <= t <= self.stop))

        columns = {"time": time}
        for name in wake_measure.COLUMNS[1:]:
            if name in self.points:
                t, v = zip(*self.points[name])
                columns[name] = np.interp(time, t, v)
            elif name in self.extra:
                columns[name] = self.extra[name](time)
            elif name == "v(vdd)":
                columns[name] = np.full_like(time, VDD)
            else:
                columns[name] = np.zeros_like(time)

        # (column, start, width, volts): the column is held at volts in the window
        for name, start, width, volts in self.bumps:
            inside = (time >= start) & (time <= start + width)
            columns[name] = np.where(inside, volts, columns[name])

        names = list(columns)
        table = np.column_stack([columns[name] for name in names])
        with open(path, "w") as out:
            out.write(" ".join(names) + "\n")
            np.savetxt(out, table, fmt="%.12e")
        return path


def settling(start, initial, final, tau):
    def wave(time):
        lapse = np.clip(time - start, 0.0, None)
        return final + (initial - final) * np.exp(-lapse / tau)
    return wave


def settle_ns(initial, final, tau):
    # centred one-period mean of an exponential, against a 1 % band
    smear = 2 * tau / PERIOD * math.sinh(PERIOD / (2 * tau))
    return 1e9 * tau * math.log(abs(initial - final) * smear / (0.01 * final))


def ripple(amplitude):
    return lambda time: amplitude * np.sin(2 * math.pi * time / PERIOD)


def clock_train(first, count, stretch_at=None, stretch=0.0):
    rises = []
    when = first
    for index in range(count):
        rises.append(when)
        when += PERIOD + (stretch if index == stretch_at else 0.0)
    return rises


# ----------------------------------------------------------------------------
# Scenarios
# ----------------------------------------------------------------------------

# rst_n rises at 1 us. In trip and short the macro runs three periods, sleeps
# from 2.6 us and is released at 4 us. In long pd is high from the start. In
# park it runs on and gets two short parks, each 40 ns after a falling edge.
RST_RELEASE = 1.0 * US
FIRST_RISE  = 1.3 * US
PD_ENTRY    = 2.05 * US
PARK_AT     = 2.6 * US
PD_RELEASE  = 4.0 * US
PD_FIRST    = 4.25 * US
OK_INDEX    = 4
SLOW_PERIOD = 10 * NS
ND_TAU      = 200 * NS
VB1_TAU     = 80 * NS
PRE_RISES   = 3
WAKE_RISES  = 8
PARK_RISES  = 11
SHORT_PARKS = ((4.54 * US, 10 * NS), (5.54 * US, 30 * NS))

STOPS = {"power": 5.7 * US, "trip": 8.3 * US, "short": 8.3 * US,
         "long": 8.3 * US, "park": 7.0 * US}


def run_file(tmp_path, scenario, clk_highs=None, extra_pulses=(), osc_extra=(),
             cb_first=False, drop=(), supply_ramp=False, osc_pd=None, bumps=(),
             parks=None, osc_highs=None, ok_delay=0.2 * NS, stop=None,
             trip_lag=2 * NS, settled_stretch=0.0):
    stop = STOPS[scenario] if stop is None else stop
    waves = Waves(stop)
    timed_pd = scenario in ("trip", "short", "long")
    waves.logic("v(rst_n)", False, [RST_RELEASE])

    # pd: a sleep from PD_ENTRY, or high from the start in long
    if scenario in ("trip", "short"):
        waves.logic("v(pd)", False, [PD_ENTRY, PD_RELEASE])
    elif scenario == "long":
        waves.logic("v(pd)", True, [PD_RELEASE])

    # reset parks the macro, and so does the sleep from PARK_AT on
    if osc_pd is None:
        if scenario in ("trip", "short"):
            osc_pd = [RST_RELEASE + 1 * NS, PARK_AT, PD_RELEASE + 1 * NS]
        elif scenario == "long":
            osc_pd = [PD_RELEASE + 1 * NS]
        else:
            osc_pd = [RST_RELEASE + 1 * NS]
    waves.logic("v(osc_pd)", True, osc_pd)

    # the macro's PD is osc_pd with the short parks laid over it
    if parks is None:
        parks = SHORT_PARKS if scenario == "park" else ()
    pdm = list(osc_pd)
    for start, width in parks:
        pdm += [start, start + width]
    waves.logic("v(pdm)", True, pdm)

    # the timed period, from the rise at OK_INDEX, is 10 ns long; the next
    # one is stretched by settled_stretch
    if scenario == "power":
        first = clock_train(FIRST_RISE, WAKE_RISES, stretch_at=OK_INDEX, stretch=SLOW_PERIOD)
        second = []
    elif scenario == "park":
        first = clock_train(FIRST_RISE, PARK_RISES)
        second = []
    elif scenario == "long":
        first = []
        second = clock_train(PD_FIRST, WAKE_RISES, stretch_at=OK_INDEX, stretch=SLOW_PERIOD)
    else:
        first = clock_train(FIRST_RISE, PRE_RISES)
        second = clock_train(PD_FIRST, WAKE_RISES, stretch_at=OK_INDEX, stretch=SLOW_PERIOD)
    timed = second if timed_pd else first
    if settled_stretch:
        shift = OK_INDEX + 2
        timed[shift:] = [when + settled_stretch for when in timed[shift:]]
    rises = first + second
    highs = list(clk_highs) if clk_highs else [HIGH] * len(rises)
    pulses = sorted(list(zip(rises, highs)) + list(extra_pulses))
    waves.pulses("v(clk)", [p[0] for p in pulses], [p[1] for p in pulses])

    osc_widths = list(osc_highs) if osc_highs else [HIGH] * len(rises)
    osc = sorted(list(zip(rises, osc_widths)) + list(osc_extra))
    waves.pulses("v(osc)", [p[0] for p in osc], [p[1] for p in osc])

    if "clk_ok" not in drop and scenario != "park":
        waves.logic("v(clk_ok)", False, [timed[OK_INDEX] + ok_delay])

    # TA falls at each rising edge; the trip sleep's pd follows one by trip_lag
    ta_falls = [when for when in rises if when < PD_ENTRY]
    if scenario == "trip":
        ta_falls.append(PD_ENTRY - trip_lag)
    ta = [toggle for when in ta_falls for toggle in (when, when + 3 * NS)]
    waves.logic("v(xdut.ta)", True, ta)
    waves.logic("v(xdut.tb)", True, [])
    if scenario == "long":
        waves.bumps += [("v(xdut.ta)", PD_RELEASE - 20 * NS, 20 * NS, 0.0),
                        ("v(xdut.tb)", PD_RELEASE - 20 * NS, 20 * NS, 0.0)]

    release = PD_RELEASE if timed_pd else RST_RELEASE
    ramp_start = release + (30 * NS if cb_first else 10 * NS)
    other_start = release + (10 * NS if cb_first else 30 * NS)
    waves.analog("v(xdut.ca)", lambda t: np.clip((t - ramp_start) / (0.25 * US), 0, 1) * 0.6)
    waves.analog("v(xdut.cb)", lambda t: np.clip((t - other_start) / (0.25 * US), 0, 1) * 0.6)

    # both bias nodes ripple by more than the band, as at every trip
    switch = PD_RELEASE if timed_pd else math.inf
    nd_first = settling(RST_RELEASE, 0.8, 0.65, ND_TAU)
    nd_second = settling(PD_RELEASE, 0.6, 0.65, ND_TAU)
    nd_ripple = ripple(0.02)
    waves.analog("v(xdut.nd)", lambda t: nd_ripple(t)
                 + np.where(t < switch, nd_first(t), nd_second(t)))
    vb1_first = settling(RST_RELEASE, 1.2, 0.55, VB1_TAU)
    vb1_second = settling(PD_RELEASE, 1.2, 0.55, VB1_TAU)
    vb1_ripple = ripple(0.01)
    waves.analog("v(xdut.vb1)", lambda t: vb1_ripple(t)
                 + np.where(t < switch, vb1_first(t), vb1_second(t)))
    if supply_ramp:
        waves.analog("v(vdd)", lambda t: np.clip(t / (0.5 * US), 0, 1) * VDD)

    waves.bumps += list(bumps)
    return waves.write(tmp_path / "wake.dat")


def run_script(scenario, path=None, env=None):
    arguments = [sys.executable, str(SCRIPT), scenario]
    if path is not None:
        arguments.append(str(path))
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=60,
                            env=env or {**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})
    return result


def figures(output):
    groups = []
    for line in output.splitlines():
        if line.startswith("#"):
            groups.append({})
            continue
        name, value = (part.strip() for part in line.split("="))
        groups[-1][name] = float(value)
    return groups


def measure(tmp_path, scenario, **changes):
    result = run_script(scenario, run_file(tmp_path, scenario, **changes))
    assert result.returncode == 0, result.stderr
    return result


def set_column(path, column, inside, value):
    # rewrite one column wherever inside(time) holds
    lines = path.read_text().splitlines()
    header = lines[0].split()
    index = header.index(column)
    time = header.index("time")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if inside(float(row[time])):
            row[index] = value(float(row[index])) if callable(value) else value
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


# ----------------------------------------------------------------------------
# Known figures of each scenario
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scenario", ["trip", "short", "long"])
def test_known_pd_wake_figures(tmp_path, scenario):
    result = measure(tmp_path, scenario)
    *before, wake, whole = figures(result.stdout)

    assert wake["first_edge_ns"] == pytest.approx(250.0, abs=0.01)
    assert wake["clk_ok_us"] == pytest.approx(2.2502, abs=1e-5)
    assert wake["period_error_pct"] == pytest.approx(2.0, abs=1e-4)
    assert wake["early_osc_edges"] == 0
    assert wake["first_ramp_ca"] == 1
    assert whole["clk_min_pulse_pct"] == pytest.approx(40.0, abs=1e-4)
    assert "# release" in result.stdout

    # the release that only brings the macro to its sleep is not timed
    if scenario == "long":
        assert before == []
    else:
        assert list(before[0]) == ["release_excursion_mv"]


def test_known_power_figures(tmp_path):
    result = measure(tmp_path, "power")
    wake, whole = figures(result.stdout)
    assert wake["first_edge_ns"] == pytest.approx(300.0, abs=0.01)
    assert wake["clk_ok_us"] == pytest.approx(2.3002, abs=1e-5)
    assert wake["period_error_pct"] == pytest.approx(2.0, abs=1e-4)
    assert "early_osc_edges" not in wake
    assert whole["clk_min_pulse_pct"] == pytest.approx(40.0, abs=1e-4)


def test_settled_period_is_the_two_after_the_one_at_clk_ok(tmp_path):
    # the two periods after the timed one are 20 ns long in all, 2 % each
    result = measure(tmp_path, "power", settled_stretch=20 * NS)
    wake, whole = figures(result.stdout)
    assert wake["period_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert "settled period 510.00 ns" in result.stdout


def test_trip_sleep_notes_its_trip(tmp_path):
    result = measure(tmp_path, "trip", trip_lag=2 * NS)
    assert "pd rose 2.00 ns after a TA fall" in result.stdout


def test_trip_sleep_away_from_a_trip_fails(tmp_path):
    result = run_script("trip", run_file(tmp_path, "trip", trip_lag=60 * NS))
    assert result.returncode != 0
    assert "did not start at a trip" in result.stderr


def test_long_sleep_notes_its_hold(tmp_path):
    result = measure(tmp_path, "long")
    assert "pd high from the supply ramp on, TA and TB held low up to it" in result.stdout


@pytest.mark.parametrize("column", ["v(xdut.ta)", "v(xdut.tb)"])
def test_long_sleep_without_discharge_fails(tmp_path, column):
    path = run_file(tmp_path, "long")
    set_column(path, column, lambda when: PD_RELEASE - 30 * NS < when < PD_RELEASE, "1.2")
    result = run_script("long", path)
    assert result.returncode != 0
    assert f"{column} was not discharged" in result.stderr


def test_settling_of_bias_nodes(tmp_path):
    grid_ns = 1e9 * GRID
    power = figures(measure(tmp_path, "power").stdout)[0]
    assert power["nd_settle_ns"] == pytest.approx(settle_ns(0.8, 0.65, ND_TAU), abs=grid_ns)
    assert power["vb1_settle_ns"] == pytest.approx(settle_ns(1.2, 0.55, VB1_TAU), abs=grid_ns)
    short = figures(measure(tmp_path, "short").stdout)[1]
    assert short["nd_settle_ns"] == pytest.approx(settle_ns(0.6, 0.65, ND_TAU), abs=grid_ns)


def test_bias_still_settling_at_the_window_fails(tmp_path):
    # ND 0.1 V low up to 60 ns before the settled window starts at 6.76 us
    bumps = [("v(xdut.nd)", 6.0 * US, 0.7 * US, 0.55)]
    result = run_script("short", run_file(tmp_path, "short", bumps=bumps))
    assert result.returncode != 0
    assert "v(xdut.nd) not within 1 % of its final value when the settled window" in result.stderr


def test_early_edge_and_ramp_on_cb(tmp_path):
    early = [(PD_RELEASE + 40 * NS, 20 * NS)]
    result = measure(tmp_path, "trip", osc_extra=early, cb_first=True)
    wake = figures(result.stdout)[1]
    assert wake["early_osc_edges"] == 2
    assert wake["first_ramp_ca"] == 0


def test_clk_ok_on_a_falling_edge_takes_the_period_before(tmp_path):
    # CLK_OK half a period after the rising edge that starts the long period
    result = measure(tmp_path, "short", ok_delay=0.25 * US)
    wake = figures(result.stdout)[1]
    assert wake["period_error_pct"] == pytest.approx(2.0, abs=1e-4)
    assert wake["clk_ok_us"] == pytest.approx(2.5, abs=1e-5)


# ----------------------------------------------------------------------------
# Scenario of the deck
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("made, asked", [
    ("trip",  "power"),
    ("power", "trip"),
    ("long",  "short"),
    ("short", "long"),
    ("power", "park"),
    ("park",  "power"),
])
def test_run_of_another_scenario_fails(tmp_path, made, asked):
    result = run_script(asked, run_file(tmp_path, made))
    assert result.returncode != 0
    assert f"the {asked} scenario" in result.stderr


def test_unknown_scenario_fails(tmp_path):
    result = run_script("medium", run_file(tmp_path, "short"))
    assert result.returncode != 0
    assert "no scenario 'medium'" in result.stderr


def test_no_scenario_fails(tmp_path):
    run_file(tmp_path, "short")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            timeout=60, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_one_park_short_fails(tmp_path):
    result = run_script("park", run_file(tmp_path, "park", parks=SHORT_PARKS[:1]))
    assert result.returncode != 0
    assert "2 short osc_pd pulses, the run 1" in result.stderr


def test_park_in_a_wake_deck_fails(tmp_path):
    result = run_script("power", run_file(tmp_path, "power", parks=((5.04 * US, 10 * NS),)))
    assert result.returncode != 0
    assert "0 short osc_pd pulses, the run 1" in result.stderr


# ----------------------------------------------------------------------------
# Shortest CLK pulse
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("short_index, long_index", [(1, 7), (7, 1)])
def test_shortest_pulse_in_either_order(tmp_path, short_index, long_index):
    highs = [HIGH] * (PRE_RISES + WAKE_RISES)
    highs[short_index] = 0.15 * US
    highs[long_index] = 0.3 * US
    result = measure(tmp_path, "trip", clk_highs=highs)
    assert figures(result.stdout)[-1]["clk_min_pulse_pct"] == pytest.approx(30.0, abs=1e-4)


def test_supply_ramp_is_no_runt(tmp_path):
    path = run_file(tmp_path, "power", extra_pulses=[(0.3 * US, 0.1 * US)], supply_ramp=True)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    clk, vdd = header.index("v(clk)"), header.index("v(vdd)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[clk] = repr(min(float(row[clk]), float(row[vdd])))
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    result = run_script("power", path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[-1]["clk_min_pulse_pct"] == pytest.approx(40.0, abs=1e-4)


def test_runt_at_sleep_entry(tmp_path):
    runt = [(PARK_AT - 30 * NS, 15 * NS)]
    result = measure(tmp_path, "short", extra_pulses=runt)
    assert figures(result.stdout)[-1]["clk_min_pulse_pct"] == pytest.approx(3.0, abs=1e-3)


def test_runt_below_half_supply(tmp_path):
    path = run_file(tmp_path, "short")
    set_column(path, "v(clk)", lambda when: 3.0 * US <= when <= 3.02 * US, "0.4")
    result = run_script("short", path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[-1]["clk_min_pulse_pct"] == 0.0


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result = run_script("trip", tmp_path / "wake.dat")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_no_signoff_dir_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = run_script("trip", env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_signoff_dir_is_read(tmp_path):
    run_file(tmp_path, "trip")
    result = run_script("trip", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "clk_min_pulse_pct = " in result.stdout


@pytest.mark.parametrize("case_name, message", [
    ("wake_garbled.dat",        "not a number"),
    ("wake_short_row.dat",      "fields"),
    ("wake_no_column.dat",      "no column"),
    ("wake_nan.dat",            "nan"),
    ("wake_time_backwards.dat", "time does not increase"),
    ("wake_empty.dat",          "empty"),
])
@pytest.mark.parametrize("scenario", ["power", "park"])
def test_bad_file_fails(case_name, message, scenario):
    result = run_script(scenario, CASES / case_name)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("scenario, cut_us", [("power", 4.7), ("trip", 7.5)])
def test_run_cut_before_the_settled_window_ends_fails(tmp_path, scenario, cut_us):
    result = run_script(scenario, run_file(tmp_path, scenario, stop=cut_us * US))
    assert result.returncode != 0
    assert "fewer than 2 CLK periods after the period at CLK_OK" in result.stderr


def test_park_ahead_of_the_settled_window_fails(tmp_path):
    parks = ((3.04 * US, 10 * NS), (5.54 * US, 30 * NS))
    result = run_script("park", run_file(tmp_path, "park", parks=parks))
    assert result.returncode != 0
    assert "fewer than 2 CLK periods from 1 us on" in result.stderr


def test_wake_without_clk_edge_fails(tmp_path):
    path = run_file(tmp_path, "short")
    set_column(path, "v(clk)", lambda when: when > PD_RELEASE, "0")
    result = run_script("short", path)
    assert result.returncode != 0
    assert "no CLK edge after the pd release" in result.stderr


def test_wake_without_clk_ok_fails(tmp_path):
    result = run_script("long", run_file(tmp_path, "long", drop=("clk_ok",)))
    assert result.returncode != 0
    assert "no CLK_OK" in result.stderr


# ----------------------------------------------------------------------------
# Parked check
# ----------------------------------------------------------------------------

def test_sleep_that_never_parks_is_refused(tmp_path):
    result = run_script("short", run_file(tmp_path, "short", osc_pd=[RST_RELEASE + 1 * NS]))
    assert result.returncode != 0
    assert "never parked before the pd release at 4.000 us" in result.stderr


def test_park_that_ends_before_release_is_refused(tmp_path):
    osc_pd = [RST_RELEASE + 1 * NS, PARK_AT, PD_RELEASE - 50 * NS]
    result = run_script("trip", run_file(tmp_path, "trip", osc_pd=osc_pd))
    assert result.returncode != 0
    assert "never parked" in result.stderr


def test_osc_running_while_parked_is_refused(tmp_path):
    late = [(PD_RELEASE - 60 * NS, 20 * NS)]
    result = run_script("long", run_file(tmp_path, "long", osc_extra=late))
    assert result.returncode != 0
    assert "OSC was not quiet before the pd release" in result.stderr


@pytest.mark.parametrize("scenario", ["power", "park"])
def test_reset_that_does_not_park_is_refused(tmp_path, scenario):
    result = run_script(scenario, run_file(tmp_path, scenario, osc_pd=[0.5 * US]))
    assert result.returncode != 0
    assert "never parked before the rst_n release" in result.stderr


# ----------------------------------------------------------------------------
# Rail excursions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vb1_volts, tb_volts", [(0.33, -0.20), (0.20, -0.33)])
def test_release_excursion_either_net(tmp_path, vb1_volts, tb_volts):
    # VB1 rises above VDD and TB falls below ground, both right after release
    bumps = [("v(xdut.vb1)", PD_RELEASE + 20 * NS, 50 * NS, VDD + vb1_volts),
             ("v(xdut.tb)", PD_RELEASE + 200 * NS, 30 * NS, tb_volts)]
    result = measure(tmp_path, "trip", bumps=bumps)
    before, wake, _whole = figures(result.stdout)
    assert wake["release_excursion_mv"] == pytest.approx(330.0, abs=1.0)
    assert before["release_excursion_mv"] < 20.0


def test_release_excursion_of_the_reset_release(tmp_path):
    bumps = [("v(xdut.vb2)", RST_RELEASE + 30 * NS, 20 * NS, VDD + 0.15)]
    result = measure(tmp_path, "short", bumps=bumps)
    before, wake, _whole = figures(result.stdout)
    assert before["release_excursion_mv"] == pytest.approx(150.0, abs=1.0)
    assert wake["release_excursion_mv"] < 20.0


@pytest.mark.parametrize("ta_volts, vb2_volts", [(-0.25, 1.30), (-0.08, 1.45)])
def test_steady_excursion_either_net(tmp_path, ta_volts, vb2_volts):
    # TA below ground at a trip, VB2 above the rail, both long after release
    bumps = [("v(xdut.ta)", 6 * US, 20 * NS, ta_volts),
             ("v(xdut.vb2)", 7 * US, 20 * NS, vb2_volts)]
    result = measure(tmp_path, "long", bumps=bumps)
    wake, whole = figures(result.stdout)
    assert whole["steady_excursion_mv"] == pytest.approx(250.0, abs=1.0)
    assert wake["release_excursion_mv"] < 20.0


def test_steady_excursion_stops_at_the_first_park(tmp_path):
    bumps = [("v(xdut.ta)", 3.5 * US, 20 * NS, -0.12),
             ("v(xdut.vb2)", 6.7 * US, 20 * NS, 1.5)]
    result = measure(tmp_path, "park", bumps=bumps)
    assert figures(result.stdout)[-1]["steady_excursion_mv"] == pytest.approx(120.0, abs=1.0)


def test_excursion_window_without_samples_fails(tmp_path):
    data = wake_measure.read_data(run_file(tmp_path, "trip"))
    with pytest.raises(wake_measure.WakeError, match="no sample"):
        wake_measure.rail_excursion(data, 5.000001 * US, 5.000002 * US)


# ----------------------------------------------------------------------------
# Short parks
# ----------------------------------------------------------------------------

def park_groups(output):
    lines = output.splitlines()
    groups = figures(output)
    titles = [line for line in lines if line.startswith("#")]
    return [group for title, group in zip(titles, groups) if title.startswith("# short park")]


def osc_rise_index(when):
    rises = clock_train(FIRST_RISE, PARK_RISES)
    return int(np.argmin(np.abs(np.array(rises) - when)))


def test_known_short_park_figures(tmp_path):
    result = measure(tmp_path, "park")
    parks = park_groups(result.stdout)
    assert len(parks) == 2
    for park in parks:
        assert park["park_after_fall_ns"] == pytest.approx(40.0, abs=0.01)
        assert park["park_high_pct"] == pytest.approx(40.0, abs=1e-3)
    assert "10.00 ns of PD at 4.540 us" in result.stdout
    assert "30.00 ns of PD at 5.540 us" in result.stdout
    assert "whole run up to the first short park, settled period 500.00 ns" in result.stdout


@pytest.mark.parametrize("short_at, long_at", [(4.8, 5.8), (5.8, 4.8)])
def test_shortest_high_after_a_park_in_either_order(tmp_path, short_at, long_at):
    highs = [HIGH] * PARK_RISES
    highs[osc_rise_index(short_at * US)] = 0.1 * US
    highs[osc_rise_index(long_at * US)] = 0.3 * US
    result = measure(tmp_path, "park", osc_highs=highs)
    worst = min(park["park_high_pct"] for park in park_groups(result.stdout))
    assert worst == pytest.approx(20.0, abs=1e-3)


def test_short_high_after_a_park_is_not_a_wake_pulse(tmp_path):
    highs = [HIGH] * PARK_RISES
    highs[osc_rise_index(4.8 * US)] = 0.1 * US
    result = measure(tmp_path, "park", osc_highs=highs)
    assert figures(result.stdout)[-1]["clk_min_pulse_pct"] == pytest.approx(40.0, abs=1e-4)


def test_sliver_after_a_park(tmp_path):
    sliver = [(5.6 * US, 0.5 * NS)]
    result = measure(tmp_path, "park", osc_extra=sliver)
    worst = min(park["park_high_pct"] for park in park_groups(result.stdout))
    assert worst == pytest.approx(0.1, abs=1e-3)


def test_osc_runt_below_half_supply_after_a_park(tmp_path):
    runt = [("v(osc)", 5.6 * US, 5 * NS, 0.4)]
    result = measure(tmp_path, "park", bumps=runt)
    worst = min(park["park_high_pct"] for park in park_groups(result.stdout))
    assert worst == 0.0


def test_pd_glitch_during_the_supply_ramp_is_no_short_park(tmp_path):
    parks = ((0.2 * US, 10 * NS),) + SHORT_PARKS
    result = measure(tmp_path, "park", parks=parks, supply_ramp=True)
    assert len(park_groups(result.stdout)) == 2


def test_park_in_a_high_phase_fails(tmp_path):
    parks = ((4.35 * US, 10 * NS), (5.54 * US, 10 * NS))
    result = run_script("park", run_file(tmp_path, "park", parks=parks))
    assert result.returncode != 0
    assert "lands in an OSC high phase" in result.stderr


def test_osc_that_stops_after_a_park_fails(tmp_path):
    path = run_file(tmp_path, "park")
    set_column(path, "v(osc)", lambda when: when > 5.54 * US, "0")
    result = run_script("park", path)
    assert result.returncode != 0
    assert "no whole OSC high phase after the osc_pd pulse at 5.540 us" in result.stderr
