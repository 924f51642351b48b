# ============================================================================
# test_restart_measure.py : restart figures from synthetic waveforms
# ============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "restart_measure.py"
CASES  = ROOT / "tests" / "cases"

sys.dont_write_bytecode = True
_spec = importlib.util.spec_from_file_location("restart_measure", SCRIPT)
restart_measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(restart_measure)

VDD    = 1.2
EDGE   = 1e-9
US     = 1e-6
NS     = 1e-9
PERIOD = 0.5 * US
STOP   = 6 * US


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def clock(toggles, stop=STOP):
    """Piecewise-linear logic level with 1 ns edges centred on its toggles."""
    level = 0.0
    points = [(0.0, level)]
    for when in sorted(toggles):
        points.append((when - EDGE / 2, level))
        level = VDD - level
        points.append((when + EDGE / 2, level))
    points.append((stop, level))
    return points


def running(first, period=PERIOD, high=None, stop=STOP):
    high = period / 2 if high is None else high
    toggles = []
    rise = first
    while rise + high < stop - 10 * NS:
        toggles += [rise, rise + high]
        rise += period
    return toggles


def write(path, columns, stop=STOP):
    """columns: name -> points; every column is sampled on the union of times."""
    times = sorted({t for points in columns.values() for t, _ in points} | {0.0, stop})
    names = list(columns)
    lines = ["time " + " ".join(names)]
    for t in times:
        values = [np.interp(t, *zip(*columns[name])) for name in names]
        lines.append(f"{t:.12e} " + " ".join(f"{v:.9g}" for v in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(path):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in restart_measure.report(path) if not line.startswith("#")}


def rail():
    return [(0.0, VDD), (STOP, VDD)]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_steady_clock_restarts_at_its_first_edge(tmp_path):
    data = write(tmp_path / "r.dat", {"v(vdd)": rail(), "v(oa)": clock(running(0.3 * US))})
    result = figures(data)
    assert result["restart_us"] == pytest.approx(0.3, abs=0.002)
    assert result["locked"] == 0
    assert result["settled_min_mhz"] == pytest.approx(2.0, rel=1e-3)


def test_slow_first_periods_delay_the_restart(tmp_path):
    # two periods 10 % long, then the settled clock from 1.4 us on
    toggles = [0.2 * US, 0.475 * US, 0.75 * US, 1.075 * US] + running(1.4 * US)
    data = write(tmp_path / "r.dat", {"v(vdd)": rail(), "v(oa)": clock(toggles)})
    result = figures(data)

    # the last wrong period is fall to fall from 1.075 us, so the rise after
    # it starts the settled clock
    assert result["restart_us"] == pytest.approx(1.4, abs=0.002)


def test_a_period_off_by_less_than_one_percent_passes(tmp_path):
    toggles = [0.2 * US, 0.4512 * US] + running(0.7024 * US)
    data = write(tmp_path / "r.dat", {"v(vdd)": rail(), "v(oa)": clock(toggles)})
    assert figures(data)["restart_us"] == pytest.approx(0.2, abs=0.002)


def test_a_short_high_phase_counts_on_the_falling_edges(tmp_path):
    # Rise to rise is settled throughout; one high phase of 100 ns at 1.2 us
    # makes two fall-to-fall periods wrong.
    toggles = running(0.2 * US)
    rise = int(np.argmin(np.abs(np.array(toggles) - 1.2 * US)))
    toggles[rise + 1] = 1.3 * US
    data = write(tmp_path / "r.dat", {"v(vdd)": rail(), "v(oa)": clock(toggles)})
    assert figures(data)["restart_us"] == pytest.approx(1.7, abs=0.002)


def test_worst_of_two_states_in_either_order(tmp_path):
    early = clock(running(0.25 * US))
    late = clock([0.2 * US, 0.5 * US] + running(0.9 * US))
    for order in ((early, late), (late, early)):
        data = write(tmp_path / "r.dat", {"v(vdd)": rail(), "v(oa)": order[0],
                                          "v(ob)": order[1]})
        result = figures(data)
        assert result["restart_us"] == pytest.approx(0.9, abs=0.002)
        assert result["locked"] == 0


def test_a_locked_state_is_counted_and_fails_the_time(tmp_path):
    data = write(tmp_path / "r.dat", {"v(vdd)": rail(), "v(oa)": clock(running(0.25 * US)),
                                      "v(ob)": clock([0.3 * US])})
    result = figures(data)
    assert result["locked"] == 1
    assert result["restart_us"] == pytest.approx(STOP / US, abs=0.01)


def test_a_clock_that_stops_is_locked(tmp_path):
    data = write(tmp_path / "r.dat", {"v(vdd)": rail(),
                                      "v(oa)": clock(running(0.25 * US, stop=3 * US))})
    result = figures(data)
    assert result["locked"] == 1
    assert result["restart_us"] == pytest.approx(STOP / US, abs=0.01)


def test_supply_ramp_and_dip_are_timed_from_their_own_settling(tmp_path):
    stop = 24 * US
    vdd = [(0, 0), (2 * US, VDD), (12 * US, VDD), (13 * US, 0.6),
           (14 * US, 0.6), (15 * US, VDD), (stop, VDD)]

    # running 0.6 us after the ramp, 2.5 us after the dip
    toggles = running(2.6 * US, stop=12 * US) + running(17.5 * US, stop=stop)
    data = write(tmp_path / "r.dat", {"v(vdd)": vdd, "v(oa)": clock(toggles, stop)}, stop)
    lines = restart_measure.report(data)
    result = {line.split(" = ")[0]: float(line.split(" = ")[1])
              for line in lines if not line.startswith("#")}
    assert result["restart_us"] == pytest.approx(2.5, abs=0.002)
    notes = [line for line in lines if line.startswith("# stretch")]
    assert len(notes) == 2
    assert "running 0.6 us" in notes[0]
    assert "running 2.5 us" in notes[1]


def test_held_states_are_timed_from_their_release(tmp_path):
    force = [(0, VDD), (1.0 * US - EDGE, VDD), (1.0 * US + EDGE, 0), (STOP, 0)]
    data = write(tmp_path / "r.dat", {"v(vdd)": rail(), "v(force)": force,
                                      "v(oa)": clock(running(1.3 * US))})
    assert figures(data)["restart_us"] == pytest.approx(0.3, abs=0.002)


# ----------------------------------------------------------------------------
# Inputs that must fail

def test_states_held_to_the_end_fail(tmp_path):
    data = write(tmp_path / "r.dat", {"v(vdd)": rail(), "v(force)": rail(),
                                      "v(oa)": clock(running(1.3 * US))})
    with pytest.raises(restart_measure.RestartError, match="still held"):
        restart_measure.report(data)


# ----------------------------------------------------------------------------

def test_unsettled_clock_fails(tmp_path):
    toggles = []
    rise, period = 0.2 * US, PERIOD
    while rise + period < STOP:
        toggles += [rise, rise + period / 2]
        rise += period
        period *= 1.01
    data = write(tmp_path / "r.dat", {"v(vdd)": rail(), "v(oa)": clock(toggles)})
    with pytest.raises(restart_measure.RestartError, match="not settled"):
        restart_measure.report(data)


def test_short_rail_stretch_fails(tmp_path):
    vdd = [(0, 0), (3.5 * US, VDD), (STOP, VDD)]
    data = write(tmp_path / "r.dat", {"v(vdd)": vdd, "v(oa)": clock(running(3.7 * US))})
    with pytest.raises(restart_measure.RestartError, match="shorter than"):
        restart_measure.report(data)


@pytest.mark.parametrize("name, message", [
    ("restart_garbled.dat", "not a number"),
    ("restart_no_supply.dat", "no time or v\\(vdd\\)"),
    ("restart_no_osc.dat", "no OSC column"),
    ("restart_missing.dat", "no such file"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(restart_measure.RestartError, match=message):
        restart_measure.report(CASES / name)


def test_command_line_fails_on_a_bad_file():
    result = subprocess.run([sys.executable, str(SCRIPT), "restart.dat",
                             str(CASES / "restart_garbled.dat")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a number" in result.stderr
    assert "restart_us" not in result.stdout
