"""Stop edges of the chain bench: errors, walk and arming margin.

Run by signoff after the chain deck, in the project's root, with the deck's
run folder in SIGNOFF_DIR and the corner's supply in SIGNOFF_VDD. The run
falls into segments: the code that the start-up search found, and codes 15
and 16 loaded through the override. Each segment stands for a chip of its
own, so its walk is timed against itself only.
"""

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from odiris.edges import WaveformError, crossing_slope, crossings, intervals, pulses, read_wrdata

# sample is crossing as the stop latch's flip-flop sees it, after its clock delay;
# trimp and trimn are the gain-stage inputs of the shaper; override is the logic's input
VECTORS = ["ipd", "stop", "rearm", "gc", "sample", "arm", "supply", "trim0", "trim1", "trim2", "trim3", "trim4",
           "trimp", "trimn", "cal", "override"]
FILE = "chain.dat"

STOP_ABOVE_UA = 1.8       # one stop expected
NO_STOP_BELOW_UA = 0.7    # no stop allowed
PULSE_FLOOR_UA = 0.02
TIMING_TOLERANCE_PS = 120.0
LATEST_STOP_NS = 10.0
SUPPLY_UP = 0.9         # windows count once the supply is this far up
SLOPE_WINDOW_NS = 6.0   # the zero crossing lies this close after the pulse start

# cases that the found code must hold: (amplitude in uA, gc)
REQUIRED = [(2.0, 0), (6.3, 0), (20.0, 0), (20.0, 1), (63.0, 1), (200.0, 1), (0.0, 0), (0.0, 1), (0.5, 0)]
STOP_CASES = [(a, gc) for a, gc in REQUIRED if a >= STOP_ABOVE_UA]

FOUND = "found"
SEGMENTS = [FOUND, "code 15", "code 16"]


def segment_of(override, code):
    return f"code {code}" if override else FOUND


@dataclass
class Window:
    start: float
    end: float
    gc: int
    code: int
    segment: str = FOUND
    cal: int = 0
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
        override = int(np.median(waves["override"][middle]) > half)
        cal = int(np.max(waves["cal"][middle]) > half)
        window = Window(start, end, gc, code, segment_of(override, code), cal)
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

    # a stop near the threshold must come with the 2 uA stop of its own segment
    reference = {}
    for w in windows:
        if w.gc == 0 and w.delay_ps is not None and abs(w.amplitude_ua - 2.0) < 0.05:
            reference.setdefault(w.segment, w.delay_ps)

    errors = len(outside)
    for window in windows:
        count = len(window.stops)
        if window.cal:
            ok = False
            window.verdict = "cal high in the window"
        elif window.amplitude_ua >= STOP_ABOVE_UA:
            ok = count == 1 and 0 < window.delay_ps < LATEST_STOP_NS * 1e3
            window.verdict = "ok" if ok else f"{count} stops, expected one"
        elif window.amplitude_ua <= NO_STOP_BELOW_UA:
            ok = count == 0
            window.verdict = "ok" if ok else f"{count} stops, expected none"
        else:
            own = reference.get(window.segment)
            timed = (count == 1 and own is not None and window.delay_ps is not None
                     and abs(window.delay_ps - own) <= TIMING_TOLERANCE_PS)
            ok = count == 0 or timed
            window.verdict = "ok" if ok else f"{count} stops, expected none or one on time"
        errors += 0 if ok else 1
    return windows, errors, len(outside)


def holds(windows, amplitude, gc):
    return any(w.gc == gc and abs(w.amplitude_ua - amplitude) <= 0.05 * max(amplitude, 1.0) for w in windows)


def missing_cases(windows, segments=SEGMENTS):
    """Required cases that no window ran: all of them at the found code, the stop cases at the others."""
    missing = []
    for segment in segments:
        group = [w for w in windows if w.segment == segment]
        for amplitude, gc in REQUIRED if segment == FOUND else STOP_CASES:
            if not holds(group, amplitude, gc):
                missing.append(f"{amplitude:g} uA with gc {'on' if gc else 'off'} at the {segment} code"
                               if segment == FOUND else f"{amplitude:g} uA with gc {'on' if gc else 'off'} at {segment}")
    return missing


def segment_walks(windows):
    """Latest minus earliest stop delay in each segment that ran a stop case.

    A segment's walk is None unless it holds every case that must stop, each
    with its stop.
    """
    walks = {}
    for segment in sorted({w.segment for w in windows}):
        group = [w for w in windows if w.segment == segment and w.amplitude_ua >= STOP_ABOVE_UA]
        if not group:
            continue
        delays = [w.delay_ps for w in group]
        if not all(holds(group, a, gc) for a, gc in STOP_CASES) or any(d is None for d in delays):
            walks[segment] = None
        else:
            walks[segment] = max(delays) - min(delays)
    return walks


def walk_ps(windows, segments=SEGMENTS):
    """Worst walk over the segments, or None when one of them is missing or incomplete."""
    walks = segment_walks(windows)
    if any(walks.get(segment) is None for segment in segments):
        return None
    return max(walks[segment] for segment in segments)


def search_code(windows):
    """The code that the found segment read back, or None when its windows disagree."""
    codes = {w.code for w in windows if w.segment == FOUND}
    return codes.pop() if len(codes) == 1 else None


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
        where = f"code {w.code} found" if w.segment == FOUND else f"code {w.code} loaded"
        lines.append(f"window {w.start * 1e9:.1f} ns: {what}, gc {'on' if w.gc else 'off'}, {where}, "
                     f"{len(w.stops)} stop{'' if len(w.stops) == 1 else 's'}{delay}{margin}{slope}: {w.verdict}")
        if w.slope_error:
            lines.append(f"  no slope: {w.slope_error}")
    if outside:
        lines.append(f"{outside} stop edges while rearm was high")
    return lines


def search_end(waves, vdd):
    """Time at which cal first falls after the supply is up, or None."""
    time = waves["time"]
    falls = [t for t in crossings(time, waves["cal"], vdd / 2, "fall")
             if np.interp(t, time, waves["supply"]) >= SUPPLY_UP * vdd]
    return falls[0] if falls else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--found-only", action="store_true",
                        help="the run holds only the cases at the code found (mismatch chain)")
    args = parser.parse_args(argv)
    segments = [FOUND] if args.found_only else SEGMENTS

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
    missing = missing_cases(windows, segments)
    if missing:
        print("error: cases that did not run: " + "; ".join(missing))
        return 1
    ended = search_end(waves, vdd)
    if ended is None:
        print("error: cal never fell, so the start-up search did not end")
        return 1
    print(f"search ended at {ended * 1e9:.1f} ns")
    code = search_code(windows)
    if code is None:
        print("error: the windows at the found code read back different codes")
        return 1
    print(f"search_code = {code}")
    print(f"stop_errors = {errors}")

    # a walk or margin that cannot be formed is left unprinted, so its row fails
    walks = segment_walks(windows)
    for segment in segments:
        name = segment.replace(" ", "")
        if walks.get(segment) is None:
            print(f"walk_{name}_ps not formed: a case that must stop has no stop")
        else:
            print(f"walk_{name}_ps = {walks[segment]:.1f}")
    walk = walk_ps(windows, segments)
    if walk is None:
        print("walk_ps not formed: a case that must stop has no stop in some segment")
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
