"""The front end's model, built from its block runs at one corner."""

import math
import re
from dataclasses import dataclass

import numpy as np

from model import equations as eq
from model.blocks import ROOT, TWO_G44, IfResponse, MixerBlock, SmallSignal
from model.channels import Channel
from rfmeas.post import F_IF
from rfmeas.rf import noise_figure_db, value_at

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = r"([\d.]+(?:e[+-]?\d+)?)([fpnumk]?)"
COIL_LINE = re.compile(rf"\bcoil\s+l={NUMBER}\s+q={NUMBER}(?:\s+f={NUMBER})?\s*$", re.IGNORECASE)

# the coil cell's own default for the frequency of its stated q
COIL_Q_FREQUENCY = 2.44e9


def _value(number, suffix):
    return float(number) * SUFFIX.get(suffix.lower(), 1.0)


def coil(name, path="cells/coils.spice"):
    """Inductance, Q and the frequency of that Q of a coil instance in a netlist of the project."""
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if not words or words[0].lower() != name.lower():
            continue
        found = COIL_LINE.search(line)
        if not found:
            raise ValueError(f"coil {name} in {path} has no l= and q= that can be read")
        f_q = _value(*found.group(5, 6)) if found.group(5) else COIL_Q_FREQUENCY
        return _value(*found.group(1, 2)), _value(*found.group(3, 4)), f_q
    raise ValueError(f"no coil {name} in {path}")


@dataclass
class Lna:
    """The LNA in one mode: M1's currents, node B's network and the load tank."""

    small: SmallSignal
    channel: Channel = TWO_G44

    def __post_init__(self):
        self.l2, self.q2, f_q2 = coil(self.channel.notch_coil, self.channel.coils)
        self.l_d, self.q_d, f_qd = coil(self.channel.load_coil, self.channel.coils)
        f = self.small.freq
        omega = 2 * math.pi * f
        y11 = self.small.y[:, 0, 0]
        # what the core connects across L2 (the 915 MHz channel's damping
        # switch) is taken out of both nodes' own admittance and placed
        # beside the coil
        self.y_bridge = -self.small.y_bc
        # node B: C_par and g_in2 from the cut core, C_eq and node C's loss
        # (m3 in low gain) from the far end of L2
        y_b = y11 - self.y_bridge
        y_c = self.small.y_c - self.y_bridge
        self.c_par = y_b.imag / omega
        self.g_in2 = y_b.real
        self.c_eq = y_c.imag / omega
        self.g_c = y_c.real
        self.r2 = eq.coil_loss(self.l2, self.q2, f_q2)
        self.r_d = eq.coil_loss(self.l_d, self.q_d, f_qd)

    @property
    def freq(self):
        return self.small.freq

    def z_b(self):
        s = 2j * math.pi * self.freq
        return eq.z_b(s, self.c_par, self.l2, self.c_eq, self.r2, self.g_c, self.y_bridge)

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
        share = eq.notch_transfer(s, self.g_in2, self.c_par, self.l2, self.c_eq, self.r2, self.g_c, self.y_bridge)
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
    channel: Channel = TWO_G44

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
        lo = self.channel.lo
        image_side = np.asarray(f_rf) < lo
        side = np.where(image_side, self.block.image_gain, self.block.gain[0])
        return side * self.if_shape(np.abs(np.asarray(f_rf) - lo))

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
    channel: Channel = TWO_G44

    @property
    def wanted(self):
        return self.channel.wanted

    def conversion_gain(self, mode, f=None):
        """Conversion gain over the available amplitude at small signal, at f or the wanted frequency."""
        f = self.wanted if f is None else f
        return self.lna[mode].gain(f) * self.mixer.conversion(f)

    def chain_gain(self, mode, amplitude):
        small = (self.lna[mode].gain(self.wanted), self.mixer.gain)
        return eq.chain_gain(amplitude, small, self.lna_curves[mode], self.mixer.curve())

    def compression_curve(self, mode, points=200):
        """Available amplitudes and conversion gains, up to the end of the measured curves."""
        amplitudes, _ = self.lna_curves[mode]
        lna_gain = self.lna[mode].gain(self.wanted)
        grid = np.geomspace(amplitudes[0], amplitudes[-1], points)
        at_lna_out = grid * lna_gain * eq.compressed(*self.lna_curves[mode], grid)
        grid = grid[at_lna_out <= self.mixer.block.drive[-1]]
        return grid, self.chain_gain(mode, grid)

    def input_p1db_dbm(self, mode):
        grid, gains = self.compression_curve(mode)
        return float(eq.dbm_of_amplitude(eq.one_db_point(grid, gains)))

    def noise_figure_db(self, f=None):
        """Friis over the LNA and the mixer with buffer, high gain."""
        f = self.wanted if f is None else f
        freq, inoise = self.noise
        f_lna = 10 ** (noise_figure_db(inoise, freq=freq, at=f) / 10)
        v_out = abs(value_at(self.lna["hg"].freq, self.lna["hg"].transfer()[1], f))
        return 10 * math.log10(eq.friis([f_lna, self.mixer.noise_factor()], [v_out**2, 1.0]))

    def lna_noise_figure_db(self, f=None):
        f = self.wanted if f is None else f
        freq, inoise = self.noise
        return noise_figure_db(inoise, freq=freq, at=f)

