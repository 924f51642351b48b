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

        for name, start, width, volts in getattr(self, "bumps", []):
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


# One wake-up from rst_n, then a pd sleep and a wake-up from pd.
RST_RELEASE  = 1.0 * US
FIRST_RISE   = 1.3 * US
PD_ENTRY     = 8.0 * US
PD_RELEASE   = 9.0 * US
PD_FIRST     = 9.25 * US
RUN_STOP     = 20.0 * US
OK_INDEX     = 4
SLOW_PERIOD  = 10 * NS
ND_TAU       = 200 * NS
VB1_TAU      = 80 * NS


PARK_AT      = PD_ENTRY + 0.3 * US

# Short parks laid over osc_pd once the second wake-up has settled, each 40 ns
# after a falling OSC edge
SHORT_PARKS  = ((16.5 * US, 10 * NS), (17.5 * US, 30 * NS))
SECOND_RISES = 21


def base_run(tmp_path, clk_highs=None, extra_pulses=(), osc_extra=(),
             cb_first=False, drop=(), supply_ramp=False, osc_pd=None, bumps=(),
             parks=SHORT_PARKS, osc_highs=None, ok_delay=0.2 * NS):
    waves = Waves(RUN_STOP)
    waves.logic("v(rst_n)", False, [RST_RELEASE])
    waves.logic("v(pd)", False, [PD_ENTRY, PD_RELEASE])

    # reset parks the macro, and so does the sleep from PARK_AT on
    if osc_pd is None:
        osc_pd = [RST_RELEASE + 1 * NS, PARK_AT, PD_RELEASE + 1 * NS]
    waves.logic("v(osc_pd)", True, osc_pd)

    # the macro's PD is osc_pd with the short parks laid over it
    pdm = [toggle for toggle in osc_pd]
    for start, width in parks:
        pdm += [start, start + width]
    waves.logic("v(pdm)", True, pdm)

    # the period that starts at the CLK_OK edge is 10 ns long
    first = clock_train(FIRST_RISE, 14, stretch_at=OK_INDEX, stretch=SLOW_PERIOD)
    second = clock_train(PD_FIRST, SECOND_RISES, stretch_at=OK_INDEX, stretch=SLOW_PERIOD)
    rises = first + second
    highs = list(clk_highs) if clk_highs else [HIGH] * len(rises)
    pulses = sorted(list(zip(rises, highs)) + list(extra_pulses))
    waves.pulses("v(clk)", [p[0] for p in pulses], [p[1] for p in pulses])

    osc_widths = list(osc_highs) if osc_highs else [HIGH] * len(rises)
    osc = sorted(list(zip(rises, osc_widths)) + list(osc_extra))
    waves.pulses("v(osc)", [p[0] for p in osc], [p[1] for p in osc])

    ok_rises = [first[OK_INDEX] + ok_delay, second[OK_INDEX] + ok_delay]
    if "clk_ok" not in drop:
        waves.logic("v(clk_ok)", False, [ok_rises[0], PD_ENTRY + 0.3 * US, ok_rises[1]])

    ramp_start = PD_RELEASE + (30 * NS if cb_first else 10 * NS)
    other_start = PD_RELEASE + (10 * NS if cb_first else 30 * NS)
    waves.analog("v(xdut.ca)", lambda t: np.clip((t - ramp_start) / (0.25 * US), 0, 1) * 0.6)
    waves.analog("v(xdut.cb)", lambda t: np.clip((t - other_start) / (0.25 * US), 0, 1) * 0.6)
    waves.logic("v(xdut.ta)", True, [PD_ENTRY - 5 * NS, PD_ENTRY - 3 * NS])

    # both bias nodes ripple by more than the band, as at every trip
    nd_first = settling(RST_RELEASE, 0.8, 0.65, ND_TAU)
    nd_second = settling(PD_RELEASE, 0.6, 0.65, ND_TAU)
    nd_ripple = ripple(0.02)
    waves.analog("v(xdut.nd)", lambda t: nd_ripple(t)
                 + np.where(t < PD_ENTRY, nd_first(t), nd_second(t)))
    vb1_first = settling(RST_RELEASE, 1.2, 0.55, VB1_TAU)
    vb1_second = settling(PD_RELEASE, 1.2, 0.55, VB1_TAU)
    vb1_ripple = ripple(0.01)
    waves.analog("v(xdut.vb1)", lambda t: vb1_ripple(t)
                 + np.where(t < PD_ENTRY, vb1_first(t), vb1_second(t)))
    if supply_ramp:
        waves.analog("v(vdd)", lambda t: np.clip(t / (0.5 * US), 0, 1) * VDD)

    # (column, start, width, volts): the column is held at volts in the window
    waves.bumps = list(bumps)
    return waves.write(tmp_path / "wake.dat")


def run_script(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True, timeout=60,
                            env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})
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


# ----------------------------------------------------------------------------
# Known figures
# ----------------------------------------------------------------------------

def test_known_wake_figures(tmp_path):
    result = run_script(base_run(tmp_path))
    assert result.returncode == 0, result.stderr
    first, second, *_parks, whole = figures(result.stdout)

    assert first["first_edge_ns"] == pytest.approx(300.0, abs=0.01)
    assert first["clk_ok_us"] == pytest.approx(2.3002, abs=1e-5)
    assert first["period_error_pct"] == pytest.approx(2.0, abs=1e-4)
    assert "early_osc_edges" not in first

    assert second["first_edge_ns"] == pytest.approx(250.0, abs=0.01)
    assert second["clk_ok_us"] == pytest.approx(2.2502, abs=1e-5)
    assert second["period_error_pct"] == pytest.approx(2.0, abs=1e-4)
    assert second["early_osc_edges"] == 0
    assert second["first_ramp_ca"] == 1

    assert whole["clk_min_pulse_pct"] == pytest.approx(40.0, abs=1e-4)


def test_settling_of_bias_nodes(tmp_path):
    result = run_script(base_run(tmp_path))
    assert result.returncode == 0, result.stderr
    first, second, *_rest = figures(result.stdout)
    grid_ns = 1e9 * GRID
    assert first["nd_settle_ns"] == pytest.approx(settle_ns(0.8, 0.65, ND_TAU), abs=grid_ns)
    assert first["vb1_settle_ns"] == pytest.approx(settle_ns(1.2, 0.55, VB1_TAU), abs=grid_ns)
    assert second["nd_settle_ns"] == pytest.approx(settle_ns(0.6, 0.65, ND_TAU), abs=grid_ns)


def test_early_edge_and_ramp_on_cb(tmp_path):
    early = [(PD_RELEASE + 40 * NS, 20 * NS)]
    result = run_script(base_run(tmp_path, osc_extra=early, cb_first=True))
    assert result.returncode == 0, result.stderr
    second = figures(result.stdout)[1]
    assert second["early_osc_edges"] == 2
    assert second["first_ramp_ca"] == 0


# ----------------------------------------------------------------------------
# Shortest CLK pulse
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("short_index, long_index", [(3, 20), (20, 3)])
def test_shortest_pulse_in_either_order(tmp_path, short_index, long_index):
    highs = [HIGH] * (14 + SECOND_RISES)
    highs[short_index] = 0.15 * US
    highs[long_index] = 0.3 * US
    result = run_script(base_run(tmp_path, clk_highs=highs))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[-1]["clk_min_pulse_pct"] == pytest.approx(30.0, abs=1e-4)


def test_supply_ramp_is_no_runt(tmp_path):
    ramp_pulse = [(0.3 * US, 0.1 * US)]
    path = base_run(tmp_path, extra_pulses=ramp_pulse, supply_ramp=True)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    clk, vdd = header.index("v(clk)"), header.index("v(vdd)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[clk] = repr(min(float(row[clk]), float(row[vdd])))
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[-1]["clk_min_pulse_pct"] == pytest.approx(40.0, abs=1e-4)


def test_runt_at_sleep_entry(tmp_path):
    runt = [(PD_ENTRY + 0.1 * US, 15 * NS)]
    result = run_script(base_run(tmp_path, extra_pulses=runt))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[-1]["clk_min_pulse_pct"] == pytest.approx(3.0, abs=1e-3)


def set_clk(path, inside, value):
    # rewrite v(clk) wherever inside(time) holds
    lines = path.read_text().splitlines()
    header = lines[0].split()
    clk = header.index("v(clk)")
    time = header.index("time")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if inside(float(row[time])):
            row[clk] = value
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


def test_runt_below_half_supply(tmp_path):
    path = base_run(tmp_path)
    set_clk(path, lambda when: PD_ENTRY + 0.1 * US <= when <= PD_ENTRY + 0.12 * US, "0.4")
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[-1]["clk_min_pulse_pct"] == 0.0


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "wake.dat")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_no_signoff_dir_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True,
                            text=True, timeout=60, env=env)
    assert result.returncode != 0


def test_signoff_dir_is_read(tmp_path):
    base_run(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            timeout=60, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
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
def test_bad_file_fails(case_name, message):
    result = run_script(CASES / case_name)
    assert result.returncode != 0
    assert message in result.stderr


# ----------------------------------------------------------------------------
# Parked check
# ----------------------------------------------------------------------------

def test_sleep_that_never_parks_is_refused(tmp_path):
    result = run_script(base_run(tmp_path, osc_pd=[RST_RELEASE + 1 * NS]))
    assert result.returncode != 0
    assert "never parked before the pd release at 9.000 us" in result.stderr


def test_park_that_ends_before_release_is_refused(tmp_path):
    osc_pd = [RST_RELEASE + 1 * NS, PARK_AT, PD_RELEASE - 50 * NS]
    result = run_script(base_run(tmp_path, osc_pd=osc_pd))
    assert result.returncode != 0
    assert "never parked" in result.stderr


def test_osc_running_while_parked_is_refused(tmp_path):
    late = [(PD_RELEASE - 60 * NS, 20 * NS)]
    result = run_script(base_run(tmp_path, osc_extra=late))
    assert result.returncode != 0
    assert "OSC was not quiet before the pd release" in result.stderr


def test_reset_that_does_not_park_is_refused(tmp_path):
    result = run_script(base_run(tmp_path, osc_pd=[0.5 * US, PARK_AT, PD_RELEASE + 1 * NS]))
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
    result = run_script(base_run(tmp_path, bumps=bumps))
    assert result.returncode == 0, result.stderr
    second = figures(result.stdout)[1]
    assert second["release_excursion_mv"] == pytest.approx(330.0, abs=1.0)


@pytest.mark.parametrize("ta_volts, vb2_volts", [(-0.25, 1.30), (-0.08, 1.45)])
def test_steady_excursion_either_net(tmp_path, ta_volts, vb2_volts):
    # TA below ground at a trip, VB2 above the rail, both long after release
    bumps = [("v(xdut.ta)", 12 * US, 20 * NS, ta_volts),
             ("v(xdut.vb2)", 13 * US, 20 * NS, vb2_volts)]
    result = run_script(base_run(tmp_path, bumps=bumps))
    assert result.returncode == 0, result.stderr
    groups = figures(result.stdout)
    assert groups[-1]["steady_excursion_mv"] == pytest.approx(250.0, abs=1.0)
    assert groups[1]["release_excursion_mv"] < 20.0


def test_excursion_window_without_samples_fails(tmp_path):
    data = wake_measure.read_data(base_run(tmp_path))
    with pytest.raises(wake_measure.WakeError, match="no sample"):
        wake_measure.rail_excursion(data, 5.000001 * US, 5.000002 * US)


def test_wake_without_clk_edge_fails(tmp_path):
    path = base_run(tmp_path)
    set_clk(path, lambda when: when > PD_RELEASE, "0")
    result = run_script(path)
    assert result.returncode != 0
    assert "no CLK edge" in result.stderr


def test_wake_without_clk_ok_fails(tmp_path):
    result = run_script(base_run(tmp_path, drop=("clk_ok",)))
    assert result.returncode != 0
    assert "no CLK_OK" in result.stderr


def test_short_stretch_fails(tmp_path):
    waves_path = base_run(tmp_path)
    lines = waves_path.read_text().splitlines()
    time = lines[0].split().index("time")
    kept = [line for line in lines[1:] if float(line.split()[time]) < 15.5 * US]
    waves_path.write_text("\n".join([lines[0]] + kept) + "\n")
    result = run_script(waves_path)
    assert result.returncode != 0
    assert "after the last CLK_OK" in result.stderr


def test_clk_ok_on_a_falling_edge_takes_the_period_before(tmp_path):
    # CLK_OK half a period after the rising edge that starts the long period
    result = run_script(base_run(tmp_path, ok_delay=0.25 * US))
    assert result.returncode == 0, result.stderr
    first, second, *_rest = figures(result.stdout)
    assert first["period_error_pct"] == pytest.approx(2.0, abs=1e-4)
    assert second["clk_ok_us"] == pytest.approx(2.5, abs=1e-5)


# ----------------------------------------------------------------------------
# Short parks
# ----------------------------------------------------------------------------

def park_groups(output):
    lines = output.splitlines()
    groups = figures(output)
    titles = [line for line in lines if line.startswith("#")]
    return [group for title, group in zip(titles, groups) if title.startswith("# short park")]


def osc_rise_index(when):
    rises = clock_train(PD_FIRST, SECOND_RISES, stretch_at=OK_INDEX, stretch=SLOW_PERIOD)
    return 14 + int(np.argmin(np.abs(np.array(rises) - when)))


def test_known_short_park_figures(tmp_path):
    result = run_script(base_run(tmp_path))
    assert result.returncode == 0, result.stderr
    parks = park_groups(result.stdout)
    assert len(parks) == 2
    for park in parks:
        assert park["park_after_fall_ns"] == pytest.approx(40.0, abs=0.01)
        assert park["park_high_pct"] == pytest.approx(40.0, abs=1e-3)
    assert "10.00 ns of PD at 16.500 us" in result.stdout


@pytest.mark.parametrize("short_at, long_at", [(16.76, 17.76), (17.76, 16.76)])
def test_shortest_high_after_a_park_in_either_order(tmp_path, short_at, long_at):
    highs = [HIGH] * (14 + SECOND_RISES)
    highs[osc_rise_index(short_at * US)] = 0.1 * US
    highs[osc_rise_index(long_at * US)] = 0.3 * US
    result = run_script(base_run(tmp_path, osc_highs=highs))
    assert result.returncode == 0, result.stderr
    worst = min(park["park_high_pct"] for park in park_groups(result.stdout))
    assert worst == pytest.approx(20.0, abs=1e-3)


def test_short_high_after_a_park_is_not_a_wake_pulse(tmp_path):
    highs = [HIGH] * (14 + SECOND_RISES)
    highs[osc_rise_index(16.76 * US)] = 0.1 * US
    result = run_script(base_run(tmp_path, osc_highs=highs))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[-1]["clk_min_pulse_pct"] == pytest.approx(40.0, abs=1e-4)


def test_sliver_after_a_park(tmp_path):
    sliver = [(17.55 * US, 0.5 * NS)]
    result = run_script(base_run(tmp_path, osc_extra=sliver))
    assert result.returncode == 0, result.stderr
    worst = min(park["park_high_pct"] for park in park_groups(result.stdout))
    assert worst == pytest.approx(0.1, abs=1e-3)


def test_osc_runt_below_half_supply_after_a_park(tmp_path):
    runt = [("v(osc)", 17.55 * US, 5 * NS, 0.4)]
    result = run_script(base_run(tmp_path, bumps=runt))
    assert result.returncode == 0, result.stderr
    worst = min(park["park_high_pct"] for park in park_groups(result.stdout))
    assert worst == 0.0


def test_pd_glitch_during_the_supply_ramp_is_no_short_park(tmp_path):
    parks = ((0.2 * US, 10 * NS),) + SHORT_PARKS
    result = run_script(base_run(tmp_path, parks=parks, supply_ramp=True))
    assert result.returncode == 0, result.stderr
    assert len(park_groups(result.stdout)) == 2


def test_park_in_a_high_phase_fails(tmp_path):
    result = run_script(base_run(tmp_path, parks=((16.3 * US, 10 * NS),)))
    assert result.returncode != 0
    assert "lands in an OSC high phase" in result.stderr


def test_run_without_short_park_fails(tmp_path):
    result = run_script(base_run(tmp_path, parks=()))
    assert result.returncode != 0
    assert "no short osc_pd pulse" in result.stderr


def test_osc_that_stops_after_a_park_fails(tmp_path):
    path = base_run(tmp_path, parks=((16.5 * US, 10 * NS), (19.7 * US, 10 * NS)))
    lines = path.read_text().splitlines()
    header = lines[0].split()
    osc, time = header.index("v(osc)"), header.index("time")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if float(row[time]) > 19.7 * US:
            row[osc] = "0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    result = run_script(path)
    assert result.returncode != 0
    assert "no whole OSC high phase after the osc_pd pulse at 19.700 us" in result.stderr
