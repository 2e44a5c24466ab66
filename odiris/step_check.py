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


def figures(folder, vdd):
    waves = read_wrdata(folder / chain.FILE, chain.VECTORS)
    windows, errors, _ = chain.analyse(waves, vdd)
    return chain.walk_ps(windows), chain.segment_walks(windows), chain.search_code(windows), errors


def halved(deck, run):
    """The chain deck with its stimulus at half the steps, and the compiled logic found from anywhere."""
    start = deck.index("Ipd 0 pd PWL(")
    end = deck.index("\n", deck.index("\n.tran ", start) + 1)
    half = chain_cases.write(chain_cases.SCHEDULE, FINE_PS / 2, MAX_PS / 2)
    deck = deck[:start] + half + deck[end:]
    # signoff links the logic into its run folder under a name of its own
    return re.sub(r'sim_args=\["([^"]+)"\]', lambda match: f'sim_args=["{(run / match[1]).resolve()}"]', deck)


def main():
    subprocess.run(["signoff", "sim", "signoff/odiris.toml", "chain", "--corner", "tt"], check=True)
    deck = (RUN / "run.sp").read_text()
    vdd = float(re.search(r"^\.param vdd=([0-9.]+)", deck, re.M).group(1))

    HALF.mkdir(parents=True, exist_ok=True)
    (HALF / "cells.spice").write_text((RUN / "cells.spice").read_text())
    (HALF / "run.sp").write_text(halved(deck, RUN))
    # signoff's start-up file loads the kit's compact models
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(INIT.resolve()), PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=HALF, env=environment, check=True, stdout=subprocess.DEVNULL)

    full_walk, full_segments, full_code, full_errors = figures(RUN, vdd)
    half_walk, half_segments, half_code, half_errors = figures(HALF, vdd)
    if full_walk is None or half_walk is None or full_errors or half_errors:
        print("error: a run had stop errors, so its walk is not defined")
        return 1
    if full_code != half_code:
        print(f"error: the search found code {full_code} in one run and {half_code} in the other")
        return 1
    print(f"search code {full_code} in both runs")
    for segment in chain.SEGMENTS:
        print(f"walk at the {segment} code: {full_segments[segment]:.2f} and {half_segments[segment]:.2f} ps")
    moved = abs(half_walk - full_walk)
    print(f"walk at {FINE_PS:g}/{MAX_PS:g} ps steps: {full_walk:.2f} ps")
    print(f"walk at {FINE_PS / 2:g}/{MAX_PS / 2:g} ps steps: {half_walk:.2f} ps")
    print(f"moved by {moved:.2f} ps, limit {LIMIT_PS} ps: {'pass' if moved < LIMIT_PS else 'FAIL'}")
    return 0 if moved < LIMIT_PS else 1


if __name__ == "__main__":
    sys.exit(main())
