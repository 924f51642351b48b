#!/usr/bin/env python3
# ============================================================================
# loop_margin.py : phase margin from closed and open VA impedance
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_impedance(path):
    """Frequency and complex v(va) from an ngspice wrdata file of one AC run."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numbers: {line.strip()[:60]}") from None
        if len(values) != 3 or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected frequency, real, imaginary")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# ---------------------------------------------------------------------------
# Margin
# ---------------------------------------------------------------------------

def return_ratio(closed, opened):
    """T = Zol/Zcl - 1, since Zcl = Zol/(1 + T) at a node that breaks the loop when shorted."""
    frequency, z_closed = closed
    frequency_open, z_open = opened
    if len(frequency) != len(frequency_open) or np.any(np.abs(frequency - frequency_open) > 1e-6 * frequency):
        raise MeasureError("closed and open runs have different frequencies")
    if np.any(z_closed == 0):
        raise MeasureError("closed-loop impedance is zero")
    return frequency, z_open / z_closed - 1


def margin(frequency, loop):
    """Worst phase margin over every unity crossing of |T|, with the gain at the lowest frequency."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain at {frequency[0]:.3g} Hz is {magnitude[0]:.3g}, not above 1")
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase at {frequency[0]:.3g} Hz is {phase[0]:.1f} deg: not a negative-feedback loop")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(crossings) == 0:
        raise MeasureError("|T| never falls through 1 in the swept range")
    found = []
    for index in crossings:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        at = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((180 + angle, at))
    worst, at = min(found)
    return worst, at, 20 * math.log10(magnitude[0])


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path.cwd()
    codes = argv[2:] or ["0", "8", "15"]
    for code in codes:
        frequency, loop = return_ratio(read_impedance(folder / f"closed_{code}"), read_impedance(folder / f"open_{code}"))
        worst, at, gain = margin(frequency, loop)
        print(f"* code {int(code):04b}")
        print(f"phase_margin_deg = {worst:.2f}")
        print(f"crossover_mhz = {at / 1e6:.4f}")
        print(f"loop_gain_db = {gain:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        sys.exit(1)
