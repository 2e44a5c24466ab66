"""Stop edges of the chain bench: errors, walk and arming margin.

Run by signoff after the chain deck, in the project's root, with the deck's
run folder in SIGNOFF_DIR and the corner's supply in SIGNOFF_VDD.
"""

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from odiris.edges import WaveformError, crossing_slope, crossings, intervals, pulses, read_wrdata

# sample is crossing as the stop latch's flip-flop sees it, after its clock delay;
# trimp and trimn are the gain-stage inputs of the shaper
VECTORS = ["ipd", "stop", "rearm", "gc", "sample", "arm", "supply", "trim0", "trim1", "trim2", "trim3", "trim4",
           "trimp", "trimn"]
FILE = "chain.dat"

STOP_ABOVE_UA = 1.8       # one stop expected
NO_STOP_BELOW_UA = 0.7    # no stop allowed
PULSE_FLOOR_UA = 0.02
TIMING_TOLERANCE_PS = 120.0
LATEST_STOP_NS = 10.0
SUPPLY_UP = 0.9         # windows count once the supply is this far up
SLOPE_WINDOW_NS = 6.0   # the zero crossing lies this close after the pulse start

# cases that every chain run must hold: (amplitude in uA, gc)
REQUIRED = [(2.0, 0), (6.3, 0), (20.0, 0), (20.0, 1), (63.0, 1), (200.0, 1), (0.0, 0), (0.0, 1), (0.5, 0)]


@dataclass
class Window:
    start: float
    end: float
    gc: int
    code: int
    amplitude_ua: float = 0.0
    pulse_start: float = None
    stops: list = field(default_factory=list)
    delay_ps: float = None
    margin_ps: float = None
    slope: float = None
    slope_error: str = ""
    verdict: str = ""


def analyse(waves, vdd):
    """Split the run into rearm windows and judge the stop edges in each."""
    time = waves["time"]
    half = vdd / 2
    stops = crossings(time, waves["stop"], half, "rise")
    arm_rises = crossings(time, waves["arm"], half, "rise")
    timing_edges = crossings(time, waves["sample"], half, "fall")
    found = pulses(time, waves["ipd"], PULSE_FLOOR_UA * 1e-6)

    windows = []
    # rearm is judged against the supply, which ramps at the start
    for start, end in intervals(time, waves["rearm"] - waves["supply"] / 2, 0.0, below=True):
        if np.interp(start, time, waves["supply"]) < SUPPLY_UP * vdd:
            continue
        middle = (time >= start) & (time <= end)
        gc = int(np.median(waves["gc"][middle]) > half)
        code = sum(int(np.median(waves[f"trim{bit}"][middle]) > half) << bit for bit in range(5))
        window = Window(start, end, gc, code)
        inside = [(t0, peak) for t0, peak in found if start <= t0 <= end]
        if inside:
            window.pulse_start, peak = max(inside, key=lambda pulse: pulse[1])
            window.amplitude_ua = peak * 1e6
        window.stops = [t for t in stops if start <= t <= end]
        windows.append(window)

    # stops while rearm is high
    outside = [t for t in stops if not any(w.start <= t <= w.end for w in windows)]

    for window in windows:
        if window.stops and window.pulse_start is not None:
            first = window.stops[0]
            window.delay_ps = (first - window.pulse_start) * 1e12
            edges = [t for t in timing_edges if window.pulse_start <= t <= first]
            arms = [t for t in arm_rises if window.start <= t <= (edges[-1] if edges else first)]
            if edges and arms:
                window.margin_ps = (edges[-1] - arms[-1]) * 1e12

    # zero-crossing slope at the gain-stage input
    difference = waves["trimp"] - waves["trimn"]
    for window in windows:
        if window.pulse_start is None or window.amplitude_ua < STOP_ABOVE_UA:
            continue
        try:
            window.slope = crossing_slope(time, difference, window.pulse_start,
                                          window.pulse_start + SLOPE_WINDOW_NS * 1e-9)
        except WaveformError as problem:
            window.slope_error = str(problem)

    reference = [w.delay_ps for w in windows
                 if w.gc == 0 and w.delay_ps is not None and abs(w.amplitude_ua - 2.0) < 0.05]
    reference = reference[0] if reference else None

    errors = len(outside)
    for window in windows:
        count = len(window.stops)
        if window.amplitude_ua >= STOP_ABOVE_UA:
            ok = count == 1 and 0 < window.delay_ps < LATEST_STOP_NS * 1e3
            window.verdict = "ok" if ok else f"{count} stops, expected one"
        elif window.amplitude_ua <= NO_STOP_BELOW_UA:
            ok = count == 0
            window.verdict = "ok" if ok else f"{count} stops, expected none"
        else:
            timed = (count == 1 and reference is not None
                     and abs(window.delay_ps - reference) <= TIMING_TOLERANCE_PS)
            ok = count == 0 or timed
            window.verdict = "ok" if ok else f"{count} stops, expected none or one on time"
        errors += 0 if ok else 1
    return windows, errors, len(outside)


def missing_cases(windows):
    """Required cases that no window ran."""
    missing = []
    for amplitude, gc in REQUIRED:
        if not any(w.gc == gc and abs(w.amplitude_ua - amplitude) <= 0.05 * max(amplitude, 1.0)
                   for w in windows):
            missing.append(f"{amplitude:g} uA with gc {'on' if gc else 'off'}")
    return missing


def walk_ps(windows):
    """Worst, over the trim codes, of the latest minus the earliest stop delay.

    Each code stands for a chip with its own residual offset, so its cases
    are timed against each other only. Every code must hold every case that
    must stop, or the walk is not defined.
    """
    stop_cases = {(a, gc) for a, gc in REQUIRED if a >= STOP_ABOVE_UA}
    worst = None
    for code in sorted({w.code for w in windows}):
        group = [w for w in windows if w.code == code and w.amplitude_ua >= STOP_ABOVE_UA]
        if not group:
            continue
        ran = {(a, gc) for a, gc in stop_cases
               for w in group if w.gc == gc and abs(w.amplitude_ua - a) <= 0.05 * a}
        delays = [w.delay_ps for w in group]
        if ran != stop_cases or any(d is None for d in delays):
            return None
        spread = max(delays) - min(delays)
        worst = spread if worst is None else max(worst, spread)
    return worst


def slope_mv_per_ns(windows):
    """Smallest zero-crossing slope over the cases that must stop, or None if one is missing."""
    slopes = [w.slope for w in windows if w.pulse_start is not None and w.amplitude_ua >= STOP_ABOVE_UA]
    if not slopes or any(slope is None for slope in slopes):
        return None
    return min(slopes) * 1e-6


def report(windows, errors, outside):
    lines = []
    for w in windows:
        what = f"{w.amplitude_ua:.2f} uA" if w.pulse_start is not None else "no pulse"
        delay = f", delay {w.delay_ps / 1e3:.4f} ns" if w.delay_ps is not None else ""
        margin = f", armed {w.margin_ps:.0f} ps ahead" if w.margin_ps is not None else ""
        slope = f", slope {w.slope * 1e-6:.2f} mV/ns" if w.slope is not None else ""
        lines.append(f"window {w.start * 1e9:.1f} ns: {what}, gc {'on' if w.gc else 'off'}, code {w.code}, "
                     f"{len(w.stops)} stop{'' if len(w.stops) == 1 else 's'}{delay}{margin}{slope}: {w.verdict}")
        if w.slope_error:
            lines.append(f"  no slope: {w.slope_error}")
    if outside:
        lines.append(f"{outside} stop edges while rearm was high")
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_VDD is not set to a number")
        return 1
    try:
        waves = read_wrdata(folder / FILE, VECTORS)
        windows, errors, outside = analyse(waves, vdd)
    except WaveformError as problem:
        print(f"error: {problem}")
        return 1
    for line in report(windows, errors, outside):
        print(line)
    missing = missing_cases(windows)
    if missing:
        print("error: cases that did not run: " + "; ".join(missing))
        return 1
    print(f"stop_errors = {errors}")

    # a walk or margin that cannot be formed is left unprinted, so its row fails
    walk = walk_ps(windows)
    if walk is None:
        print("walk_ps not formed: a case that must stop has no stop at some trim code")
    else:
        print(f"walk_ps = {walk:.1f}")
    margins = [w.margin_ps for w in windows if w.amplitude_ua >= STOP_ABOVE_UA]
    if margins and all(m is not None for m in margins):
        print(f"arm_margin_ps = {min(margins):.1f}")
    else:
        print("arm_margin_ps not formed: a case that must stop has no arm or timing edge")
    slope = slope_mv_per_ns(windows)
    if slope is None:
        print("slope_mv_per_ns not formed: a case that must stop has no zero crossing at the gain-stage input")
    else:
        print(f"slope_mv_per_ns = {slope:.2f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
