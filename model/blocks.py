"""Block simulations that give the model its parameters.

Each deck is the channel's own top level and fixture (cells/frontend.spice
and benches/fixture.spice for 2.44 GHz) with the cells that signoff
configured, edited only where a block is cut out or driven. Every run is
ngspice in batch mode in the run folder.
"""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.channels import CHANNELS
from model.equations import amplitude_of_dbm
from rfmeas.post import F_IF
from rfmeas.tone import tone_amplitude
from rfmeas.wrdata import need, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# the same start-up that signoff gives its own decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# input levels (dBm) of each mode's lna and chain runs, and the drive at
# lna_out (V peak) for the mixer and buffer, in either channel. low gain runs
# on to +5 dBm with 0 dBm a point of its own, since the conversion bench
# bounds the gain there
LNA_LEVELS = {
    "hg": (-50.0, -40.0, -33.0, -29.0, -26.0, -23.0, -20.0, -15.0),
    "lg": (-40.0, -25.0, -18.0, -14.0, -11.0, -8.0, -5.0, -2.0, 0.0, 2.5, 5.0),
}
MIXER_DRIVE = (0.002, 0.04, 0.08, 0.11, 0.14, 0.17, 0.2, 0.24)

TWO_G44 = CHANNELS["2g44"]

COILS_INCLUDED = re.compile(r"^\.include\s+coils\.spice\s*$", re.IGNORECASE)
COIL_INCLUDED = re.compile(r"^\.include\s+coil\.spice\s*$", re.IGNORECASE)


# set by the sweeps, which rebuild the model from a finished run folder
REPLAY = False


class SimulationError(Exception):
    pass


@dataclass
class Corner:
    folder: Path
    header: Path
    netlist: Path
    vdd: float


def _elements(text, remove=(), replace=None):
    """Lines of a netlist with the named elements removed or replaced."""
    replace = {k.lower(): v for k, v in (replace or {}).items()}
    remove = {name.lower() for name in remove}
    out = []
    dropping = False
    for line in text.splitlines():
        if line.startswith("+"):
            if not dropping:
                out.append(line)
            continue
        name = line.split()[0].lower() if line.strip() else ""
        dropping = name in remove or name in replace
        if name in replace:
            out.append(replace[name])
        elif not dropping:
            out.append(line)
    missing = (remove | set(replace)) - {ln.split()[0].lower() for ln in text.splitlines() if ln.strip()}
    if missing:
        raise SimulationError(f"no element named {', '.join(sorted(missing))} in the front end's top level")
    return out


def _cells_included(channel):
    names = "|".join(re.escape(name) for name in channel.cells)
    return re.compile(rf"^\.include\s+({names})\.spice\s*$", re.IGNORECASE)


def top_level(corner, mode, remove=(), replace=None, add=(), channel=TWO_G44):
    """The channel's top level with its fixture in one mode, edited for a block."""
    frontend = (ROOT / channel.top_level).read_text()
    cells_included = _cells_included(channel)
    lines = []
    for line in frontend.splitlines():
        if cells_included.match(line):
            continue
        # the coil instances are written in place, since the blocks cut or replace them
        if COILS_INCLUDED.match(line):
            lines += (ROOT / "cells/coils.spice").read_text().splitlines()
            continue
        if COIL_INCLUDED.match(line):
            line = f".include {ROOT / 'cells/coil.spice'}"
        lines.append(line)
    text = "\n".join(lines) + "\n" + (ROOT / channel.fixture).read_text()

    replace = dict(replace or {})
    if mode == "lg":
        replace.setdefault("vlg", f"vlg low_gain_src 0 {corner.vdd}")
    body = _elements(text, remove, replace)
    return "\n".join([f".include {corner.header}", f".include {corner.netlist}", *body, *add])


def run(corner, name, title, circuit, control, outputs):
    """Run one deck and return its log; any ngspice error or missing output fails."""
    folder = corner.folder
    log = folder / f"{name}.log"
    returncode = 0
    if not REPLAY:
        (folder / ".spiceinit").write_text(SPICEINIT)
        deck = folder / f"{name}.sp"
        deck.write_text(f"{title}\n{circuit}\n\n.control\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")
        with log.open("w") as handle:
            returncode = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT
            ).returncode
    if not log.is_file():
        raise SimulationError(f"{name}: no log in {folder}")
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {returncode}"
        raise SimulationError(f"{name}: {detail} (see {log})")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{name}: ngspice wrote no {output} (see {log})")
    return text


def operating_point(corner, mode, channel=TWO_G44):
    """Node B, the coil's far end and lna_out at the operating point."""
    nodes = (channel.node_b, channel.node_c, channel.lna_out)
    text = run(
        corner, f"op_{mode}", f"operating point, {mode}", top_level(corner, mode, channel=channel),
        "op\nprint " + " ".join(f"v({node})" for node in nodes), [],
    )
    values = {}
    for node in nodes:
        found = re.search(rf"^v\({node}\)\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise SimulationError(f"op_{mode}: v({node}) was not printed")
        values[node] = float(found.group(1))
    return values


@dataclass
class SmallSignal:
    freq: np.ndarray
    z_in: np.ndarray  # at rf_in, node B held
    i_sc: np.ndarray  # (n, 2) currents into the core at node B and lna_out per volt of emf
    y: np.ndarray  # (n, 2, 2) the core between node B and lna_out, lna_out's other loads included
    y_c: np.ndarray  # admittance at the far end of L2 (node C and its wiring)
    y_bc: np.ndarray  # current into node B per volt at node C, the core's path across L2


def small_signal(corner, mode, channel=TWO_G44):
    """The core cut at L2 and at the load coil, each cut held at its own operating point.

    Node B, node C and lna_out are each held by a source at its operating
    point, and each is driven in turn with the others held: the short-circuit
    currents from the RF source, the two-port between node B and lna_out, and
    node C's admittance.
    """
    op = operating_point(corner, mode, channel)
    node_b, node_c, lna_out = channel.node_b, channel.node_c, channel.lna_out
    circuit = top_level(
        corner, mode,
        remove=(channel.notch_coil,),
        replace={channel.load_coil: f"vhold_out {lna_out} 0 dc {op[lna_out]} ac 0"},
        add=(
            f"vhold_b {node_b} 0 dc {op[node_b]} ac 0",
            f"vhold_c {node_c} 0 dc {op[node_c]} ac 0",
        ),
        channel=channel,
    )
    drives = [("rf", "vrf"), ("b", "vhold_b"), ("out", "vhold_out"), ("c", "vhold_c")]
    control = []
    for label, source in drives:
        for _, other in drives:
            control.append(f"alter {other} ac = {1 if other == source else 0}")
        control.append(f"ac {channel.sweep_arguments()}")
        control.append(
            f"wrdata ss_{mode}_{label}.txt i(vhold_b) i(vhold_out) i(vhold_c) v({channel.rf_in}) v(rf_src)"
        )
    outputs = [f"ss_{mode}_{label}.txt" for label, _ in drives]
    run(corner, f"ss_{mode}", f"small signal blocks, {mode}", circuit, "\n".join(control), outputs)

    data = {label: read_wrdata(corner.folder / f"ss_{mode}_{label}.txt") for label, _ in drives}
    freq = need(data["rf"], "frequency").real
    # current that a holding source delivers into the circuit
    def delivered(label, source):
        return -need(data[label], f"i({source})")

    rf = data["rf"]
    v_in = need(rf, f"v({channel.rf_in})")
    z_in = v_in / ((need(rf, "v(rf_src)") - v_in) / 50.0)
    i_sc = np.stack([delivered("rf", "vhold_b"), delivered("rf", "vhold_out")], axis=-1)
    y = np.empty((freq.size, 2, 2), dtype=complex)
    y[:, 0, 0] = delivered("b", "vhold_b")
    y[:, 1, 0] = delivered("b", "vhold_out")
    y[:, 0, 1] = delivered("out", "vhold_b")
    y[:, 1, 1] = delivered("out", "vhold_out")
    y_c = delivered("c", "vhold_c")
    y_bc = delivered("c", "vhold_b")
    return SmallSignal(freq, z_in, i_sc, y, y_c, y_bc)


def lna_noise(corner, channel=TWO_G44):
    """The LNA's noise figure against frequency, from .noise at lna_out in high gain."""
    run(
        corner, "noise_hg", "lna noise, high gain", top_level(corner, "hg", channel=channel),
        # ngspice's noise analysis runs on its default solver only
        "option sparse\n"
        f"noise v({channel.lna_out}) vrf {channel.sweep_arguments()}\n"
        "setplot noise1\nwrdata noise_hg.txt inoise_spectrum",
        ["noise_hg.txt"],
    )
    data = read_wrdata(corner.folder / "noise_hg.txt")
    return need(data, "frequency").real, need(data, "inoise_spectrum").real


def _level_runs(amplitudes, outputs, vectors, channel):
    lines = []
    for amplitude, output in zip(amplitudes, outputs):
        # the source's emf is twice the available amplitude
        lines.append(f"alter @vrf[sin] = [ 0 {2 * amplitude:.6g} {channel.wanted:.6g} ]")
        lines.append(channel.tran())
        lines.append(f"wrdata {output} {vectors}")
    return "\n".join(lines)


def lna_circuit(corner, mode, channel=TWO_G44):
    """The LNA with the mixer as lna_out's load, its LO sources held at their mean.

    Both switches then sit half on and lna_out carries no LO. The IF buffer
    and its loads are left out.
    """
    return top_level(
        corner, mode,
        remove=("xbuffer", "cifp", "cifn"),
        replace={source: f"{source} {node} 0 dc 0" for source, node in channel.lo_sources},
        channel=channel,
    )


def lna_compression(corner, mode, channel=TWO_G44):
    """The LNA alone driven from the RF source at each of the mode's levels.

    Returns the available amplitudes and the gain to lna_out against them.
    """
    amplitudes = amplitude_of_dbm(LNA_LEVELS[mode])
    name = f"lna_{mode}"
    outputs = [f"{name}_{index}.txt" for index in range(amplitudes.size)]
    probe = f"v({channel.lna_out})"
    control = f"save {probe}\n" + _level_runs(amplitudes, outputs, probe, channel)
    circuit = lna_circuit(corner, mode, channel)
    run(corner, name, f"lna at rising input, lo held, {mode}", circuit, control, outputs)

    gains = []
    for output, amplitude in zip(outputs, amplitudes):
        data = read_wrdata(corner.folder / output)
        at_lna = tone_amplitude(need(data, "time"), need(data, probe), channel.wanted, *channel.window)
        gains.append(at_lna / amplitude)
    return amplitudes, np.asarray(gains)


def chain_compression(corner, mode, channel=TWO_G44, sweep=True):
    """The whole chain driven from the RF source at each of the mode's levels,
    or at the first level alone without sweep.

    The model never reads this run. It is the transistors' own curve that the
    model is compared with. Returns the available amplitudes, the LNA's gain
    to lna_out and the conversion gain, both against available amplitude.
    """
    levels = LNA_LEVELS[mode] if sweep else LNA_LEVELS[mode][:1]
    amplitudes = amplitude_of_dbm(levels)
    name = f"chain_{mode}"
    outputs = [f"{name}_{index}.txt" for index in range(amplitudes.size)]
    probe = f"v({channel.lna_out})"
    vectors = f"v(if_p) v(if_n) {probe}"
    control = f"save {vectors}\n" + _level_runs(amplitudes, outputs, vectors, channel)
    circuit = top_level(corner, mode, channel=channel)
    run(corner, name, f"chain at rising input, {mode}", circuit, control, outputs)

    lna_gain, conversion_gain = [], []
    for output, amplitude in zip(outputs, amplitudes):
        data = read_wrdata(corner.folder / output)
        t = need(data, "time")
        v_if = need(data, "v(if_p)") - need(data, "v(if_n)")
        at_lna = tone_amplitude(t, need(data, probe), channel.wanted, *channel.window, tones=(channel.lo, F_IF))
        at_if = tone_amplitude(t, v_if, F_IF, *channel.window, tones=(channel.wanted, channel.lo))
        lna_gain.append(at_lna / amplitude)
        conversion_gain.append(at_if / amplitude)
    return amplitudes, np.asarray(lna_gain), np.asarray(conversion_gain)


@dataclass
class MixerBlock:
    drive: np.ndarray
    gain: np.ndarray  # differential IF over the amplitude at lna_out, wanted frequency
    image_gain: float  # the same at the image, smallest drive
    lo_residue: float  # the LO at the buffer's input, smallest drive


def mixer_buffer(corner, channel=TWO_G44):
    """The mixer and IF buffer with the LO running and 1 pF loads, lna_out held by a source.

    The core stays in, in high gain, for its bias.
    """
    vdd = corner.vdd
    wanted, image, lo, window = channel.wanted, channel.image, channel.lo, channel.window
    circuit = top_level(
        corner, "hg",
        replace={
            channel.load_coil: f"vdrive {channel.lna_out} 0 dc {vdd} sin({vdd} 0 {wanted:.6g})",
            "vrf": "vrf rf_src 0 dc 0",
        },
        channel=channel,
    )
    drives = [(d, wanted) for d in MIXER_DRIVE] + [(MIXER_DRIVE[0], image)]
    lines = []
    for index, (amplitude, freq) in enumerate(drives):
        lines.append(f"alter @vdrive[sin] = [ {vdd} {amplitude} {freq:.6g} ]")
        lines.append(channel.tran())
        lines.append(f"wrdata mixer_{index}.txt v(if_p) v(if_n) v(mix_p) v(mix_n)")
    outputs = [f"mixer_{i}.txt" for i in range(len(drives))]
    run(corner, "mixer", "mixer and if buffer, lo running", circuit, "\n".join(lines), outputs)

    gains = []
    for index, (amplitude, freq) in enumerate(drives):
        data = read_wrdata(corner.folder / outputs[index])
        t = need(data, "time")
        v_if = need(data, "v(if_p)") - need(data, "v(if_n)")
        gains.append(tone_amplitude(t, v_if, F_IF, *window, tones=(freq, lo)) / amplitude)
        if index == 0:
            v_mix = need(data, "v(mix_p)") - need(data, "v(mix_n)")
            residue = tone_amplitude(t, v_mix, lo, *window, tones=(wanted, F_IF))
    return MixerBlock(np.asarray(MIXER_DRIVE), np.asarray(gains[:-1]), gains[-1], residue)


@dataclass
class IfResponse:
    freq: np.ndarray
    drains: np.ndarray  # differential IF per unit differential current at the mixer's drains
    buffer: np.ndarray  # differential IF over the buffer's differential input
    noise_density: float  # differential output noise at F_IF, V^2/Hz, lo stopped at its mean


def if_response(corner, channel=TWO_G44):
    """The mixer's drains to the IF output with the LO stopped, and the output noise.

    The LO sources start at their mean, so both switches are half on.
    """
    circuit = top_level(
        corner, "hg",
        replace={"vrf": "vrf rf_src 0 dc 0"},
        add=("iinject mixer_drain_p mixer_drain_n dc 0 ac 1",),
        channel=channel,
    )
    control = "\n".join([
        "ac dec 40 1e6 6.4e9",
        "let drains = v(if_p) - v(if_n)",
        "let buffer = (v(if_p) - v(if_n)) / (v(mix_p) - v(mix_n))",
        "wrdata if_response.txt drains buffer",
        "option sparse",
        f"noise v(if_p, if_n) iinject lin 3 {F_IF * 0.9} {F_IF * 1.1}",
        "setplot noise1",
        "wrdata if_noise.txt onoise_spectrum",
    ])
    run(corner, "if_response", "if path, lo stopped", circuit, control, ["if_response.txt", "if_noise.txt"])
    data = read_wrdata(corner.folder / "if_response.txt")
    noise = read_wrdata(corner.folder / "if_noise.txt")
    density = float(np.interp(F_IF, need(noise, "frequency").real, need(noise, "onoise_spectrum").real ** 2))
    return IfResponse(need(data, "frequency").real, need(data, "drains"), need(data, "buffer"), density)
