import numpy as np
from scipy.constants import k as BOLTZMANN

from rfmeas.errors import MeasurementError


def _finite(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} contains NaN or infinite values")
    return values


def _sweep(freq, values, name):
    freq = _finite("frequency", freq).real.astype(float)
    values = _finite(name, values)
    if freq.ndim != 1 or values.shape[:1] != freq.shape:
        raise MeasurementError(
            f"{name} has shape {values.shape}, frequency has shape {freq.shape}"
        )
    if freq.size > 1 and np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must be strictly increasing")
    return freq, values


def value_at(freq, values, f):
    """Linear interpolation of a swept quantity (real or complex) at frequency f."""
    freq, values = _sweep(freq, values, "values")
    if not freq[0] <= f <= freq[-1]:
        raise MeasurementError(
            f"{f:g} Hz is outside the sweep {freq[0]:g} Hz to {freq[-1]:g} Hz"
        )
    if np.iscomplexobj(values):
        return np.interp(f, freq, values.real) + 1j * np.interp(f, freq, values.imag)
    return float(np.interp(f, freq, values))


def reflection(z, z0=50.0):
    z = np.asarray(z)
    return (z - z0) / (z + z0)


def s11_db(z, z0=50.0):
    # a perfect match gives -inf, which is kept rather than warned about
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(reflection(z, z0)))


def worst_s11_db(freq, z, fmin, fmax, z0=50.0):
    """Largest S11 in dB over fmin..fmax (inclusive) and the frequency where it occurs."""
    freq, z = _sweep(freq, z, "impedance")
    if fmin > fmax:
        raise MeasurementError(f"band edges reversed: fmin {fmin:g} Hz > fmax {fmax:g} Hz")
    band = (freq >= fmin) & (freq <= fmax)
    if not np.any(band):
        raise MeasurementError(f"no sweep points between {fmin:g} Hz and {fmax:g} Hz")
    s11 = s11_db(z[band], z0)
    index = int(np.argmax(s11))
    return float(s11[index]), float(freq[band][index])


def noise_figure_db(inoise_v_per_rthz, r_source=50.0, t0=290.0, freq=None, at=None):
    """Noise figure from ngspice inoise_spectrum with the source resistor noisy=0.

    inoise is referred to the open-circuit voltage of the source, so the source's
    own contribution is 4 k t0 r_source. Give freq and at to read the figure at
    one frequency.
    """
    inoise = _finite("input noise", inoise_v_per_rthz).real
    if r_source <= 0 or t0 <= 0:
        raise MeasurementError("source resistance and temperature must be positive")
    density = inoise**2
    if at is not None:
        if freq is None:
            raise MeasurementError("a frequency sweep is needed to read the noise figure at a frequency")
        density = value_at(freq, density, at)
    factor = 1.0 + density / (4.0 * BOLTZMANN * t0 * r_source)
    result = 10.0 * np.log10(factor)
    return float(result) if np.ndim(result) == 0 else result


def rejection_db(gain_wanted_db, gain_image_db):
    return gain_wanted_db - gain_image_db


def notch_rejection_db(freq, h, f_wanted, f_image):
    """20 log10 of |h(f_wanted)| / |h(f_image)|, with h interpolated as a complex value."""
    h = np.asarray(h, dtype=complex)
    wanted = abs(value_at(freq, h, f_wanted))
    image = abs(value_at(freq, h, f_image))
    if wanted == 0 or image == 0:
        raise MeasurementError("transfer function is zero at the wanted or image frequency")
    return float(20.0 * np.log10(wanted / image))
