"""Offset before trim and the start-up search, on the shaper, timing comparator and bias.

Run by signoff as a command bench, once for each corner and mismatch sample,
with the sample's models in SIGNOFF_HEADER and the cells in SIGNOFF_NETLIST.
"""

import os
import sys
from pathlib import Path

import numpy as np

from odiris import spice

BITS = 5
VOTES = 31              # samples of crossing for each decision
CLOCK = 20e-9           # 50 MHz search clock
SETTLE = 200e-9         # after a code change, before the first sample

# DC passes that narrow a trip: half-width and step, in volts
PASSES = [(15e-3, 0.5e-3), (0.3e-3, 10e-6), (12e-6, 0.2e-6)]

DECK = """\
Calibration: shaper, timing comparator and bias
.include {header}
.include {netlist}
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE CURRENT
Vdd vdd 0 {{vdd}}
Iref vdd iref 50u
Xbias iref ib_tia ib_rep ib_shp ib_tc ib_arm vref vdd 0 bias
Rtia ib_tia 0 10k
Rrep ib_rep 0 10k
Rarm ib_arm 0 10k

* DIFFERENTIAL AT THE GAIN-STAGE INPUT
Vdif dif 0 0
Erp refp vref dif 0 0.5
Ern refn vref dif 0 -0.5

* TIA OUTPUTS AT REST
Vtia tia 0 0.6
Rtp tia inp 100
Rtn tia inn 100

* CONTROLS
Rcal cal_source cal 1k
Vcal cal_source 0 {cal_volts}
{trim_sources}
* DEVICES UNDER TEST
Xshaper inp inn refp refn trimp trimn cal shp shn ib_shp vdd 0 shaper
Xcomparator shp shn trim0 trim1 trim2 trim3 trim4 cal trimp trimn crossing ib_tc vdd 0 timing_comparator
Ccrossing crossing 0 60f
XCw_shp shp 0 cparasitic c=8f
XCw_shn shn 0 cparasitic c=8f
XCw_trimp trimp 0 cparasitic c=8f
XCw_trimn trimn 0 cparasitic c=8f

.control
{analysis}
wrdata {data} v(crossing)
.endc
.end
"""


class CalibrationError(RuntimeError):
    """A trip or a decision that the runs could not give."""


def trim_sources(code, vdd):
    lines = []
    for bit in range(BITS):
        level = vdd if code >> bit & 1 else 0.0
        lines.append(f"Vtrim{bit} trim{bit}_source 0 {level}")
        lines.append(f"Rtrim{bit} trim{bit}_source trim{bit} 1k")
    return "\n".join(lines) + "\n"


def deck(code, cal, analysis, data, vdd):
    return DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       cal_volts=vdd if cal else 0.0, trim_sources=trim_sources(code, vdd),
                       analysis=analysis, data=data)


def read_columns(path):
    """The (x, value) pairs that wrdata wrote for one vector."""
    data = spice.read_table(path, 1)
    return data[:, 0], data[:, 1]


def falling_trip(level, voltage, half):
    """Where crossing first falls through half as the input sweeps downward.

    level holds the swept differential in sweep order, highest first.
    """
    low = voltage < half
    if low[0] or not low.any():
        raise CalibrationError("the comparator does not switch inside the sweep")
    at = int(np.argmax(low))
    above, below = voltage[at - 1] - half, voltage[at] - half
    return level[at - 1] + (level[at] - level[at - 1]) * above / (above - below)


def majority(samples):
    """True when most of an odd number of samples are high."""
    if len(samples) % 2 == 0:
        raise ValueError("a majority needs an odd number of samples")
    return int(np.count_nonzero(samples)) * 2 > len(samples)


def search(decide):
    """Successive approximation that the start-up logic runs.

    decide(code) is True while the comparator, with cal high, reads the
    shorted input as positive, that is while the calibration trip at that
    code lies below zero. The search keeps each bit for which it does, so it
    ends on the largest such code.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if decide(trial):
            code = trial
    return code


class Bench:
    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        self.runs = 0

    def simulate(self, code, cal, analysis):
        self.runs += 1
        name = f"run{self.runs:02d}"
        data = f"{name}.dat"
        spice.run(deck(code, cal, analysis, data, self.vdd), self.folder, name)
        return read_columns(self.folder / data)

    def trip(self, code, cal):
        """Differential input at which crossing falls, narrowed in three DC passes."""
        center = 0.0
        for width, step in PASSES:
            level, voltage = self.simulate(code, cal, f"dc Vdif {center + width} {center - width} {-step}")
            center = falling_trip(level, voltage, self.vdd / 2)
        return center

    def decide(self, code):
        """Majority of the crossing samples at one code with cal high and the input shorted."""
        stop = SETTLE + VOTES * CLOCK
        time, voltage = self.simulate(code, True, f"tran 1n {stop} 0 2n")
        moments = SETTLE + CLOCK * np.arange(VOTES)
        if time[-1] < moments[-1]:
            raise CalibrationError(f"code {code}: transient ended at {time[-1]:.3g} s")
        return majority(np.interp(moments, time, voltage) > self.vdd / 2)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            print(f"error: {name} is not set")
            return 1
    bench = Bench(folder, vdd)
    try:
        before = (bench.trip(15, False) + bench.trip(16, False)) / 2
        decisions = {}

        def decide(code):
            decisions[code] = bench.decide(code)
            return decisions[code]

        code = search(decide)
        residual = bench.trip(code, False)
    except (spice.SimulationError, spice.OutputError, CalibrationError) as problem:
        print(f"error: {problem}")
        return 1
    for trial, high in decisions.items():
        print(f"decision at code {trial}: {'keep' if high else 'drop'}")
    print(f"offset_before_mv = {before * 1e3:.4f}")
    print(f"search_code = {code}")
    print(f"search_residual_signed_mv = {residual * 1e3:.4f}")
    print(f"search_residual_mv = {abs(residual) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
