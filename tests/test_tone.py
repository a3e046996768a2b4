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


def test_window_must_hold_whole_periods_of_every_tone(uneven):
    t, v = uneven
    # 50 ns holds 15 periods of 300 MHz and 107 of 2.14 GHz
    assert tone_amplitude(t, v, LOW, 7e-9, 57e-9, tones=[HIGH]) == pytest.approx(0.2, rel=1e-3)
    assert tone_amplitude(t, v, HIGH, 7e-9, 57e-9, tones=[LOW]) == pytest.approx(0.05, rel=1e-3)

    # 10 periods of 300 MHz are 71.33 periods of 2.14 GHz
    stop = 7e-9 + 10 / LOW
    assert tone_amplitude(t, v, LOW, 7e-9, stop) == pytest.approx(0.2, rel=2e-3)
    message = r"holds 71\.333333 periods of the 2\.14e\+09 Hz tone"
    with pytest.raises(MeasurementError, match=message):
        tone_amplitude(t, v, LOW, 7e-9, stop, tones=[HIGH])

    # the measured tone is checked even when tones leaves it out
    with pytest.raises(MeasurementError, match=r"holds 15\.030000 periods of the 3e\+08 Hz tone"):
        tone_phasor(t, v, LOW, 7e-9, 57.1e-9, tones=[HIGH])


def test_whole_period_tolerance(uneven):
    t, v = uneven
    # the window may miss by at most 1e-6 periods of the highest tone
    for miss, whole in [(0.7e-6, True), (1.4e-6, False), (-0.7e-6, True), (-1.4e-6, False)]:
        stop = 57e-9 + miss / HIGH
        if whole:
            amplitude = tone_amplitude(t, v, LOW, 7e-9, stop, tones=[HIGH])
            assert amplitude == pytest.approx(0.2, rel=1e-3)
        else:
            with pytest.raises(MeasurementError, match=r"periods of the 2\.14e\+09 Hz tone"):
                tone_amplitude(t, v, LOW, 7e-9, stop, tones=[HIGH])


@pytest.mark.parametrize("tones", [[2.44e9, HIGH], [HIGH, 2.44e9]])
def test_steps_are_judged_against_the_highest_tone(tones):
    # 1.05 times the largest step for 2.44 GHz, still short enough for 2.14 GHz
    step = 1.05 / (60 * 2.44e9)
    t = np.arange(round(60e-9 / step) + 1) * step
    v = 0.2 * np.cos(2 * np.pi * LOW * t)
    assert tone_amplitude(t, v, LOW, 5e-9, 55e-9) == pytest.approx(0.2, rel=1e-3)
    assert tone_amplitude(t, v, LOW, 5e-9, 55e-9, tones=[HIGH]) == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(MeasurementError, match=r"too few points for a 2\.44e\+09 Hz tone"):
        tone_amplitude(t, v, LOW, 5e-9, 55e-9, tones=tones)

    finer = 0.95 / (60 * 2.44e9)
    t = np.arange(round(60e-9 / finer) + 1) * finer
    v = 0.2 * np.cos(2 * np.pi * LOW * t)
    assert tone_amplitude(t, v, LOW, 5e-9, 55e-9, tones=tones) == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("tone", [0.0, -HIGH, np.nan, np.inf, "2.14e9", None])
def test_bad_tone_frequency(uneven, tone):
    t, v = uneven
    with pytest.raises(MeasurementError, match="tone frequency must be positive"):
        tone_amplitude(t, v, LOW, 7e-9, 57e-9, tones=[HIGH, tone])
