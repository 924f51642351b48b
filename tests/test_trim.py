# ============================================================================
# test_trim.py : trim bench pieces, no simulation
# ============================================================================

import importlib.util
import math
import os
import stat
import sys
import textwrap
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Importing writes no bytecode, so the tree stays as the run found it.
sys.dont_write_bytecode = True
_spec = importlib.util.spec_from_file_location("trim", ROOT / "tools" / "trim.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Trim law
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("freq_mid, code", [
    (2.00,   8),    # 35 - 27 = 8, the target at mid-code
    (1.8825, 10),   # 35 - 25.41 = 9.59
    (1.62,   13),   # 35 - 21.87 = 13.13
    (2.20,   5),    # 35 - 29.70 = 5.30
    (1.50,   15),   # 35 - 20.25 = 14.75, top code unclipped
    (2.55,   1),    # 35 - 34.43 = 0.57
])
def test_code_from_mid_frequency(freq_mid, code):
    assert trim.trim_code(freq_mid) == code


@pytest.mark.parametrize("freq_mid, code", [
    (1.40, 15),     # 35 - 18.90 = 16.10
    (1.00, 15),
    (2.70, 0),      # 35 - 36.45 = -1.45
    (4.00, 0),
])
def test_code_clipped_to_range(freq_mid, code):
    assert trim.trim_code(freq_mid) == code


@pytest.mark.parametrize("freq_mid", [0.0, -2.0, math.nan, math.inf])
def test_code_refuses_unusable_frequency(freq_mid):
    with pytest.raises(trim.TrimError):
        trim.trim_code(freq_mid)


def test_predicted_frequency_lands_near_target():
    assert trim.predicted_mhz(2.00, 8) == pytest.approx(2.00)
    assert trim.predicted_mhz(1.62, 13) == pytest.approx(1.62 * 27 / 22)
    assert trim.predicted_mhz(1.62, 13) == pytest.approx(1.98818, abs=1e-5)
    assert trim.predicted_mhz(1.8825, 10) == pytest.approx(2.0331, abs=1e-4)


@pytest.mark.parametrize("code, line", [
    (8,  ".param trim3=1 trim2=0 trim1=0 trim0=0"),
    (10, ".param trim3=1 trim2=0 trim1=1 trim0=0"),
    (0,  ".param trim3=0 trim2=0 trim1=0 trim0=0"),
    (15, ".param trim3=1 trim2=1 trim1=1 trim0=1"),
    (5,  ".param trim3=0 trim2=1 trim1=0 trim0=1"),
])
def test_trim_params(code, line):
    assert trim.trim_params(code) == line


def test_mid_code_params_match_osc_deck():
    assert trim.trim_params(trim.MID_CODE) in trim.OSC_DECK.read_text().splitlines()


@pytest.mark.parametrize("code", [-1, 16])
def test_trim_params_refuse_out_of_range(code):
    with pytest.raises(trim.TrimError):
        trim.trim_params(code)


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

def test_drift_falling_with_temperature():
    freqs = {-40: 2.10, 0: 2.05, 27: 2.00, 85: 1.95, 125: 1.90}
    assert trim.drift_pct(freqs) == pytest.approx(10.0)


def test_drift_rising_with_temperature():
    freqs = {125: 2.10, 85: 2.05, 27: 2.00, 0: 1.95, -40: 1.90}
    assert trim.drift_pct(freqs) == pytest.approx(10.0)


def test_drift_refers_to_27_c_value():
    assert trim.drift_pct({-40: 2.06, 0: 2.03, 27: 2.00, 85: 1.98, 125: 1.96}) == pytest.approx(5.0)
    assert trim.drift_pct({-40: 1.96, 0: 1.98, 27: 2.00, 85: 2.03, 125: 2.06}) == pytest.approx(5.0)
    assert trim.drift_pct({-40: 1.80, 27: 2.00, 125: 2.20}) == pytest.approx(20.0)
    assert trim.drift_pct({-40: 1.90, 27: 1.90, 125: 1.90}) == 0.0


def test_drift_needs_27_c_point():
    with pytest.raises(trim.TrimError):
        trim.drift_pct({-40: 2.0, 125: 1.9})


def test_drift_refuses_nan():
    with pytest.raises(trim.TrimError):
        trim.drift_pct({-40: 2.0, 27: math.nan, 125: 1.9})


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

HEADER = textwrap.dedent("""\
    * tt
    .lib /kit/cornerMOSlv.lib mos_tt
    .option seed=1 method=gear reltol=1e-4
    .temp 27
    .param vdd=1.2 vddio=3.0
""")


def test_corner_lines_drop_temp_and_vdd_only():
    kept = trim.corner_lines(HEADER)
    assert ".lib /kit/cornerMOSlv.lib mos_tt" in kept
    assert ".option seed=1 method=gear reltol=1e-4" in kept
    assert not any(line.startswith(".temp") for line in kept)
    assert [line.split() for line in kept if line.startswith(".param")] == [[".param", "vddio=3.0"]]


def test_corner_lines_drop_lone_vdd_param():
    kept = trim.corner_lines(".temp 125\n.param vdd=1.32\n.lib x y\n")
    assert kept == [".lib x y"]


@pytest.mark.parametrize("header", [".param vdd=1.2\n.lib x y\n", ".temp 27\n.lib x y\n", ""])
def test_corner_lines_need_temp_and_vdd(header):
    with pytest.raises(trim.TrimError):
        trim.corner_lines(header)


def test_measure_part_taken_from_osc_deck():
    osc_text = trim.OSC_DECK.read_text()
    part = trim.measure_part(osc_text)
    assert part[0].lstrip().lower().startswith(".tran")
    assert "\n".join(part) in osc_text
    assert any("freq_mhz" in line and line.lstrip().startswith("print") for line in part)
    assert any("oscillates" in line and line.lstrip().startswith("print") for line in part)


def test_measure_part_needs_tran():
    with pytest.raises(trim.TrimError):
        trim.measure_part("* no analysis\n.control\nrun\n.endc\n.end\n")


KIT_TEXT = textwrap.dedent("""\
    .subckt sg13g2_and2_1 X A B VDD VSS
    XN0 X A B VSS sg13_lv_nmos w=1u l=0.13u
    .ends
    .subckt sg13g2_inv_1 Y A VDD VSS
    XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
    .ends
    .subckt sg13g2_buf_1 X A VDD VSS
    .ends
    .subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
    XN0 Q CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
    .ends
    .subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
    XN0 GCLK CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
    .ends
""")

INSTANCES = "XPDI1 PDN PDS VDD 0 sg13g2_inv_1\nXL4 CLKL OSC OSCN1 VDD 0 sg13g2_and2_1\n" \
            "XW1 VB1 VSS cparasitic c=30f\n"


def test_kit_cells_copied_when_netlist_lacks_them():
    lines = trim.kit_cells([INSTANCES], ".subckt tick_v2i A B\n.ends\n", KIT_TEXT)
    assert trim.subckt_names("\n".join(lines)) == {"sg13g2_inv_1", "sg13g2_and2_1"}
    assert sum(line.startswith(".ends") for line in lines) == 2


def test_kit_cells_skip_cells_in_netlist():
    lines = trim.kit_cells([INSTANCES], ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n", KIT_TEXT)
    assert trim.subckt_names("\n".join(lines)) == {"sg13g2_and2_1"}


def test_kit_cells_missing_from_kit():
    with pytest.raises(trim.TrimError):
        trim.kit_cells(["X1 A B VDD 0 sg13g2_nand2_1\n"], "", KIT_TEXT)


def test_fixture_cells_found_in_kit():
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / trim.KIT_CELLS
    if not kit.is_file():
        pytest.fail(f"kit library {kit} is not on this machine")
    lines = trim.kit_cells([trim.FIXTURE.read_text()], "", kit.read_text())
    assert {"sg13g2_inv_1", "sg13g2_lgcp_1"} <= trim.subckt_names("\n".join(lines))


def test_deck_order_and_point_values():
    deck = trim.write_deck(trim.corner_lines(HEADER), Path("/run/cells.spice"), ["* kit cells"],
                           [".tran 0.5n 4u", ".end"], 10, 1.08, -40).splitlines()
    assert deck[0].startswith("*")
    assert ".temp -40" in deck and ".param vdd=1.08" in deck
    assert ".temp 27" not in deck and ".param vdd=1.2 vddio=3.0" not in deck
    order = [deck.index(line) for line in (
        ".lib /kit/cornerMOSlv.lib mos_tt",
        ".temp -40",
        ".include /run/cells.spice",
        "* kit cells",
        ".param trim3=1 trim2=0 trim1=1 trim0=0",
        f".include {trim.FIXTURE}",
        ".tran 0.5n 4u",
    )]
    assert order == sorted(order)
    assert deck[-1] == ".end"
    assert trim.FIXTURE.is_absolute()
    assert not any("spice/tick_osc.spice" in line for line in deck)


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def test_parser_reads_saved_log():
    assert trim.read_frequency(case("trim_run_ok.log"), "ok") == pytest.approx(2.0212505184)


def test_parser_names_stopped_point():
    with pytest.raises(trim.TrimError, match=r"1\.08 V, 125 C: did not oscillate"):
        trim.read_frequency(case("trim_run_stopped.log"), "tt code 10 at 1.08 V, 125 C")


@pytest.mark.parametrize("name, message", [
    ("trim_run_nan.log",         "not a frequency"),
    ("trim_run_no_freq.log",     "0 lines of freq_mhz"),
    ("trim_run_garbled.log",     "not a number"),
    ("trim_run_meas_failed.log", "simulator error"),
])
def test_parser_refuses_bad_output(name, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.read_frequency(case(name), name)


def test_parser_refuses_empty_log():
    with pytest.raises(trim.TrimError):
        trim.read_frequency("", "empty")


def test_parser_refuses_twice_printed_frequency():
    text = case("trim_run_ok.log") + "freq_mhz = 1.9\n"
    with pytest.raises(trim.TrimError, match="2 lines of freq_mhz"):
        trim.read_frequency(text, "twice")


def test_parser_refuses_missing_oscillates():
    text = "\n".join(line for line in case("trim_run_ok.log").splitlines()
                     if not line.startswith("oscillates"))
    with pytest.raises(trim.TrimError, match="oscillates"):
        trim.read_frequency(text, "no flag")


# ----------------------------------------------------------------------------
# Whole command against a stand-in simulator
# ----------------------------------------------------------------------------

# Stand-in ngspice: f(code) from the trim law, falling 0.04 %/C from 27 C. It
# logs how many copies run at once and stops the points named in FAKE_STOP.
FAKE_NGSPICE = """\
import os, re, sys, time, uuid
from pathlib import Path
deck  = Path(sys.argv[-1]).read_text()
state = Path(os.environ["FAKE_STATE"])
temp  = float(re.search(r"^\\.temp (\\S+)", deck, re.M).group(1))
vdd   = float(re.search(r"^\\.param vdd=(\\S+)", deck, re.M).group(1))
bits  = re.search(r"^\\.param trim3=(\\d) trim2=(\\d) trim1=(\\d) trim0=(\\d)", deck, re.M).groups()
code  = int("".join(bits), 2)
mark  = state / "running" / uuid.uuid4().hex
mark.touch()
with open(state / "counts", "a") as counts:
    counts.write(f"{len(list((state / 'running').iterdir()))}\\n")
time.sleep(0.05)
mark.unlink()
if os.environ.get("FAKE_EXIT"):
    sys.exit(int(os.environ["FAKE_EXIT"]))
if f"{vdd},{temp:g}" == os.environ.get("FAKE_STOP"):
    print("oscillates = 0.0000000000e+00")
    print("Error: measure  t_rise2  when(WHEN) : out of interval")
    sys.exit(0)
freq = 1.80 * 27 / (35 - code) * (1 - 0.0004 * (temp - 27))
print("oscillates = 1.0000000000e+00")
print(f"freq_mhz = {freq:.10e}")
"""


@pytest.fixture
def bench_env(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE)
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)

    kit = tmp_path / "pdk" / trim.KIT_CELLS
    kit.parent.mkdir(parents=True)
    kit.write_text(KIT_TEXT)

    state = tmp_path / "state"
    (state / "running").mkdir(parents=True)
    work = tmp_path / "work"
    work.mkdir()
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(".subckt tick_osc A B\n.ends\n")

    return {
        "PATH":               f"{bin_dir}{os.pathsep}{os.environ.get('PATH', os.defpath)}",
        "SIGNOFF_HEADER":     str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST":    str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR":        str(work),
        "SIGNOFF_CORNER":     "tt",
        "SPICE_USERINIT_DIR": str(tmp_path),
        "PDK_ROOT":           str(tmp_path / "pdk"),
        "FAKE_STATE":         str(state),
    }


def figure_lines(text):
    found = {}
    for line in text.splitlines():
        m = trim.FIGURE.match(line)
        if m:
            found.setdefault(m.group(1), []).append(float(m.group(2)))
    return found


def test_command_prints_every_figure(bench_env, capsys):
    assert trim.main(bench_env) == 0
    out = figure_lines(capsys.readouterr().out)

    # f8 = 1.80 gives 35 - 24.3 = 10.7, so code 11 and 1.80 * 27 / 24 = 2.025 MHz
    assert out["freq_mid_mhz"] == [pytest.approx(1.80)]
    assert out["trim_code"] == [11]
    assert out["freq_check_mhz"] == [pytest.approx(2.025)]
    assert len(out["freq_mhz"]) == 15
    assert max(out["freq_mhz"]) == pytest.approx(2.025 * (1 + 0.0004 * 67))
    assert min(out["freq_mhz"]) == pytest.approx(2.025 * (1 - 0.0004 * 98))
    assert out["drift_pct"] == [pytest.approx(6.6, abs=1e-4)] * 3

    counts = [int(n) for n in (Path(bench_env["FAKE_STATE"]) / "counts").read_text().split()]
    assert len(counts) == 16
    assert max(counts) <= trim.MAX_JOBS

    work = Path(bench_env["SIGNOFF_DIR"])
    assert len([d for d in work.iterdir() if (d / "deck.sp").is_file() and (d / "run.log").is_file()]) == 16


def test_command_fails_on_stopped_point(bench_env, capsys):
    bench_env["FAKE_STOP"] = "1.08,125"
    assert trim.main(bench_env) == 1
    captured = capsys.readouterr()
    assert "code 11 at 1.08 V, 125 C: did not oscillate" in captured.err
    out = figure_lines(captured.out)
    assert len(out["freq_mhz"]) == 14
    assert len(out["drift_pct"]) == 2


def test_command_fails_on_simulator_exit(bench_env, capsys):
    bench_env["FAKE_EXIT"] = "1"
    assert trim.main(bench_env) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_command_fails_without_simulator(bench_env, tmp_path, capsys):
    bench_env["PATH"] = str(tmp_path / "empty")
    assert trim.main(bench_env) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_command_fails_on_wrong_kit(bench_env, tmp_path, capsys):
    bench_env["PDK_ROOT"] = str(tmp_path / "nokit")
    assert trim.main(bench_env) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                  "SPICE_USERINIT_DIR"])
def test_command_fails_without_variable(bench_env, name, capsys):
    del bench_env[name]
    assert trim.main(bench_env) == 1
    assert name in capsys.readouterr().err


def test_command_fails_on_missing_header(bench_env, tmp_path, capsys):
    bench_env["SIGNOFF_HEADER"] = str(tmp_path / "absent.spice")
    assert trim.main(bench_env) == 1
    assert "cannot read" in capsys.readouterr().err


def test_command_fails_without_macro_in_netlist(bench_env, tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(".subckt tick_v2i A B\n.ends\n")
    assert trim.main(bench_env) == 1
    assert "has no .subckt tick_osc" in capsys.readouterr().err
