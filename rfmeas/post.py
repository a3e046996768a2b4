"""Figures of the front end's benches, from the vectors each deck writes.

Run as ``python3 -m rfmeas.post BENCH [FOLDER]`` after the deck, in the run
folder named by SIGNOFF_DIR unless FOLDER is given. Each figure is printed as
``name = value``.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rfmeas.errors import MeasurementError
from rfmeas.modeswitch import CHANNELS as MODE_CHANNELS
from rfmeas.modeswitch import band_change, mode_switch, pin_edges, power_up, strong_input
from rfmeas.report import emit
from rfmeas.rf import noise_figure_db, value_at, worst_s11_db
from rfmeas.stability import mu_min
from rfmeas.tone import tone_amplitude
from rfmeas.wrdata import need, read_wrdata

F_WANTED = 2.44e9
F_IMAGE = 1.84e9
F_LO = 2.14e9
F_IF = 0.30e9

# available rf amplitude of each conversion run, half the source's open-circuit peak
AVAILABLE = {
    "hg_wanted": 1e-3,
    "hg_image": 1e-3,
    "hg_strong": 2e-3,
    "hg_35dbm": 5.625e-3,
    "lg_wanted": 10e-3,
    "lg_image": 10e-3,
    "lg_0dbm": 0.31623,
}
WINDOW = (30e-9, 80e-9)
LATE_WINDOW = (50e-9, 100e-9)


@dataclass(frozen=True)
class Channel:
    wanted: float
    image: float
    lo: float
    window: tuple
    late_window: tuple
    band: tuple
    rf_node: str


# 50 ns holds whole periods of 2.44, 2.14, 1.84 and 0.30 GHz, and 66.7 ns of
# 915, 615, 315 and 300 MHz
CHANNELS = {
    "2g44": Channel(F_WANTED, F_IMAGE, F_LO, WINDOW, LATE_WINDOW, (2.40e9, 2.48e9), "v(rf_in)"),
    "915": Channel(
        915e6, 315e6, 615e6,
        (40e-9, 40e-9 + 1 / 15e6), (60e-9, 60e-9 + 1 / 15e6),
        (902e6, 928e6), "v(rf_in_915)",
    ),
}


def db(x):
    return 20.0 * math.log10(x)


def if_gain_db(folder, run, window=WINDOW, channel=CHANNELS["2g44"]):
    data = read_wrdata(folder / f"{run}.txt")
    t = need(data, "time")
    v_if = need(data, "v(if_p)") - need(data, "v(if_n)")
    rf = channel.image if run.endswith("image") else channel.wanted
    return db(tone_amplitude(t, v_if, F_IF, *window, tones=(rf, channel.lo)) / AVAILABLE[run])


def supply_power(data, window=WINDOW):
    """Mean power from vdd over the window, iref included, lo drive excluded."""
    t = need(data, "time")
    inside = (t >= window[0]) & (t <= window[1])
    supply = -need(data, "i(vdd)")[inside]
    volts = need(data, "v(vdd)")[inside]
    return np.trapezoid(supply * volts, t[inside]) / (t[inside][-1] - t[inside][0])


def lo_residue_v(folder, channel):
    """The lo's amplitude at the buffer input, differential, in high gain."""
    wanted = read_wrdata(folder / "hg_wanted.txt")
    t = need(wanted, "time")
    v_mix = need(wanted, "v(mix_p)") - need(wanted, "v(mix_n)")
    return tone_amplitude(t, v_mix, channel.lo, *channel.window, tones=(channel.wanted, F_IF))


def conversion(folder, channel=CHANNELS["2g44"]):
    def gain(run, window=channel.window):
        return if_gain_db(folder, run, window, channel)

    cg_hg = gain("hg_wanted")
    cg_late = gain("hg_wanted", channel.late_window)
    cg_image = gain("hg_image")
    cg_strong = gain("hg_strong")
    cg_35dbm = gain("hg_35dbm")
    cg_lg = gain("lg_wanted")
    cg_lg_image = gain("lg_image")
    cg_lg_0dbm = gain("lg_0dbm")

    lo_residue = lo_residue_v(folder, channel)
    power = supply_power(read_wrdata(folder / "hg_wanted.txt"), channel.window)
    power_lg = supply_power(read_wrdata(folder / "lg_wanted.txt"), channel.window)

    rejection_hg = cg_hg - cg_image
    rejection_lg = cg_lg - cg_lg_image
    emit("cg_hg_db", cg_hg)
    emit("cg_image_db", cg_image)
    emit("cg_lg_db", cg_lg)
    emit("cg_lg_image_db", cg_lg_image)
    emit("image_rejection_hg_db", rejection_hg)
    emit("image_rejection_lg_db", rejection_lg)
    emit("image_rejection_db", min(rejection_hg, rejection_lg))
    emit("gain_step_db", cg_hg - cg_lg)
    emit("power_mw", power * 1e3)
    emit("power_lg_mw", power_lg * 1e3)
    emit("cg_strong_db", cg_strong)
    emit("cg_compression_db", abs(cg_hg - cg_strong))
    emit("cg_35dbm_db", cg_35dbm)
    emit("cg_compression_35dbm_db", abs(cg_hg - cg_35dbm))
    emit("cg_window_shift_db", abs(cg_late - cg_hg))
    emit("lo_residue_mv", lo_residue * 1e3)
    emit("cg_lg_0dbm_db", cg_lg_0dbm)
    emit("cg_lg_expansion_db", cg_lg_0dbm - cg_lg)


def conversion_mismatch(folder, channel=CHANNELS["2g44"]):
    emit("cg_hg_db", if_gain_db(folder, "hg_wanted", channel.window, channel))


def conversion_915_mismatch(folder):
    channel = CHANNELS["915"]
    conversion_mismatch(folder, channel)
    emit("lo_residue_mv", lo_residue_v(folder, channel) * 1e3)


def match(folder, channel=CHANNELS["2g44"]):
    for mode in ("hg", "lg"):
        data = read_wrdata(folder / f"match_{mode}.txt")
        worst, freq = worst_s11_db(need(data, "frequency"), need(data, "zin"), *channel.band)
        emit(f"s11_{mode}_db", worst)
        emit(f"s11_{mode}_worst_ghz", freq / 1e9)


def noise(folder, channel=CHANNELS["2g44"]):
    data = read_wrdata(folder / "noise.txt")
    freq = need(data, "frequency")
    inoise = need(data, "inoise_spectrum")
    emit("nf_db", noise_figure_db(inoise, freq=freq, at=channel.wanted))
    band = noise_figure_db(inoise)
    emit("nf_band_max_db", float(np.max(band)))


def stability(folder, channel=CHANNELS["2g44"]):
    lowest = None
    for mode in ("hg", "lg"):
        drives = [read_wrdata(folder / f"stability_{mode}_port{port}.txt") for port in (1, 2)]
        freq = need(drives[0], "frequency")
        if not np.array_equal(freq, need(drives[1], "frequency")):
            raise MeasurementError(f"{mode}: the two port drives were swept over different frequencies")
        s = np.empty((freq.size, 2, 2), dtype=complex)
        s[:, 0, 0] = need(drives[0], channel.rf_node) - 1.0
        s[:, 1, 0] = need(drives[0], "v(port2)")
        s[:, 0, 1] = need(drives[1], channel.rf_node)
        s[:, 1, 1] = need(drives[1], "v(port2)") - 1.0
        value, at = mu_min(freq, s)
        emit(f"mu_min_{mode}", value, digits=6)
        emit(f"mu_min_{mode}_ghz", at / 1e9)
        if lowest is None or value < lowest[0]:
            lowest = (value, at)
    emit("mu_min", lowest[0], digits=6)
    emit("mu_min_ghz", lowest[1] / 1e9)


def response(folder):
    for mode in ("hg", "lg"):
        data = read_wrdata(folder / f"response_{mode}.txt")
        freq = need(data, "frequency")
        gain = np.abs(need(data, "gain"))
        emit(f"lna_gain_{mode}_db", db(value_at(freq, gain, F_WANTED)))
        emit(f"lna_rejection_{mode}_db", db(value_at(freq, gain, F_WANTED) / value_at(freq, gain, F_IMAGE)))

        # the series zero, between 1.5 GHz and the lo, in high gain only,
        # since in low gain the response still falls towards 1.5 GHz
        if mode == "hg":
            span = (freq >= 1.5e9) & (freq <= F_LO)
            notch = freq[span][np.argmin(gain[span])]
    emit("notch_hg_ghz", notch / 1e9)


BENCHES = {
    "conversion": conversion,
    "conversion_mismatch": conversion_mismatch,
    "match": match,
    "noise": noise,
    "stability": stability,
    "mode_switch": mode_switch,
    "strong_input": strong_input,
    "power_up": power_up,
    "pin_edges": pin_edges,
    "band_to_915": lambda folder: band_change(folder, to_915=True),
    "band_to_244": lambda folder: band_change(folder, to_915=False),
    "mode_switch_915": lambda folder: mode_switch(folder, channel=MODE_CHANNELS["915"]),
    "strong_input_915": lambda folder: strong_input(folder, MODE_CHANNELS["915"]),
    "response": response,
    "conversion_915": lambda folder: conversion(folder, CHANNELS["915"]),
    "conversion_915_mismatch": conversion_915_mismatch,
    "match_915": lambda folder: match(folder, CHANNELS["915"]),
    "noise_915": lambda folder: noise(folder, CHANNELS["915"]),
    "stability_915": lambda folder: stability(folder, CHANNELS["915"]),
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m rfmeas.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    if len(argv) == 3:
        folder = Path(argv[2])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("rfmeas.post: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except MeasurementError as error:
        print(f"rfmeas.post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
