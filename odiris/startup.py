"""Settling time of the bias and common-mode nodes after the supply ramp."""

import os
import sys
from pathlib import Path

import numpy as np

from odiris.edges import WaveformError, read_wrdata

NODES = ["vref", "outp", "outn", "routp", "routn", "shp", "shn", "ib_tia", "ib_rep", "ib_shp", "ib_tc", "ib_arm"]
FILE = "startup.dat"
RAMP_END = 1e-6
TOLERANCE = 2e-3      # V, each node against its own final value
QUIET = 200e-9        # the record must end this long and this flat


def settle_time(time, value, tolerance=TOLERANCE, quiet=QUIET):
    """Last time the node is further than tolerance from its final value.

    Returns None when the node is still moving in the last quiet seconds.
    """
    tail = time >= time[-1] - quiet
    if np.ptp(value[tail]) > tolerance / 2:
        return None
    away = np.nonzero(np.abs(value - value[-1]) > tolerance)[0]
    return time[away[-1] + 1] if len(away) else time[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = read_wrdata(folder / FILE, NODES)
    except WaveformError as problem:
        print(f"error: {problem}")
        return 1
    worst = None
    for node in NODES:
        settled = settle_time(waves["time"], waves[node])
        if settled is None:
            print(f"error: {node} still moves at the end of the run")
            return 1
        after = max(settled - RAMP_END, 0.0) * 1e9
        print(f"node {node} settles {after:.1f} ns after the ramp, at {waves[node][-1]:.4f} V")
        worst = after if worst is None else max(worst, after)
    print(f"settle_ns = {worst:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
