# ============================================================================
# test_counter_bench.py : counter bench schedule and measure
# ============================================================================

import filecmp
import importlib.util
import random
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tools"))
import counter_bench  # noqa: E402

_spec = importlib.util.spec_from_file_location("counter_cases", CASES / "counter_cases.py")
counter_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(counter_cases)

PERIOD = 100e-9
NS     = 1e-9
PS     = 1e-12


def measure(name):
    data = counter_bench.read_data(CASES / name)
    return counter_bench.measure(data, PERIOD)


# ----------------------------------------------------------------------------
# Period from the model
# ----------------------------------------------------------------------------

def parameter_folder(tmp_path, source, corner):
    shutil.copy(CASES / source, tmp_path / f"model_parameters_{corner}.json")
    return tmp_path


def test_period_known_answer(tmp_path):
    # python3 -m model.timing tests/cases/model_parameters.json gives 470.5775 ns
    folder = parameter_folder(tmp_path, "model_parameters.json", "tt")
    period, code = counter_bench.settled_period("tt", folder)
    assert period == pytest.approx(470.5775e-9, abs=1e-12)
    assert code == 8


@pytest.mark.parametrize("source, corner, words", [
    ("model_parameters_garbled.json", "tt",   "model period"),
    ("model_parameters_missing.json", "tt",   "missing cap_b"),
    ("model_parameters.json",         "slow", "holds corner tt, not slow"),
])
def test_bad_parameter_set_fails(tmp_path, source, corner, words):
    folder = parameter_folder(tmp_path, source, corner)
    with pytest.raises(counter_bench.CounterError, match=words):
        counter_bench.settled_period(corner, folder)


def test_missing_parameter_set_fails(tmp_path):
    with pytest.raises(counter_bench.CounterError, match="cannot read"):
        counter_bench.settled_period("fast", tmp_path)


# ----------------------------------------------------------------------------
# Schedule and deck
# ----------------------------------------------------------------------------

def test_sweep_offsets_span_the_window():
    offsets = counter_bench.sweep_offsets()
    steps = np.diff(offsets)
    assert len(offsets) >= counter_bench.SWEEP_MIN_CASES
    assert offsets[0] < 0 and offsets[-1] > counter_bench.SWEEP_SPAN_S
    assert steps.min() > 0 and steps.max() <= counter_bench.SWEEP_GAP_S


def test_rise_offsets_span_the_window():
    offsets = counter_bench.rise_offsets()
    steps = np.diff(offsets)
    assert len(offsets) >= counter_bench.RISE_MIN_CASES
    assert offsets[0] == pytest.approx(-195 * PS) and offsets[-1] == pytest.approx(-24 * PS)
    assert steps.max() <= counter_bench.RISE_GAP_S and steps.min() > 0


def test_schedule_places_pd_falls_after_the_edges():
    schedule = counter_bench.build_schedule(PERIOD)
    offsets = counter_bench.sweep_offsets()
    rise_offsets = counter_bench.rise_offsets()
    rises, falls = schedule.pd[0::2], schedule.pd[1::2]

    # a long sleep, the one-edge sweep, the pd rises at a falling edge, the
    # two-edge sweep, and a long sleep with a reset inside
    count = len(offsets)
    assert len(rises) == 2 * count + len(rise_offsets) + 2
    swept = slice(1 + count, 1 + count + len(rise_offsets))
    plain = rises[:1 + count] + rises[swept.stop:]
    quarter = [(rise - schedule.rise(0)) % PERIOD for rise in plain]
    assert quarter == pytest.approx([PERIOD / 4] * len(plain), abs=1e-15)

    sweep = [fall - schedule.fall(schedule.cycle_of(fall - offset))
             for fall, offset in zip(falls[1:1 + count] + falls[swept.stop:-1], offsets + offsets)]
    assert sweep == pytest.approx(offsets + offsets, abs=1e-15)
    met = [round((fall - rise) / PERIOD - 0.25) + 1 for rise, fall in zip(plain, falls[:1 + count]
                                                                          + falls[swept.stop:])]
    sleep = counter_bench.SLEEP_CYCLES + 1
    assert met == [sleep] + [1] * count + [2] * count + [sleep]

    # pd rises before a falling edge and falls a quarter period after it
    edges = [schedule.fall(schedule.cycle_of(rise + PERIOD / 2)) for rise in rises[swept]]
    assert [rise - edge for rise, edge in zip(rises[swept], edges)] == pytest.approx(
        rise_offsets, abs=1e-15)
    assert [fall - edge for fall, edge in zip(falls[swept], edges)] == pytest.approx(
        [PERIOD / 4] * len(rise_offsets), abs=1e-15)
    gaps = np.diff(edges)
    assert gaps == pytest.approx([counter_bench.RECOVERY_CYCLES * PERIOD] * len(gaps), abs=1e-15)


def test_schedule_resets_cover_every_phase():
    schedule = counter_bench.build_schedule(PERIOD)
    asserted = schedule.rst_n[1::2]
    widths = [release - start for start, release in zip(schedule.rst_n[1::2],
                                                         schedule.rst_n[2::2])]
    phases = len(counter_bench.RESET_PHASES)
    assert len(asserted) == phases * len(counter_bench.RESET_WIDTHS_S) + 1
    assert widths[:phases] == pytest.approx([2 * NS] * phases)
    assert min(widths[2 * phases:3 * phases]) >= PERIOD

    # phase of each assertion against the rising edge, one group of widths
    phase = [(start - schedule.rise(0)) % PERIOD for start in asserted[:phases]]
    near = counter_bench.NEAR_EDGE_S
    expected = [PERIOD / 4, 3 * PERIOD / 4, PERIOD - near, near, PERIOD / 2 - near,
                PERIOD / 2 + near]
    assert phase == pytest.approx(expected, abs=1e-15)


def test_close_toggles_are_refused():
    with pytest.raises(counter_bench.CounterError, match="closer than two edges"):
        counter_bench.pwl_points([10 * NS, 10.2 * NS])


def test_deck_drives_the_counter_through_kit_inverters():
    schedule = counter_bench.build_schedule(PERIOD)
    deck = counter_bench.write_deck("tt", Path("/h.spice"), Path("/c.spice"),
                                    Path("/n.spice"), schedule)
    lines = deck.splitlines()
    assert lines[0].startswith("* counter:")
    assert ".include /h.spice" in lines and ".include /n.spice" in lines
    assert "XCNT  OSC PD RST_N CLK CLK_OK OSC_PD VDD 0 tick_ready" in lines
    assert "XOSC2 OSC   OSCB VDD 0 sg13g2_inv_1" in lines
    assert "VDD   VDD   0    {vdd}" in lines
    assert ".option reltol=1e-3 chgtol=1e-14" in lines
    assert f".tran 5.000000e-08 {schedule.stop():.12e} 0 2.000000e-07" in lines

    # OSC rises at its first corner pair, a period after the first rise
    start = lines.index(next(line for line in lines if line.startswith("VOSCS")))
    words = " ".join(lines[start:start + 4]).replace("+", " ").split()
    corners = [float(word) for word in words[5::2]]
    edge = counter_bench.EDGE_S
    assert corners[0] == pytest.approx(schedule.rise(0) - edge / 2, abs=1e-18)
    assert corners[4] - corners[0] == pytest.approx(PERIOD, abs=1e-18)
    assert corners[2] - corners[0] == pytest.approx(PERIOD / 2, abs=1e-18)


def test_near_corners_are_refused():
    counter_bench.check_corners([10 * NS], [10 * NS, 20 * NS])
    counter_bench.check_corners([10 * NS], [10.005 * NS])
    with pytest.raises(counter_bench.CounterError, match="fs apart"):
        counter_bench.check_corners([10 * NS], [10.0000005 * NS])


def test_counter_cells_are_checked():
    counter = (CASES / "counter_netlist.spice").read_text()
    cells = (CASES / "counter_cells.spice").read_text()
    assert counter_bench.check_cells(counter, cells) == [
        "sg13g2_dfrbpq_1", "sg13g2_inv_1", "sg13g2_lgcp_1"]


def test_missing_cell_fails():
    counter = (CASES / "counter_netlist.spice").read_text()
    cells = (CASES / "counter_cells_partial.spice").read_text()
    with pytest.raises(counter_bench.CounterError, match="sg13g2_lgcp_1 are not in"):
        counter_bench.check_cells(counter, cells)


def test_port_order_is_checked():
    counter = (CASES / "counter_netlist_ports.spice").read_text()
    cells = (CASES / "counter_cells.spice").read_text()
    with pytest.raises(counter_bench.CounterError, match="ports are"):
        counter_bench.check_cells(counter, cells)


def test_no_counter_fails():
    cells = (CASES / "counter_cells.spice").read_text()
    with pytest.raises(counter_bench.CounterError, match="no .subckt tick_ready"):
        counter_bench.check_cells(cells, cells)


# ----------------------------------------------------------------------------
# Written waveforms
# ----------------------------------------------------------------------------

def test_cases_match_their_generator(tmp_path):
    counter_cases.main(tmp_path)
    for name in counter_cases.cases():
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name


# clean: CLK has one 47 ns high pulse, CLK_OK is high 300 ns between the pd
# pulse and the sleep, and osc_pd parks for 275 ns
# late: CLK_OK not back after the pd pulse until the sleep ends, or back one
# falling edge after the deadline of 1625 ns
KNOWN = {
    "counter_clean.dat":          dict(clk=47.0, clk_ok=300.0, osc_pd=275.0, extra=0, early=0, late=0),
    "counter_clk_runt.dat":       dict(clk=0.0,  clk_ok=300.0, osc_pd=275.0, extra=0, early=0, late=0),
    "counter_clk_ok_runt.dat":    dict(clk=47.0, clk_ok=0.0,   osc_pd=275.0, extra=0, early=0, late=0),
    "counter_osc_pd_runt.dat":    dict(clk=47.0, clk_ok=300.0, osc_pd=0.0,   extra=0, early=0, late=0),
    "counter_clk_ok_glitch.dat":  dict(clk=47.0, clk_ok=0.15,  osc_pd=275.0, extra=2, early=0, late=0),
    "counter_clk_ok_early.dat":   dict(clk=47.0, clk_ok=100.0, osc_pd=275.0, extra=0, early=1, late=0),
    "counter_clk_ok_late.dat":    dict(clk=47.0, clk_ok=500.0, osc_pd=275.0, extra=0, early=0, late=1),
    "counter_clk_ok_one_late.dat": dict(clk=47.0, clk_ok=200.0, osc_pd=275.0, extra=0, early=0, late=1),
}


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_known_figures(name):
    figures, _notes = measure(name)
    known = KNOWN[name]
    assert figures["clk_min_pulse_pct"] == pytest.approx(known["clk"], abs=1e-3)
    assert figures["clk_ok_min_pulse_pct"] == pytest.approx(known["clk_ok"], abs=1e-3)
    assert figures["osc_pd_min_pulse_pct"] == pytest.approx(known["osc_pd"], abs=1e-3)
    assert figures["clk_ok_extra_changes"] == known["extra"]
    assert figures["clk_ok_early"] == known["early"]
    assert figures["clk_ok_late"] == known["late"]
    assert figures["osc_pd_rise_in_high"] == 0
    assert figures["reset_excused"] == 0


def test_percentages_follow_the_period():
    data = counter_bench.read_data(CASES / "counter_clean.dat")
    figures, _notes = counter_bench.measure(data, 2 * PERIOD)
    assert figures["clk_min_pulse_pct"] == pytest.approx(23.5, abs=1e-3)


@pytest.mark.parametrize("name, start_us", [
    ("counter_short_first.dat", 0.3502),
    ("counter_short_last.dat",  2.6502),
])
def test_shortest_pulse_in_either_order(name, start_us):
    figures, notes = measure(name)
    assert figures["clk_min_pulse_pct"] == pytest.approx(40.0, abs=1e-3)
    assert f"# shortest clk pulse starts at {start_us:.6f} us" in notes


def test_events_are_counted():
    _figures, notes = measure("counter_reset_before_inside.dat")
    assert "# 3 events: 2 pd pulses, 1 resets" in notes


@pytest.mark.parametrize("name, note", [
    ("counter_clk_ok_glitch.dat",   "# extra CLK_OK changes in the events at 1.075000 us"),
    ("counter_clk_ok_early.dat",    "# early CLK_OK rises at 1.200200 us"),
    ("counter_clk_ok_one_late.dat", "# releases with CLK_OK late at 1.100500 us"),
])
def test_findings_are_placed(name, note):
    _figures, notes = measure(name)
    assert note in notes


def test_many_findings_are_cut_short():
    times = [index * 1e-6 for index in range(10)]
    assert counter_bench.listed("findings", times) == (
        "# findings at 0.000000, 1.000000, 2.000000, 3.000000, 4.000000, 5.000000, "
        "6.000000, 7.000000 and 2 more us")


# ----------------------------------------------------------------------------
# Reset exception
# ----------------------------------------------------------------------------

# reset about the rising edge at 2850 ns; CLK_OK falls 0.2 ns after it
@pytest.mark.parametrize("name, excused, in_high, clk, clk_ok, note", [
    ("counter_reset_before_inside.dat",  1, 0, 47.0, 49.7,
     "# excused reset cuts at the OSC rises at 2.850000 us"),
    ("counter_reset_after_inside.dat",   1, 0, 47.0, 50.3,
     "# excused reset cuts at the OSC rises at 2.850000 us"),
    ("counter_reset_before_outside.dat", 0, 1, 0.4,  49.3,
     "# osc_pd rises in OSC high at 2.850400 us"),
    ("counter_reset_after_outside.dat",  0, 1, 1.0,  50.7,
     "# osc_pd rises in OSC high at 2.851000 us"),
    ("counter_reset_long_cut.dat",       0, 1, 3.0,  49.7,
     "# osc_pd rises in OSC high at 2.853000 us"),
])
def test_reset_cut_excused_only_inside_the_window(name, excused, in_high, clk, clk_ok, note):
    figures, notes = measure(name)
    assert figures["reset_excused"] == excused
    assert figures["osc_pd_rise_in_high"] == in_high
    assert figures["clk_min_pulse_pct"] == pytest.approx(clk, abs=1e-3)
    assert figures["clk_ok_min_pulse_pct"] == pytest.approx(clk_ok, abs=1e-3)
    assert figures["clk_ok_extra_changes"] == 0
    assert note in notes


# ----------------------------------------------------------------------------
# Sweep coverage
# ----------------------------------------------------------------------------

def test_pd_sweeps_known_answer():
    sweeps = counter_bench.pd_sweeps(counter_bench.read_data(CASES / "counter_clean.dat"))
    assert list(sweeps) == [1, 2]
    assert len(sweeps[1]) == 1 and sweeps[2] == []
    offset, ready, when = sweeps[1][0]
    assert offset == pytest.approx(0.5 * NS, abs=1 * PS)
    assert when == pytest.approx(1100.5 * NS, abs=1 * PS)
    assert ready


def test_pd_sweeps_take_the_second_edge():
    # the sleep's pd falls 0.3 ns after the second falling edge, with CLK_OK
    # high as pd rose
    sweeps = counter_bench.pd_sweeps(counter_bench.read_data(CASES / "counter_stop2.dat"))
    assert len(sweeps[1]) == 1 and len(sweeps[2]) == 1
    offset, ready, _when = sweeps[2][0]
    assert offset == pytest.approx(0.3 * NS, abs=1 * PS)
    assert ready


@pytest.mark.parametrize("start, end, cut", [
    (-0.4 * NS, 1.0 * NS, True),
    (-0.6 * NS, 1.0 * NS, False),
    (0.2 * NS,  1.9 * NS, True),
    (0.2 * NS,  2.1 * NS, False),
])
def test_cut_lies_about_the_rising_edge(start, end, cut):
    edge = 5 * NS
    found = counter_bench.cut_by([1 * NS, edge], edge + start, edge + end)
    assert found == (edge if cut else None)


def sweep(step=45 * PS, first=20 * PS, count=23, ready=True):
    return [(first + index * step, ready) for index in range(count)]


def test_full_sweep_passes_in_any_order():
    cases = sweep() + [(-30 * PS, True), (200 * NS, True)]
    random.Random(1).shuffle(cases)
    first, last, count = counter_bench.check_sweep(cases, "sweep", True)
    assert first == pytest.approx(20 * PS)
    assert last == pytest.approx(20 * PS + 22 * 45 * PS)
    assert count == 22


@pytest.mark.parametrize("cases, words", [
    (sweep(step=52 * PS, first=10 * PS, count=21),  "gap of 52.0 ps"),
    (sweep(first=60 * PS),                          "gap of 60.0 ps"),
    (sweep()[:10] + sweep()[11:],                   "gap of 90.0 ps"),
    (sweep(count=21),                               "span 0.020 to 0.920 ns"),
    (sweep(step=50 * PS, first=50 * PS, count=20),  "20 pd falls from 0 to 1 ns"),
    ([(-10 * PS, True), (2 * NS, True)],            "no pd fall"),
])
def test_incomplete_sweep_fails(cases, words):
    with pytest.raises(counter_bench.CounterError, match=words):
        counter_bench.check_sweep(cases, "sweep", False)


def test_sweep_without_clk_ok_fails_only_where_needed():
    cases = sweep()
    cases[5] = (cases[5][0], False)
    counter_bench.check_sweep(cases, "sweep", False)
    with pytest.raises(counter_bench.CounterError, match="CLK_OK was low"):
        counter_bench.check_sweep(cases, "sweep", True)


def test_late_skips_releases_with_a_later_event():
    # the deadline of the pd pulse is 1625 ns; another event before it
    # leaves that release unjudged
    data = counter_bench.read_data(CASES / "counter_clk_ok_late.dat")
    vdd, data = counter_bench.supplied(data)
    releases, events = counter_bench.releases_and_events(data, vdd / 2)
    assert releases * 1e9 == pytest.approx([125.0, 1100.5, 2275.0], abs=1e-3)
    assert events * 1e9 == pytest.approx([1075.0, 1875.0], abs=1e-3)
    time = data["time"]
    rises = counter_bench.crossings(time, data["v(osc)"], vdd / 2, True)
    falls = counter_bench.crossings(time, data["v(osc)"], vdd / 2, False)
    late, judged = counter_bench.late_ready(data, vdd, rises, falls, releases, events, PERIOD)
    assert np.array(late) * 1e9 == pytest.approx([1100.5], abs=1e-3)
    assert judged == 3
    late, judged = counter_bench.late_ready(data, vdd, rises, falls, releases,
                                            np.append(events, 1.6e-6), PERIOD)
    assert late == [] and judged == 2


def test_run_without_a_whole_recount_fails():
    # a pd pulse every 400 ns, so no release sees five quiet periods
    data = counter_bench.read_data(CASES / "counter_clean.dat")
    phase = (data["time"] - 0.2e-6) % 0.4e-6
    data["v(pd)"] = np.where((data["time"] > 0.2e-6) & (phase < 60e-9), 1.2, 0.0)
    with pytest.raises(counter_bench.CounterError, match="no release is followed"):
        counter_bench.measure(data, PERIOD)


def test_run_must_start_parked():
    data = counter_bench.read_data(CASES / "counter_clean.dat")
    data["v(osc_pd)"] = np.zeros_like(data["v(osc_pd)"])
    with pytest.raises(counter_bench.CounterError, match="does not start in reset and parked"):
        counter_bench.measure(data, PERIOD)


# ----------------------------------------------------------------------------
# pd rises at a falling edge
# ----------------------------------------------------------------------------

def test_rise_sweep_known_answer():
    cases = counter_bench.rise_sweep(counter_bench.read_data(CASES / "counter_rise_near_fall.dat"))
    assert len(cases) == 1
    offset, ready, when = cases[0]
    assert offset == pytest.approx(-60 * PS, abs=0.1 * PS)
    assert when == pytest.approx(1099.94 * NS, abs=0.1 * PS)
    assert ready


def test_rise_sweep_ignores_rises_far_from_an_edge():
    assert counter_bench.rise_sweep(counter_bench.read_data(CASES / "counter_clean.dat")) == []


def test_sweep_is_placed_by_its_sources():
    # three cases scheduled at 10, 20 and 30 us with source offsets of 0,
    # 45 and 90 ps, read at the pins 38, 30 and 40 ps later, and a sleep
    placed = [(10e-6, 0.0), (20e-6, 45 * PS), (30e-6, 90 * PS)]
    cases = [(130 * PS, True, 30e-6 + 0.1 * NS), (38 * PS, False, 10e-6 + 0.1 * NS),
             (75 * PS, True, 20e-6 + 0.1 * NS), (5 * NS, True, 40e-6)]
    found, spread = counter_bench.aligned(cases, placed, 1e-6, (-50 * PS, 1 * NS))
    assert [offset for offset, _ready, _when in found] == pytest.approx(
        [128 * PS, 38 * PS, 83 * PS], abs=1e-3 * PS)
    assert [ready for _offset, ready, _when in found] == [True, False, True]
    assert spread == pytest.approx(8 * PS, abs=1e-3 * PS)


def test_sweep_case_without_a_source_fails():
    placed = [(10e-6, 0.0)]
    with pytest.raises(counter_bench.CounterError, match="has no scheduled case"):
        counter_bench.aligned([(30 * PS, True, 12e-6)], placed, 1e-6, (-1, 1))


def rises(step=9.5 * PS, first=-170 * PS, count=19, ready=True):
    return [(first + index * step, ready) for index in range(count)]


def test_full_rise_sweep_passes_in_any_order():
    cases = rises()
    random.Random(2).shuffle(cases)
    first, last, count, unready = counter_bench.check_rise_sweep(cases, "rises")
    assert first == pytest.approx(-170 * PS)
    assert last == pytest.approx(1 * PS)
    assert count == 15 and unready == 0


@pytest.mark.parametrize("cases, words", [
    (rises(first=-140 * PS),                  "span -140.0 to 31.0 ps"),
    (rises(first=-190 * PS),                  "span -190.0 to -19.0 ps"),
    (rises(step=10.5 * PS, first=-180 * PS),  "gap of 10.5 ps"),
    (rises()[:8] + rises()[9:],               "gap of 19.0 ps"),
    ([],                                      "no pd rise"),
])
def test_incomplete_rise_sweep_fails(cases, words):
    with pytest.raises(counter_bench.CounterError, match=words):
        counter_bench.check_rise_sweep(cases, "rises")


def test_rise_sweep_counts_cases_without_clk_ok():
    cases = rises()
    cases[3] = (cases[3][0], False)
    cases[7] = (cases[7][0], False)
    assert counter_bench.check_rise_sweep(cases, "rises")[3] == 2


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("counter_garbled.dat",        "not a number"),
    ("counter_no_column.dat",      "no column v\\(osc_pd\\)"),
    ("counter_short_row.dat",      "7 fields, header has 8"),
    ("counter_nan.dat",            "nan"),
    ("counter_time_backwards.dat", "time does not increase"),
    ("counter_empty.dat",          "empty"),
    ("counter_absent.dat",         "no such file"),
])
def test_bad_data_fails(name, words):
    with pytest.raises(counter_bench.CounterError, match=words):
        counter_bench.read_data(CASES / name)


def test_run_that_stops_early_fails():
    with pytest.raises(counter_bench.CounterError, match="before the run's end"):
        counter_bench.read_data(CASES / "counter_clean.dat", stop=3.2e-6)


def test_run_without_events_fails():
    data = counter_bench.read_data(CASES / "counter_clean.dat")
    data["v(pd)"] = np.zeros_like(data["v(pd)"])
    with pytest.raises(counter_bench.CounterError, match="no pd pulse and no reset"):
        counter_bench.measure(data, PERIOD)


def test_signal_without_pulses_fails():
    data = counter_bench.read_data(CASES / "counter_clean.dat")
    data["v(clk)"] = np.zeros_like(data["v(clk)"])
    with pytest.raises(counter_bench.CounterError, match="no whole pulse on clk"):
        counter_bench.measure(data, PERIOD)


def test_dead_supply_fails():
    data = counter_bench.read_data(CASES / "counter_clean.dat")
    data["v(vdd)"] = np.full_like(data["v(vdd)"], 0.2)
    with pytest.raises(counter_bench.CounterError, match="supply at the end"):
        counter_bench.measure(data, PERIOD)


def test_command_without_environment_fails(capsys):
    assert counter_bench.main([], environ={}) == 1
    assert "environment lacks SIGNOFF_HEADER" in capsys.readouterr().err
