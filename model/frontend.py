"""The front end's model, built from its block runs at one corner."""

import math
import re
from dataclasses import dataclass

import numpy as np

from model import equations as eq
from model.blocks import ROOT, IfResponse, MixerBlock, SmallSignal
from rfmeas.post import F_IF, F_IMAGE, F_LO, F_WANTED
from rfmeas.rf import noise_figure_db, value_at

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def coil(name):
    """Inductance and Q of a coil instance in cells/frontend.spice."""
    text = (ROOT / "cells/frontend.spice").read_text()
    found = re.search(rf"^{name}\s.*\bcoil\s+l=([\d.]+)([fpnumk]?)\s+q=([\d.]+)", text, re.MULTILINE)
    if not found:
        raise ValueError(f"no coil {name} in cells/frontend.spice")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0), float(found.group(3))


@dataclass
class Lna:
    """The LNA in one mode: M1's currents, node B's network and the load tank."""

    small: SmallSignal

    def __post_init__(self):
        self.l2, self.q2 = coil("xl2")
        self.l_d, self.q_d = coil("xld")
        f = self.small.freq
        omega = 2 * math.pi * f
        y11 = self.small.y[:, 0, 0]
        # node B: C_par and g_in2 from the cut core, C_eq and node C's loss
        # (m3 in low gain) from the far end of L2
        self.c_par = y11.imag / omega
        self.g_in2 = y11.real
        self.c_eq = self.small.y_c.imag / omega
        self.g_c = self.small.y_c.real
        self.r2 = eq.coil_loss(self.l2, self.q2)
        self.r_d = eq.coil_loss(self.l_d, self.q_d)

    @property
    def freq(self):
        return self.small.freq

    def z_b(self):
        s = 2j * math.pi * self.freq
        return eq.z_b(s, self.c_par, self.l2, self.c_eq, self.r2, self.g_c)

    def z_l(self):
        s = 2j * math.pi * self.freq
        return eq.load_tank(s, self.l_d, self.r_d, self.small.y[:, 1, 1])

    def transfer(self):
        """lna_out per volt of source emf, and node B."""
        y = self.small.y
        v_b, v_out = eq.lna_transfer(
            self.small.i_sc[:, 0], self.small.i_sc[:, 1],
            self.g_in2 + 1 / self.z_b(), y[:, 0, 1], y[:, 1, 0], 1 / self.z_l(),
        )
        return v_b, v_out

    def gain(self, f):
        """lna_out over the available amplitude, which is half the emf."""
        return 2 * abs(value_at(self.freq, self.transfer()[1], f))

    def notch(self, f):
        """Share of M1's current that reaches M2 at f."""
        s = 2j * math.pi * self.freq
        share = eq.notch_transfer(s, self.g_in2, self.c_par, self.l2, self.c_eq, self.r2, self.g_c)
        return abs(value_at(self.freq, share, f))

    def lumped(self, f):
        """C_par, g_in2 and C_eq at f, and the zero and pole of Eqs. (2) and (3) from them."""
        c_par = float(np.interp(f, self.freq, self.c_par))
        c_eq = float(np.interp(f, self.freq, self.c_eq))
        return {
            "c_par": c_par,
            "g_in2": float(np.interp(f, self.freq, self.g_in2)),
            "c_eq": c_eq,
            "f_image": eq.f_image(self.l2, c_eq),
            "f_wanted": eq.f_wanted(self.l2, c_par, c_eq),
        }


@dataclass
class MixerBuffer:
    """The mixer and IF buffer: conversion gain, its compression and the IF path's shape."""

    block: MixerBlock
    response: IfResponse

    @property
    def gain(self):
        return self.block.gain[0]

    def curve(self):
        return self.block.drive, self.block.gain / self.block.gain[0]

    def if_shape(self, f_if):
        """The IF path's response at f_if relative to the 300 MHz IF."""
        freq = self.response.freq
        drains = np.abs(self.response.drains)
        return np.interp(f_if, freq, drains) / np.interp(F_IF, freq, drains)

    def conversion(self, f_rf):
        """Conversion gain from lna_out for RF at f_rf, on either side of the LO."""
        image_side = np.asarray(f_rf) < F_LO
        side = np.where(image_side, self.block.image_gain, self.block.gain[0])
        return side * self.if_shape(np.abs(np.asarray(f_rf) - F_LO))

    def buffer_bandwidth(self):
        freq = self.response.freq
        buffer = np.abs(self.response.buffer)
        below = np.nonzero(buffer < buffer[0] / math.sqrt(2))[0]
        if below.size == 0:
            raise ValueError("the buffer's response does not fall 3 dB within the sweep")
        k = below[0]
        return float(np.interp(buffer[0] / math.sqrt(2), [buffer[k], buffer[k - 1]], [freq[k], freq[k - 1]]))

    def noise_factor(self):
        """An estimate with the LO stopped: output noise at the IF over the conversion gain."""
        density = self.response.noise_density / self.gain**2
        return eq.noise_factor_of_density(density)


@dataclass
class FrontEnd:
    lna: dict  # mode -> Lna
    mixer: MixerBuffer
    lna_curves: dict  # mode -> (available amplitudes, lna gain normalised)
    noise: tuple  # frequency, LNA inoise in V/rtHz

    def conversion_gain(self, mode, f=F_WANTED):
        """Conversion gain over the available amplitude at small signal."""
        return self.lna[mode].gain(f) * self.mixer.conversion(f)

    def chain_gain(self, mode, amplitude):
        small = (self.lna[mode].gain(F_WANTED), self.mixer.gain)
        return eq.chain_gain(amplitude, small, self.lna_curves[mode], self.mixer.curve())

    def compression_curve(self, mode, points=200):
        """Available amplitudes and conversion gains, up to the end of the measured curves."""
        amplitudes, _ = self.lna_curves[mode]
        lna_gain = self.lna[mode].gain(F_WANTED)
        grid = np.geomspace(amplitudes[0], amplitudes[-1], points)
        at_lna_out = grid * lna_gain * eq.compressed(*self.lna_curves[mode], grid)
        grid = grid[at_lna_out <= self.mixer.block.drive[-1]]
        return grid, self.chain_gain(mode, grid)

    def input_p1db_dbm(self, mode):
        grid, gains = self.compression_curve(mode)
        return float(eq.dbm_of_amplitude(eq.one_db_point(grid, gains)))

    def noise_figure_db(self, f=F_WANTED):
        """Friis over the LNA and the mixer with buffer, high gain."""
        freq, inoise = self.noise
        f_lna = 10 ** (noise_figure_db(inoise, freq=freq, at=f) / 10)
        v_out = abs(value_at(self.lna["hg"].freq, self.lna["hg"].transfer()[1], f))
        return 10 * math.log10(eq.friis([f_lna, self.mixer.noise_factor()], [v_out**2, 1.0]))

    def lna_noise_figure_db(self, f=F_WANTED):
        freq, inoise = self.noise
        return noise_figure_db(inoise, freq=freq, at=f)

