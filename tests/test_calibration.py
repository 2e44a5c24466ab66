from pathlib import Path

import numpy as np
import pytest

from odiris import calibration, spice
from odiris.calibration import CalibrationError, falling_trip, majority, read_columns, search

CASES = Path(__file__).parent / "cases"
LSB = 0.45e-3


def comparator(offset):
    """Decisions of an ideal trim whose trip rises one LSB a code.

    offset is the trip at the middle of codes 15 and 16 with cal low; cal
    lowers every trip by half an LSB.
    """
    def trip(code, cal):
        return offset + (code - 15.5) * LSB - (LSB / 2 if cal else 0.0)

    return trip, lambda code: trip(code, True) < 0


# SEARCH

@pytest.mark.parametrize("offset, code", [(0.0, 15), (2.1 * LSB, 13), (-3.7 * LSB, 19), (0.2 * LSB, 15)])
def test_search_lands_on_the_known_code(offset, code):
    trip, decide = comparator(offset)
    assert search(decide) == code
    assert abs(trip(code, False)) <= LSB / 2


def test_offsets_of_opposite_sign_move_the_code_opposite_ways():
    assert search(comparator(+1e-3)[1]) < 15 < search(comparator(-1e-3)[1])


def test_search_stops_at_the_ends_of_the_range():
    assert search(comparator(20 * LSB)[1]) == 0
    assert search(comparator(-20 * LSB)[1]) == 31


def test_search_tries_each_bit_once_from_the_top():
    tried = []
    search(lambda code: tried.append(code) or False)
    assert tried == [16, 8, 4, 2, 1]


# MAJORITY

def test_majority_of_31():
    assert majority([True] * 16 + [False] * 15)
    assert not majority([True] * 15 + [False] * 16)
    assert majority([False] * 15 + [True] * 16)


def test_majority_refuses_an_even_count():
    with pytest.raises(ValueError):
        majority([True, False])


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
    assert calibration.main() == 1
    assert "error" in capsys.readouterr().out
