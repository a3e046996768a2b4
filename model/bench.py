"""The model bench: block runs at one corner, the model built from them, and its figures.

Run by signoff as a command bench, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_VDD set.
"""

import os
import sys
from pathlib import Path

import numpy as np

from model import blocks
from model import equations as eq
from model.frontend import FrontEnd, Lna, MixerBuffer
from rfmeas.errors import MeasurementError
from rfmeas.post import F_IMAGE, F_WANTED
from rfmeas.report import emit


def corner_from_environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise blocks.SimulationError(f"not set: {', '.join(missing)}")
    return blocks.Corner(
        Path(os.environ["SIGNOFF_DIR"]),
        Path(os.environ["SIGNOFF_HEADER"]),
        Path(os.environ["SIGNOFF_NETLIST"]),
        float(os.environ["SIGNOFF_VDD"]),
    )


def build(corner):
    """Every block run, then the model. Also returns the chain runs on transistors."""
    chains = {mode: blocks.lna_compression(corner, mode) for mode in ("hg", "lg")}
    lnas = {mode: Lna(blocks.small_signal(corner, mode)) for mode in ("hg", "lg")}
    mixer = MixerBuffer(blocks.mixer_buffer(corner), blocks.if_response(corner))
    curves = {mode: (chain[0], chain[1] / chain[1][0]) for mode, chain in chains.items()}
    front_end = FrontEnd(lnas, mixer, curves, blocks.lna_noise(corner))
    return front_end, chains


def report(front_end, chains):
    db = eq.db20
    amplitudes, lna_gain, conversion = chains["hg"]

    # gain, model against transistors
    cg_model = float(db(front_end.conversion_gain("hg")))
    cg_transistor = float(db(conversion[0]))
    emit("cg_model_db", cg_model)
    emit("cg_transistor_db", cg_transistor)
    emit("cg_error_db", abs(cg_model - cg_transistor))
    emit("cg_lg_model_db", float(db(front_end.conversion_gain("lg"))))
    emit("cg_lg_transistor_db", float(db(chains["lg"][2][0])))
    emit("lna_gain_model_db", float(db(front_end.lna["hg"].gain(F_WANTED))))
    emit("lna_gain_transistor_db", float(db(lna_gain[0])))
    for mode in ("hg", "lg"):
        rejection = db(front_end.conversion_gain(mode) / front_end.conversion_gain(mode, F_IMAGE))
        emit(f"image_rejection_{mode}_model_db", float(rejection))

    # input match from the input stage's own run, node B held
    for mode in ("hg", "lg"):
        lna = front_end.lna[mode]
        match = eq.s11(lna.freq, lna.small.z_in)
        band = (lna.freq >= 2.40e9) & (lna.freq <= 2.48e9)
        emit(f"s11_{mode}_model_db", float(np.max(match.s_db[band, 0, 0])))

    # compression, model and the chain runs
    p1db = {mode: front_end.input_p1db_dbm(mode) for mode in ("hg", "lg")}
    emit("p1db_hg_dbm", p1db["hg"])
    emit("p1db_lg_dbm", p1db["lg"])
    emit("p1db_step_db", p1db["lg"] - p1db["hg"])
    for mode in ("hg", "lg"):
        levels, _, gains = chains[mode]
        try:
            value = float(eq.dbm_of_amplitude(eq.one_db_point(levels, gains)))
        except ValueError:
            continue
        emit(f"p1db_{mode}_transistor_dbm", value)

    # notch at node B, Eqs. (2) and (3)
    lumped = front_end.lna["hg"].lumped(F_WANTED)
    emit("c_par_pf", lumped["c_par"] * 1e12)
    emit("g_in2_ms", lumped["g_in2"] * 1e3)
    emit("c_eq_pf", front_end.lna["hg"].lumped(F_IMAGE)["c_eq"] * 1e12)
    emit("f_image_ghz", front_end.lna["hg"].lumped(F_IMAGE)["f_image"] / 1e9)
    emit("f_wanted_ghz", lumped["f_wanted"] / 1e9)
    emit("notch_share_wanted", front_end.lna["hg"].notch(F_WANTED))
    emit("notch_share_image", front_end.lna["hg"].notch(F_IMAGE))

    # noise, an estimate with the lo stopped
    emit("nf_lna_db", front_end.lna_noise_figure_db())
    emit("nf_chain_estimate_db", front_end.noise_figure_db())

    emit("mixer_gain_db", float(db(front_end.mixer.gain)))
    emit("lo_residue_mv", front_end.mixer.block.lo_residue * 1e3)
    emit("if_buffer_bandwidth_mhz", front_end.mixer.buffer_bandwidth() / 1e6)


def main():
    try:
        corner = corner_from_environment()
        front_end, chains = build(corner)
        report(front_end, chains)
    except (blocks.SimulationError, MeasurementError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
