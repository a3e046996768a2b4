import math
import numbers

import numpy as np

from rfmeas.errors import MeasurementError

# coarser steps than this make the piecewise-linear estimate read low by more
# than about 0.1 %
STEPS_PER_PERIOD = 60

# the window may miss a whole number of periods of any tone by this many periods
PERIOD_TOLERANCE = 1e-6


def _segment_weights(theta):
    """Integrals of (1 - u) and u times exp(-j theta u) over u in [0, 1]."""
    theta = np.asarray(theta, dtype=float)
    small = np.abs(theta) < 1e-2
    first = np.empty(theta.shape, dtype=complex)
    second = np.empty(theta.shape, dtype=complex)

    # closed form loses digits for short steps, so those use the series
    big = ~small
    x = theta[big]
    e = np.exp(-1j * x)
    whole = (1.0 - e) / (1j * x)
    second[big] = (e * (1.0 + 1j * x) - 1.0) / x**2
    first[big] = whole - second[big]

    x = theta[small]
    term = np.ones(x.shape, dtype=complex)
    first[small] = 0.0
    second[small] = 0.0
    for n in range(8):
        if n:
            term = term * (-1j * x) / n
        first[small] += term / ((n + 1) * (n + 2))
        second[small] += term / (n + 2)
    return first, second


def _tones(f, tones):
    tones = [f] if tones is None else [f, *np.atleast_1d(tones).tolist()]
    for tone in tones:
        real = isinstance(tone, numbers.Real) and not isinstance(tone, bool)
        if not real or not math.isfinite(tone) or tone <= 0:
            raise MeasurementError(f"tone frequency must be positive, got {tone!r} Hz")
    return tones


def tone_phasor(t, v, f, t_start, t_stop, tones=None):
    """Complex amplitude of the tone at f over [t_start, t_stop].

    The waveform is taken as piecewise linear between samples and integrated
    exactly, so uneven simulator steps are handled. tones lists every tone
    present in the signal (f by default, and f is always included). The window
    must hold whole periods of each, and the steps must be short enough for the
    highest.
    """
    t = np.asarray(t, dtype=float).real
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasurementError(f"time has shape {t.shape}, signal has shape {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("time or signal contains NaN or infinite values")
    tones = _tones(f, tones)
    if not t_start < t_stop:
        raise MeasurementError(f"window start {t_start:g} s is not before stop {t_stop:g} s")
    if t.size < 2:
        raise MeasurementError(f"only {t.size} time points")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasurementError(
            f"window {t_start:g} s to {t_stop:g} s is outside the data "
            f"({t[0]:g} s to {t[-1]:g} s)"
        )
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time must not decrease")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(
        ([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)])
    )
    steps = np.diff(times)
    highest = max(tones)
    longest = 1.0 / (highest * STEPS_PER_PERIOD)
    if steps.max() > longest:
        raise MeasurementError(
            f"too few points for a {highest:g} Hz tone: largest step in the window is "
            f"{steps.max():g} s, at most {longest:g} s is needed"
        )

    for tone in tones:
        periods = (t_stop - t_start) * tone
        if abs(periods - round(periods)) > PERIOD_TOLERANCE or round(periods) < 1:
            raise MeasurementError(
                f"window {t_start:g} s to {t_stop:g} s holds {periods:.6f} periods of the "
                f"{tone:g} Hz tone, which must be a whole number of at least one"
            )

    omega = 2.0 * math.pi * f
    first, second = _segment_weights(omega * steps)
    rotation = np.exp(-1j * omega * (times[:-1] - t_start))
    integral = np.sum(steps * rotation * (values[:-1] * first + values[1:] * second))
    return 2.0 * integral / (t_stop - t_start)


def tone_amplitude(t, v, f, t_start, t_stop, tones=None):
    """Peak amplitude of the tone at f over [t_start, t_stop], with tones as in tone_phasor."""
    return float(abs(tone_phasor(t, v, f, t_start, t_stop, tones)))
