import numpy as np
import skrf

from rfmeas.errors import MeasurementError


def _two_port(name, matrices):
    matrices = np.asarray(matrices, dtype=complex)
    if matrices.ndim == 2:
        matrices = matrices[np.newaxis]
    if matrices.ndim != 3 or matrices.shape[1:] != (2, 2):
        raise MeasurementError(f"{name} must have shape (n, 2, 2), got {matrices.shape}")
    if not np.all(np.isfinite(matrices)):
        raise MeasurementError(f"{name} contains NaN or infinite values")
    return matrices


def s_from_z(z, z0=50.0):
    """S-parameters (n, 2, 2) from two-port Z-parameters in ohms."""
    return skrf.network.z2s(_two_port("Z-parameters", z), z0)


def s_from_y(y, z0=50.0):
    """S-parameters (n, 2, 2) from two-port Y-parameters in siemens."""
    return skrf.network.y2s(_two_port("Y-parameters", y), z0)


def mu(s):
    """Edwards-Sinsky stability factor of each 2x2 S-matrix, mu > 1 is unconditionally stable."""
    s = _two_port("S-parameters", s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasurementError("mu is undefined for a two-port with S12 S21 = 0 and S22 = D conj(S11)")
    return (1.0 - np.abs(s11) ** 2) / denominator


def mu_min(freq, s):
    """Lowest mu over the sweep and its frequency."""
    freq = np.asarray(freq, dtype=complex).real
    values = mu(s)
    if freq.shape != values.shape:
        raise MeasurementError(
            f"{freq.size} frequencies for {values.size} S-matrices"
        )
    index = int(np.argmin(values))
    return float(values[index]), float(freq[index])
