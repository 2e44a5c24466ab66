import pytest

from odiris import chain
from waves import FULL, NOMINAL, STOPS, VDD, chain_waves, crossing_slope_of, loaded, write_wrdata


def judged(cases):
    windows, errors, outside = chain.analyse(chain_waves(cases), VDD)
    return windows, errors, outside


def test_nominal_run_has_no_errors_and_known_walk():
    windows, errors, outside = judged(FULL)
    assert (errors, outside) == (0, 0)
    assert chain.missing_cases(windows) == []
    assert chain.walk_ps(windows) == pytest.approx(60.0, abs=0.5)


def test_found_segment_alone_is_enough_for_the_mismatch_chain():
    windows, errors, _ = judged(NOMINAL)
    assert errors == 0
    assert chain.missing_cases(windows, [chain.FOUND]) == []
    assert chain.walk_ps(windows, [chain.FOUND]) == pytest.approx(60.0, abs=0.5)
    assert chain.walk_ps(windows) is None


def test_delays_are_stop_minus_pulse_start():
    windows, _, _ = judged(NOMINAL)
    assert windows[0].delay_ps == pytest.approx(3000.0, abs=0.5)
    assert windows[1].delay_ps == pytest.approx(2980.0, abs=0.5)


def test_walk_is_the_same_in_either_order():
    forward, _, _ = judged(NOMINAL)
    backward, _, _ = judged(list(reversed(NOMINAL)))
    assert chain.walk_ps(forward) == pytest.approx(chain.walk_ps(backward), abs=0.5)


def test_latest_and_earliest_stop_found_wherever_they_stand():
    early_first = [(2e-6, 0, 2.5e-9, 400e-12), (20e-6, 0, 3.3e-9, 400e-12)] + NOMINAL
    late_first = [(2e-6, 0, 3.3e-9, 400e-12), (20e-6, 0, 2.5e-9, 400e-12)] + NOMINAL
    for cases in (early_first, late_first):
        windows, errors, _ = judged(cases)
        assert errors == 0
        assert chain.walk_ps(windows, [chain.FOUND]) == pytest.approx(800.0, abs=0.5)


def widened(cases, extra=40e-12):
    """The cases with the 2 uA stop extra later."""
    return [(a, gc, None if d is None else d + (extra if a == 2e-6 else 0.0), lead) for a, gc, d, lead in cases]


def test_walk_is_the_worst_segment_not_the_spread_across_segments():
    # code 15 runs 300 ps later with a 90 ps spread, code 16 with a 60 ps spread
    late = loaded(widened(STOPS), 15, 300e-12)
    for cases in (NOMINAL + late + loaded(STOPS, 16), late + loaded(STOPS, 16) + NOMINAL):
        windows, errors, _ = judged(cases)
        assert errors == 0
        assert chain.segment_walks(windows) == pytest.approx({"found": 60.0, "code 15": 90.0, "code 16": 60.0},
                                                             abs=0.5)
        assert chain.walk_ps(windows) == pytest.approx(90.0, abs=0.5)


def found_at(cases, code):
    return [case[:4] + (code,) for case in cases]


@pytest.mark.parametrize("code", [15, 16])
def test_found_code_equal_to_a_loaded_code_stays_its_own_segment(code):
    # the search found the loaded code itself; the loaded segment runs 300 ps later, 90 ps wide
    cases = found_at(NOMINAL, code) + loaded(widened(STOPS), 15, 300e-12) + loaded(STOPS, 16, -200e-12)
    windows, errors, _ = judged(cases)
    assert errors == 0
    assert chain.search_code(windows) == code
    walks = chain.segment_walks(windows)
    assert walks == pytest.approx({"found": 60.0, "code 15": 90.0, "code 16": 60.0}, abs=0.5)
    assert chain.walk_ps(windows) == pytest.approx(90.0, abs=0.5)


def test_found_segment_is_timed_against_itself():
    # a found segment 80 ps wide beside two narrow loaded ones sets the walk
    cases = widened(NOMINAL, 30e-12) + loaded(STOPS, 15, 500e-12) + loaded(STOPS, 16, -500e-12)
    windows, errors, _ = judged(cases)
    assert errors == 0
    assert chain.walk_ps(windows) == pytest.approx(80.0, abs=0.5)


def test_segment_without_every_stop_case_voids_walk():
    partial = loaded(STOPS[:2], 15)
    windows, errors, _ = judged(NOMINAL + partial + loaded(STOPS, 16))
    assert errors == 0
    assert chain.segment_walks(windows)["code 15"] is None
    assert chain.walk_ps(windows) is None
    assert "20 uA with gc on at code 15" in chain.missing_cases(windows)


def test_missing_loaded_segment_is_reported():
    windows, _, _ = judged(NOMINAL + loaded(STOPS, 15))
    assert chain.walk_ps(windows) is None
    assert chain.missing_cases(windows) == [f"{a:g} uA with gc {'on' if gc else 'off'} at code 16"
                                            for a, gc in chain.STOP_CASES]


def test_found_windows_that_disagree_give_no_search_code():
    cases = found_at(NOMINAL[:4], 13) + found_at(NOMINAL[4:], 14)
    windows, _, _ = judged(cases)
    assert chain.search_code(windows) is None


def test_window_with_cal_high_counts():
    cases = list(FULL)
    cases[1] = cases[1][:4] + (16, None, 0, 1)
    windows, errors, _ = judged(cases)
    assert errors == 1
    assert windows[1].verdict == "cal high in the window"


def test_arming_margin_is_timing_edge_minus_arm():
    windows, _, _ = judged(NOMINAL)
    assert windows[0].margin_ps == pytest.approx(400.0, abs=1.0)
    assert min(w.margin_ps for w in windows if w.margin_ps is not None) == pytest.approx(400.0, abs=1.0)


def test_missed_stop_counts_and_voids_walk():
    cases = list(NOMINAL)
    cases[7] = (200e-6, 1, None, 0)
    windows, errors, _ = judged(cases)
    assert errors == 1
    assert chain.walk_ps(windows) is None


def test_unwanted_stop_below_threshold_counts():
    cases = list(NOMINAL)
    cases[3] = (0.5e-6, 0, 3.0e-9, 400e-12)
    _, errors, _ = judged(cases)
    assert errors == 1


def test_near_threshold_stop_must_be_on_time():
    on_time = NOMINAL + [(1.1e-6, 0, 3.05e-9, 100e-12)]
    late = NOMINAL + [(1.1e-6, 0, 8.0e-9, 100e-12)]
    assert judged(on_time)[1] == 0
    assert judged(late)[1] == 1


def test_missing_case_is_reported():
    windows, _, _ = judged(NOMINAL[:-1] + FULL[len(NOMINAL):])
    assert chain.missing_cases(windows) == ["0 uA with gc on at the found code"]


def test_slope_is_the_smallest_over_the_stop_cases():
    # 2 uA gives 3.0 mV/ns and 20 uA with gain control on 2.7 mV/ns
    windows, _, _ = judged(NOMINAL)
    assert chain.slope_mv_per_ns(windows) == pytest.approx(2.7, rel=1e-6)
    assert windows[0].slope == pytest.approx(3.0e6, rel=1e-6)


@pytest.mark.parametrize("where", ["first", "last"])
def test_smallest_slope_found_wherever_it_stands(where):
    slow = (6.3e-6, 0, 2.98e-9, 600e-12, 16, 1.1e6)
    cases = [slow] + NOMINAL if where == "first" else NOMINAL + [slow]
    windows, errors, _ = judged(cases)
    assert errors == 0
    assert chain.slope_mv_per_ns(windows) == pytest.approx(1.1, rel=1e-6)


def test_slope_leaves_out_cases_that_need_no_stop():
    # the 0.5 uA case gives 0.75 mV/ns, below every stop case
    windows, _, _ = judged(NOMINAL)
    assert crossing_slope_of(0.5e-6, 0) * 1e-6 < chain.slope_mv_per_ns(windows)


def test_swapped_gain_stage_inputs_void_the_slope():
    swapped = [case[:4] + (16, -crossing_slope_of(case[0], case[1])) if case[0] else case for case in NOMINAL]
    windows, _, _ = judged(swapped)
    assert chain.slope_mv_per_ns(windows) is None
    assert "first lobe is not positive" in windows[0].slope_error


def run_main(folder, monkeypatch, capsys, cases, argv=()):
    """Run the post script on synthetic waveforms, or on none when cases is None."""
    if cases is not None:
        write_wrdata(folder / chain.FILE, chain_waves(cases), chain.VECTORS)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = chain.main(list(argv))
    return code, capsys.readouterr().out


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    cases = NOMINAL + loaded(widened(STOPS), 15, 300e-12) + loaded(STOPS, 16)
    code, out = run_main(tmp_path, monkeypatch, capsys, cases)
    assert code == 0
    assert "search_code = 16" in out
    assert "stop_errors = 0" in out
    assert "walk_found_ps = 60.0" in out
    assert "walk_code15_ps = 90.0" in out
    assert "walk_code16_ps = 60.0" in out
    assert "walk_ps = 90.0" in out
    assert "slope_mv_per_ns = 2.70" in out


def test_main_found_only(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys, NOMINAL, ["--found-only"])
    assert code == 0
    assert "walk_ps = 60.0" in out
    assert "walk_code15_ps" not in out


def test_main_fails_when_a_loaded_segment_did_not_run(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys, NOMINAL)
    assert code == 1
    assert "at code 15" in out
    assert "walk_ps" not in out


def test_main_prints_errors_but_no_walk_when_a_stop_is_missed(tmp_path, monkeypatch, capsys):
    cases = list(FULL)
    cases[7] = (200e-6, 1, None, 0)
    code, out = run_main(tmp_path, monkeypatch, capsys, cases)
    assert code == 0
    assert "stop_errors = 1" in out
    assert "walk_ps =" not in out
    assert "arm_margin_ps =" not in out


def test_main_fails_without_waveforms(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys, None)
    assert code == 1
    assert "no such waveform file" in out


def test_main_fails_when_a_case_did_not_run(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys, NOMINAL[:4])
    assert code == 1
    assert "cases that did not run" in out
    assert "stop_errors" not in out


def test_main_fails_without_the_gain_stage_inputs(tmp_path, monkeypatch, capsys):
    waves = chain_waves(FULL)
    names = [name for name in chain.VECTORS if name != "trimn"]
    write_wrdata(tmp_path / chain.FILE, waves, names)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert chain.main([]) == 1
    out = capsys.readouterr().out
    assert "columns, expected" in out
    assert "slope_mv_per_ns =" not in out


def test_main_prints_no_slope_when_a_crossing_is_garbled(tmp_path, monkeypatch, capsys):
    waves = chain_waves(FULL)
    waves["trimp"] = waves["trimn"] + 1e-3
    write_wrdata(tmp_path / chain.FILE, waves, chain.VECTORS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert chain.main([]) == 0
    out = capsys.readouterr().out
    assert "slope_mv_per_ns not formed" in out
    assert "slope_mv_per_ns =" not in out
