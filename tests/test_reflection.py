import numpy as np
import pytest

from rfmeas import MeasurementError, reflection, s11_db, worst_s11_db


def test_matched_load_reflects_nothing():
    assert reflection(50.0) == 0.0
    assert s11_db(50.0) == -np.inf


def test_100_ohm_load():
    # gamma = 50 / 150 = 1/3
    assert s11_db(100.0) == pytest.approx(-9.542, abs=0.01)
    assert s11_db(25.0) == pytest.approx(-9.542, abs=0.01)
    assert reflection(100.0) == pytest.approx(1 / 3)
    assert reflection(25.0) == pytest.approx(-1 / 3)


def test_reference_impedance():
    assert s11_db(100.0, z0=100.0) == -np.inf
    assert s11_db(50.0, z0=100.0) == pytest.approx(-9.542, abs=0.01)


def test_complex_load():
    # 50 + j50 gives gamma = j50 / (100 + j50), |gamma|^2 = 1/5
    assert s11_db(50 + 50j) == pytest.approx(10 * np.log10(1 / 5), abs=1e-9)


@pytest.fixture
def sweep():
    # matched at 2.44 GHz, reactance grows away from it, larger on the high side
    freq = np.linspace(2.0e9, 3.0e9, 101)
    offset = (freq - 2.44e9) / 1e9
    z = 50.0 + 1j * np.where(offset > 0, 200.0, 100.0) * offset
    return freq, z


def test_worst_s11_in_band(sweep):
    freq, z = sweep
    value, at = worst_s11_db(freq, z, 2.40e9, 2.48e9)
    gamma = abs(reflection(50 + 1j * 200 * 0.04))
    assert at == pytest.approx(2.48e9)
    assert value == pytest.approx(20 * np.log10(gamma), abs=1e-9)


def test_worst_s11_lower_edge_dominates(sweep):
    freq, z = sweep
    value, at = worst_s11_db(freq, z, 2.10e9, 2.50e9)
    gamma = abs(reflection(50 + 1j * 100 * 0.34))
    assert at == pytest.approx(2.10e9)
    assert value == pytest.approx(20 * np.log10(gamma), abs=1e-9)


def test_worst_s11_band_errors(sweep):
    freq, z = sweep
    with pytest.raises(MeasurementError, match="band edges reversed"):
        worst_s11_db(freq, z, 2.48e9, 2.40e9)
    with pytest.raises(MeasurementError, match="no sweep points"):
        worst_s11_db(freq, z, 3.1e9, 3.2e9)
