"""Model of the stop time, walk and jitter, built from block runs at one corner."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import interpolate, signal

RISE = 0.5e-9           # photodiode pulse edges
FLAT = 1.0e-9           # flat top, 1.5 ns FWHM with the edges
STEP = 1e-12            # time grid of the linear responses
SPAN = 8e-9             # responses are computed this long after the pulse start
JITTER_AMPLITUDE = 20e-6

# (name, amplitude in A, gain control)
CASES = [
    ("2uA", 2e-6, "gc_off"),
    ("6p3uA", 6.3e-6, "gc_off"),
    ("20uA", 20e-6, "gc_off"),
    ("20uA_gc", 20e-6, "gc_on"),
    ("63uA_gc", 63e-6, "gc_on"),
    ("200uA_gc", 200e-6, "gc_on"),
]
SETTINGS = ("gc_off", "gc_on")
RANGES = {"gc_off": (2e-6, 20e-6), "gc_on": (20e-6, 200e-6)}   # gain control is on from 20 uA


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


class ModelError(RuntimeError):
    """A case that the model cannot time, such as a pulse that never reaches the trip."""


# PARAMETERS

@dataclass
class Section:
    """H(s) = gain * s^origin * prod(1 - s/z) / prod(1 - s/p), with z and p in rad/s."""
    gain: float
    origin: int
    zeros: np.ndarray
    poles: np.ndarray

    def system(self, unit=1e-9):
        """The section as an lti whose time runs in units of unit seconds."""
        numerator = np.array([self.gain / unit ** self.origin])
        for zero in self.zeros * unit:
            numerator = np.polymul(numerator, [-1 / zero, 1])
        numerator = np.polymul(numerator, [1] + [0] * self.origin)
        denominator = np.array([1.0])
        for pole in self.poles * unit:
            denominator = np.polymul(denominator, [-1 / pole, 1])
        return signal.lti(np.real(numerator), np.real(denominator))

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        value = self.gain * s ** self.origin
        for zero in self.zeros:
            value = value * (1 - s / zero)
        for pole in self.poles:
            value = value / (1 - s / pole)
        return value


@dataclass
class Parameters:
    front_end: dict          # setting -> Section, photodiode current to the select's output (Ohm)
    differentiator: Section  # select output to gain-stage input
    preamp: Section          # gain-stage input to the comparator's third preamp stage
    comparator_slope: np.ndarray   # slope at the gain-stage input (V/s), rising
    comparator_delay: np.ndarray   # gain-stage input crossing to crossing falling (s)
    latch_delay: float             # crossing falling to stop rising (s)
    lsb: float                     # trim step at the gain-stage input (V)
    noise: dict              # setting -> rms noise at the preamp output (V)
    compression: dict        # setting -> large-signal delay of the front end per ampere of pulse (s/A)
    corner: str = ""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: not a finite number: {value!r}")
    return float(value)


def _field(table, key, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where}: not a table")
    if key not in table:
        raise ParameterError(f"{where}: no {key!r}")
    return table[key]


def _roots(items, where):
    if not isinstance(items, list):
        raise ParameterError(f"{where}: not a list")
    roots = []
    for index, item in enumerate(items):
        if not isinstance(item, list) or len(item) != 2:
            raise ParameterError(f"{where}[{index}]: not a [real, imaginary] pair in Hz")
        value = complex(_number(item[0], where), _number(item[1], where)) * 2 * np.pi
        if value == 0:
            raise ParameterError(f"{where}[{index}]: a root at the origin belongs in 'origin'")
        roots.append(value)
    return np.array(roots, dtype=complex)


def parse_section(table, where):
    """One section from its table: gain, origin, zeros_hz and poles_hz."""
    origin = _field(table, "origin", where)
    if isinstance(origin, bool) or not isinstance(origin, int) or origin < 0:
        raise ParameterError(f"{where}.origin: not a count of zeros at the origin: {origin!r}")
    section = Section(_number(_field(table, "gain", where), f"{where}.gain"), origin,
                      _roots(_field(table, "zeros_hz", where), f"{where}.zeros_hz"),
                      _roots(_field(table, "poles_hz", where), f"{where}.poles_hz"))
    for roots, name in ((section.zeros, "zeros_hz"), (section.poles, "poles_hz")):
        if not np.allclose(np.sort_complex(roots), np.sort_complex(roots.conj()), rtol=1e-9, atol=0):
            raise ParameterError(f"{where}.{name}: complex roots must come in conjugate pairs")
    if len(section.poles) == 0 or np.any(section.poles.real >= 0):
        raise ParameterError(f"{where}: every pole must lie in the left half-plane")
    if len(section.zeros) + section.origin > len(section.poles):
        raise ParameterError(f"{where}: more zeros than poles")
    return section


def _positive(table, key, where):
    value = _number(_field(table, key, where), f"{where}.{key}")
    if value <= 0:
        raise ParameterError(f"{where}.{key}: must be positive, not {value}")
    return value


def parse(table):
    """Parameters from the decoded parameter file."""
    front = _field(table, "front_end", "parameters")
    noise = _field(table, "noise_v", "parameters")
    compression = _field(table, "compression_s_per_a", "parameters")
    comparator = _field(table, "comparator", "parameters")
    slopes = _field(comparator, "slope_v_per_s", "comparator")
    delays = _field(comparator, "delay_s", "comparator")
    if not isinstance(slopes, list) or not isinstance(delays, list) or len(slopes) != len(delays) or len(slopes) < 2:
        raise ParameterError("comparator: slope_v_per_s and delay_s must be lists of one length, at least two")
    slopes = np.array([_number(value, "comparator.slope_v_per_s") for value in slopes])
    delays = np.array([_number(value, "comparator.delay_s") for value in delays])
    if np.any(slopes <= 0) or np.any(np.diff(slopes) <= 0):
        raise ParameterError("comparator.slope_v_per_s: must be positive and rising")
    corner = table.get("corner", "")
    return Parameters(
        front_end={setting: parse_section(_field(front, setting, "front_end"), f"front_end.{setting}")
                   for setting in SETTINGS},
        differentiator=parse_section(_field(table, "differentiator", "parameters"), "differentiator"),
        preamp=parse_section(_field(table, "preamp", "parameters"), "preamp"),
        comparator_slope=slopes,
        comparator_delay=delays,
        latch_delay=_number(_field(table, "latch_delay_s", "parameters"), "latch_delay_s"),
        lsb=_positive(table, "lsb_v", "parameters"),
        noise={setting: _positive(noise, setting, "noise_v") for setting in SETTINGS},
        compression={setting: _number(_field(compression, setting, "compression_s_per_a"),
                                      f"compression_s_per_a.{setting}") for setting in SETTINGS},
        corner=str(corner),
    )


def load(path):
    """Parameters from a JSON file written by the model bench."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        table = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise ParameterError(f"{path}: not JSON: {problem}")
    try:
        return parse(table)
    except ParameterError as problem:
        raise ParameterError(f"{path}: {problem}")


# SIGNAL PATH

def photodiode_pulse(time, amplitude):
    """Trapezoid starting at t = 0: 0.5 ns edges and a 1 ns flat top."""
    corners = [0.0, RISE, RISE + FLAT, 2 * RISE + FLAT]
    return np.interp(time, corners, [0.0, amplitude, amplitude, 0.0], left=0.0, right=0.0)


def respond(section, time, value):
    """Output of a section for a piecewise-linear input sampled on a uniform grid."""
    _, output, _ = signal.lsim(section.system(), value, time / 1e-9, interp=True)
    return output


def time_grid():
    return np.arange(0.0, SPAN, STEP)


def differentiated_pulse(front_end, differentiator, amplitude):
    """Linear response at the gain-stage input, from the photodiode pulse's start."""
    time = time_grid()
    select = respond(front_end, time, photodiode_pulse(time, amplitude))
    return time, respond(differentiator, time, select)


def high_frequency_gain(differentiator):
    """Share of the select's swing that reaches the gain-stage input above the CR corner.

    For s R C / (1 + s tau) this is R C / tau, the series capacitor over the
    whole capacitance at the gain-stage input. The fitted section's gain is
    multiplied by its dominant pole, the one nearest the origin.
    """
    if differentiator.origin != 1:
        raise ModelError(f"a differentiator has one zero at the origin, not {differentiator.origin}")
    return float(differentiator.gain * np.min(np.abs(differentiator.poles)))


def gain_stage_input(parameters, amplitude, setting):
    return differentiated_pulse(parameters.front_end[setting], parameters.differentiator, amplitude)


def falling_crossing(time, value, level):
    """Time and slope (positive, V/s) where a pulse whose first lobe is positive falls through level.

    The level is crossed after the peak of the first lobe, so the rising
    edge, which also passes through small levels, is never taken.
    """
    peak = int(np.argmax(value))
    if value[peak] <= level:
        raise ModelError(f"the first lobe peaks at {value[peak] * 1e3:.3f} mV, below the trip {level * 1e3:.3f} mV")
    below = np.nonzero(value[peak:] < level)[0]
    if len(below) == 0:
        raise ModelError("the response does not fall through the trip after its peak")
    at = peak + int(below[0])
    fraction = (value[at - 1] - level) / (value[at - 1] - value[at])
    crossing = time[at - 1] + fraction * (time[at] - time[at - 1])
    slope = (value[at - 1] - value[at]) / (time[at] - time[at - 1])
    return crossing, slope


def comparator_delay(parameters, slope):
    """Delay of the comparator after its input crosses the trip, by the slope there.

    Interpolated in log slope between the characterised points and held at
    the end points outside them.
    """
    table = interpolate.PchipInterpolator(np.log(parameters.comparator_slope), parameters.comparator_delay)
    low, high = np.log(parameters.comparator_slope[[0, -1]])
    return float(table(np.clip(np.log(slope), low, high)))


@dataclass
class Stop:
    name: str
    amplitude: float
    setting: str
    residual: float
    crossing: float     # gain-stage input reaches the trip, with the front end's compression
    slope: float        # there, V/s
    delay: float        # comparator
    stop: float         # stop edge, from the pulse's start


def stop_time(parameters, name, amplitude, setting, residual):
    """Stop edge of one case for a trip of residual volts at the gain-stage input.

    The linear crossing is moved by the front end's compression, which grows
    in proportion to the pulse as a slewing amplifier's delay does.
    """
    time, value = gain_stage_input(parameters, amplitude, setting)
    crossing, slope = falling_crossing(time, value, residual)
    crossing += parameters.compression[setting] * amplitude
    delay = comparator_delay(parameters, slope)
    return Stop(name, amplitude, setting, residual, crossing, slope, delay,
                crossing + delay + parameters.latch_delay)


def walk(stops):
    """Latest minus earliest stop time over the cases."""
    times = [stop.stop for stop in stops]
    if not times:
        raise ModelError("no cases to form a walk")
    return max(times) - min(times)


def relative_walk(stops):
    """Each case's stop time minus the earliest, by name."""
    earliest = min(stop.stop for stop in stops)
    return {stop.name: stop.stop - earliest for stop in stops}


def run_cases(parameters, residual, cases=CASES):
    return [stop_time(parameters, name, amplitude, setting, residual) for name, amplitude, setting in cases]


# JITTER

def jitter(parameters, setting, amplitude=JITTER_AMPLITUDE):
    """rms jitter: rms noise at the preamp output over the signal's slope there.

    ngspice devices are silent in a transient, so this is an estimate from
    .noise densities and the linear edge slope.
    """
    time, value = gain_stage_input(parameters, amplitude, setting)
    preamp = respond(parameters.preamp, time, value)
    _, slope = falling_crossing(time, preamp, 0.0)
    return parameters.noise[setting] / slope


# CURVES FOR THE DATASHEET

def walk_curve(parameters, residuals, count=11):
    """Rows of (setting, residual, amplitude, stop time), swept over each setting's range."""
    rows = []
    for setting in SETTINGS:
        low, high = RANGES[setting]
        for residual in residuals:
            for amplitude in np.geomspace(low, high, count):
                stop = stop_time(parameters, "", amplitude, setting, residual)
                rows.append((setting, residual, amplitude, stop.stop))
    return rows


def write_walk_curve(path, rows):
    """CSV of the sweep, with each stop also taken from the earliest stop of its residual."""
    earliest = {}
    for _, residual, _, stop in rows:
        earliest[residual] = min(stop, earliest.get(residual, stop))
    lines = ["setting,residual_mv,amplitude_ua,stop_ns,walk_ps"]
    for setting, residual, amplitude, stop in rows:
        lines.append(f"{setting},{residual * 1e3:.4f},{amplitude * 1e6:.4g},{stop * 1e9:.5f},"
                     f"{(stop - earliest[residual]) * 1e12:.1f}")
    Path(path).write_text("\n".join(lines) + "\n")
