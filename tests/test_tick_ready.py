# ============================================================================
# test_tick_ready.py
# Icarus runs of the tick_ready RTL bench
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT        = Path(__file__).resolve().parent.parent
RTL         = ROOT / "rtl" / "tick_ready.sv"
BENCH       = ROOT / "tests" / "cases" / "tick_ready_entry_tb.sv"
RUN_TIMEOUT = 60
SUMMARY     = re.compile(r"^(\d+) passed, (\d+) failed$")
CASES       = ["entry_after_rise", "entry_while_low", "reset", "pd_at_release"]


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="module")
def bench_image(tmp_path_factory):
    iverilog = require_tool("iverilog")
    image = tmp_path_factory.mktemp("tick_ready") / "tick_ready_entry_tb.vvp"
    result = subprocess.run(
        [iverilog, "-g2012", "-o", str(image), str(RTL), str(BENCH)],
        capture_output=True, text=True, timeout=RUN_TIMEOUT)
    assert result.returncode == 0, f"iverilog failed:\n{result.stdout}{result.stderr}"
    return image


def run_case(image, case_name):
    vvp = require_tool("vvp")
    result = subprocess.run(
        [vvp, "-n", str(image), f"+case={case_name}"],
        capture_output=True, text=True, timeout=RUN_TIMEOUT)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"vvp exited with {result.returncode}:\n{output}"

    # The simulator reports its own errors without failing the run
    assert "ERROR" not in output, output

    summaries = [SUMMARY.match(line.strip()) for line in result.stdout.splitlines()]
    summaries = [match for match in summaries if match]
    assert summaries, f"no summary line from the bench:\n{output}"
    return int(summaries[-1].group(1)), int(summaries[-1].group(2)), output


@pytest.mark.parametrize("case_name", CASES)
def test_bench_case(bench_image, case_name):
    passed, failed, output = run_case(bench_image, case_name)
    assert failed == 0, output
    assert passed > 0, output


def test_unknown_case_fails(bench_image):
    passed, failed, _ = run_case(bench_image, "nocase")
    assert failed == 1
    assert passed == 0
