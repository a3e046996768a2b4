import numpy as np
import pytest

from rfmeas import MeasurementError, tone_amplitude, tone_phasor

LOW = 300e6
HIGH = 2.14e9


def two_tone(t):
    return 0.1 + 0.2 * np.cos(2 * np.pi * LOW * t + 0.4) + 0.05 * np.sin(2 * np.pi * HIGH * t)


@pytest.fixture
def uneven():
    steps = np.random.default_rng(20240).uniform(0.5e-12, 5e-12, 30000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= 60e-9]
    return t, two_tone(t)


def test_two_tones_on_uneven_steps(uneven):
    t, v = uneven
    # 50 ns holds 15 periods of 300 MHz and 107 of 2.14 GHz
    assert tone_amplitude(t, v, LOW, 7e-9, 57e-9) == pytest.approx(0.2, rel=1e-3)
    assert tone_amplitude(t, v, HIGH, 7e-9, 57e-9) == pytest.approx(0.05, rel=1e-3)
    assert tone_amplitude(t, v, 1e9, 7e-9, 57e-9) < 1e-4


def test_phase_of_tone(uneven):
    t, v = uneven
    phasor = tone_phasor(t, v, LOW, 0.0, 50e-9)
    assert abs(phasor) == pytest.approx(0.2, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-3)


def test_window_edges_between_samples():
    index = np.arange(4001)
    t = 2.5e-12 * index + 0.3e-12 * np.sin(index)
    v = 0.7 * np.cos(2 * np.pi * 1e9 * t)
    assert tone_amplitude(t, v, 1e9, 1.0001e-9, 9.0001e-9) == pytest.approx(0.7, rel=1e-3)


def test_window_outside_data(uneven):
    t, v = uneven
    with pytest.raises(MeasurementError, match="outside the data"):
        tone_amplitude(t, v, LOW, 10e-9, 70e-9)
    with pytest.raises(MeasurementError, match="outside the data"):
        tone_amplitude(t, v, LOW, -1e-9, 20e-9)
    with pytest.raises(MeasurementError, match="not before"):
        tone_amplitude(t, v, LOW, 20e-9, 10e-9)


def test_too_few_points():
    t = np.linspace(0.0, 10e-9, 101)
    v = np.cos(2 * np.pi * HIGH * t)
    with pytest.raises(MeasurementError, match="too few points"):
        tone_amplitude(t, v, HIGH, 0.0, 10e-9)
    with pytest.raises(MeasurementError, match="only 1 time points"):
        tone_amplitude(t[:1], v[:1], HIGH, 0.0, 0.0 + 1e-12)


def test_coarsest_steps_still_within_tolerance():
    # steps of 0.9 to 1.0 times the largest accepted step
    period = 1 / HIGH
    rng = np.random.default_rng(7)
    steps = period / 60 * rng.uniform(0.9, 1.0, 3000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    v = 0.05 * np.sin(2 * np.pi * HIGH * t)
    assert tone_amplitude(t, v, HIGH, period, 31 * period) == pytest.approx(0.05, rel=1e-3)
