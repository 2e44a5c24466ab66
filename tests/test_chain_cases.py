import re

from odiris import chain_cases
from odiris.chain_cases import FOUND_ONLY, SCHEDULE


def test_gc_changes_twice():
    levels = [0] + [case.gc for case in SCHEDULE]
    assert sum(a != b for a, b in zip(levels, levels[1:])) == 2


def test_each_loaded_code_runs_the_six_stop_cases():
    for code in (15, 16):
        cases = {(case.amplitude_ua, case.gc) for case in SCHEDULE if case.override == code}
        assert cases == {(2.0, 0), (6.3, 0), (20.0, 0), (20.0, 1), (63.0, 1), (200.0, 1)}


def test_found_only_keeps_the_found_cases_in_order():
    assert [case.name for case in FOUND_ONLY] == [case.name for case in SCHEDULE if case.override is None]
    assert all(case.override is None for case in FOUND_ONLY)
    assert FOUND_ONLY[-1].name == "none_after_gc"


def test_first_window_waits_for_the_search():
    search_end = chain_cases.RAMP_NS + chain_cases.SEARCH_CLOCKS * chain_cases.CLOCK_NS
    assert chain_cases.first_window_ns() >= search_end + chain_cases.CAL_SETTLE_NS


def test_stimulus_releases_the_reset_at_the_end_of_the_ramp():
    text = chain_cases.write(SCHEDULE, 80.0, 2000.0)
    assert re.search(r"^Vrst_n rst_n_source 0 PWL\(0.0000n 0 1000.0000n 0 1000.1000n \{vdd\}\)", text, re.M)
    # the logic drives cal and the trim pins, so the stimulus has no source on them
    assert not re.search(r"^V(cal|trim\d) ", text, re.M)


def test_override_values_lead_the_override():
    text = chain_cases.write(SCHEDULE, 80.0, 2000.0)
    starts, _ = chain_cases.timeline(SCHEDULE)
    first = next(start for case, start in zip(SCHEDULE, starts) if case.override is not None)
    at = first - chain_cases.GAP_NS / 2
    override = re.search(r"^Voverride override_source 0 PWL\(([^)]*)\)", text.replace("\n+", ""), re.M)[1]
    assert f"{at:.4f}n 0 {at + chain_cases.EDGE_NS:.4f}n {{vdd}}" in override
    value = re.search(r"^Vvalue0 value0_source 0 PWL\(([^)]*)\)", text.replace("\n+", ""), re.M)[1]
    assert f"{at - chain_cases.VALUE_LEAD_NS:.4f}n 0" in value


def test_committed_stimuli_are_the_generator_output():
    root = chain_cases.__file__.rsplit("/odiris/", 1)[0]
    for name, schedule in (("chain_stimulus.sp", SCHEDULE), ("mismatch_chain_stimulus.sp", FOUND_ONLY)):
        with open(f"{root}/benches/{name}") as handle:
            assert handle.read() == chain_cases.write(schedule, chain_cases.FINE_PS, chain_cases.MAX_PS), name
