# ============================================================================
# test_tick_ready.py
# Icarus runs of the tick_ready RTL testbenches
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT        = Path(__file__).resolve().parent.parent
RTL         = ROOT / "rtl" / "tick_ready.sv"
BENCH       = ROOT / "benches" / "tick_ready_tb.sv"
RESET_BENCH = ROOT / "benches" / "tick_ready_reset_tb.sv"
EARLY_FAULT = ROOT / "tests" / "faults" / "clk_ok_one_period_early.patch"
LOCK_FAULT  = ROOT / "tests" / "faults" / "count_not_self_correcting.patch"
RUN_TIMEOUT = 120
TIMINGS     = [(425.4, 224.0), (593.8, 333.3), (500.0, 600.0)]
RESET_CASES = 11

sys.path.insert(0, str(ROOT / "tools"))
import logic_bench  # noqa: E402

BENCH_SUMMARY = re.compile(r"^tick_ready_tb: (\d+) checks, (\d+) failures$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^tick_ready_reset_tb: (\d+) cases, (\d+) samples, (\d+) unknown outputs$",
                           re.MULTILINE)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def compile_image(folder, name, sources):
    image = folder / f"{name}.vvp"
    result = subprocess.run(
        [require_tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, timeout=RUN_TIMEOUT)
    assert result.returncode == 0, f"iverilog failed:\n{result.stdout}{result.stderr}"
    return image


def simulate(image, *plusargs):
    result = subprocess.run([require_tool("vvp"), "-n", str(image), *plusargs],
                            capture_output=True, text=True, timeout=RUN_TIMEOUT)
    assert result.returncode == 0, f"vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}"
    return result.stdout


def bench_counts(output):
    matches = BENCH_SUMMARY.findall(output)
    assert len(matches) == 1, output
    return int(matches[0][0]), int(matches[0][1])


def timing_args(period, first_edge):
    return [f"+period_ns={period}", f"+first_edge_ns={first_edge}"]


# The RTL places kit cells by name, so it compiles with the kit's models
@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    folder = tmp_path_factory.mktemp("cells")
    return logic_bench.cell_models(Path(pdk_root) / logic_bench.KIT_MODELS, folder)


@pytest.fixture(scope="module")
def images(tmp_path_factory, cells):
    folder = tmp_path_factory.mktemp("tick_ready")
    return {
        "bench": compile_image(folder, "bench", [RTL, *cells, BENCH]),
        "reset": compile_image(folder, "reset", [RTL, *cells, RESET_BENCH]),
    }


# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("period, first_edge", TIMINGS)
def test_bench_passes(images, period, first_edge):
    output = simulate(images["bench"], *timing_args(period, first_edge))
    checks, failures = bench_counts(output)
    assert failures == 0, output
    assert checks > 5000, output


@pytest.mark.parametrize("period, first_edge", TIMINGS[:2])
def test_reset_has_no_unknown_output(images, period, first_edge):
    output = simulate(images["reset"], *timing_args(period, first_edge))
    matches = RESET_SUMMARY.findall(output)
    assert len(matches) == 1, output
    cases, samples, unknowns = map(int, matches[0])
    assert (cases, unknowns) == (RESET_CASES, 0), output
    assert samples > 10000, output


# ----------------------------------------------------------------------------
# Bench set-up and a planted fault
# ----------------------------------------------------------------------------

def test_missing_timing_fails(images):
    output = simulate(images["bench"], "+period_ns=500")
    checks, failures = bench_counts(output)
    assert failures == 1 and checks == 0, output
    assert "FAIL: +period_ns and +first_edge_ns" in output


def patched_copy(folder, fault):
    copy = folder / "rtl" / "tick_ready.sv"
    copy.parent.mkdir()
    shutil.copy(RTL, copy)
    result = subprocess.run([require_tool("patch"), "-p1", "-i", str(fault)], cwd=folder,
                            capture_output=True, text=True, timeout=RUN_TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def test_early_clk_ok_is_caught(tmp_path, cells):
    copy = patched_copy(tmp_path, EARLY_FAULT)
    image = compile_image(tmp_path, "early", [copy, *cells, BENCH])
    output = simulate(image, *timing_args(500.0, 250.0))
    _, failures = bench_counts(output)
    assert failures > 0, output
    assert "clk_ok is 1 after falling edge 4, expected 0 (4 edges with pd low)" in output


# ----------------------------------------------------------------------------
# Forced count states
# ----------------------------------------------------------------------------

FORCED = re.compile(r"^tick_ready_tb: count forced to ([01]{3}) from (a recount|ready), "
                    r"clk_ok high at falling edge (\d+)$", re.MULTILINE)


def test_every_count_state_recovers(images):
    output = simulate(images["bench"], *timing_args(500.0, 250.0))
    found = {(state, origin): int(edge) for state, origin, edge in FORCED.findall(output)}
    assert len(found) == 16, output
    assert max(found.values()) <= 6
    # from a recount, 000 is two edges behind the state it was forced over
    # and 110 sets clk_ok at the next edge
    assert found[("000", "a recount")] == 5 and found[("110", "a recount")] == 1
    assert all(found[(state, "ready")] == 1 for state, _origin in found)


def test_locking_count_is_caught(tmp_path, cells):
    copy = patched_copy(tmp_path, LOCK_FAULT)
    image = compile_image(tmp_path, "lock", [copy, *cells, BENCH])
    output = simulate(image, *timing_args(500.0, 250.0))
    _, failures = bench_counts(output)
    assert failures > 0, output
    assert "clk_ok is 0 6 falling edges after the count was forced to 010" in output
    assert "clk_ok is 0 6 falling edges after the count was forced to 101" in output
    assert "forced to 100 from a recount, clk_ok high at falling edge 6" in output


def test_netlist_run_without_count_flops_fails(images):
    output = simulate(images["bench"], "+netlist", *timing_args(500.0, 250.0))
    checks, failures = bench_counts(output)
    assert (checks, failures) == (0, 1), output
    assert "FAIL: a netlist run needs the count flops" in output
