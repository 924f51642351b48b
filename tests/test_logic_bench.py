# ============================================================================
# test_logic_bench.py
# Checks of the logic bench command and its log reader
# ============================================================================

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "tools"))
import logic_bench  # noqa: E402


def case_text(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Bench log
# ----------------------------------------------------------------------------

def test_bench_known_answer():
    assert logic_bench.read_bench(case_text("logic_bench_ok.log"), "ok") == 0


def test_failing_bench_reports_its_count():
    assert logic_bench.read_bench(case_text("logic_bench_failing.log"), "failing") == 3


@pytest.mark.parametrize("name, words", [
    ("logic_bench_garbled.log",    "0 summary lines"),
    ("logic_bench_no_summary.log", "0 summary lines"),
    ("logic_bench_miscounted.log", "0 failures but 1 are listed"),
    ("logic_bench_time_limit.log", "time limit"),
    ("logic_bench_vvp_error.log",  "VVP error"),
])
def test_bad_bench_log_fails(name, words):
    with pytest.raises(logic_bench.LogicError, match=words):
        logic_bench.read_bench(case_text(name), name)


def test_two_summaries_fail():
    text = case_text("logic_bench_ok.log") + case_text("logic_bench_ok.log")
    with pytest.raises(logic_bench.LogicError, match="2 summary lines"):
        logic_bench.read_bench(text, "twice")


def test_empty_bench_log_fails():
    with pytest.raises(logic_bench.LogicError, match="0 summary lines"):
        logic_bench.read_bench("", "empty")


# ----------------------------------------------------------------------------
# Reset test log
# ----------------------------------------------------------------------------

def test_reset_known_answer():
    assert logic_bench.read_reset(case_text("logic_reset_ok.log"), "ok") == 0


def test_reset_reports_unknowns():
    assert logic_bench.read_reset(case_text("logic_reset_unknown.log"), "unknown") == 803


@pytest.mark.parametrize("name, words", [
    ("logic_reset_garbled.log",    "0 summary lines"),
    ("logic_reset_no_samples.log", "sampled nothing"),
    ("logic_bench_ok.log",         "0 summary lines"),
])
def test_bad_reset_log_fails(name, words):
    with pytest.raises(logic_bench.LogicError, match=words):
        logic_bench.read_reset(case_text(name), name)


# ----------------------------------------------------------------------------
# Count flops of the netlist
# ----------------------------------------------------------------------------

def test_count_flops_known_answer():
    flops = logic_bench.count_flops(case_text("logic_count_flops.v"))
    assert flops == ["_23_", "_24_", "_22_"]
    assert logic_bench.count_defines(flops) == [
        "-DCOUNT_FLOP_0=dut._23_", "-DCOUNT_FLOP_1=dut._24_", "-DCOUNT_FLOP_2=dut._22_"]


def test_count_flops_of_the_synthesised_netlist(tmp_path):
    runner = logic_bench.Runner(os.environ, tmp_path)
    netlist = runner.synthesise()
    flops = logic_bench.count_flops(netlist.read_text())
    assert len(set(flops)) == logic_bench.COUNT_BITS


@pytest.mark.parametrize("old, new, words", [
    (".Q(ready_count[1])", ".Q(other)",               "0 cells drive ready_count\\[1\\]"),
    (".Q(clk_ok)",         ".Q(ready_count[2])",      "2 cells drive ready_count\\[2\\]"),
    ("    .D(_02_),\n",     "",                        "_23_ .* has no D and CLK"),
    ("_24_ (",             "\\count_reg[1]  (",      "escaped"),
])
def test_bad_count_flops_fail(old, new, words):
    text = case_text("logic_count_flops.v")
    assert old in text
    with pytest.raises(logic_bench.LogicError, match=words):
        logic_bench.count_flops(text.replace(old, new))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_prints_every_run(tmp_path, capsys):
    assert logic_bench.main(["--work", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    runs = 2 * (len(logic_bench.CORNERS) + len(logic_bench.EXTREMES))
    assert lines.count("failures = 0") == runs, lines
    assert lines.count("unknown_outputs = 0") == runs, lines
    assert (tmp_path / "synth" / "tick_ready.v").is_file()


def test_missing_tool_fails(tmp_path, capsys):
    environ = dict(os.environ, PATH=str(tmp_path))
    assert logic_bench.main(["--work", str(tmp_path / "work")], environ) == 1
    assert "yosys is not on PATH" in capsys.readouterr().err


def test_wrong_kit_fails(tmp_path, capsys):
    environ = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    assert logic_bench.main(["--work", str(tmp_path / "work")], environ) == 1
    assert "cannot read" in capsys.readouterr().err


def test_no_work_folder_fails(capsys):
    environ = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert logic_bench.main([], environ) == 1
    assert "no work folder" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Timing from the model
# ----------------------------------------------------------------------------

def parameter_folder(tmp_path, source):
    for corner in logic_bench.CORNERS:
        shutil.copy(CASES / source, tmp_path / f"model_parameters_{corner}.json")
    return tmp_path


def test_model_timings_cover_corners_and_extremes(tmp_path):
    timings = logic_bench.model_timings(parameter_folder(tmp_path, "model_parameters.json"))
    by_name = {name: (period, edge) for name, period, edge in timings}
    assert len(timings) == 5
    trimmed = [period for name, (period, edge) in by_name.items() if "code 0" not in name
               and "code 15" not in name]
    slowest = by_name["slow code 0"][0]
    fastest = by_name["fast code 15"][0]
    # the code moves R from 35 to 20 segments, so the period spans about 1.6x
    assert slowest > max(trimmed) and fastest < min(trimmed)
    assert 1.3 < slowest / fastest < 2.0
    assert all(0 < edge < period for period, edge in by_name.values())


@pytest.mark.parametrize("source", ["model_parameters_garbled.json",
                                    "model_parameters_missing.json"])
def test_model_timings_refuse_bad_parameters(tmp_path, source):
    with pytest.raises(logic_bench.LogicError):
        logic_bench.model_timings(parameter_folder(tmp_path, source))


def test_model_timings_need_every_corner(tmp_path):
    shutil.copy(CASES / "model_parameters.json", tmp_path / "model_parameters_tt.json")
    with pytest.raises(logic_bench.LogicError):
        logic_bench.model_timings(tmp_path)
