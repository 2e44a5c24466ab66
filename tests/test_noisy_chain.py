import numpy as np
import pytest

from odiris import chain, noisy_chain
from odiris.chain_cases import Case
from odiris.noisy_chain import NoisyChainError, Slot
from waves import VDD, chain_waves, step

TWO = Case("2uA", 2.0)
GC = Case("20uA_gc", 20.0, gc=1)
NONE = Case("none")


def run(cases):
    """Judge synthetic windows: cases are (case, noisy, stop delay in s or None)."""
    waves = chain_waves([(case.amplitude_ua * 1e-6, case.gc, delay, 400e-12) for case, _, delay in cases])
    return waves, analysed(waves, cases)


def analysed(waves, cases):
    windows, _, outside = chain.analyse(waves, VDD)
    slots = [Slot(case, noisy) for case, noisy, _ in cases]
    starts = [w.start * 1e9 for w in windows]
    paired = noisy_chain.match(windows, slots, starts)
    return paired, outside


def every_stop_case(noisy_delay=3.0e-9):
    cases = [(case, False, 3.0e-9) for case in noisy_chain.STOP_CASES]
    cases += [(case, True, noisy_delay) for case in noisy_chain.STOP_CASES]
    return cases


# NOISE RECORDS

def test_flat_density_gives_its_rms_over_the_band():
    frequency = np.logspace(5, 10, 50)
    density = np.full(50, 2e-9)
    record = noisy_chain.shaped_noise(frequency, density, 400000, 40e-12, np.random.default_rng(1), top=1e9)
    assert np.std(record) == pytest.approx(2e-9 * np.sqrt(1e9), rel=0.03)


def test_density_follows_the_spectrum_not_its_mean():
    # white above 1 GHz only: the rms is the density over 1 to 2 GHz, not over the whole band
    frequency = np.array([1e6, 0.99e9, 1e9, 1e10])
    density = np.array([1e-15, 1e-15, 3e-9, 3e-9])
    record = noisy_chain.shaped_noise(frequency, density, 400000, 40e-12, np.random.default_rng(2), top=2e9)
    assert np.std(record) == pytest.approx(3e-9 * np.sqrt(1e9), rel=0.05)


def test_same_seed_same_record_and_garbled_spectrum_fails():
    frequency = np.logspace(5, 10, 20)
    density = np.full(20, 1e-9)
    first = noisy_chain.shaped_noise(frequency, density, 1000, 40e-12, np.random.default_rng(5))
    again = noisy_chain.shaped_noise(frequency, density, 1000, 40e-12, np.random.default_rng(5))
    assert np.array_equal(first, again)
    with pytest.raises(NoisyChainError):
        noisy_chain.shaped_noise(frequency[::-1], density, 1000, 40e-12, np.random.default_rng(5))
    with pytest.raises(NoisyChainError):
        noisy_chain.shaped_noise(frequency, -density, 1000, 40e-12, np.random.default_rng(5))


def test_taper_is_flat_inside_and_zero_at_the_ends():
    ends = noisy_chain.taper(351, 40e-12)
    assert ends[0] == 0 and ends[-1] == 0
    assert np.all(ends[30:-30] == 1)


def test_pwl_puts_each_record_at_its_start():
    text = noisy_chain.noise_pwl([100.0], [np.array([1.0, -2.0])], 0.04)
    assert text == "0.0000n 0.0000e+00 99.9600n 0.0000e+00 100.0000n 1.0000e+00 100.0400n -2.0000e+00 " \
                   "100.0800n 0.0000e+00"


# WIRING

def test_wiring_splits_refp_from_vref():
    cells = noisy_chain.noisy_cells(noisy_chain.CELLS.read_text())
    assert "Xshaper selp seln refp vref trimp" in cells
    assert "crossing vref refp stop_landed" in cells
    assert "Xlanded arm crossing rearm cal stop_landed vdd vss stop_latch_landed" in cells
    harness = noisy_chain.noisy_harness(noisy_chain.HARNESS.read_text())
    assert "crossing vref refp stop_landed odiris_noisy" in harness


def test_wiring_that_changed_fails():
    with pytest.raises(NoisyChainError):
        noisy_chain.noisy_cells(noisy_chain.CELLS.read_text().replace("vref vref", "vref refn"))


# SCHEDULE

def test_schedule_counts_and_order():
    slots = noisy_chain.schedule(windows=3, others=2, quiet=1)
    noisy = [slot.case.name for slot in slots if slot.noisy]
    assert all(noisy.count(case.name) == 3 for case in noisy_chain.STOP_CASES)
    assert all(noisy.count(case.name) == 2 for case in noisy_chain.QUIET_CASES)
    assert [slot.case.gc for slot in slots] == sorted(slot.case.gc for slot in slots)
    assert not slots[0].noisy and slots[3].noisy


# JUDGEMENT

def test_on_time_stops_are_no_errors():
    waves, (paired, outside) = run(every_stop_case(3.05e-9))
    reference = noisy_chain.references(paired)
    tally, delays = noisy_chain.judge(paired, reference, outside)
    assert (tally.early, tally.missed, tally.extra) == (0, 0, 0)
    assert delays["2uA"] == [pytest.approx(3050.0, abs=1)]


def test_stop_well_ahead_is_early_and_one_just_ahead_is_not():
    cases = every_stop_case()
    cases.append((TWO, True, 0.4e-9))
    cases.append((GC, True, 2.8e-9))
    _, (paired, outside) = run(cases)
    tally, delays = noisy_chain.judge(paired, noisy_chain.references(paired), outside)
    assert (tally.early, tally.missed, tally.extra) == (1, 0, 0)
    assert delays["20uA_gc"] == [pytest.approx(3000.0, abs=1), pytest.approx(2800.0, abs=1)]


def test_missing_stop_is_missed_and_stop_without_pulse_is_extra():
    cases = every_stop_case() + [(TWO, True, None), (NONE, True, 3.0e-9)]
    _, (paired, outside) = run(cases)
    tally, _ = noisy_chain.judge(paired, noisy_chain.references(paired), outside)
    assert (tally.early, tally.missed, tally.extra) == (0, 1, 1)


def test_second_stop_is_extra():
    cases = every_stop_case() + [(TWO, True, 3.0e-9)]
    waves = chain_waves([(case.amplitude_ua * 1e-6, case.gc, delay, 400e-12) for case, _, delay in cases])
    # stop falls and rises again 20 ns into the last window
    start = (len(cases) - 1) * 40e-9 + 2e-9
    waves["stop"] -= VDD * (step(waves["time"], start + 20e-9) - step(waves["time"], start + 25e-9))
    paired, outside = analysed(waves, cases)
    tally, _ = noisy_chain.judge(paired, noisy_chain.references(paired), outside)
    assert (tally.early, tally.missed, tally.extra) == (0, 0, 1)


def test_a_case_without_its_noiseless_stop_fails():
    cases = [(case, False, 3.0e-9) for case in noisy_chain.STOP_CASES[1:]] + [(TWO, True, 3.0e-9)]
    _, (paired, _) = run(cases)
    with pytest.raises(NoisyChainError):
        noisy_chain.references(paired)


def test_window_planned_but_not_run_fails():
    cases = every_stop_case()
    waves = chain_waves([(case.amplitude_ua * 1e-6, case.gc, delay, 400e-12) for case, _, delay in cases])
    windows, _, _ = chain.analyse(waves, VDD)
    slots = [Slot(case, noisy) for case, noisy, _ in cases] + [Slot(TWO, True)]
    starts = [w.start * 1e9 for w in windows] + [windows[-1].start * 1e9 + 40.0]
    with pytest.raises(NoisyChainError):
        noisy_chain.match(windows, slots, starts)


def test_jitter_is_the_spread_in_either_order_and_needs_enough_stops():
    values = [3000.0 + 10.0 * k for k in range(-5, 6)]
    assert noisy_chain.jitter_ps({"2uA": values}, "2uA") == pytest.approx(np.std(values, ddof=1))
    assert noisy_chain.jitter_ps({"2uA": values[::-1]}, "2uA") == pytest.approx(np.std(values, ddof=1))
    with pytest.raises(NoisyChainError):
        noisy_chain.jitter_ps({"2uA": values[:3]}, "2uA")


def test_lobe_margin_runs_from_the_sampling_edge_to_crossing_rising_again():
    cases = every_stop_case()
    waves = chain_waves([(case.amplitude_ua * 1e-6, case.gc, delay, 400e-12) for case, _, delay in cases])
    time = waves["time"]
    crossing = np.zeros_like(time)
    for index in range(len(cases)):
        pulse = index * 40e-9 + 2e-9 + 5e-9
        crossing += VDD * (step(time, pulse) - step(time, pulse + 1.5e-9))
        if index:                             # the first window idles low after its lobe
            crossing += VDD * (step(time, pulse + 5e-9) - step(time, index * 40e-9 + 38e-9))
    waves["crossing"] = crossing
    paired, _ = analysed(waves, cases)
    margins = noisy_chain.lobe_margins(paired, waves, VDD)
    # sample falls 30 ps ahead of the stop at 3 ns
    assert margins["6.3uA"] == pytest.approx(2030.0, abs=5)
    assert margins["2uA"] == pytest.approx((38e-9 - 7e-9 - 2.97e-9) * 1e12, abs=20)
