# ============================================================================
# test_loop_margin.py : phase margin from Blackman's impedance ratio
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import loop_margin  # noqa: E402

TOOL = Path(__file__).resolve().parents[1] / "tools" / "loop_margin.py"


# ---------------------------------------------------------------------------
# Synthetic loops
# ---------------------------------------------------------------------------

def two_pole(frequency, gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def exact_margin(gain, pole1, pole2):
    # |T| = 1 solved as a quadratic in f^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2)), crossing


def write_run(path, frequency, values):
    lines = [f" {f:.10e}  {v.real:.10e}  {v.imag:.10e} " for f, v in zip(frequency, values)]
    path.write_text("\n".join(lines) + "\n")


def write_pair(folder, code, frequency, loop):
    # node impedance with the loop broken: a resistor against a capacitor
    opened = 2e5 / (1 + 2j * np.pi * frequency * 2e5 * 70e-15)
    write_run(folder / f"open_{code}", frequency, opened)
    write_run(folder / f"closed_{code}", frequency, opened / (1 + loop))


FREQUENCY = np.logspace(3, 9, 121)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("pole2", [1e6, 3e6, 20e6])
def test_two_pole_margin(tmp_path, pole2):
    write_pair(tmp_path, 8, FREQUENCY, two_pole(FREQUENCY, 100, 20e3, pole2))
    expected, crossing = exact_margin(100, 20e3, pole2)
    worst, at, gain = loop_margin.margin(*loop_margin.return_ratio(
        loop_margin.read_impedance(tmp_path / "closed_8"), loop_margin.read_impedance(tmp_path / "open_8")))
    assert worst == pytest.approx(expected, abs=1.0)
    assert at == pytest.approx(crossing, rel=0.03)
    assert gain == pytest.approx(40, abs=0.1)


def test_command_prints_each_code(tmp_path):
    for code, pole2 in (("0", 2e6), ("8", 4e6), ("15", 8e6)):
        write_pair(tmp_path, code, FREQUENCY, two_pole(FREQUENCY, 100, 20e3, pole2))
    done = subprocess.run([sys.executable, str(TOOL), str(tmp_path)], capture_output=True, text=True, check=True)
    margins = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("phase_margin_deg")]
    assert margins == pytest.approx([exact_margin(100, 20e3, p)[0] for p in (2e6, 4e6, 8e6)], abs=1.0)


# ---------------------------------------------------------------------------
# Worst of several crossings, in both orders
# ---------------------------------------------------------------------------

def bumped(first, second):
    # |T| falls through 1 twice, with the phase held flat over each crossing
    frequency = np.logspace(3, 9, 7)
    magnitude = np.array([10, 3, 0.5, 2, 0.2, 0.1, 0.05])
    phase = np.radians(np.array([0, first, first, second, second, second, second]))
    return frequency, magnitude * np.exp(1j * phase)


@pytest.mark.parametrize("first, second", [(-100, -150), (-150, -100)])
def test_worst_crossing_either_order(first, second):
    worst, at, _ = loop_margin.margin(*bumped(first, second))
    assert worst == pytest.approx(30, abs=0.01)
    assert (at > 1e6) == (second == -150)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_positive_feedback_refused():
    with pytest.raises(loop_margin.MeasureError):
        loop_margin.margin(FREQUENCY, -two_pole(FREQUENCY, 100, 20e3, 1e6))


def test_no_crossing_refused():
    with pytest.raises(loop_margin.MeasureError):
        loop_margin.margin(FREQUENCY, two_pole(FREQUENCY, 1e9, 1e2, 1e12))


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(TOOL), str(tmp_path), "8"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr


@pytest.mark.parametrize("text", ["1e3 1.0\n" * 20, "1e3 nan 0\n" * 20, "frequency re im\n" + "1e3 1 0\n" * 20])
def test_garbled_file_fails(tmp_path, text):
    write_pair(tmp_path, 8, FREQUENCY, two_pole(FREQUENCY, 100, 20e3, 1e6))
    (tmp_path / "closed_8").write_text(text)
    done = subprocess.run([sys.executable, str(TOOL), str(tmp_path), "8"], capture_output=True, text=True)
    assert done.returncode != 0
