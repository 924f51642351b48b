# ============================================================================
# restart_measure.py : restart time of OSC after forced states and supply events
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

# waves.py beside this file reads the data; no bytecode is written
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

# ----------------------------------------------------------------------------
# Limits of the measurement
# ----------------------------------------------------------------------------

SUPPLY_COLUMN   = "v(vdd)"
FORCE_COLUMN    = "v(force)"
OSC_PREFIX      = "v(o"
RAIL_BAND       = 0.005
PERIOD_BAND     = 0.01
SETTLED_PERIODS = 3
SETTLED_SPREAD  = 0.002
STOPPED_PERIODS = 2
SHORTEST_S      = 3e-6


class RestartError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_data(path):
    path = Path(path)
    if not path.is_file():
        raise RestartError(f"{path}: no such file")
    header = ""
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            header = line
            break
    names = header.split()
    if "time" not in names or SUPPLY_COLUMN not in names:
        raise RestartError(f"{path}: no time or {SUPPLY_COLUMN} column")
    outputs = [name for name in names if name.startswith(OSC_PREFIX)]
    if not outputs:
        raise RestartError(f"{path}: no OSC column ({OSC_PREFIX}...)")
    extra = [FORCE_COLUMN] if FORCE_COLUMN in names else []
    data = waves.read_columns(path, ["time", SUPPLY_COLUMN] + extra + outputs, RestartError)
    return data, outputs


# ----------------------------------------------------------------------------
# Rail stretches
# ----------------------------------------------------------------------------

def stretches(time, vdd, force=None):
    # A stretch runs from the rail entering the band about its final value
    # to the rail leaving it again, or to the end of the run. Where the bench
    # holds the states, it starts instead where the hold ends.
    final = vdd[-1]
    if final <= 0:
        raise RestartError("the rail ends at or below 0 V")
    inside = np.abs(vdd - final) <= RAIL_BAND * final
    found = []
    index = 0
    while index < len(inside):
        if not inside[index]:
            index += 1
            continue
        stop = index
        while stop + 1 < len(inside) and inside[stop + 1]:
            stop += 1
        found.append((float(time[index]), float(time[stop])))
        index = stop + 1
    if force is not None:
        found = [released(time, force, final / 2, start, stop) for start, stop in found]
    for start, stop in found:
        if stop - start < SHORTEST_S:
            raise RestartError(f"the rail holds only from {1e6 * start:.3f} to "
                               f"{1e6 * stop:.3f} us, shorter than "
                               f"{1e6 * SHORTEST_S:g} us, so settling cannot be judged")
    return found, final


def released(time, force, level, start, stop):
    if np.interp(stop, time, force) >= level:
        raise RestartError(f"the states are still held at {1e6 * stop:.3f} us")
    falls = waves.crossings(time, force, level, False)
    falls = falls[(falls > start) & (falls <= stop)]
    return (float(falls[-1]) if falls.size else start), stop


# ----------------------------------------------------------------------------
# Restart of one output in one stretch
# ----------------------------------------------------------------------------

def periods(edges):
    return [(start, stop - start) for start, stop in zip(edges[:-1], edges[1:])]


def restart(time, osc, level, start, stop):
    """Time from start to the first OSC edge after which every period is
    within PERIOD_BAND of the settled one, the settled period, or None for
    both where OSC stops."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise RestartError(f"no samples from {1e6 * start:.3f} to {1e6 * stop:.3f} us")
    t = time[inside]
    v = osc[inside]
    rises = waves.crossings(t, v, level, True)
    falls = waves.crossings(t, v, level, False)
    if len(rises) < SETTLED_PERIODS + 1 or len(falls) < SETTLED_PERIODS + 1:
        return None, None

    # Settled period from the last rising edges; the run must be long enough
    # for them to agree, or there is nothing to compare with.
    last = np.diff(rises[-SETTLED_PERIODS - 1:])
    settled = float(np.mean(last))
    if np.max(np.abs(last / settled - 1)) > SETTLED_SPREAD:
        raise RestartError(f"the last {SETTLED_PERIODS} periods before {1e6 * stop:.3f} us "
                           f"spread by more than {100 * SETTLED_SPREAD:g} %, so OSC has "
                           f"not settled")

    # An OSC that ran for a while and then stopped is locked as well.
    edges = sorted(list(rises) + list(falls))
    if stop - edges[-1] > STOPPED_PERIODS * settled:
        return None, None

    worst_start = None
    for edge_start, period in periods(rises) + periods(falls):
        if abs(period / settled - 1) > PERIOD_BAND:
            if worst_start is None or edge_start > worst_start:
                worst_start = edge_start
    if worst_start is None:
        return edges[0] - start, settled
    later = [edge for edge in edges if edge > worst_start]
    return later[0] - start, settled


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def state_name(column):
    return column[2:-1]


def report(path):
    data, outputs = read_data(path)
    time = data["time"]
    spans, rail = stretches(time, data[SUPPLY_COLUMN], data.get(FORCE_COLUMN))
    if not spans:
        raise RestartError("the rail never settles")
    level = rail / 2

    lines = []
    worst = 0.0
    locked = 0
    settled_all = []
    for number, (start, stop) in enumerate(spans, start=1):
        for column in outputs:
            name = state_name(column)
            took, settled = restart(time, data[column], level, start, stop)
            where = f"stretch {number} ({1e6 * start:.3f} to {1e6 * stop:.3f} us), {name}"
            if took is None:
                locked += 1
                took = stop - start
                lines.append(f"# {where}: locked, OSC never settles")
            else:
                settled_all.append(1e-6 / settled)
                lines.append(f"# {where}: settled at {1e-6 / settled:.5g} MHz, "
                             f"running {1e6 * took:.4g} us after the start")
            worst = max(worst, took)

    lines.append(f"restart_us = {1e6 * worst:.6g}")
    lines.append(f"locked = {locked}")
    if settled_all:
        lines.append(f"settled_min_mhz = {min(settled_all):.6g}")
        lines.append(f"settled_max_mhz = {max(settled_all):.6g}")
    return lines


def main(argv):
    if len(argv) > 2:
        path = Path(argv[2])
    elif len(argv) > 1 and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / argv[1]
    else:
        print("restart_measure: give the data file's name in SIGNOFF_DIR, or its name "
              "and a path", file=sys.stderr)
        return 2
    try:
        lines = report(path)
    except RestartError as error:
        print(f"restart_measure: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
