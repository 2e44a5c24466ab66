from pathlib import Path

import numpy as np
import pytest

from odiris import arm_threshold, spice
from odiris.arm_threshold import (LEVELS, ThresholdError, figures, front_end, parse_trials, read_waves,
                                  threshold, tracking_error)

CASES = Path(__file__).parent / "cases"


def pulse(time, start, height):
    """Raised-cosine pulse of 1.5 ns at its base, peaking at height."""
    phase = np.clip((time - start) / 1.5e-9, 0, 1)
    return height * (1 - np.cos(2 * np.pi * phase)) / 2


def outputs(low=2e-3, high=8e-3, offset=5e-3, common=0.62):
    time = np.arange(0, 12e-9, 20e-12)
    differential = offset + pulse(time, 2.2e-9, low) + pulse(time, 8.2e-9, high)
    return time, common + differential / 2, common - differential / 2


def search(trip, level, halvings=10):
    """The trials that the deck's bisection prints for a comparator that arms above trip."""
    trials, low, high = [], 0.0, 3 * level / 50
    for step in range(halvings + 2):
        trial = high if step == 0 else low if step == 1 else (low + high) / 2
        armed = trial > trip
        trials.append((level, trial, armed, False))
        if step > 1:
            high, low = (trial, low) if armed else (high, trial)
    return trials


# FRONT END PEAKS

def test_peaks_are_differential_and_above_the_offset():
    low, high, common = front_end(*outputs())
    assert low == pytest.approx(2e-3, rel=1e-3)
    assert high == pytest.approx(8e-3, rel=1e-3)
    assert common == pytest.approx(0.62)


def test_swapped_outputs_fail():
    time, outp, outn = outputs()
    with pytest.raises(ThresholdError):
        front_end(time, outn, outp)


def test_peaks_in_the_wrong_order_fail():
    with pytest.raises(ThresholdError):
        front_end(*outputs(low=8e-3, high=2e-3))


# SEARCH

@pytest.mark.parametrize("trip", [1.7e-3, 4.1e-3, 9.3e-3])
def test_threshold_of_a_known_trip(trip):
    level = 0.2
    assert threshold(search(trip, level), level) == pytest.approx(trip, abs=3 * level / 50 / 2 ** 10)


def test_threshold_picks_its_own_level():
    trials = search(2.1e-3, 0.1) + search(6.3e-3, 0.3)
    assert threshold(trials, 0.1) == pytest.approx(2.1e-3, abs=1e-5)
    assert threshold(trials, 0.3) == pytest.approx(6.3e-3, abs=1e-5)


def test_no_arm_at_the_top_fails():
    with pytest.raises(ThresholdError):
        threshold(search(20e-3, 0.2), 0.2)


def test_arm_without_a_pulse_fails():
    with pytest.raises(ThresholdError):
        threshold(search(-1e-3, 0.2), 0.2)


def test_early_arm_fails():
    trials = search(4e-3, 0.2)
    trials[5] = trials[5][:3] + (True,)
    with pytest.raises(ThresholdError):
        threshold(trials, 0.2)


def test_arm_below_a_quiet_trial_fails():
    trials = search(4e-3, 0.2)
    level, amplitude, armed, early = trials[2]
    trials[2] = (level, amplitude, not armed, early)
    with pytest.raises(ThresholdError):
        threshold(trials, 0.2)


def test_missing_trials_fail():
    with pytest.raises(ThresholdError):
        threshold(search(4e-3, 0.2)[:-1], 0.2)
    with pytest.raises(ThresholdError):
        threshold(search(4e-3, 0.1), 0.2)


# FIGURES

def test_tracking_error_known_answer():
    assert tracking_error(LEVELS, [2.2e-3, 4e-3, 6e-3]) == pytest.approx(10.0)


@pytest.mark.parametrize("thresholds", [[1.7e-3, 4.2e-3, 6.3e-3], [2.1e-3, 4.2e-3, 5.1e-3]])
def test_worst_level_is_found_first_or_last(thresholds):
    assert tracking_error(LEVELS, thresholds) == pytest.approx(15.0)


def test_margins_have_their_signs():
    values = figures([2e-3, 4e-3, 6e-3], 2.5e-3, 7e-3)
    assert values["threshold_mv"] == pytest.approx(4.0)
    assert values["margin_low_mv"] == pytest.approx(1.5)
    assert values["margin_high_mv"] == pytest.approx(3.0)
    assert values["track_error_pct"] == pytest.approx(0.0)


# INPUTS

def test_trials_are_read_from_the_log():
    log = "shape_peak 0.93\ntrial 0.2 0.012 1 0\ntrial 2.000000e-01 0.000000e+00 0 0\n"
    assert parse_trials(log) == [(0.2, 0.012, True, False), (0.2, 0.0, False, False)]


@pytest.mark.parametrize("line", ["trial 0.2 0.012 1 x", "trial 0.2 0.012 0.5 0"])
def test_garbled_trials_fail(line):
    with pytest.raises(ThresholdError):
        parse_trials(line + "\n")


@pytest.mark.parametrize("name", ["missing.dat", "empty.dat", "garbled.dat", "short_row.dat", "two_axes.dat", "backwards.dat"])
def test_bad_files_fail(name):
    with pytest.raises((ThresholdError, spice.OutputError)):
        read_waves(CASES / name, 2)


def test_four_column_file_is_read(tmp_path):
    path = tmp_path / "front.dat"
    path.write_text(" 0 0.62 0 0.61\n 2e-11 0.63 2e-11 0.60\n")
    time, (outp, outn) = read_waves(path, 2)
    assert list(time) == [0, 2e-11]
    assert list(outp) == [0.62, 0.63]
    assert list(outn) == [0.61, 0.60]


def test_main_fails_without_the_netlist(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert arm_threshold.main() == 1
    assert "error" in capsys.readouterr().out
