from pathlib import Path

import numpy as np
import pytest

from odiris import model, model_bench, spice
from odiris.model_check import compare

CASES = Path(__file__).parent / "cases"


# FITS

def two_pole_pair(frequency):
    s = 2j * np.pi * frequency
    pole = 2 * np.pi * complex(-200e6, 250e6)
    return 4000 / ((1 - s / pole) * (1 - s / pole.conjugate()) * (1 - s / (2 * np.pi * -3e9)))


def test_fit_recovers_a_known_front_end():
    frequency = np.geomspace(5e6, 5e9, 61)
    table = model_bench.fit_section(frequency, two_pole_pair(frequency), 0, 3, 0)
    assert table["gain"] == pytest.approx(4000, rel=1e-6)
    poles = sorted((complex(*pole) for pole in table["poles_hz"]), key=lambda pole: (pole.real, pole.imag))
    assert poles[0] == pytest.approx(-3e9, rel=1e-6)
    assert poles[1] == pytest.approx(complex(-200e6, -250e6), rel=1e-6)
    assert poles[2] == pytest.approx(complex(-200e6, 250e6), rel=1e-6)
    assert model_bench.fit_error(table, frequency, two_pole_pair(frequency)) < 1e-6


def test_fit_of_a_differentiator_keeps_its_zero_at_the_origin():
    frequency = np.geomspace(5e6, 5e9, 61)
    s = 2j * np.pi * frequency
    response = s * 0.66e-9 / (1 + s * 1.06e-9)
    table = model_bench.fit_section(frequency, response, 0, 1, 1)
    assert table["origin"] == 1
    assert table["gain"] == pytest.approx(0.66e-9, rel=1e-6)
    assert complex(*table["poles_hz"][0]) == pytest.approx(-1 / (2 * np.pi * 1.06e-9), rel=1e-6)


def test_fit_error_sees_a_factor_of_two():
    frequency = np.geomspace(5e6, 5e9, 61)
    table = model_bench.fit_section(frequency, two_pole_pair(frequency), 0, 3, 0)
    assert model_bench.fit_error(table, frequency, 2 * two_pole_pair(frequency)) == pytest.approx(0.5, rel=1e-3)


def test_integrated_noise_of_a_flat_density():
    frequency = np.geomspace(1e3, 1e11, 81)
    density = np.full(frequency.shape, 10e-9)
    expected = 10e-9 * np.sqrt(model_bench.NOISE_HIGH - model_bench.NOISE_LOW)
    assert model_bench.integrated_noise(frequency, density) == pytest.approx(expected, rel=1e-3)


# FILES

def test_wrdata_reader_reads_complex_columns(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text("1e6 1.0 -0.5 1e6 2.0 0.0\n2e6 0.9 -0.6 2e6 1.9 0.1\n")
    data = model_bench.read_wrdata(path, 2, 3)
    assert data[:, 1] + 1j * data[:, 2] == pytest.approx([1 - 0.5j, 0.9 - 0.6j])


@pytest.mark.parametrize("name", ["garbled.dat", "empty.dat", "short_row.dat"])
def test_wrdata_reader_refuses_bad_files(name):
    with pytest.raises(spice.OutputError):
        model_bench.read_wrdata(CASES / name, 2, 2)


def test_wrdata_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.OutputError):
        model_bench.read_wrdata(tmp_path / "absent.dat", 1, 2)


def test_wrdata_reader_refuses_the_wrong_width(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text("1e6 1.0 -0.5\n2e6 0.9 -0.6\n")
    with pytest.raises(spice.OutputError):
        model_bench.read_wrdata(path, 1, 2)


# AGREEMENT

def test_walk_error_is_the_same_in_either_order():
    modelled = {"2uA": 4.510e-9, "20uA": 4.524e-9, "20uA_gc": 4.421e-9, "200uA_gc": 4.499e-9}
    measured = {"2uA": 4.514e-9, "20uA": 4.533e-9, "20uA_gc": 4.428e-9, "200uA_gc": 4.520e-9}
    error = compare(modelled, measured)
    assert error == pytest.approx(14.0e-12, abs=1e-15)
    assert compare(dict(reversed(modelled.items())), dict(reversed(measured.items()))) == pytest.approx(error)
    assert compare(measured, modelled) == pytest.approx(error)


def test_walk_error_ignores_a_common_delay():
    modelled = {"a": 1e-9, "b": 1.1e-9}
    measured = {"a": 3e-9, "b": 3.1e-9}
    assert compare(modelled, measured) == pytest.approx(0.0, abs=1e-18)


def test_walk_error_needs_the_same_cases():
    with pytest.raises(ValueError):
        compare({"a": 1e-9, "b": 2e-9}, {"a": 1e-9})


def test_test_parameters_give_a_walk_for_both_residuals():
    parameters = model.load(CASES / "model_parameters.json")
    for residual in model_bench.residuals(parameters.lsb).values():
        stops = model.run_cases(parameters, residual)
        assert len(stops) == 6
        assert 0 < model.walk(stops) < 300e-12


def test_a_pole_fitted_into_the_right_half_plane_is_mirrored():
    frequency = np.geomspace(5e6, 5e9, 61)
    s = 2j * np.pi * frequency
    unstable = 2 * np.pi * 18e9
    response = two_pole_pair(frequency) * (1 + s / unstable) / (1 - s / unstable)
    table = model_bench.fit_section(frequency, response, 1, 4, 0)
    assert all(pole[0] < 0 for pole in table["poles_hz"])
    assert model_bench.fit_error(table, frequency, response) < 0.05


# ORDER OF THE FIT

def four_poles(frequency):
    s = 2j * np.pi * frequency
    pole = 2 * np.pi * complex(-200e6, 250e6)
    far = 2 * np.pi * complex(-900e6, 600e6)
    return 4000 / ((1 - s / pole) * (1 - s / pole.conjugate()) * (1 - s / far) * (1 - s / far.conjugate()))


def test_best_fit_keeps_the_order_that_fits_in_either_order():
    frequency = np.geomspace(5e6, 5e9, 61)
    response = four_poles(frequency)
    for orders in ([(0, 2, 0), (0, 4, 0)], [(0, 4, 0), (0, 2, 0)]):
        table, error = model_bench.best_fit(frequency, response, orders)
        assert len(table["poles_hz"]) == 4
        assert error < 1e-6
    _, low = model_bench.best_fit(frequency, response, [(0, 2, 0)])
    assert low > 0.05


def test_best_fit_fails_without_a_usable_order():
    frequency = np.geomspace(5e6, 5e9, 61)
    with pytest.raises(model_bench.BenchError):
        model_bench.best_fit(frequency, four_poles(frequency), [(3, 1, 0)])
