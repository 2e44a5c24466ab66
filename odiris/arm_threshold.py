"""Arming threshold referred to the TIA output, against the TIA peaks of the 0.5 and 2 uA pulses.

Run by signoff as a command bench, once for each corner and mismatch sample,
with the sample's models in SIGNOFF_HEADER and the cells in SIGNOFF_NETLIST.
The front end runs once for its two peaks and its resting common mode. The
threshold search then drives the arming comparator alone from a source at
that common mode, so the extracted front end is not simulated for every trial.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from odiris import spice

LEVELS = (0.1, 0.2, 0.3)        # V(arm_th) of the search
RATIO = 50                      # threshold at the TIA output is V(arm_th)/RATIO
HALVINGS = 10

# baselines 0.1 ns before each photodiode pulse
BASE_LOW, START_LOW = 1.9e-9, 2e-9
BASE_HIGH, START_HIGH = 7.9e-9, 8e-9

FRONT_DECK = """\
Arming threshold: front end peaks
.include {header}
.include {netlist}
.include {root}/benches/tia_frontend.sp
.option method=gear reltol=1e-4

Vdd vdd 0 {{vdd}}
Vgc_off gc_off 0 0

* PHOTODIODE PULSES
* 0.5 uA at 2 ns and 2 uA at 8 ns, 0.5 ns edges and 1.5 ns FWHM
Vlightshape lightshape 0 pwl(0 0 2n 0 2.5n 0.5 3.5n 0.5 4n 0 8n 0 8.5n 2 9.5n 2 10n 0)
Bpd 0 pd i=1u*v(lightshape)
Xfrontend pd outp outn routp routn selp seln gc_off vdd frontend

.control
save outp outn
tran 20p 12n 0 40p
linearize
wrdata {data} v(outp) v(outn)
.endc
.end
"""

SEARCH_DECK = """\
Arming threshold: search on the arming comparator
.include {header}
.include {netlist}
.option method=gear reltol=1e-4

Vdd vdd 0 {{vdd}}

* TIA-LIKE PULSE
* Trapezoid of 0.5 ns edges and 1.5 ns FWHM at 1 ns through two real poles at 480 MHz, 310 MHz
* overall, as the TIA at the slow corners.
Vshape shape 0 pwl(0 0 1n 0 1.5n 1 2.5n 1 3n 0)
Rpole1 shape pole1 1k
Cpole1 pole1 0 0.332p
Epole1 pole1b 0 pole1 0 1
Rpole2 pole1b pole2 1k
Cpole2 pole2 0 0.332p

* DIFFERENTIAL SOURCE
* Centred on the resting common mode of this sample's TIA outputs. The closed TIA loop has an
* output impedance of 41 Ohm at 50 MHz, 100 Ohm at 150 MHz and 176 Ohm at 450 MHz (tt,
* schematic), so each side gets 100 Ohm.
Vamp amp 0 0
Bsp sp 0 v={common} + 0.5*v(amp)*v(pole2)
Bsn sn 0 v={common} - 0.5*v(amp)*v(pole2)
Rsp sp inp 100
Rsn sn inn 100

* ARMING COMPARATOR UNDER TEST
Iib vdd ib 50u
Vth th_source 0 0.2
Rth th_source arm_th 10k
Xdut inp inn arm_th arm ib vdd 0 arming_comparator
Carm arm 0 10f

.control
save arm pole2
setplot const
let half = {half}
let shape_peak = 0
let levels = vector(3)
let index = 0
let level = 0
let low = 0
let high = 0
let step = 0
let trial = 0
let drive = 0
let armed = 0
let early = 0

* PULSE SHAPE
tran 50p 4.5n 0 50p
let shape_peak = vecmax(v(pole2))
echo "shape_peak $&shape_peak"
destroy all

* BISECTION
* On the amplitude at the TIA output between zero and three times V(arm_th)/50. Both ends are
* tried first, and every trial is printed for the caller to judge.
let levels[0] = {level0}
let levels[1] = {level1}
let levels[2] = {level2}
let index = 0
while index < 3
  let level = levels[index]
  alter vth dc = $&level
  let low = 0
  let high = 3*level/{ratio}
  let step = 0
  while step < {steps}
    let trial = (low + high)/2
    if step = 0
      let trial = high
    end
    if step = 1
      let trial = low
    end
    let drive = trial/shape_peak
    alter vamp dc = $&drive
    tran 50p 4.5n 0 50p
    let armed = vecmax(v(arm)*(time gt 1n)) gt half
    let early = vecmax(v(arm)*(time lt 1n)) gt half
    destroy all
    echo "trial $&level $&trial $&armed $&early"
    if step > 1
      if armed
        let high = trial
      else
        let low = trial
      end
    end
    let step = step + 1
  end
  let index = index + 1
end
.endc
.end
"""

TRIAL = re.compile(r"^trial\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
SHAPE = re.compile(r"^shape_peak\s+(\S+)\s*$", re.MULTILINE)


class ThresholdError(RuntimeError):
    """A peak, a bound or a search that the runs could not give."""


def read_waves(path, count):
    """Time and count vectors from a wrdata file of count vectors on one time axis."""
    data = spice.read_table(path, count)
    time = data[:, 0]
    if any(not np.array_equal(time, data[:, 2 * column]) for column in range(1, count)):
        raise ThresholdError(f"{path}: the vectors do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise ThresholdError(f"{path}: time does not rise")
    return time, [data[:, 2 * column + 1] for column in range(count)]


def peak(time, signal, base_at, start, end=None):
    """Highest rise of signal after start (and before end) above its value at base_at."""
    if not time[0] <= base_at < start < time[-1]:
        raise ThresholdError(f"window from {start:g} s is outside the run to {time[-1]:g} s")
    inside = (time > start) & (time < (time[-1] + 1 if end is None else end))
    return float(np.max(signal[inside]) - np.interp(base_at, time, signal))


def front_end(time, outp, outn):
    """Peaks of the 0.5 and 2 uA pulses and the resting common mode, in volts."""
    differential = outp - outn
    low = peak(time, differential, BASE_LOW, START_LOW, START_HIGH)
    high = peak(time, differential, BASE_HIGH, START_HIGH)
    if low <= 0:
        raise ThresholdError("no TIA peak on the 0.5 uA pulse")
    if high <= low:
        raise ThresholdError("the 2 uA peak is not above the 0.5 uA peak")
    common = float(np.interp(BASE_LOW, time, (outp + outn) / 2))
    return low, high, common


def parse_trials(log):
    """The (level, amplitude, armed, early) of every trial that the search printed."""
    trials = []
    for match in TRIAL.finditer(log):
        try:
            level, amplitude, armed, early = (float(word) for word in match.groups())
        except ValueError:
            raise ThresholdError(f"unreadable trial: {match.group(0).strip()}")
        if armed not in (0, 1) or early not in (0, 1):
            raise ThresholdError(f"trial flags are not 0 or 1: {match.group(0).strip()}")
        trials.append((level, amplitude, bool(armed), bool(early)))
    return trials


def threshold(trials, level, steps=HALVINGS + 2):
    """Midpoint of the highest amplitude that did not arm and the lowest that did.

    The first two trials are the ends of the range, which must arm and must
    not arm. Every trial that armed must lie above every one that did not.
    """
    mine = [trial for trial in trials if abs(trial[0] - level) < 1e-9]
    if len(mine) != steps:
        raise ThresholdError(f"V(arm_th) = {level:g}: {len(mine)} trials, expected {steps}")
    if any(early for _, _, _, early in mine):
        raise ThresholdError(f"V(arm_th) = {level:g}: arm was high before the pulse")
    if not mine[0][2]:
        raise ThresholdError(f"V(arm_th) = {level:g}: no arm at three times the nominal threshold")
    if mine[1][2]:
        raise ThresholdError(f"V(arm_th) = {level:g}: arm without a pulse")
    armed = [amplitude for _, amplitude, high, _ in mine if high]
    quiet = [amplitude for _, amplitude, high, _ in mine if not high]
    if min(armed) <= max(quiet):
        raise ThresholdError(f"V(arm_th) = {level:g}: armed at {min(armed):g} V but not at {max(quiet):g} V")
    return (min(armed) + max(quiet)) / 2


def tracking_error(levels, thresholds):
    """Worst deviation of the thresholds from V(arm_th)/50, in percent."""
    return max(abs(found / (level / RATIO) - 1) * 100 for level, found in zip(levels, thresholds))


def figures(thresholds, peak_low, peak_high):
    """The bench's figures in mV and percent from the three thresholds and two peaks in volts."""
    middle = thresholds[LEVELS.index(0.2)]
    return {
        "threshold_mv": middle * 1e3,
        "track_error_pct": tracking_error(LEVELS, thresholds),
        "margin_low_mv": (middle - peak_low) * 1e3,
        "margin_high_mv": (peak_high - middle) * 1e3,
    }


class Bench:
    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.vdd = vdd

    def deck(self, text, **fields):
        return text.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], **fields)

    def front_end(self):
        data = "front.dat"
        root = Path(__file__).resolve().parents[1]
        spice.run(self.deck(FRONT_DECK, root=root, data=data), self.folder, "front")
        time, (outp, outn) = read_waves(self.folder / data, 2)
        return front_end(time, outp, outn)

    def search(self, common):
        log = spice.run(self.deck(SEARCH_DECK, common=common, half=self.vdd / 2, ratio=RATIO,
                                  steps=HALVINGS + 2, level0=LEVELS[0], level1=LEVELS[1], level2=LEVELS[2]),
                        self.folder, "search")
        shape = SHAPE.search(log)
        if not shape or float(shape.group(1)) <= 0.5:
            raise ThresholdError("the TIA-like pulse did not form")
        trials = parse_trials(log)
        return [threshold(trials, level) for level in LEVELS]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if name not in os.environ:
            print(f"error: {name} is not set")
            return 1
    bench = Bench(folder, float(os.environ["SIGNOFF_VDD"]))
    try:
        peak_low, peak_high, common = bench.front_end()
        thresholds = bench.search(common)
    except (spice.SimulationError, spice.OutputError, ThresholdError) as problem:
        print(f"error: {problem}")
        return 1
    print(f"peak_low_mv = {peak_low * 1e3:.4f}")
    print(f"peak_high_mv = {peak_high * 1e3:.4f}")
    print(f"common_mode_v = {common:.4f}")
    print(f"threshold_100mv_mv = {thresholds[0] * 1e3:.4f}")
    print(f"threshold_300mv_mv = {thresholds[2] * 1e3:.4f}")
    for name, value in figures(thresholds, peak_low, peak_high).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
