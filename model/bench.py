"""The model bench: block runs at one corner, the model built from them, and its figures.

Run by signoff as a command bench, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_VDD set, as ``python -m model.bench [CHANNEL]``
with CHANNEL 2g44 (the default) or 915. MODEL_CHAIN_SWEEP=1 runs the whole
chain at every level of each mode, for the compression page.
"""

import os
import sys
from pathlib import Path

import numpy as np

from model import blocks
from model import equations as eq
from model.channels import CHANNELS
from model.frontend import FrontEnd, Lna, MixerBuffer
from rfmeas.errors import MeasurementError
from rfmeas.report import emit

MODES = ("hg", "lg")
# set to 1 for the chain runs at every level
CHAIN_SWEEP = "MODEL_CHAIN_SWEEP"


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


def build(corner, channel=CHANNELS["2g44"], chain_sweep=False):
    """Every block run, then the model, and the chain runs on transistors that it is compared with.

    The chain runs at its small-signal level alone unless chain_sweep is set,
    which the sweep pages set for the transistors' compression curve.
    """
    lnas = {mode: Lna(blocks.small_signal(corner, mode, channel), channel) for mode in MODES}
    curves = {}
    for mode in MODES:
        amplitudes, gains = blocks.lna_compression(corner, mode, channel)
        curves[mode] = (amplitudes, gains / gains[0])
    mixer = MixerBuffer(blocks.mixer_buffer(corner, channel), blocks.if_response(corner, channel), channel)
    front_end = FrontEnd(lnas, mixer, curves, blocks.lna_noise(corner, channel), channel)
    chains = {mode: blocks.chain_compression(corner, mode, channel, chain_sweep) for mode in MODES}
    return front_end, chains


def report(front_end, chains):
    db = eq.db20
    wanted, image = front_end.channel.wanted, front_end.channel.image
    amplitudes, lna_gain, conversion = chains["hg"]

    # gain, model against transistors
    cg_model = float(db(front_end.conversion_gain("hg")))
    cg_transistor = float(db(conversion[0]))
    emit("cg_model_db", cg_model)
    emit("cg_transistor_db", cg_transistor)
    emit("cg_error_db", abs(cg_model - cg_transistor))
    emit("cg_lg_model_db", float(db(front_end.conversion_gain("lg"))))
    emit("cg_lg_transistor_db", float(db(chains["lg"][2][0])))
    emit("lna_gain_model_db", float(db(front_end.lna["hg"].gain(wanted))))
    emit("lna_gain_transistor_db", float(db(lna_gain[0])))
    for mode in ("hg", "lg"):
        rejection = db(front_end.conversion_gain(mode) / front_end.conversion_gain(mode, image))
        emit(f"image_rejection_{mode}_model_db", float(rejection))

    # input match from the input stage's own run, node B held
    low, high = front_end.channel.band
    for mode in ("hg", "lg"):
        lna = front_end.lna[mode]
        match = eq.s11(lna.freq, lna.small.z_in)
        band = (lna.freq >= low) & (lna.freq <= high)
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
    lumped = front_end.lna["hg"].lumped(wanted)
    emit("c_par_pf", lumped["c_par"] * 1e12)
    emit("g_in2_ms", lumped["g_in2"] * 1e3)
    emit("c_eq_pf", front_end.lna["hg"].lumped(image)["c_eq"] * 1e12)
    emit("f_image_ghz", front_end.lna["hg"].lumped(image)["f_image"] / 1e9)
    emit("f_wanted_ghz", lumped["f_wanted"] / 1e9)
    emit("notch_share_wanted", front_end.lna["hg"].notch(wanted))
    emit("notch_share_image", front_end.lna["hg"].notch(image))

    # noise, an estimate with the lo stopped
    emit("nf_lna_db", front_end.lna_noise_figure_db())
    emit("nf_chain_estimate_db", front_end.noise_figure_db())

    emit("mixer_gain_db", float(db(front_end.mixer.gain)))
    emit("lo_residue_mv", front_end.mixer.block.lo_residue * 1e3)
    emit("if_buffer_bandwidth_mhz", front_end.mixer.buffer_bandwidth() / 1e6)


def main(argv):
    if len(argv) > 1 or (argv and argv[0] not in CHANNELS):
        print(f"usage: python -m model.bench [{' | '.join(CHANNELS)}]", file=sys.stderr)
        return 2
    channel = CHANNELS[argv[0] if argv else "2g44"]
    try:
        corner = corner_from_environment()
        front_end, chains = build(corner, channel, os.environ.get(CHAIN_SWEEP) == "1")
        report(front_end, chains)
    except (blocks.SimulationError, MeasurementError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
