#!/usr/bin/env python3
# ----------------------------------------------------------------------
# column_on.py          Figures of the column_on bench
# ----------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

FINGERS = 24
DATA = "column_on.txt"
SUPPLIES = ["v(en)", "v(vddvs)", "v(vddvu)", "i(vvdds)", "i(vvddu)"]
VECTORS = (SUPPLIES + [f"v(gi{finger})" for finger in range(1, FINGERS + 1)]
           + [f"v(ack{finger})" for finger in range(1, FINGERS + 1)])


class BenchError(Exception):
    pass


def read(path):
    """{vector: values} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise BenchError(f"{path}: the first line names no vectors")
    missing = [name for name in VECTORS if name not in names]
    if missing:
        raise BenchError(f"{path}: no vector {missing[0]}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path}: line {number} is not numbers") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}: line {number} has {len(row)} values, not {len(names)} finite ones")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    columns = np.array(rows).T
    if np.any(np.diff(columns[0]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return dict(zip(names, columns))


def crossing(times, values, level, rising, start):
    """First time after start at which values pass level in the given sense, or None."""
    above = values >= level if rising else values <= level
    for at in np.nonzero(~above[:-1] & above[1:])[0]:
        found = times[at] + (level - values[at]) / (values[at + 1] - values[at]) * (times[at + 1] - times[at])
        if found >= start:
            return float(found)
    return None


def figures(vectors, vdd):
    """The bench's figures in V, ns and counts. A chain that breaks gives figures that fail
    their rows; only a missing EN edge is the bench's own fault."""
    times = vectors["time"]
    end = float(times[-1])
    en_at = crossing(times, vectors["v(en)"], vdd / 2, True, 0.0)
    if en_at is None:
        raise BenchError("EN never rises, so the bench drove nothing")
    after = times >= en_at

    # peak current that each column draws from its VDD source
    staged = float(np.max(-vectors["i(vvdds)"][after]))
    unstaged = float(np.max(-vectors["i(vvddu)"][after]))
    if not unstaged > 0:
        raise BenchError("the unstaged column draws no current from its VDD source")

    # 90 to 10 % fall of each staged GI; a GI that stops short has not fallen
    falls = []
    for finger in range(1, FINGERS + 1):
        values = vectors[f"v(gi{finger})"]
        high = crossing(times, values, 0.9 * vdd, False, en_at)
        low = crossing(times, values, 0.1 * vdd, False, high) if high is not None else None
        if low is not None:
            falls.append(low - high)

    # each stage from its EN rising to its ACK rising, while the chain holds
    stages = []
    start = en_at
    for finger in range(1, FINGERS + 1):
        ack = crossing(times, vectors[f"v(ack{finger})"], vdd / 2, True, start)
        if ack is None:
            break
        stages.append(ack - start)
        start = ack
    last = start if len(stages) == FINGERS else end

    return {
        "vddv_start_v": float(np.interp(en_at, times, vectors["v(vddvs)"])),
        "peak_ratio": staged / unstaged,
        "gi_fall_min_ns": min(falls) * 1e9 if falls else 0.0,
        "fingers_fell": len(falls),
        "stage_min_ns": min(stages) * 1e9 if stages else (end - en_at) * 1e9,
        "stages_done": len(stages),
        "t_ack_ns": (last - en_at) * 1e9,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("column_on.py: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        found = figures(read(Path(folder) / DATA), float(vdd))
    except (BenchError, ValueError) as error:
        sys.exit(f"column_on.py: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
