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


def chain_waves(cases, window=40e-9, lead=5e-9):
    """cases: (amplitude_a, gc, stop_delay_s or None, arm_lead_s[, code]) per window.

    Each window opens with rearm falling, the pulse comes lead later, and
    the stop rises stop_delay after the pulse start.
    """
    total = (len(cases) + 1) * window
    time = np.arange(0, total, STEP)
    waves = {name: np.zeros_like(time) for name in ("ipd", "stop", "gc", "sample", "arm")}
    rearm = np.full_like(time, VDD)
    trims = [np.zeros_like(time) for _ in range(5)]
    for index, case in enumerate(cases):
        amplitude, gc, delay, arm_lead = case[:4]
        code = case[4] if len(case) > 4 else 16
        start = index * window + 2e-9
        end = start + window - 4e-9
        for bit in range(5):
            trims[bit] += VDD * ((code >> bit) & 1) * (step(time, start - 1e-9) - step(time, end + 1e-9))
        rearm -= VDD * (step(time, start) - step(time, end))
        waves["gc"] += VDD * gc * (step(time, start - 1e-9) - step(time, end + 1e-9))
        pulse_at = start + lead
        if amplitude:
            waves["ipd"] += trapezoid(time, pulse_at, amplitude)
        if delay is not None:
            edge = pulse_at + delay
            waves["stop"] += VDD * (step(time, edge) - step(time, end))
            waves["sample"] += VDD * (step(time, pulse_at) - step(time, edge - 30e-12))
            waves["arm"] += VDD * (step(time, edge - 30e-12 - arm_lead) - step(time, end))
    waves["rearm"] = rearm
    for bit in range(5):
        waves[f"trim{bit}"] = trims[bit]
    waves["supply"] = np.full_like(time, VDD)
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


def write_wrdata(path, waves, names):
    columns = []
    for name in names:
        columns += [waves["time"], waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
