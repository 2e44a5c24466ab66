from pathlib import Path

import numpy as np
import pytest

from odiris import calibration, spice
from odiris.calibration import CalibrationError, falling_trip, noise_source, read_columns, search_outcome

CASES = Path(__file__).parent / "cases"
VDD = 1.2


# SEARCH OUTCOME

def pins(codes, cal, done, step=10e-9):
    """Pin waveforms for a sequence of codes, one sample each."""
    time = np.arange(len(codes)) * step
    trims = [np.array([VDD * (code >> bit & 1) for code in codes]) for bit in reversed(range(5))]
    return time, trims, np.array(cal) * VDD, np.array(done) * VDD


def test_outcome_reads_the_code_msb_first():
    # 0b10011 must read 19, not 25 as with the bus the other way round
    time, trims, cal, done = pins([16] * 12 + [24, 20, 18, 19, 19], [1] * 16 + [0], [0] * 16 + [1], step=20e-9)
    code, trials = search_outcome(time, trims, cal, done, VDD)
    assert code == 19
    assert trials == [16, 24, 20, 18, 19]


def test_outcome_needs_cal_to_fall_once():
    time, trims, cal, done = pins([16] * 12, [1] * 12, [0] * 12, step=20e-9)
    with pytest.raises(CalibrationError):
        search_outcome(time, trims, cal, done, VDD)
    time, trims, cal, done = pins([16] * 12, [1] * 8 + [0, 1, 0, 0], [0] * 8 + [1] * 4, step=20e-9)
    with pytest.raises(CalibrationError):
        search_outcome(time, trims, cal, done, VDD)


def test_outcome_needs_cal_high_at_the_reset():
    time, trims, cal, done = pins([16] * 12, [0] * 12, [1] * 12, step=20e-9)
    with pytest.raises(CalibrationError):
        search_outcome(time, trims, cal, done, VDD)


# NOISE SOURCE

def test_noise_source_of_a_first_order_band():
    # 10 nV/sqrt(Hz) through a gain of 100 and a 100 MHz pole: noise bandwidth pi/2 times the pole
    density, gain, bandwidth = 10e-9, 100.0, np.pi / 2 * 100e6
    rms, found = noise_source(density, (gain * density) ** 2 * bandwidth, gain)
    assert rms == pytest.approx(density * np.sqrt(bandwidth))
    assert found == pytest.approx(bandwidth)


def test_random_source_draws_once_a_clock():
    assert calibration.random_source(0.2e-3) == "0 TRRANDOM(2 20.0n 0 0.0002 0)"


# TRIP FROM A SWEEP

def test_falling_trip_is_found_between_two_samples():
    level = np.linspace(1e-3, -1e-3, 201)
    voltage = 0.6 + 600 * (level - 0.3e-3)
    assert falling_trip(level, voltage, 0.6) == pytest.approx(0.3e-3, abs=1e-9)


def test_falling_trip_keeps_its_sign():
    level = np.linspace(1e-3, -1e-3, 201)
    voltage = 0.6 + 600 * (level + 0.3e-3)
    assert falling_trip(level, voltage, 0.6) == pytest.approx(-0.3e-3, abs=1e-9)


def test_a_sweep_without_a_switch_fails():
    level = np.linspace(1e-3, -1e-3, 201)
    with pytest.raises(CalibrationError):
        falling_trip(level, np.full_like(level, 1.2), 0.6)
    with pytest.raises(CalibrationError):
        falling_trip(level, np.zeros_like(level), 0.6)


# FILES

@pytest.mark.parametrize("name", ["missing.dat", "empty.dat", "garbled.dat", "short_row.dat", "two_axes.dat"])
def test_bad_files_fail(name):
    with pytest.raises(spice.OutputError):
        read_columns(CASES / name)


def test_two_column_file_is_read(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 1e-3 1.2\n 0 0.6\n -1e-3 0\n")
    level, voltage = read_columns(path)
    assert list(level) == [1e-3, 0.0, -1e-3]
    assert list(voltage) == [1.2, 0.6, 0.0]


def test_main_fails_without_the_netlist(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert calibration.main([]) == 1
    assert "error" in capsys.readouterr().out


def test_logic_is_named_relative_to_the_run_folder():
    # ngspice lowercases the model line, which would break an absolute path with capitals
    assert 'sim_args=["offset_search_cosim.vvp"]' in calibration.logic_controls()
