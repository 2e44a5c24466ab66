"""Synthetic chain waveforms with known edges."""

import numpy as np

VDD = 1.2
STEP = 5e-12


def trapezoid(time, start, peak, rise=0.5e-9, flat=1.0e-9):
    """Photodiode pulse with linear edges."""
    up = np.clip((time - start) / rise, 0, 1)
    down = np.clip((time - start - rise - flat) / rise, 0, 1)
    return peak * (up - down)


def step(time, at, rise=50e-12):
    return np.clip((time - at) / rise + 0.5, 0, 1)


def lobes(time, start, slope, crossing=2e-9, width=0.5e-9):
    """Differentiated pulse: a positive lobe that falls at slope (V/s) through
    zero crossing after start, then a negative lobe of the same shape."""
    x = time - start - crossing
    fall = -slope * x
    return np.where(np.abs(x) <= width, fall, np.where(np.abs(x) <= 2 * width, slope * (np.abs(x) - 2 * width) * np.sign(x), 0.0))


def crossing_slope_of(amplitude, gc):
    """Zero-crossing slope that the synthetic chain gives a case: 1.5 mV/ns
    for each uA at the TIA, with gain control taking nine tenths and a little
    more."""
    return 1.5e6 * amplitude * 1e6 * (0.09 if gc else 1.0)


def chain_waves(cases, window=40e-9, lead=5e-9):
    """cases: (amplitude_a, gc, stop_delay_s or None, arm_lead_s[, code[, slope[, override[, cal]]]]) per window.

    Each window opens with rearm falling, the pulse comes lead later, and
    the stop rises stop_delay after the pulse start. The gain-stage inputs
    trimp and trimn carry a differentiated pulse around 0.8 V whose zero
    crossing falls at slope, by default crossing_slope_of the case. override
    marks a window whose code was loaded through the override (default 0, the
    code found), and cal a window during which cal stays high (default 0).
    """
    total = (len(cases) + 1) * window
    time = np.arange(0, total, STEP)
    waves = {name: np.zeros_like(time) for name in ("ipd", "stop", "gc", "sample", "arm", "override", "cal")}
    difference = np.zeros_like(time)
    rearm = np.full_like(time, VDD)
    trims = [np.zeros_like(time) for _ in range(5)]
    for index, case in enumerate(cases):
        amplitude, gc, delay, arm_lead = case[:4]
        code = case[4] if len(case) > 4 else 16
        slope = case[5] if len(case) > 5 and case[5] is not None else crossing_slope_of(amplitude, gc)
        override = case[6] if len(case) > 6 else 0
        cal = case[7] if len(case) > 7 else 0
        start = index * window + 2e-9
        end = start + window - 4e-9
        for bit in range(5):
            trims[bit] += VDD * ((code >> bit) & 1) * (step(time, start - 1e-9) - step(time, end + 1e-9))
        rearm -= VDD * (step(time, start) - step(time, end))
        waves["gc"] += VDD * gc * (step(time, start - 1e-9) - step(time, end + 1e-9))
        waves["override"] += VDD * override * (step(time, start - 1e-9) - step(time, end + 1e-9))
        waves["cal"] += VDD * cal * (step(time, start - 1e-9) - step(time, end + 1e-9))
        pulse_at = start + lead
        if amplitude:
            waves["ipd"] += trapezoid(time, pulse_at, amplitude)
            difference += lobes(time, pulse_at, slope)
        if delay is not None:
            edge = pulse_at + delay
            waves["stop"] += VDD * (step(time, edge) - step(time, end))
            waves["sample"] += VDD * (step(time, pulse_at) - step(time, edge - 30e-12))
            waves["arm"] += VDD * (step(time, edge - 30e-12 - arm_lead) - step(time, end))
    waves["rearm"] = rearm
    for bit in range(5):
        waves[f"trim{bit}"] = trims[bit]
    waves["supply"] = np.full_like(time, VDD)
    # cal falls once, before the first window, as the search ends
    waves["cal"] += VDD * (1 - step(time, 1e-9))
    # a small rest offset, as a trim code leaves, which the slope must not see
    waves["trimp"] = 0.8 + 0.1e-3 + difference / 2
    waves["trimn"] = 0.8 - difference / 2
    waves["time"] = time
    return waves


NOMINAL = [
    (2e-6, 0, 3.00e-9, 400e-12),
    (6.3e-6, 0, 2.98e-9, 600e-12),
    (20e-6, 0, 2.96e-9, 700e-12),
    (0.5e-6, 0, None, 0),
    (0.0, 0, None, 0),
    (20e-6, 1, 3.01e-9, 700e-12),
    (63e-6, 1, 2.99e-9, 800e-12),
    (200e-6, 1, 2.95e-9, 900e-12),
    (0.0, 1, None, 0),
]

STOPS = [case for case in NOMINAL if case[2] is not None]


def loaded(cases, code, shift=0.0):
    """The cases again at a code loaded through the override, each stop shift later."""
    return [(a, gc, None if d is None else d + shift, lead, code, None, 1) for a, gc, d, lead in cases]


# the found code's cases, then the stop cases at codes 15 and 16 through the override
FULL = NOMINAL + loaded(STOPS, 15) + loaded(STOPS, 16)


def write_wrdata(path, waves, names):
    columns = []
    for name in names:
        columns += [waves["time"], waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
