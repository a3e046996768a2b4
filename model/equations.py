"""Equations of the front end's model.

The notch follows "A 5.8-GHz LNA with image rejection and gain control",
section 2: node B carries C_par, L2 runs to node C, where C_eq is C3 with M3's
drain and the wiring, and M2 is seen as its input conductance g_in2.
"""

import math

import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from rfmeas.rf import reflection

T0 = 290.0
R_SOURCE = 50.0


def coil_loss(inductance, q, f_q=2.44e9):
    """Series resistance of a coil with its stated Q at f_q, as cells/coil.spice draws it."""
    return 2 * math.pi * f_q * inductance / q


def coil_impedance(s, inductance, q, f_q=2.44e9):
    """L in series with its fixed loss."""
    return s * inductance + coil_loss(inductance, q, f_q)


def z_b(s, c_par, l2, c_eq, r2=0.0, g_c=0.0, y_bridge=0.0):
    """Impedance of the network at node B, Eq. (1) with the coil's loss.

    With r2 = 0, g_c = 0 and y_bridge = 0 this is
    (s^2 L2 C_eq + 1) / (s (s^2 C_par L2 C_eq + C_par + C_eq)).
    r2 is the coil's series loss, g_c a conductance at node C (M3 in low
    gain) and y_bridge an admittance across the coil.
    """
    y_c = s * c_eq + g_c
    coil = s * l2 + r2
    coil = coil / (1 + coil * y_bridge)
    branch = 1 / (coil + 1 / y_c)
    return 1 / (s * c_par + branch)


def f_image(l2, c_eq):
    """Series zero of the notch, Eq. (2)."""
    return 1 / (2 * math.pi * math.sqrt(l2 * c_eq))


def f_wanted(l2, c_par, c_eq):
    """Parallel pole of the notch, Eq. (3)."""
    return math.sqrt((1 / c_par + 1 / c_eq) / l2) / (2 * math.pi)


def notch_transfer(s, g_in2, c_par, l2, c_eq, r2=0.0, g_c=0.0, y_bridge=0.0):
    """Share of M1's signal current that enters M2: g_in2 against 1/Z_B(s)."""
    return g_in2 / (g_in2 + 1 / z_b(s, c_par, l2, c_eq, r2, g_c, y_bridge))


def load_tank(s, l_d, r_d, y_node):
    """Impedance at lna_out: the load coil against every other admittance of the node."""
    return 1 / (1 / (s * l_d + r_d) + y_node)


def lna_transfer(i_b, i_out, y_node_b, y12, y21, y_node_out):
    """Voltages at node B and lna_out per volt of source emf.

    M1 drives i_b into node B, and i_out into lna_out, with both nodes held.
    Node B's own admittance is g_in2 + 1/Z_B(s), lna_out's is 1/Z_L(s), and
    M2 with C_lg couples the two through y21 forward and y12 back:

        y_node_b v_b + y12 v_out   = -i_b
        y21 v_b + y_node_out v_out = -i_out
    """
    det = y_node_b * y_node_out - y12 * y21
    v_b = (-i_b * y_node_out + y12 * i_out) / det
    v_out = (-y_node_b * i_out + y21 * i_b) / det
    return v_b, v_out


def s11(freq, z_in):
    """Input reflection as a scikit-rf one-port on 50 ohm."""
    gamma = reflection(z_in, R_SOURCE)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=gamma, z0=R_SOURCE)


def friis(factors, gains):
    """Noise factor of a cascade: F1 + (F2 - 1) / G1 + (F3 - 1) / (G1 G2) + ..."""
    total = factors[0]
    gain = 1.0
    for factor, stage_gain in zip(factors[1:], gains[:-1]):
        gain *= stage_gain
        total += (factor - 1) / gain
    return total


def noise_factor_of_density(density, r_ref=R_SOURCE, t0=T0):
    """Noise factor of a stage whose input-referred voltage noise density (V^2/Hz) faces r_ref."""
    return 1 + density / (4 * BOLTZMANN * t0 * r_ref)


def db10(x):
    return 10 * np.log10(x)


def db20(x):
    return 20 * np.log10(np.abs(x))


def dbm_of_amplitude(amplitude, r=R_SOURCE):
    """Available power of a source whose available amplitude (half its emf) is given."""
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * r) / 1e-3)


def amplitude_of_dbm(dbm, r=R_SOURCE):
    return np.sqrt(2 * r * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def cubic_gain(a1, a3, amplitude):
    """Gain at the fundamental of y = a1 x + a3 x^3 driven at peak amplitude."""
    return a1 + 0.75 * a3 * np.asarray(amplitude) ** 2


def compressed(amplitudes, gains, at):
    """Gain at amplitude 'at', a monotone cubic in log amplitude, flat below the first point.

    Raises ValueError above the last point, where nothing was measured.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if np.any(np.asarray(at) > amplitudes[-1] * (1 + 1e-9)):
        raise ValueError(f"amplitude {np.max(at):g} is above the last measured point {amplitudes[-1]:g}")
    curve = PchipInterpolator(np.log(amplitudes), gains)
    return curve(np.log(np.maximum(at, amplitudes[0])))


def one_db_point(amplitudes, gains):
    """Input amplitude where the gain first leaves 1 dB of its value at the first point.

    That is the 1 dB compression point, or the 1 dB expansion point where the
    gain rises first. Raises ValueError when the gain stays within 1 dB.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    deviation = 20 * np.log10(np.asarray(gains, dtype=float) / gains[0])
    outside = np.nonzero(np.abs(deviation) >= 1)[0]
    if outside.size == 0:
        raise ValueError(
            f"the gain stays within 1 dB up to {amplitudes[-1]:g} "
            f"({deviation.min():.2f} to {deviation.max():+.2f} dB)"
        )
    k = outside[0]
    if k == 0:
        raise ValueError("the first point is already 1 dB away")
    # a monotone cubic through every point, in dB against log amplitude
    curve = PchipInterpolator(np.log(amplitudes), deviation)
    target = math.copysign(1.0, deviation[k])
    return math.exp(brentq(lambda x: curve(x) - target, math.log(amplitudes[k - 1]), math.log(amplitudes[k])))


def chain_gain(amplitude, small_signal, lna_curve, mixer_curve):
    """Conversion gain of the chain at available amplitude, each block carrying its own compression.

    lna_curve holds the LNA's amplitudes and gains normalised to their first
    point, and mixer_curve the same for the mixer and buffer against the
    amplitude at lna_out. small_signal is (the LNA's gain to lna_out, the
    mixer and buffer's conversion gain).
    """
    lna_gain, mixer_gain = small_signal
    at_lna_out = amplitude * lna_gain * compressed(*lna_curve, amplitude)
    return lna_gain * compressed(*lna_curve, amplitude) * mixer_gain * compressed(*mixer_curve, at_lna_out)
