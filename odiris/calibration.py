"""Offset before trim and the start-up search, on the shaper, timing comparator and bias.

Run by signoff as a command bench, once for each corner and mismatch sample,
with the sample's models in SIGNOFF_HEADER and the cells in SIGNOFF_NETLIST.
The search is the start-up logic itself, compiled by Icarus and run through
d_cosim with the gain-stage input shorted. With --noisy, the gain-stage
input's own noise, sized from a .noise run of the same blocks, is added as a
random source seeded by the header, to show that the majority vote holds.
"""

import argparse
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from odiris import spice
from odiris.chain_cases import CLOCK_NS, SEARCH_CLOCKS

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "benches" / "cosim.sp"
LOGIC = ROOT / "build" / "offset_search_cosim.vvp"

BITS = 5
RESET_NS = 100.0                       # rst_n released once the bias has settled
MARGIN_NS = 200.0

# DC passes that narrow a trip: half-width and step, in volts
PASSES = [(15e-3, 0.5e-3), (0.3e-3, 10e-6), (12e-6, 0.2e-6)]

# noise: the comparator's third stage is still linear within a few LSB of the trip
NOISE_OUTPUT = "v(xcomparator.s3p, xcomparator.s3n)"
NOISE_FLAT_HZ = 10e6                   # the gain and the white density are read here
NOISE_CODE = 16                        # mid-range; the noise hardly moves with the code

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
Vdif dif 0 {differential}
Erp refp vref dif 0 0.5
Ern refn vref dif 0 -0.5

* TIA OUTPUTS AT REST
Vtia tia 0 0.6
Rtp tia inp 100
Rtn tia inn 100

* CONTROLS
Rcal cal_source cal 1k
{controls}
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
.endc
.end
"""


class CalibrationError(RuntimeError):
    """A trip, a search or a noise figure that the runs could not give."""


def fixed_controls(code, cal, vdd):
    lines = [f"Vcal cal_source 0 {vdd if cal else 0.0}"]
    for bit in range(BITS):
        lines.append(f"Vtrim{bit} trim{bit}_source 0 {vdd if code >> bit & 1 else 0.0}")
        lines.append(f"Rtrim{bit} trim{bit}_source trim{bit} 1k")
    return "\n".join(lines) + "\n"


def logic_controls(logic=LOGIC.name):
    """The start-up logic on the control pins, reset until RESET_NS.

    ngspice lowercases the model line, so the logic is named relative to the run folder,
    where search() copies it.
    """
    lines = [f"Rtrim{bit} trim{bit}_source trim{bit} 1k" for bit in range(BITS)]
    lines.append(f"Vrst_n rst_n_source 0 PWL(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {{vdd}})")
    lines.append("Voverride override_source 0 0")
    lines += [f"Vvalue{bit} value{bit}_source 0 0" for bit in range(BITS)]
    lines.append(COSIM.read_text())
    # A 1 ns output delay with steps no longer than it lets d_cosim pass every output straight on.
    # With 0.2 ns it cut back the step in which an output came, and when the noise kept the
    # comparator moving ngspice then stepped behind the logic's time, which the Icarus shim
    # reports as a time reversal.
    lines.append(f'.model offset_search d_cosim simulation="ivlng" sim_args=["{logic}"] delay=1n')
    return "\n".join(lines) + "\n"


def deck(controls, analysis, differential="0"):
    return DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       differential=differential, controls=controls, analysis=analysis)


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


def search_outcome(time, trims, cal, done, vdd):
    """The code that the logic left on the trim pins, and the trial codes on the way.

    trims holds the pins from trim4 to trim0. cal must be high when the reset
    is released, then fall exactly once with done high, or the search did not end.
    """
    high = np.array(trims) > vdd / 2
    codes = sum(high[index].astype(int) << (BITS - 1 - index) for index in range(BITS))
    falls = np.count_nonzero((cal[:-1] > vdd / 2) & (cal[1:] <= vdd / 2))
    if falls != 1 or cal[-1] > vdd / 2 or done[-1] < vdd / 2:
        raise CalibrationError(f"the search did not end once: cal fell {falls} times, "
                               f"cal {cal[-1]:.2f} V and done {done[-1]:.2f} V at the end")
    if np.interp(RESET_NS * 1e-9, time, cal) < vdd / 2:
        raise CalibrationError("cal was low when the reset was released")
    start = int(np.searchsorted(time, RESET_NS * 1e-9))
    trials = [int(codes[start])]
    for code in codes[start + 1:]:
        if code != trials[-1]:
            trials.append(int(code))
    return int(codes[-1]), trials


def noise_source(density, total, gain):
    """Input-referred rms noise and its noise bandwidth.

    density is the input-referred white density (V/sqrt(Hz)), total the
    integrated output noise (V^2) and gain the low-frequency gain to that
    output.
    """
    rms = np.sqrt(total) / gain
    return rms, rms ** 2 / density ** 2


def random_source(rms):
    """A random differential that the logic samples as it would sample the input noise.

    The noise decorrelates within a nanosecond, far inside the 20 ns between
    samples, so every sample sees an independent draw of the full rms. One
    draw a clock period gives exactly that, changing 10 ns ahead of each
    rising edge so that the comparator settles. A draw at the noise
    bandwidth would put a breakpoint every 0.7 ns and cost minutes.
    """
    return f"0 TRRANDOM(2 {CLOCK_NS}n 0 {rms:.4g} 0)"


class Bench:
    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        self.runs = 0

    def simulate(self, text, columns):
        self.runs += 1
        name = f"run{self.runs:02d}"
        spice.run(text.replace("DATA", f"{name}.dat"), self.folder, name)
        return spice.read_table(self.folder / f"{name}.dat", columns)

    def trip(self, code, cal):
        """Differential input at which crossing falls, narrowed in three DC passes."""
        center = 0.0
        for width, step in PASSES:
            sweep = f"dc Vdif {center + width} {center - width} {-step}\nwrdata DATA v(crossing)"
            data = self.simulate(deck(fixed_controls(code, cal, self.vdd), sweep), 1)
            center = falling_trip(data[:, 0], data[:, 1], self.vdd / 2)
        return center

    def search(self, differential="0"):
        """Run the start-up logic on the blocks; returns the code found and the trial codes."""
        stop = RESET_NS + SEARCH_CLOCKS * CLOCK_NS + MARGIN_NS
        vectors = "v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cal) v(done)"
        analysis = f"save {vectors}\ntran 1n {stop}n 0 1n\nwrdata DATA {vectors}"
        shutil.copyfile(LOGIC, self.folder / LOGIC.name)
        data = self.simulate(deck(logic_controls(), analysis, differential), 7)
        if data[-1, 0] < stop * 1e-9 * 0.999:
            raise CalibrationError(f"the search run ended at {data[-1, 0] * 1e9:.1f} ns")
        trims = [data[:, 2 * index + 1] for index in range(BITS)]
        return search_outcome(data[:, 0], trims, data[:, 11], data[:, 13], self.vdd)

    def noise(self, code):
        """Input-referred noise with cal high at a code: (rms in V, noise bandwidth in Hz)."""
        analysis = (f"noise {NOISE_OUTPUT} Vdif dec 40 1k 20g\n"
                    "setplot noise1\nwrdata DATA onoise_spectrum inoise_spectrum")
        text = deck(fixed_controls(code, True, self.vdd), analysis, "0 ac 1")
        data = self.simulate(text, 2)
        frequency, output, referred = data[:, 0], data[:, 1], data[:, 3]
        if frequency[-1] < 19e9 or np.any(referred <= 0):
            raise CalibrationError("the noise run did not cover 1 kHz to 20 GHz")
        at = int(np.argmin(np.abs(frequency - NOISE_FLAT_HZ)))
        total = np.trapezoid(output ** 2, frequency)
        return noise_source(referred[at], total, output[at] / referred[at])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--noisy", action="store_true",
                        help="add the gain-stage input's own noise and report the offset that the search leaves")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            print(f"error: {name} is not set")
            return 1
    if not LOGIC.is_file():
        print(f"error: {LOGIC} is missing; make cosim builds it")
        return 1
    bench = Bench(folder, vdd)
    try:
        if args.noisy:
            rms, bandwidth = bench.noise(NOISE_CODE)
            code, trials = bench.search(random_source(rms))
            residual = bench.trip(code, False)
        else:
            before = (bench.trip(15, False) + bench.trip(16, False)) / 2
            code, trials = bench.search()
            residual = bench.trip(code, False)
    except (spice.SimulationError, spice.OutputError, CalibrationError) as problem:
        print(f"error: {problem}")
        return 1
    print("trial codes: " + " ".join(map(str, trials)))
    if args.noisy:
        print(f"noise_rms_uv = {rms * 1e6:.2f}")
        print(f"noise_bandwidth_mhz = {bandwidth * 1e-6:.1f}")
        print(f"search_code_noisy = {code}")
        print(f"offset_noisy_signed_mv = {residual * 1e3:.4f}")
        print(f"offset_noisy_mv = {abs(residual) * 1e3:.4f}")
    else:
        print(f"offset_before_mv = {before * 1e3:.4f}")
        print(f"search_code = {code}")
        print(f"offset_after_signed_mv = {residual * 1e3:.4f}")
        print(f"offset_after_mv = {abs(residual) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
