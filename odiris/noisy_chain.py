"""Stop errors and jitter of the whole circuit with seeded noise sized from .noise.

Run by signoff as a command bench at one corner, with the corner's models in
SIGNOFF_HEADER and the cells in SIGNOFF_NETLIST. The start-up search runs
through d_cosim as in the chain, then many windows of every case follow. Two
seeded sources stand for the noise that ngspice's devices do not make in a
transient: the front end's input-referred noise as a current at pd, and the
timing path's own noise between the shaper's refp and refn. Both follow the
.noise spectra of the same corner, and both are on only around each pulse.
The windows are shared among decks, each with its own search, of which a
few are simulated at a time. The stop latch as it was before the qualification by the undelayed
crossing runs beside the current one, and its errors are printed too.
"""

import argparse
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from odiris import calibration, chain, chain_cases, spice
from odiris.chain_cases import Case
from odiris.edges import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells" / "odiris.spice"
HARNESS = ROOT / "benches" / "harness.sp"
LANDED = ROOT / "benches" / "stop_latch_landed.spice"
COSIM = ROOT / "benches" / "cosim.sp"
LOGIC = ROOT / "build" / "offset_search_cosim.vvp"

SEED = 2024
WINDOWS = 40              # noisy windows of each stop case
OTHER_WINDOWS = 8         # noisy windows of each case that must not stop
QUIET = 1                 # noiseless windows of each stop case and deck, ahead of the noisy ones
DECKS = 4                 # decks, each with its own start-up search
WORKERS = 2               # decks simulated at a time
CODE = 16                 # trim code of the .noise runs

# NOISE RECORDS
STEP_PS = 60.0            # PWL point spacing
TOP_HZ = 5e9              # the records hold no noise above this
NOISE_BEFORE_NS = 4.0     # noise on from this long before each pulse
NOISE_AFTER_NS = 6.5      # until this long after it, past the latest sampling edge
TAPER_NS = 0.5            # raised-cosine ends
NOISE_FROM_HZ, NOISE_TO_HZ = 1e5, 2e10
CAPTURED = 0.9            # least share of the .noise output power below TOP_HZ
SOURCE_TOLERANCE = 0.05   # rms of a source in the run against its records
FLAT_HZ = 10e6            # gains read here, as in the calibration

# JUDGEMENT
# A stop counts as early when it comes more than EARLY_PS ahead of the same case's noiseless stop.
# That is about four times the largest jitter that the model gives (76 ps at ss_hot), and far
# less than the 2.6 ns by which a noise edge ahead of the first lobe moves it.
EARLY_PS = 300.0
JITTER_CASES = {"jitter_2ua_ps": "2uA", "jitter_20ua_gc_ps": "20uA_gc"}

STOP_CASES = [Case("2uA", 2.0), Case("6.3uA", 6.3), Case("20uA", 20.0),
              Case("20uA_gc", 20.0, gc=1), Case("63uA_gc", 63.0, gc=1), Case("200uA_gc", 200.0, gc=1)]
QUIET_CASES = [Case("0.5uA", 0.5), Case("none"), Case("none_gc", gc=1)]

FILE = "noisy_chain.dat"
VECTORS = chain.VECTORS + ["crossing", "pd_noise", "ref_noise", "stop_landed"]
SAVED = ("@ipd[current] v(stop) v(rearm) v(gc) v(xdut.xlatch.sample) v(xdut.arm) v(vdd) v(trim0) v(trim1) "
         "v(trim2) v(trim3) v(trim4) v(xdut.trimp) v(xdut.trimn) v(cal) v(override_source) v(crossing) "
         "@inoise[current] v(refp) v(vref) v(stop_landed)")
WRITTEN = SAVED.replace("v(refp) v(vref)", "v(refp,vref)")

SMALL_SIGNAL_DECK = """\
Noisy chain: .noise of the whole circuit, gain control {setting}
.include {header}
.include {netlist}
.include {root}/cells/odiris.spice
.include {root}/benches/harness.sp

* BOARD
Vsupply vdd_source 0 {{vdd}}
Iref 0 iref 50u
Vgc gc_source 0 {gc}
Vrearm rearm_source 0 {{vdd}}
Vcal cal_source 0 0
{trim}
Varm_th arm_th_source 0 0.2
Ipd 0 pd dc 0 ac 1

.control
noise v(xdut.selp,xdut.seln) Ipd dec 20 {low} {high}
setplot noise1
wrdata {select} onoise_spectrum inoise_spectrum
noise v(xdut.trimp,xdut.trimn) Ipd dec 20 {low} {high}
setplot noise3
wrdata {gain_input} onoise_spectrum inoise_spectrum
noise v(xdut.xtiming.s3p,xdut.xtiming.s3n) Ipd dec 20 {low} {high}
setplot noise5
wrdata {comparator} onoise_spectrum inoise_spectrum
.endc
.end
"""

TRANSIENT_DECK = """\
Noisy chain: start-up search, then {count} windows with seeded noise
.include {header}
.include {netlist}
.include {landed}
.include odiris_noisy.spice
.include harness_noisy.sp
.include {cosim}
.model offset_search d_cosim simulation="ivlng" sim_args=["{logic}"] delay=0.2n
.option klu xtrtol=7

Varm_th arm_th_source 0 0.2
{stimulus}
.control
save {saved}
run
wrdata {data} {written}
.endc
.end
"""


class NoisyChainError(RuntimeError):
    """A run, a case or a measure that the figures cannot do without."""


# SCHEDULE

@dataclass
class Slot:
    case: Case
    noisy: bool


def schedule(windows=WINDOWS, others=OTHER_WINDOWS, quiet=QUIET):
    """Windows of one deck in time order: gc off, then gc on, each setting's noiseless windows first.

    The cases take turns so that a slow drift does not fall on one case.
    """
    slots = []
    for gc in (0, 1):
        stops = [case for case in STOP_CASES if case.gc == gc]
        rest = [case for case in QUIET_CASES if case.gc == gc]
        slots += [Slot(case, False) for _ in range(quiet) for case in stops]
        for turn in range(max(windows, others)):
            slots += [Slot(case, True) for case in stops if turn < windows]
            slots += [Slot(case, True) for case in rest if turn < others]
    return slots


# NOISE

def shaped_noise(frequency, density, count, step, generator, top=TOP_HZ):
    """count Gaussian samples step apart whose one-sided density follows density(frequency).

    density is in units per root hertz on a rising frequency axis, read
    log-log between its points and held beyond them. Nothing is left above
    top. The spectrum is lifted by 1/sinc^2 so that the PWL source, which
    joins the samples by straight lines, keeps the density up to top.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise NoisyChainError("a noise spectrum needs a rising, positive frequency axis")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoisyChainError("a noise spectrum holds a negative or non-finite density")
    length = count + count % 2
    bins = np.fft.rfftfreq(length, step)
    inside = (bins > 0) & (bins <= top)
    wanted = np.zeros_like(bins)
    logs = np.log(np.maximum(density, 1e-300))
    wanted[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), logs))
    wanted[inside] /= np.sinc(bins[inside] * step) ** 2
    spectrum = np.fft.rfft(generator.standard_normal(length)) * wanted / np.sqrt(2 * step)
    return np.fft.irfft(spectrum, length)[:count]


def band_rms(frequency, density, top=TOP_HZ):
    """rms of a density integrated up to top."""
    inside = frequency <= top
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def taper(count, step, ends=TAPER_NS * 1e-9):
    """Raised-cosine ends of a noise window."""
    time = np.arange(count) * step
    rise = np.clip(time / ends, 0, 1)
    fall = np.clip((time[-1] - time) / ends, 0, 1)
    return (0.5 - 0.5 * np.cos(np.pi * rise)) * (0.5 - 0.5 * np.cos(np.pi * fall))


def noise_pwl(starts_ns, records, step_ns):
    """PWL points of a source that carries one record from each start and is zero elsewhere."""
    points = [(0.0, 0.0)]
    for start, record in zip(starts_ns, records):
        times = start + np.arange(len(record)) * step_ns
        points.append((start - step_ns, 0.0))
        points += list(zip(times, record))
        points.append((times[-1] + step_ns, 0.0))
    return " ".join(f"{time:.4f}n {value:.4e}" for time, value in points)


@dataclass
class Spectra:
    """Input-referred densities at one corner and what follows from them."""
    frequency: np.ndarray
    front_end: dict              # gc -> density at pd (A/sqrt(Hz))
    to_gain_input: dict          # gc -> gain from pd to the gain-stage input (Ohm)
    front_end_1g_na: dict        # gc -> integrated to 1 GHz over the midband gain, as the noise rows
    timing_frequency: np.ndarray
    timing: np.ndarray           # density at the gain-stage input (V/sqrt(Hz))
    timing_rms: float            # as the calibration sizes it
    gain_input_rms: dict = field(default_factory=dict)   # gc -> rms at the gain-stage input, both sources


# WIRING

def noisy_cells(text):
    """The top level with the shaper's refp taken out as a port, so a source can sit between it and vref.

    The landed stop latch runs beside the current one on the same inputs.
    """
    head = ".subckt odiris pd vdd vss iref gc arm_th rearm stop cal trim0 trim1 trim2 trim3 trim4 crossing"
    shaper = "Xshaper selp seln vref vref trimp"
    latch = "Xlatch arm crossing rearm cal stop vdd vss stop_latch"
    if text.count(head) != 1 or text.count(shaper) != 1 or text.count(latch) != 1:
        raise NoisyChainError("the top level no longer has the wiring that the noise source splits")
    text = text.replace(head, head.replace("subckt odiris", "subckt odiris_noisy") + " vref refp stop_landed")
    text = text.replace(latch, "Xlanded arm crossing rearm cal stop_landed vdd vss stop_latch_landed\n" + latch)
    return text.replace(shaper, "Xshaper selp seln refp vref trimp")


def noisy_harness(text):
    dut = "Xdut pd vdd 0 iref gc arm_th rearm stop cal trim0 trim1 trim2 trim3 trim4 crossing odiris"
    if text.count(dut) != 1:
        raise NoisyChainError("the harness no longer instantiates the top level as the noise wiring expects")
    return text.replace(dut, dut.replace(" odiris", " vref refp stop_landed odiris_noisy")) + \
        "Cstop_landed stop_landed 0 1p\n"


# RUNS

class Runs:
    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]

    def front_end(self, gc):
        """Front-end density at pd, and the gain from pd to the gain-stage input, at one setting."""
        name = f"noise_gc_{'on' if gc else 'off'}"
        trim = "\n".join(f"Vtrim{bit} trim{bit}_source 0 {'{vdd}' if CODE >> bit & 1 else 0}" for bit in range(5))
        deck = SMALL_SIGNAL_DECK.format(
            setting="on" if gc else "off", header=self.header, netlist=self.netlist, root=ROOT,
            gc="{vdd}" if gc else "0", trim=trim, low=NOISE_FROM_HZ, high=NOISE_TO_HZ,
            select=f"{name}_select.dat", gain_input=f"{name}_gain_input.dat",
            comparator=f"{name}_comparator.dat")
        spice.run(deck, self.folder, name)
        select = spice.read_table(self.folder / f"{name}_select.dat", 2)
        gain_input = spice.read_table(self.folder / f"{name}_gain_input.dat", 2)
        comparator = spice.read_table(self.folder / f"{name}_comparator.dat", 2)
        if not (len(select) == len(gain_input) == len(comparator)) or \
                not np.allclose(select[:, 0], gain_input[:, 0]) or not np.allclose(select[:, 0], comparator[:, 0]):
            raise NoisyChainError(f"{name}: the .noise runs have different frequency axes")
        frequency = select[:, 0]
        if frequency[0] > NOISE_FROM_HZ * 1.01 or frequency[-1] < NOISE_TO_HZ * 0.99:
            raise NoisyChainError(f"{name}: the .noise run did not cover {NOISE_FROM_HZ:g} to {NOISE_TO_HZ:g} Hz")
        density = select[:, 3]
        if np.any(density <= 0) or np.any(gain_input[:, 3] <= 0) or np.any(comparator[:, 3] <= 0):
            raise NoisyChainError(f"{name}: zero input-referred density")
        gain = gain_input[:, 1] / gain_input[:, 3]
        captured(frequency, density * comparator[:, 1] / comparator[:, 3], name)
        midband = select[:, 1] / density
        flat = int(np.argmin(np.abs(frequency - FLAT_HZ)))
        below = frequency <= 1e9
        referred = np.sqrt(np.trapezoid(select[below, 1] ** 2, frequency[below])) / midband[flat]
        return frequency, density, gain, referred

    def timing(self):
        """The timing path's own density at the gain-stage input, with cal low, from the calibration's deck."""
        analysis = (f"noise {calibration.NOISE_OUTPUT} Vdif dec 20 {NOISE_FROM_HZ} {NOISE_TO_HZ}\n"
                    "setplot noise1\nwrdata DATA onoise_spectrum inoise_spectrum")
        text = calibration.deck(calibration.fixed_controls(CODE, False, self.vdd), analysis, "0 ac 1")
        spice.run(text.replace("DATA", "noise_timing.dat"), self.folder, "noise_timing")
        data = spice.read_table(self.folder / "noise_timing.dat", 2)
        frequency, output, referred = data[:, 0], data[:, 1], data[:, 3]
        if frequency[-1] < NOISE_TO_HZ * 0.99 or np.any(referred <= 0):
            raise NoisyChainError("the timing path's .noise run did not cover its band")
        captured(frequency, output, "noise_timing")
        flat = int(np.argmin(np.abs(frequency - FLAT_HZ)))
        rms = np.sqrt(np.trapezoid(output ** 2, frequency)) / (output[flat] / referred[flat])
        return frequency, referred, float(rms)

    def spectra(self):
        front, gains, referred = {}, {}, {}
        frequency = None
        for gc in (0, 1):
            frequency, front[gc], gains[gc], referred[gc] = self.front_end(gc)
        timing_frequency, timing, timing_rms = self.timing()
        spectra = Spectra(frequency, front, gains, {gc: referred[gc] * 1e9 for gc in front},
                          timing_frequency, timing, timing_rms)
        for gc in (0, 1):
            front_at_input = band_rms(frequency, front[gc] * gains[gc], top=np.inf)
            spectra.gain_input_rms[gc] = float(np.hypot(front_at_input, timing_rms))
        return spectra

    def transient(self, slots, spectra, seed, folder):
        """The start-up search and a deck's windows; returns the waveforms, window starts and noise records."""
        folder = Path(folder)
        folder.mkdir(exist_ok=True)
        cases = [slot.case for slot in slots]
        starts, _ = chain_cases.timeline(cases)
        stimulus = chain_cases.write(cases, chain_cases.FINE_PS, chain_cases.MAX_PS)
        records = noise_records(slots, starts, spectra, seed)
        noisy = [start + chain_cases.PULSE_AT_NS - NOISE_BEFORE_NS for start, slot in zip(starts, slots) if slot.noisy]
        stimulus += chain_cases.wrap(f"Inoise 0 pd PWL({noise_pwl(noisy, records['pd'], STEP_PS * 1e-3)})") + "\n"
        stimulus += chain_cases.wrap(f"Vref_noise refp vref PWL({noise_pwl(noisy, records['ref'], STEP_PS * 1e-3)})") + "\n"

        (folder / "odiris_noisy.spice").write_text(noisy_cells(CELLS.read_text()))
        (folder / "harness_noisy.sp").write_text(noisy_harness(HARNESS.read_text()))
        shutil.copyfile(LOGIC, folder / LOGIC.name)
        deck = TRANSIENT_DECK.format(count=len(slots), header=self.header, netlist=self.netlist, cosim=COSIM,
                                     landed=LANDED,
                                     logic=LOGIC.name, stimulus=stimulus, saved=SAVED,
                                     written=WRITTEN, data=FILE)
        spice.run(deck, folder, "noisy_chain")
        waves = read_wrdata(folder / FILE, VECTORS)
        return waves, starts, records


def captured(frequency, output, name):
    """Fail when the records' band would leave out much of a source's noise at the comparator."""
    total = np.trapezoid(output ** 2, frequency)
    inside = frequency <= TOP_HZ
    share = np.trapezoid(output[inside] ** 2, frequency[inside]) / total if total > 0 else 0.0
    if share < CAPTURED:
        raise NoisyChainError(f"{name}: only {share:.1%} of the output noise lies below {TOP_HZ / 1e9:g} GHz")


def noise_records(slots, starts, spectra, seed):
    """One tapered record of each source for every noisy window, from one long record per source and setting."""
    step = STEP_PS * 1e-12
    count = int(round((NOISE_BEFORE_NS + NOISE_AFTER_NS) * 1e3 / STEP_PS)) + 1
    generator = np.random.default_rng(seed)
    noisy = [slot for slot in slots if slot.noisy]
    ends = taper(count, step)

    reference = shaped_noise(spectra.timing_frequency, spectra.timing, count * len(noisy), step, generator)
    front = {}
    for gc in (0, 1):
        windows = sum(1 for slot in noisy if slot.case.gc == gc)
        record = shaped_noise(spectra.frequency, spectra.front_end[gc], count * max(windows, 1), step, generator)
        front[gc] = iter(record.reshape(-1, count))
    records = {"pd": [], "ref": []}
    for index, slot in enumerate(noisy):
        records["ref"].append(reference[index * count:(index + 1) * count] * ends)
        records["pd"].append(next(front[slot.case.gc]) * ends)
    return records


# JUDGEMENT

@dataclass
class Tally:
    early: int = 0
    missed: int = 0
    extra: int = 0
    notes: list = field(default_factory=list)


def match(windows, slots, starts_ns):
    """Pair every planned window with the rearm window that the run shows at its time."""
    paired = []
    for slot, start in zip(slots, starts_ns):
        near = [w for w in windows if abs(w.start - start * 1e-9) < 1e-9]
        if len(near) != 1:
            raise NoisyChainError(f"no rearm window at {start:.0f} ns for {slot.case.name}")
        window = near[0]
        if window.gc != slot.case.gc:
            raise NoisyChainError(f"window at {start:.0f} ns ran with gc {window.gc}, planned {slot.case.gc}")
        if abs(window.amplitude_ua - slot.case.amplitude_ua) > 0.05 * max(slot.case.amplitude_ua, 1.0):
            raise NoisyChainError(f"window at {start:.0f} ns saw {window.amplitude_ua:.2f} uA, planned "
                                  f"{slot.case.amplitude_ua:g} uA")
        if window.cal:
            raise NoisyChainError(f"cal was high in the window at {start:.0f} ns")
        paired.append((slot, window))
    return paired


def references(paired):
    """Noiseless stop delay of every stop case, in ps."""
    found = {}
    for slot, window in paired:
        if slot.noisy or slot.case.amplitude_ua < chain.STOP_ABOVE_UA:
            continue
        if len(window.stops) != 1 or window.delay_ps is None:
            raise NoisyChainError(f"the noiseless {slot.case.name} window at {window.start * 1e9:.0f} ns has "
                                  f"{len(window.stops)} stops, expected one")
        found.setdefault(slot.case.name, []).append(window.delay_ps)
    missing = [case.name for case in STOP_CASES if case.name not in found]
    if missing:
        raise NoisyChainError("no noiseless stop for " + ", ".join(missing))
    return {name: float(np.mean(delays)) for name, delays in found.items()}


def judge(paired, reference, outside=0, early_ps=EARLY_PS):
    """Early, missed and extra stops over the noisy windows, and the on-time delays of each stop case.

    A stop case's window must stop exactly once, no more than early_ps ahead
    of its noiseless stop; any other window must not stop at all. Stops while
    rearm is high are extra.
    """
    tally = Tally(extra=outside)
    delays = {}
    for slot, window in paired:
        if not slot.noisy:
            continue
        name = slot.case.name
        if slot.case.amplitude_ua < chain.STOP_ABOVE_UA:
            if window.stops:
                tally.extra += len(window.stops)
                tally.notes.append(f"{name} window at {window.start * 1e9:.0f} ns: {len(window.stops)} stops")
            continue
        if not window.stops:
            tally.missed += 1
            tally.notes.append(f"{name} window at {window.start * 1e9:.0f} ns: no stop")
            continue
        tally.extra += len(window.stops) - 1
        if len(window.stops) > 1:
            tally.notes.append(f"{name} window at {window.start * 1e9:.0f} ns: {len(window.stops)} stops")
        lead = reference[name] - window.delay_ps
        if lead > early_ps:
            tally.early += 1
            tally.notes.append(f"{name} window at {window.start * 1e9:.0f} ns: stop {lead:.0f} ps early")
        else:
            delays.setdefault(name, []).append(window.delay_ps)
    return tally, delays


def jitter_ps(delays, name, least=10):
    values = delays.get(name, [])
    if len(values) < least:
        raise NoisyChainError(f"{name}: {len(values)} on-time stops, too few for its jitter")
    return float(np.std(values, ddof=1))


def latch_delays(paired, time, crossing, stop, vdd):
    """From crossing falling at the zero crossing to stop rising, in the noiseless windows, in ps."""
    falls = crossings(time, crossing, vdd / 2, "fall")
    found = {}
    for slot, window in paired:
        if slot.noisy or not window.stops:
            continue
        edge = window.stops[0]
        before = falls[(falls >= window.pulse_start) & (falls < edge)]
        if len(before) == 0:
            raise NoisyChainError(f"{slot.case.name}: no fall of crossing ahead of its stop")
        found.setdefault(slot.case.name, []).append((edge - before[-1]) * 1e12)
    return {name: float(np.mean(values)) for name, values in found.items()}


def lobe_margins(paired, waves, vdd):
    """How long crossing stays low past the sampling edge that set stop, in the noiseless windows, in ps.

    The qualified latch needs crossing still low at that edge. A crossing that
    idles low after the second lobe counts to the end of its window.
    """
    time = waves["time"]
    falls = crossings(time, waves["crossing"], vdd / 2, "fall")
    rises = crossings(time, waves["crossing"], vdd / 2, "rise")
    samples = crossings(time, waves["sample"], vdd / 2, "fall")
    found = {}
    for slot, window in paired:
        if slot.noisy or not window.stops:
            continue
        edge = window.stops[0]
        zero = falls[(falls >= window.pulse_start) & (falls < edge)]
        taken = samples[(samples >= window.pulse_start) & (samples < edge)]
        if len(zero) == 0 or len(taken) == 0:
            raise NoisyChainError(f"{slot.case.name}: no crossing or sampling edge ahead of its stop")
        after = rises[(rises > zero[-1]) & (rises <= window.end)]
        back = after[0] if len(after) else window.end
        found.setdefault(slot.case.name, []).append((back - taken[-1]) * 1e12)
    return {name: float(min(values)) for name, values in found.items()}


def windowed_rms(time, value, slots, starts_ns):
    """rms of a source at its PWL points over the middle of its noisy windows, where the taper is flat."""
    count = int(round((NOISE_BEFORE_NS + NOISE_AFTER_NS) * 1e3 / STEP_PS)) + 1
    edge = int(round(TAPER_NS * 1e3 / STEP_PS))
    pieces = []
    for slot, start in zip(slots, starts_ns):
        if not slot.noisy:
            continue
        begin = (start + chain_cases.PULSE_AT_NS - NOISE_BEFORE_NS) * 1e-9
        grid = begin + np.arange(edge, count - edge) * STEP_PS * 1e-12
        pieces.append(np.interp(grid, time, value))
    return float(np.sqrt(np.mean(np.concatenate(pieces) ** 2)))


@dataclass
class Latch:
    """Stops of one latch over every deck."""
    tally: Tally = field(default_factory=Tally)
    delays: dict = field(default_factory=dict)
    references: dict = field(default_factory=dict)
    paired: list = field(default_factory=list)
    failed: list = field(default_factory=list)

    def add(self, waves, vdd, slots, starts, stop, deck):
        copy = dict(waves, stop=waves[stop])
        windows, _, outside = chain.analyse(copy, vdd)
        paired = match(windows, slots, starts)
        reference = references(paired)
        tally, delays = judge(paired, reference, outside)
        self.tally.early += tally.early
        self.tally.missed += tally.missed
        self.tally.extra += tally.extra
        self.tally.notes += [f"deck {deck}: {note}" for note in tally.notes]
        for name, values in delays.items():
            self.delays.setdefault(name, []).extend(values)
        for name, value in reference.items():
            self.references.setdefault(name, []).append(value)
        self.paired += paired
        return paired


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--windows", type=int, default=WINDOWS, help="noisy windows of each stop case")
    parser.add_argument("--others", type=int, default=OTHER_WINDOWS,
                        help="noisy windows of each case that must not stop")
    parser.add_argument("--decks", type=int, default=DECKS, help="decks, each with its own start-up search")
    parser.add_argument("--workers", type=int, default=WORKERS, help="decks simulated at a time")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if name not in os.environ:
            print(f"error: {name} is not set")
            return 1
    if not LOGIC.is_file():
        print(f"error: {LOGIC} is missing; make cosim builds it")
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    per_deck = math.ceil(args.windows / args.decks)
    others = math.ceil(args.others / args.decks)
    runs = Runs(folder, vdd)
    current, landed = Latch(), Latch()
    latch, margins, slopes, counts = {}, {}, {}, {}
    sources, planned = {"pd": [], "ref": []}, {"pd": [], "ref": []}
    try:
        spectra = runs.spectra()

        def deck(index):
            slots = schedule(per_deck, others)
            return (slots,) + runs.transient(slots, spectra, SEED + index, folder / f"deck{index}")

        with ThreadPoolExecutor(min(args.workers, args.decks)) as pool:
            results = list(pool.map(deck, range(args.decks)))
        for index, (slots, waves, starts, records) in enumerate(results):
            paired = current.add(waves, vdd, slots, starts, "stop", index)
            try:
                landed.add(waves, vdd, slots, starts, "stop_landed", index)
            except NoisyChainError as problem:
                landed.failed.append(f"deck {index}: {problem}")
            for name, value in latch_delays(paired, waves["time"], waves["crossing"], waves["stop"], vdd).items():
                latch.setdefault(name, []).append(value)
            for name, value in lobe_margins(paired, waves, vdd).items():
                margins[name] = min(value, margins.get(name, value))
            for slot, window in paired:
                if not slot.noisy and slot.case.amplitude_ua >= chain.STOP_ABOVE_UA:
                    if window.slope is None:
                        raise NoisyChainError(f"{slot.case.name}: no zero-crossing slope in its noiseless window")
                    slopes.setdefault(slot.case.name, window.slope)
            sources["pd"].append(windowed_rms(waves["time"], waves["pd_noise"], slots, starts))
            sources["ref"].append(windowed_rms(waves["time"], waves["ref_noise"], slots, starts))
            edge = int(round(TAPER_NS * 1e3 / STEP_PS))
            for key in planned:
                planned[key] += [record[edge:-edge] for record in records[key]]
            for slot in slots:
                key = (slot.case.name, slot.noisy)
                counts[key] = counts.get(key, 0) + 1
        jitters = {figure: jitter_ps(current.delays, name) for figure, name in JITTER_CASES.items()}
        rms = {key: float(np.sqrt(np.mean(np.concatenate(value) ** 2))) for key, value in planned.items()}
        for key, unit in (("pd", "A"), ("ref", "V")):
            if abs(np.mean(sources[key]) / rms[key] - 1) > SOURCE_TOLERANCE:
                raise NoisyChainError(f"the {key} source ran at {np.mean(sources[key]):.3e} {unit} rms, its records "
                                      f"hold {rms[key]:.3e} {unit}")
    except (spice.SimulationError, spice.OutputError, WaveformError, NoisyChainError,
            calibration.CalibrationError) as problem:
        print(f"error: {problem}")
        return 1

    # SOURCES
    for gc in (0, 1):
        setting = "on" if gc else "off"
        print(f"note: front end with gc {setting}: {spectra.front_end_1g_na[gc]:.1f} nA to 1 GHz over the midband "
              f"gain, {band_rms(spectra.frequency, spectra.front_end[gc]) * 1e9:.1f} nA in the records' band, "
              f"{spectra.gain_input_rms[gc] * 1e3:.4f} mV rms at the gain-stage input with the timing path's own")
    print(f"note: timing path's own noise {spectra.timing_rms * 1e3:.4f} mV rms at the gain-stage input, "
          f"{band_rms(spectra.timing_frequency, spectra.timing) * 1e3:.3f} mV between refp and refn in the "
          f"records' band")
    print(f"note: sources in the run {np.mean(sources['pd']) * 1e9:.1f} nA and {np.mean(sources['ref']) * 1e3:.3f} mV "
          f"rms, records {rms['pd'] * 1e9:.1f} nA and {rms['ref'] * 1e3:.3f} mV, points {STEP_PS:g} ps apart")

    # WINDOWS
    print(f"windows in {args.decks} decks: " + ", ".join(f"{name} {count}{'' if noisy else ' noiseless'}"
                                                         for (name, noisy), count in counts.items()))
    for note in current.tally.notes:
        print(note)
    for note in landed.tally.notes:
        print(f"landed latch, {note}")
    for case in STOP_CASES:
        values = current.delays.get(case.name, [])
        spread = np.std(values, ddof=1) if len(values) > 1 else float("nan")
        print(f"{case.name}: noiseless stop {np.mean(current.references[case.name]) / 1e3:.4f} ns after the pulse, "
              f"{len(values)} on time, rms {spread:.1f} ps, slope {slopes[case.name] * 1e-6:.2f} mV/ns, "
              f"crossing to stop {np.mean(latch[case.name]):.0f} ps, crossing low {margins[case.name]:.0f} ps "
              f"past the sampling edge")

    # FIGURES
    print(f"early_stops = {current.tally.early}")
    print(f"missed_stops = {current.tally.missed}")
    print(f"extra_stops = {current.tally.extra}")
    for figure, name in JITTER_CASES.items():
        gc = next(case.gc for case in STOP_CASES if case.name == name)
        estimate = spectra.gain_input_rms[gc] / slopes[name] * 1e12
        print(f"{figure} = {jitters[figure]:.1f}")
        print(f"{figure.replace('_ps', '_estimate_ps')} = {estimate:.1f}")
    delays = [np.mean(values) for values in latch.values()]
    print(f"latch_delay_min_ps = {min(delays):.0f}")
    print(f"latch_delay_max_ps = {max(delays):.0f}")
    print(f"lobe_margin_ps = {min(margins.values()):.0f}")
    # the landed latch is only reported, and a deck that it could not judge is named
    for problem in landed.failed:
        print(f"note: landed latch not judged in {problem}")
    if not landed.failed:
        print(f"landed_early_stops = {landed.tally.early}")
        print(f"landed_missed_stops = {landed.tally.missed}")
        print(f"landed_extra_stops = {landed.tally.extra}")
    print("note: the noise is an estimate from .noise densities, injected as seeded sources, because ngspice's "
          "devices are silent in a transient")
    return 0


if __name__ == "__main__":
    sys.exit(main())
