"""Run the chain at typical twice, the second time with every time step halved.

The walk must move by less than 2 ps. The first run is signoff's own; the
second reuses its deck with the stimulus written again at half the steps.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from odiris import chain, chain_cases
from odiris.edges import read_wrdata

LIMIT_PS = 2.0
FINE_PS, MAX_PS = chain_cases.FINE_PS, chain_cases.MAX_PS
RUN = Path("build/signoff/odiris.sim.chain/spec/chain/tt")
HALF = Path("build/step_check")
INIT = Path("build/signoff/odiris.sim.chain/spice")


def walk_of(folder, vdd):
    waves = read_wrdata(folder / chain.FILE, chain.VECTORS)
    windows, errors, _ = chain.analyse(waves, vdd)
    return chain.walk_ps(windows), errors


def main():
    subprocess.run(["signoff", "sim", "signoff/odiris.toml", "chain", "--corner", "tt"], check=True)
    deck = (RUN / "run.sp").read_text()
    vdd = float(re.search(r"^\.param vdd=([0-9.]+)", deck, re.M).group(1))

    start = deck.index("Ipd 0 pd PWL(")
    end = deck.index("\n", deck.index("\n.tran ", start) + 1)
    half = chain_cases.write(chain_cases.SCHEDULE, FINE_PS / 2, MAX_PS / 2)
    HALF.mkdir(parents=True, exist_ok=True)
    (HALF / "cells.spice").write_text((RUN / "cells.spice").read_text())
    (HALF / "run.sp").write_text(deck[:start] + half + deck[end:])
    # signoff's start-up file loads the kit's compact models
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(INIT.resolve()), PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=HALF, env=environment, check=True, stdout=subprocess.DEVNULL)

    full_walk, full_errors = walk_of(RUN, vdd)
    half_walk, half_errors = walk_of(HALF, vdd)
    if full_walk is None or half_walk is None or full_errors or half_errors:
        print("error: a run had stop errors, so its walk is not defined")
        return 1
    moved = abs(half_walk - full_walk)
    print(f"walk at {FINE_PS:g}/{MAX_PS:g} ps steps: {full_walk:.2f} ps")
    print(f"walk at {FINE_PS / 2:g}/{MAX_PS / 2:g} ps steps: {half_walk:.2f} ps")
    print(f"moved by {moved:.2f} ps, limit {LIMIT_PS} ps: {'pass' if moved < LIMIT_PS else 'FAIL'}")
    return 0 if moved < LIMIT_PS else 1


if __name__ == "__main__":
    sys.exit(main())
