import numpy as np
import pytest
from scipy.constants import k

from rfmeas import MeasurementError, need, noise_figure_db, read_wrdata


def test_resistor_at_16_85_c_is_at_290_k(run_deck):
    folder = run_deck("resistor_noise.cir")
    data = read_wrdata(folder / "resistor_noise.txt")
    inoise = need(data, "inoise_spectrum")

    # the only noisy part is the 50 ohm source resistor
    np.testing.assert_allclose(inoise**2, 4 * k * 290.0 * 50.0, rtol=1e-4)
    np.testing.assert_allclose(noise_figure_db(inoise), 10 * np.log10(2), atol=1e-4)


def test_matched_6_db_attenuator(run_deck):
    folder = run_deck("attenuator_noise.cir")
    data = read_wrdata(folder / "attenuator_noise.txt")
    freq = need(data, "frequency")
    inoise = need(data, "inoise_spectrum")

    loss_db = 20 * np.log10(2)
    figure = noise_figure_db(inoise)
    assert figure.shape == freq.shape
    np.testing.assert_allclose(figure, loss_db, atol=0.05)
    assert noise_figure_db(inoise, freq=freq, at=2.44e9) == pytest.approx(loss_db, abs=0.05)

    # the same inoise against a 100 ohm source halves F - 1
    assert noise_figure_db(inoise, r_source=100.0, freq=freq, at=2.44e9) == pytest.approx(
        10 * np.log10(2.5), abs=0.05
    )


def test_noise_figure_by_hand():
    inoise = np.sqrt(4 * k * 290.0 * 50.0 * 9.0)
    assert noise_figure_db(inoise) == pytest.approx(10.0, abs=1e-9)
    assert noise_figure_db(0.0) == 0.0


def test_noise_figure_interpolates_density():
    freq = np.array([1e9, 2e9])
    unit = 4 * k * 290.0 * 50.0
    inoise = np.sqrt(np.array([1.0, 3.0]) * unit)
    assert noise_figure_db(inoise, freq=freq, at=1.5e9) == pytest.approx(10 * np.log10(3), abs=1e-9)


def test_noise_figure_frequency_outside_sweep():
    freq = np.array([1e9, 2e9])
    with pytest.raises(MeasurementError, match="outside the sweep"):
        noise_figure_db(np.array([1e-9, 1e-9]), freq=freq, at=2.44e9)
