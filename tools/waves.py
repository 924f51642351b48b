# ============================================================================
# waves.py : ngspice wrdata tables and their level crossings
# ============================================================================

from pathlib import Path

import numpy as np


def read_columns(path, columns, error):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    lines = path.read_text().splitlines()

    # Test cases open with comment lines; ngspice writes none.
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise error(f"{path}: empty")

    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise error(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise error(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise error(f"{path}: fewer than two samples")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise error(f"{path}: nan or inf in the data")
    step = np.diff(table[:, header.index("time")])
    if np.any(step < 0):
        raise error(f"{path}: time does not increase")

    # Steps below the printed precision repeat a time; the last sample stands.
    table = table[np.concatenate((step > 0, [True]))]
    if len(table) < 2:
        raise error(f"{path}: fewer than two distinct times")
    return {name: table[:, header.index(name)] for name in columns}


def crossings(time, value, level, rising):
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])
