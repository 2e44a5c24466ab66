import numpy as np
import pytest

from odiris.edges import WaveformError, crossing_slope, crossings, intervals, pulses, read_wrdata
from waves import lobes, trapezoid

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_rising_and_falling_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_crossing_level_is_not_halved_or_doubled():
    time = np.linspace(0, 1e-9, 1001)
    value = 1.2 * time / 1e-9
    assert crossings(time, value, 0.6, "rise") == pytest.approx([0.5e-9], abs=1e-15)
    assert crossings(time, value, 0.3, "rise") == pytest.approx([0.25e-9], abs=1e-15)


def test_unknown_direction_is_refused():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_intervals_below_a_level_include_open_ends():
    time = np.arange(10.0)
    value = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0], dtype=float)
    spans = intervals(time, value, 0.5, below=True)
    assert spans[0] == pytest.approx((0.0, 1.5))
    assert spans[1] == pytest.approx((3.5, 5.5))
    assert spans[-1] == pytest.approx((7.5, 9.0))


@pytest.mark.parametrize("peak", [0.5e-6, 2e-6, 200e-6])
def test_pulse_start_does_not_move_with_amplitude(peak):
    time = np.arange(0, 10e-9, 1e-12)
    current = trapezoid(time, 3.217e-9, peak)
    (start, found_peak), = pulses(time, current, 0.02e-6)
    assert start == pytest.approx(3.217e-9, abs=1e-13)
    assert found_peak == pytest.approx(peak)


def test_two_pulses_in_either_order():
    time = np.arange(0, 20e-9, 1e-12)
    current = trapezoid(time, 2e-9, 5e-6) + trapezoid(time, 11e-9, 1e-6)
    found = pulses(time, current, 0.02e-6)
    assert [round(t * 1e12) for t, _ in found] == [2000, 11000]
    assert [p for _, p in found] == pytest.approx([5e-6, 1e-6])


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "run.dat"
    time = np.linspace(0, 1e-9, 5)
    np.savetxt(path, np.column_stack([time, 2 * time, time, -time]))
    waves = read_wrdata(path, ["a", "b"])
    assert waves["a"] == pytest.approx(2 * time)
    assert waves["b"] == pytest.approx(-time)


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        read_wrdata(tmp_path / "absent.dat", ["a"])


@pytest.mark.parametrize("name, message", [
    ("empty.dat", "fewer than two samples"),
    ("garbled.dat", "not a row of numbers"),
    ("short_row.dat", "columns, expected 4"),
    ("backwards.dat", "time goes backwards"),
    ("two_axes.dat", "its own time axis"),
])
def test_bad_files_fail_clearly(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name, ["a", "b"])


def test_settle_time_of_a_known_exponential():
    from odiris.startup import settle_time
    time = np.arange(0, 3e-6, 1e-9)
    value = 0.6 - 0.6 * np.exp(-time / 100e-9)
    # 0.6 exp(-t/tau) = 2 mV at t = tau ln(300)
    assert settle_time(time, value) == pytest.approx(100e-9 * np.log(300), abs=2e-9)


def test_settle_time_refuses_a_node_still_moving():
    from odiris.startup import settle_time
    time = np.arange(0, 3e-6, 1e-9)
    assert settle_time(time, 0.1 * time / 1e-6) is None


@pytest.mark.parametrize("slope", [3.0e6, 5.5e6, 40e6])
def test_crossing_slope_of_a_known_lobe(slope):
    # 3 mV/ns must read 3e6 V/s, not half or twice that
    time = np.arange(0, 8e-9, 20e-12)
    value = 0.8 + 0.2e-3 + lobes(time, 1e-9, slope)
    assert crossing_slope(time, value, 1e-9, 7e-9) == pytest.approx(slope, rel=1e-6)


def test_crossing_slope_ignores_the_rest_level():
    time = np.arange(0, 8e-9, 20e-12)
    value = lobes(time, 1e-9, 4e6)
    assert crossing_slope(time, value - 0.3e-3, 1e-9, 7e-9) == pytest.approx(4e6, rel=1e-6)


def test_crossing_slope_refuses_a_swapped_sign():
    time = np.arange(0, 8e-9, 20e-12)
    with pytest.raises(WaveformError, match="first lobe is not positive"):
        crossing_slope(time, -lobes(time, 1e-9, 4e6), 1e-9, 7e-9)


def test_crossing_slope_refuses_a_pulse_without_crossing():
    time = np.arange(0, 8e-9, 20e-12)
    value = trapezoid(time, 2e-9, 1e-3)
    with pytest.raises(WaveformError, match="no zero crossing"):
        crossing_slope(time, value, 1e-9, 3.5e-9)


def test_crossing_slope_refuses_a_flat_or_empty_window():
    time = np.arange(0, 8e-9, 20e-12)
    with pytest.raises(WaveformError, match="first lobe is not positive"):
        crossing_slope(time, np.full_like(time, 0.8), 1e-9, 7e-9)
    with pytest.raises(WaveformError, match="fewer than four samples"):
        crossing_slope(time, lobes(time, 1e-9, 4e6), 9e-9, 10e-9)
