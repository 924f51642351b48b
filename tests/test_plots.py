# ============================================================================
# test_plots.py : datasheet plot inputs from synthetic runs
# ============================================================================

import importlib.util
import json
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "datasheet_plots.py"
CASES  = ROOT / "tests" / "cases"

sys.dont_write_bytecode = True
_spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

SUPPLIES    = (1.08, 1.2, 1.32)
TEMPS       = (-40, 0, 27, 85, 125)
SMALL_GRID  = (-40, 27, 125)
CODES       = {"tt": 8, "slow": 12, "fast": 2}
BASE_MHZ    = {"tt": 2.0, "slow": 1.9, "fast": 2.05}
MID_MHZ     = {"tt": 2.0, "slow": 1.68, "fast": 2.44}
MODEL_AT    = {"tt": (8, 1.2, 27), "slow": (12, 1.08, -40), "fast": (1, 1.32, 125)}

EXTRACTED_CELLS = "* The cells of bench trim\n* tick_osc, extracted by Magic\n" \
                  ".subckt tick_osc VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 OSC\n.ends\n"
SCHEMATIC_CELLS = "* The cells of bench trim\n" \
                  ".subckt tick_osc VDD VSS VREF PD TRIM0 TRIM1 TRIM2 TRIM3 OSC\n.ends\n"


# ----------------------------------------------------------------------------
# Synthetic run folders
# ----------------------------------------------------------------------------

def sweep_mhz(corner, vdd, temp):
    # unequal at every point, falling with temperature and supply
    return round(BASE_MHZ[corner] - 0.0004 * (temp - 27) - 0.05 * (vdd - 1.2), 6)


def run_log(freq):
    return f"osc_pp              =  1.23e+00\noscillates = 1.0000000000e+00\nfreq_mhz = {freq}\n"


def write_trim(run, corner, skip=(), extra=()):
    folder = run / "spec" / "trim" / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED_CELLS)
    code = CODES[corner]
    (folder / "command.log").write_text(f"freq_mid_mhz = {MID_MHZ[corner]:.6f}\n"
                                        f"trim_code = {code}\n# code {code} predicts 2.0 MHz\n")
    points = {(8, 1.2, 27): MID_MHZ[corner]}
    for vdd in SUPPLIES:
        for temp in TEMPS:
            if (vdd, temp) not in skip:
                points[(code, vdd, temp)] = sweep_mhz(corner, vdd, temp)
    for key in extra:
        points[key] = 2.0
    for (point_code, vdd, temp), freq in points.items():
        run_folder = folder / f"code{point_code:02d}_{vdd:.2f}V_{temp}C"
        run_folder.mkdir()
        (run_folder / "run.log").write_text(run_log(freq))
    return folder


def write_model(run, corner, code=None, folders=None):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED_CELLS)
    osc_code, vdd, temp = MODEL_AT[corner]
    printed = osc_code if code is None else code
    (folder / "command.log").write_text(f"trim_code = {printed}\nfreq_model_mhz = 1.95\n"
                                        f"freq_transistor_mhz = {1.9 + 0.01 * osc_code}\n")
    for name in folders or [f"osc_code{osc_code:02d}_{vdd:.2f}V_{temp}C"]:
        (folder / name).mkdir()
    return folder


def square(time, start, stop, period):
    on = (time >= start) & (time < stop)
    return np.where(on & (((time - start) % period) < period / 2), 1.2, 0.0)


def wake_table(sleeps, end=12e-6):
    """Columns of a wake run: rst_n rises at 0.2 us, pd is high over each
    (start, stop) of sleeps, OSC runs at 2 MHz from 0.2 us after each
    release and CLK_OK rises 2 us after it."""
    time = np.arange(0, end + 1e-12, 10e-9)
    pd = np.zeros_like(time)
    for start, stop in sleeps:
        pd[(time >= start) & (time < stop)] = 1.2
    releases = [0.2e-6] + [stop for _start, stop in sleeps]
    stops = [start for start, _stop in sleeps] + [end + 1]
    osc = np.zeros_like(time)
    clk_ok = np.zeros_like(time)
    for release, stop in zip(releases, stops):
        osc += square(time, release + 0.2e-6, stop, 0.5e-6)
        clk_ok[(time >= release + 2e-6) & (time < stop)] = 1.2
    columns = {
        "time": time, "v(vdd)": np.full_like(time, 1.2), "v(pd)": pd,
        "v(rst_n)": np.where(time >= 0.2e-6, 1.2, 0.0), "v(osc)": osc, "v(clk)": osc,
        "v(clk_ok)": clk_ok, "v(osc_pd)": pd, "v(pdm)": pd,
    }
    for name in ("v(xdut.ta)", "v(xdut.tb)", "v(xdut.ca)", "v(xdut.cb)"):
        columns[name] = np.full_like(time, 0.3)
    for name in ("v(xdut.nd)", "v(xdut.vb1)", "v(xdut.vb2)"):
        columns[name] = np.full_like(time, 0.6)
    return columns


def write_wake(run, sleeps=((3e-6, 5e-6), (5.5e-6, 7e-6)), end=12e-6, drop=None):
    folder = run / "spec" / "wake_long" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED_CELLS)
    columns = wake_table(sleeps, end)
    if drop:
        del columns[drop]
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row)
              for row in zip(*(columns[name] for name in names))]
    (folder / "wake.dat").write_text("\n".join(lines) + "\n")
    return folder


def write_records(folder):
    # The trim record is synthetic. Each parameter set is the hand-written
    # test set of tests/cases, given the corner and supply of its file name.
    folder.mkdir(parents=True, exist_ok=True)
    trim_lines = ["# Generated for tests/test_plots.py", "corner,code,freq_mhz"]
    for corner in plots.CORNERS:
        trim_lines += [f"{corner},{code},{MID_MHZ[corner] * 27 / (35 - code):.6g}"
                       for code in range(16)]
    (folder / plots.TRIM_RECORD).write_text("\n".join(trim_lines) + "\n")
    base = json.loads((CASES / "model_parameters.json").read_text())
    for corner in plots.CORNERS:
        for vdd in SUPPLIES:
            data = json.loads(json.dumps(base))
            data["parameters"]["corner"] = corner
            data["parameters"]["vdd"] = vdd
            path = folder / plots.PARAMETERS.format(corner=corner, vdd=vdd)
            path.write_text(json.dumps(data, indent=2))
    return folder


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    for corner in plots.CORNERS:
        write_trim(folder, corner)
    write_wake(folder)
    return folder


# ----------------------------------------------------------------------------
# Folder names and netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, point", [
    ("code08_1.20V_27C",      ("", 8, 1.2, 27)),
    ("code12_1.08V_-40C",     ("", 12, 1.08, -40)),
    ("osc_code01_1.32V_125C", ("osc", 1, 1.32, 125)),
])
def test_point_of_known(name, point):
    assert plots.point_of(name) == point


@pytest.mark.parametrize("name", ["code8_1.20V_27C", "code08_1.2V_27C", "code08_1.20V_27",
                                  "code08_1.20V_27C_old", "codeAB_1.20V_27C", ""])
def test_point_of_garbled_fails(name):
    with pytest.raises(plots.PlotError):
        plots.point_of(name)


def test_netlist_source(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED_CELLS)
    assert plots.netlist_source(tmp_path) == "extracted layout"
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CELLS)
    assert plots.netlist_source(tmp_path) == "schematic"


def test_netlist_source_without_macro_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(plots.PlotError, match="no .subckt tick_osc"):
        plots.netlist_source(tmp_path)
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.netlist_source(tmp_path / "absent")


def test_mixed_sources_fail():
    assert plots.one_source(["schematic", "schematic"], "runs") == "schematic"
    with pytest.raises(plots.PlotError, match="mix"):
        plots.one_source(["extracted layout", "schematic"], "runs")


# ----------------------------------------------------------------------------
# Trim bench
# ----------------------------------------------------------------------------

def test_trim_corner_known(run):
    slow = plots.TrimCorner(run, "slow")
    assert slow.code == 12
    assert slow.source == "extracted layout"
    assert slow.freq_mid == pytest.approx(1.68, rel=1e-9)
    assert slow.freq_check == pytest.approx(sweep_mhz("slow", 1.2, 27), rel=1e-9)
    assert slow.points[(1.08, -40)] == pytest.approx(1.9328, rel=1e-9)
    assert slow.points[(1.32, 125)] == pytest.approx(1.8548, rel=1e-9)


def test_trim_temperatures_sort_as_numbers(run):
    # The folder names sort as -40, 0, 125, 27, 85.
    temps, freqs = plots.TrimCorner(run, "fast").at_supply(1.08)
    assert temps == [-40, 0, 27, 85, 125]
    assert freqs == pytest.approx([sweep_mhz("fast", 1.08, t) for t in temps], rel=1e-9)
    assert freqs == sorted(freqs, reverse=True)


def test_trim_corner_at_mid_code(run):
    tt = plots.TrimCorner(run, "tt")
    assert tt.code == 8
    assert len(tt.points) == 15
    assert tt.freq_mid == tt.freq_check == pytest.approx(2.0, rel=1e-9)


def test_trim_missing_point_fails(tmp_path):
    write_trim(tmp_path, "slow", skip=[(1.32, 85)])
    with pytest.raises(plots.PlotError, match="no sweep run at code 12 1.32 V 85 C"):
        plots.TrimCorner(tmp_path, "slow")


def test_trim_run_at_other_code_fails(tmp_path):
    write_trim(tmp_path, "slow", extra=[(11, 1.2, 27)])
    with pytest.raises(plots.PlotError, match="outside the sweep"):
        plots.TrimCorner(tmp_path, "slow")


def test_trim_without_mid_code_fails(tmp_path):
    folder = write_trim(tmp_path, "fast")
    for child in (folder / "code08_1.20V_27C").iterdir():
        child.unlink()
    (folder / "code08_1.20V_27C").rmdir()
    with pytest.raises(plots.PlotError, match="no mid-code run"):
        plots.TrimCorner(tmp_path, "fast")


def test_trim_garbled_run_log_fails(tmp_path):
    folder = write_trim(tmp_path, "slow")
    (folder / "code12_1.08V_0C" / "run.log").write_text("oscillates = 1\nfreq_mhz = 1.9x\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.TrimCorner(tmp_path, "slow")


def test_trim_stopped_run_fails(tmp_path):
    folder = write_trim(tmp_path, "slow")
    (folder / "code12_1.08V_0C" / "run.log").write_text("oscillates = 0\nfreq_mhz = 1.9\n")
    with pytest.raises(plots.PlotError, match="did not oscillate"):
        plots.TrimCorner(tmp_path, "slow")


def test_trim_garbled_folder_name_fails(tmp_path):
    folder = write_trim(tmp_path, "slow")
    (folder / "code12_1.2V_27C").mkdir()
    with pytest.raises(plots.PlotError, match="not KIND_codeNN"):
        plots.TrimCorner(tmp_path, "slow")


def test_trim_command_log_without_code_fails(tmp_path):
    folder = write_trim(tmp_path, "slow")
    (folder / "command.log").write_text("freq_mid_mhz = 1.680000\n")
    with pytest.raises(plots.PlotError, match="0 lines of trim_code"):
        plots.TrimCorner(tmp_path, "slow")


def test_trim_command_log_disagrees_fails(tmp_path):
    folder = write_trim(tmp_path, "slow")
    (folder / "command.log").write_text("freq_mid_mhz = 3.360000\ntrim_code = 12\n")
    with pytest.raises(plots.PlotError, match="command.log prints 3.36"):
        plots.TrimCorner(tmp_path, "slow")


def test_trim_missing_corner_fails(tmp_path):
    write_trim(tmp_path, "tt")
    write_trim(tmp_path, "fast")
    with pytest.raises(plots.PlotError, match="no trim bench run at slow"):
        plots.trim_corners(tmp_path)


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

def test_model_corners_known(tmp_path):
    for corner in plots.CORNERS:
        write_model(tmp_path, corner)
    models = plots.model_corners(tmp_path)
    fast, slow = models["fast"], models["slow"]
    assert (fast.code, fast.vdd, fast.temp) == (1, 1.32, 125)
    assert fast.freq == pytest.approx(1.91, rel=1e-9)
    assert (slow.code, slow.vdd, slow.temp) == (12, 1.08, -40)
    assert slow.freq == pytest.approx(2.02, rel=1e-9)


def test_model_bench_absent_is_none(tmp_path):
    assert plots.model_corners(tmp_path) is None


def test_model_bench_missing_corner_fails(tmp_path):
    write_model(tmp_path, "tt")
    write_model(tmp_path, "fast")
    with pytest.raises(plots.PlotError, match="no model bench run at slow"):
        plots.model_corners(tmp_path)


def test_model_bench_code_disagrees_fails(tmp_path):
    write_model(tmp_path, "fast", code=2)
    with pytest.raises(plots.PlotError, match="code 1, trim_code = 2"):
        plots.ModelCorner(tmp_path, "fast")


def test_model_bench_two_runs_fail(tmp_path):
    write_model(tmp_path, "fast", folders=["osc_code01_1.32V_125C", "osc_code01_1.20V_27C"])
    with pytest.raises(plots.PlotError, match="2 transistor runs"):
        plots.ModelCorner(tmp_path, "fast")


# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------

def test_model_trim_known():
    table = plots.model_trim(CASES / "plots_model_trim.csv")
    assert [len(table[c]) for c in plots.CORNERS] == [16, 16, 16]
    assert table["tt"][8] == pytest.approx(2.0, rel=1e-9)
    assert table["slow"][0] == pytest.approx(1.311429, rel=1e-9)
    assert table["slow"][15] == pytest.approx(2.295, rel=1e-9)
    assert table["fast"][1] == pytest.approx(1.905882, rel=1e-9)
    assert table["slow"] == sorted(table["slow"])


@pytest.mark.parametrize("name, message", [
    ("plots_model_trim_garbled.csv",      "freq_mhz = '2.45x545' is not a number"),
    ("plots_model_trim_missing_code.csv", "slow lacks code 15"),
])
def test_model_trim_bad_cases_fail(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.model_trim(CASES / name)


def edited(tmp_path, case, old, new, count=1):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new, count))
    return path


def test_model_trim_variants_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no column freq_mhz"):
        plots.model_trim(edited(tmp_path, "plots_model_trim.csv", "freq_mhz", "f_mhz"))
    with pytest.raises(plots.PlotError, match="two rows for tt code 9"):
        plots.model_trim(edited(tmp_path, "plots_model_trim.csv", "tt,10,", "tt,9,"))
    with pytest.raises(plots.PlotError, match="no comment lines"):
        plots.model_trim(edited(tmp_path, "plots_model_trim.csv", "# Synthetic", "Synthetic"))
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.model_trim(tmp_path / "absent.csv")


def test_model_curves_follow_the_model(tmp_path):
    records = write_records(tmp_path / "records")
    curves = plots.model_curves(records, "tt", 8, SUPPLIES, SMALL_GRID)
    assert sorted(curves) == list(SUPPLIES)
    temps, freqs = curves[1.2]
    assert temps == list(SMALL_GRID)
    # MHz from the model's Hz, at each temperature by the set's own laws
    parameters = plots.load(records / "model_parameters_tt_1.20V.json")
    expected = [plots.predict.frequency(parameters, 8, temp) / 1e6 for temp in SMALL_GRID]
    assert freqs == pytest.approx(expected)
    assert freqs[0] != pytest.approx(freqs[2])
    assert 1.0 < freqs[0] < 4.0
    higher = plots.model_curves(records, "tt", 15, SUPPLIES, SMALL_GRID)[1.2][1]
    lower = plots.model_curves(records, "tt", 0, SUPPLIES, SMALL_GRID)[1.2][1]
    assert lower[0] < freqs[0] < higher[0]


def test_model_curves_bad_inputs_fail(tmp_path):
    records = write_records(tmp_path / "records")
    (records / "model_parameters_slow_1.20V.json").write_text(
        (records / "model_parameters_tt_1.20V.json").read_text())
    with pytest.raises(plots.PlotError, match="holds tt"):
        plots.model_curves(records, "slow", 8, SUPPLIES, SMALL_GRID)
    (records / "model_parameters_fast_1.32V.json").unlink()
    with pytest.raises(plots.PlotError, match="model_parameters_fast_1.32V.json"):
        plots.model_curves(records, "fast", 8, SUPPLIES, SMALL_GRID)
    (records / "model_parameters_tt_1.08V.json").write_text("{ not json")
    with pytest.raises(plots.PlotError, match="model_parameters_tt_1.08V.json"):
        plots.model_curves(records, "tt", 8, SUPPLIES, SMALL_GRID)


# ----------------------------------------------------------------------------
# Wake bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sleeps, release", [
    (((3e-6, 5e-6), (5.5e-6, 7e-6)), 7e-6),     # long sleep first, short last
    (((3e-6, 4e-6), (4.5e-6, 7e-6)), 7e-6),     # short sleep first, long last
])
def test_wake_takes_last_release(tmp_path, sleeps, release):
    write_wake(tmp_path, sleeps)
    wake = plots.WakeTrace(tmp_path)
    assert wake.release == pytest.approx(release, abs=20e-9)
    assert wake.first_edge - wake.release == pytest.approx(0.2e-6, abs=20e-9)
    assert wake.clk_ok - wake.release == pytest.approx(2e-6, abs=20e-9)
    assert wake.time_us[0] == pytest.approx(-0.5, abs=0.02)
    assert wake.time_us[-1] == pytest.approx(4.0, abs=0.02)
    assert wake.source == "extracted layout"


def test_wake_short_data_fails(tmp_path):
    write_wake(tmp_path, end=10e-6)
    with pytest.raises(plots.PlotError, match="do not cover"):
        plots.WakeTrace(tmp_path)


def test_wake_without_pd_release_fails(tmp_path):
    write_wake(tmp_path, sleeps=())
    with pytest.raises(plots.PlotError, match="not a release of pd"):
        plots.WakeTrace(tmp_path)


def test_wake_missing_column_fails(tmp_path):
    write_wake(tmp_path, drop="v(clk_ok)")
    with pytest.raises(plots.PlotError, match=r"no column v\(clk_ok\)"):
        plots.WakeTrace(tmp_path)


def test_wake_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.WakeTrace(tmp_path)


# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------

def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_main_writes_three_pictures(run, tmp_path, capsys):
    for corner in plots.CORNERS:
        write_model(run, corner)
    records = write_records(tmp_path / "records")
    out = tmp_path / "img"
    assert plots.main(["plots", str(run), str(records), str(out)]) == 0
    for name in ("freq_temp.png", "wake.png", "trim.png"):
        path = out / name
        assert png_size(path) == (800, 500)
        assert path.stat().st_size < 80 * 1024
    assert "wrote" in capsys.readouterr().out


def test_main_notes_missing_model_bench(run, tmp_path, capsys):
    records = write_records(tmp_path / "records")
    assert plots.main(["plots", str(run), str(records), str(tmp_path / "img")]) == 0
    assert "holds no model bench run" in capsys.readouterr().out


def test_main_missing_inputs_fail(run, tmp_path, capsys):
    out = tmp_path / "img"
    assert plots.main(["plots", str(run), str(tmp_path / "absent"), str(out)]) == 1
    assert "model_trim.csv: no such file" in capsys.readouterr().err

    records = write_records(tmp_path / "records")
    (records / "model_parameters_slow_1.08V.json").unlink()
    assert plots.main(["plots", str(run), str(records), str(out)]) == 1
    assert "model_parameters_slow_1.08V.json" in capsys.readouterr().err

    records = write_records(tmp_path / "records")
    (run / "spec" / "wake_long" / "tt" / "wake.dat").unlink()
    assert plots.main(["plots", str(run), str(records), str(out)]) == 1
    assert "wake.dat: no such file" in capsys.readouterr().err
    assert not out.exists()

    assert plots.main(["plots", str(tmp_path), str(records), str(out)]) == 1
    assert plots.main(["plots", str(run)]) == 2


def test_main_names_the_run_in_titles(run, tmp_path, capsys):
    records = write_records(tmp_path / "records")
    out = tmp_path / "img"
    assert plots.main(["plots", str(run), str(records), str(out), "CI run of 0000000"]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["freq_temp.png", "trim.png",
                                                           "wake.png"]
