import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from odiris import model
from odiris.model import ModelError, ParameterError, Section, Stop

CASES = Path(__file__).parent / "cases"
PARAMETERS = CASES / "model_parameters.json"


def one_pole(tau):
    return Section(1.0, 0, np.array([], dtype=complex), np.array([-1 / tau], dtype=complex))


def cr(tau):
    return Section(tau, 1, np.array([], dtype=complex), np.array([-1 / tau], dtype=complex))


def table():
    return json.loads(PARAMETERS.read_text())


def write(tmp_path, content):
    path = tmp_path / "parameters.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


# SINGLE POLE

@pytest.mark.parametrize("tau", [0.2e-9, 0.6e-9])
def test_step_through_one_pole_reaches_half_at_tau_ln2(tau):
    time = np.arange(0, 8e-9, 1e-12)
    step = np.where(time >= 1e-12, 1.0, 0.0)
    output = model.respond(one_pole(tau), time, step)
    half = np.interp(0.5, output, time)
    assert half - 1e-12 == pytest.approx(tau * math.log(2), abs=1.5e-12)


def test_slow_ramp_through_one_pole_lags_by_tau():
    tau = 0.4e-9
    time = np.arange(0, 20e-9, 2e-12)
    ramp = time * 1e6
    output = model.respond(one_pole(tau), time, ramp)
    late = time > 10 * tau
    lag = time[late] - np.interp(output[late], ramp, time)
    assert lag == pytest.approx(np.full(lag.shape, tau), abs=1e-13)


# CR DIFFERENTIATOR

def cr_zero_crossing(tau):
    """Zero crossing of a CR-differentiated trapezoid, solved by hand.

    The output rises to c (1 - exp(-tr/tau)) on the edge, with c = tau A / tr,
    decays over the flat top, and on the falling edge y = y2 exp(-u/tau) -
    c (1 - exp(-u/tau)), which is zero at u = tau ln((y2 + c)/c).
    """
    c = tau / model.RISE
    y2 = c * (1 - math.exp(-model.RISE / tau)) * math.exp(-model.FLAT / tau)
    return model.RISE + model.FLAT + tau * math.log((y2 + c) / c)


@pytest.mark.parametrize("tau", [0.3e-9, 0.66e-9, 1.2e-9])
def test_cr_of_the_photodiode_pulse_crosses_zero_at_the_known_time(tau):
    time = model.time_grid()
    output = model.respond(cr(tau), time, model.photodiode_pulse(time, 1.0))
    crossing, slope = model.falling_crossing(time, output, 0.0)
    assert crossing == pytest.approx(cr_zero_crossing(tau), abs=1e-12)
    assert slope > 0


def test_photodiode_pulse_is_1p5_ns_wide_at_half_height():
    time = np.arange(0, 4e-9, 1e-12)
    pulse = model.photodiode_pulse(time, 2e-6)
    above = time[pulse >= 1e-6]
    assert above[-1] - above[0] == pytest.approx(1.5e-9, abs=2e-12)
    assert pulse.max() == pytest.approx(2e-6)


def test_a_positive_trip_is_crossed_earlier_and_on_the_falling_side():
    time = model.time_grid()
    output = model.respond(cr(0.66e-9), time, model.photodiode_pulse(time, 1.0))
    early, _ = model.falling_crossing(time, output, 0.05)
    zero, slope = model.falling_crossing(time, output, 0.0)
    late, _ = model.falling_crossing(time, output, -0.05)
    assert early < zero < late
    assert zero - early == pytest.approx(0.05 / slope, rel=0.05)
    assert early > time[np.argmax(output)]


def test_a_trip_above_the_peak_cannot_be_timed():
    time = model.time_grid()
    output = model.respond(cr(0.66e-9), time, model.photodiode_pulse(time, 1.0))
    with pytest.raises(ModelError):
        model.falling_crossing(time, output, output.max() * 1.1)


# DIFFERENTIATOR GAIN

def test_high_frequency_gain_is_rc_over_tau():
    divided = Section(0.66e-9, 1, np.array([], dtype=complex), np.array([-1 / 1.06e-9], dtype=complex))
    assert model.high_frequency_gain(divided) == pytest.approx(0.66 / 1.06, rel=1e-9)
    assert model.high_frequency_gain(cr(0.66e-9)) == pytest.approx(1.0, rel=1e-9)


def test_high_frequency_gain_takes_the_dominant_pole_in_either_order():
    poles = [-1 / 1.2e-9, -1 / 0.05e-9, complex(-2e10, 3e10), complex(-2e10, -3e10)]
    for order in (poles, poles[::-1]):
        section = Section(0.6e-9, 1, np.array([-1 / 0.04e-9], dtype=complex), np.array(order, dtype=complex))
        assert model.high_frequency_gain(section) == pytest.approx(0.5, rel=1e-9)


def test_high_frequency_gain_needs_a_differentiator():
    with pytest.raises(ModelError):
        model.high_frequency_gain(one_pole(1e-9))


# WORST PICK

def stops(times):
    return [Stop(name, 0.0, "gc_off", 0.0, 0.0, 1.0, 0.0, time) for name, time in times.items()]


def test_walk_is_the_same_in_either_order():
    times = {"a": 4.51e-9, "b": 4.62e-9, "c": 4.47e-9, "d": 4.55e-9}
    forward = stops(times)
    assert model.walk(forward) == pytest.approx(0.15e-9)
    assert model.walk(forward[::-1]) == pytest.approx(0.15e-9)
    assert model.relative_walk(forward[::-1])["b"] == pytest.approx(0.15e-9)


def test_walk_of_no_cases_is_refused():
    with pytest.raises(ModelError):
        model.walk([])


# MODEL FROM A PARAMETER FILE

def test_parameter_file_loads():
    parameters = model.load(PARAMETERS)
    assert parameters.front_end["gc_off"].gain == 4000.0
    assert parameters.differentiator.origin == 1
    assert parameters.lsb == pytest.approx(0.445e-3)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        model.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(ParameterError):
        model.load(CASES / "model_parameters_garbled.json")


@pytest.mark.parametrize("path", [["lsb_v"], ["noise_v", "gc_on"], ["front_end", "gc_off", "poles_hz"],
                                  ["comparator", "delay_s"], ["latch_delay_s"], ["compression_s_per_a", "gc_off"]])
def test_missing_parameter_fails(tmp_path, path):
    content = table()
    parent = content
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(ParameterError):
        model.load(write(tmp_path, content))


@pytest.mark.parametrize("change", [
    lambda t: t.update(lsb_v="0.445m"),
    lambda t: t.update(lsb_v=-0.445e-3),
    lambda t: t.update(latch_delay_s=float("nan")),
    lambda t: t["front_end"]["gc_on"].update(poles_hz=[[250e6, 200e6], [250e6, -200e6]]),
    lambda t: t["front_end"]["gc_on"].update(poles_hz=[[-250e6, 200e6], [-250e6, -100e6]]),
    lambda t: t["preamp"].update(origin=True),
    lambda t: t["differentiator"].update(poles_hz=[]),
    lambda t: t["comparator"].update(slope_v_per_s=[30e6, 10e6, 3e6, 60e6]),
    lambda t: t["comparator"].update(delay_s=[745e-12]),
])
def test_garbled_parameter_fails(tmp_path, change):
    content = table()
    change(content)
    with pytest.raises(ParameterError):
        model.load(write(tmp_path, content))


def test_not_json_at_all_fails(tmp_path):
    with pytest.raises(ParameterError):
        model.load(write(tmp_path, "lsb_v = 0.445e-3\n"))


# WHOLE MODEL ON THE TEST PARAMETERS

def test_smaller_pulses_are_later_with_a_negative_trip():
    parameters = model.load(PARAMETERS)
    parameters.compression = {"gc_off": 0.0, "gc_on": 0.0}
    trip = -parameters.lsb / 2
    small = model.stop_time(parameters, "small", 2e-6, "gc_off", trip)
    large = model.stop_time(parameters, "large", 20e-6, "gc_off", trip)
    assert small.crossing - large.crossing == pytest.approx(-trip / small.slope + trip / large.slope, rel=0.05)
    assert small.crossing - large.crossing > 40e-12


def test_the_linear_slope_scales_with_the_pulse():
    parameters = model.load(PARAMETERS)
    small = model.stop_time(parameters, "small", 2e-6, "gc_off", 0.0)
    large = model.stop_time(parameters, "large", 20e-6, "gc_off", 0.0)
    assert small.slope == pytest.approx(large.slope / 10, rel=1e-3)


def test_residual_moves_the_crossing_by_residual_over_slope():
    parameters = model.load(PARAMETERS)
    zero = model.stop_time(parameters, "", 2e-6, "gc_off", 0.0)
    shifted = model.stop_time(parameters, "", 2e-6, "gc_off", 0.2e-3)
    assert zero.crossing - shifted.crossing == pytest.approx(0.2e-3 / zero.slope, rel=0.1)


def test_stop_adds_comparator_and_latch_delays():
    parameters = model.load(PARAMETERS)
    stop = model.stop_time(parameters, "", 6.3e-6, "gc_off", 0.0)
    assert stop.stop == pytest.approx(stop.crossing + stop.delay + 1.345e-9)
    assert 693e-12 < stop.delay < 745e-12


def test_comparator_delay_interpolates_and_holds_its_ends():
    parameters = model.load(PARAMETERS)
    assert model.comparator_delay(parameters, 10e6) == pytest.approx(728e-12)
    assert model.comparator_delay(parameters, 1e6) == pytest.approx(745e-12)
    assert model.comparator_delay(parameters, 1e9) == pytest.approx(693e-12)
    assert 710e-12 < model.comparator_delay(parameters, 20e6) < 728e-12


def test_compression_delays_in_proportion_to_the_pulse():
    parameters = model.load(PARAMETERS)
    plain = copy.deepcopy(parameters)
    plain.compression = {"gc_off": 0.0, "gc_on": 0.0}
    for amplitude in (20e-6, 200e-6):
        moved = model.stop_time(parameters, "", amplitude, "gc_on", 0.0).stop
        still = model.stop_time(plain, "", amplitude, "gc_on", 0.0).stop
        assert moved - still == pytest.approx(0.4e-6 * amplitude, abs=1e-15)


def test_jitter_is_noise_over_slope():
    parameters = model.load(PARAMETERS)
    base = model.jitter(parameters, "gc_off")
    parameters.noise["gc_off"] *= 2
    assert model.jitter(parameters, "gc_off") == pytest.approx(2 * base, rel=1e-9)
    assert model.jitter(parameters, "gc_off", amplitude=40e-6) == pytest.approx(base, rel=1e-3)


def test_walk_curve_covers_each_setting_range(tmp_path):
    parameters = model.load(PARAMETERS)
    rows = model.walk_curve(parameters, [parameters.lsb / 2, -parameters.lsb / 2], count=3)
    assert len(rows) == 12
    assert sorted({row[2] for row in rows if row[0] == "gc_on"}) == pytest.approx([20e-6, 63.2e-6, 200e-6], rel=1e-3)
    path = tmp_path / "walk.csv"
    model.write_walk_curve(path, rows)
    lines = path.read_text().splitlines()
    assert lines[0] == "setting,residual_mv,amplitude_ua,stop_ns,walk_ps"
    assert min(float(line.split(",")[4]) for line in lines[1:]) == 0.0
