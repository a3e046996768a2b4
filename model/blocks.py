"""Block simulations that give the model its parameters.

Each deck is the front end's own top level (cells/frontend.spice and
benches/fixture.spice) with the cells that signoff configured, edited only
where a block is cut out or driven. Every run is ngspice in batch mode in
the run folder.
"""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.equations import amplitude_of_dbm
from rfmeas.post import F_IF, F_IMAGE, F_LO, F_WANTED, WINDOW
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

# 20 MHz steps put the image, the lo and the wanted frequency on the grid
AC_SWEEP = "ac lin 301 0.4e9 6.4e9"

# lna input levels (dBm) for each mode's compression runs, and the drive at
# lna_out (V peak) for the mixer and buffer
LNA_LEVELS = {
    "hg": (-50.0, -40.0, -33.0, -29.0, -26.0, -23.0, -20.0, -15.0),
    "lg": (-40.0, -25.0, -18.0, -14.0, -11.0, -8.0, -5.0, -2.0, 0.0),
}
MIXER_DRIVE = (0.002, 0.04, 0.08, 0.11, 0.14, 0.17, 0.2, 0.24)

CELLS_INCLUDED = re.compile(r"^\.include\s+(core|mixer|if_buffer)\.spice\s*$", re.IGNORECASE)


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


def top_level(corner, mode, remove=(), replace=None, add=()):
    """The front end with its fixture in one mode, edited for a block."""
    frontend = (ROOT / "cells/frontend.spice").read_text()
    lines = []
    for line in frontend.splitlines():
        if CELLS_INCLUDED.match(line):
            continue
        if re.match(r"^\.include\s+coil\.spice", line, re.IGNORECASE):
            line = f".include {ROOT / 'cells/coil.spice'}"
        lines.append(line)
    text = "\n".join(lines) + "\n" + (ROOT / "benches/fixture.spice").read_text()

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


def operating_point(corner, mode):
    """Node B, the coil's far end and lna_out at the operating point."""
    text = run(
        corner, f"op_{mode}", f"operating point, {mode}", top_level(corner, mode),
        "op\nprint v(cascode_coil) v(notch_coil) v(lna_out)", [],
    )
    values = {}
    for node in ("cascode_coil", "notch_coil", "lna_out"):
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


def small_signal(corner, mode):
    """The core cut at L2 and at the load coil, each cut held at its own operating point.

    Node B, node C and lna_out are each held by a source at its operating
    point, and each is driven in turn with the others held: the short-circuit
    currents from the RF source, the two-port between node B and lna_out, and
    node C's admittance.
    """
    op = operating_point(corner, mode)
    circuit = top_level(
        corner, mode,
        remove=("xl2",),
        replace={"xld": f"vhold_out lna_out 0 dc {op['lna_out']} ac 0"},
        add=(
            f"vhold_b cascode_coil 0 dc {op['cascode_coil']} ac 0",
            f"vhold_c notch_coil 0 dc {op['notch_coil']} ac 0",
        ),
    )
    drives = [("rf", "vrf"), ("b", "vhold_b"), ("out", "vhold_out"), ("c", "vhold_c")]
    control = []
    for label, source in drives:
        for _, other in drives:
            control.append(f"alter {other} ac = {1 if other == source else 0}")
        control.append(AC_SWEEP)
        control.append(
            f"wrdata ss_{mode}_{label}.txt i(vhold_b) i(vhold_out) i(vhold_c) v(rf_in) v(rf_src)"
        )
    outputs = [f"ss_{mode}_{label}.txt" for label, _ in drives]
    run(corner, f"ss_{mode}", f"small signal blocks, {mode}", circuit, "\n".join(control), outputs)

    data = {label: read_wrdata(corner.folder / f"ss_{mode}_{label}.txt") for label, _ in drives}
    freq = need(data["rf"], "frequency").real
    # current that a holding source delivers into the circuit
    def delivered(label, source):
        return -need(data[label], f"i({source})")

    rf = data["rf"]
    i_in = (need(rf, "v(rf_src)") - need(rf, "v(rf_in)")) / 50.0
    z_in = need(rf, "v(rf_in)") / i_in
    i_sc = np.stack([delivered("rf", "vhold_b"), delivered("rf", "vhold_out")], axis=-1)
    y = np.empty((freq.size, 2, 2), dtype=complex)
    y[:, 0, 0] = delivered("b", "vhold_b")
    y[:, 1, 0] = delivered("b", "vhold_out")
    y[:, 0, 1] = delivered("out", "vhold_b")
    y[:, 1, 1] = delivered("out", "vhold_out")
    y_c = delivered("c", "vhold_c")
    return SmallSignal(freq, z_in, i_sc, y, y_c)


def lna_noise(corner):
    """The LNA's noise figure against frequency, from .noise at lna_out in high gain."""
    run(
        corner, "noise_hg", "lna noise, high gain", top_level(corner, "hg"),
        "noise v(lna_out) vrf lin 301 0.4e9 6.4e9\nsetplot noise1\nwrdata noise_hg.txt inoise_spectrum",
        ["noise_hg.txt"],
    )
    data = read_wrdata(corner.folder / "noise_hg.txt")
    return need(data, "frequency").real, need(data, "inoise_spectrum").real


def lna_compression(corner, mode):
    """The whole chain driven from the RF source at each of the mode's levels.

    Returns the available amplitudes, the LNA's gain to lna_out and the
    conversion gain, both against available amplitude.
    """
    amplitudes = amplitude_of_dbm(LNA_LEVELS[mode])
    name = f"chain_{mode}"
    outputs = [f"{name}_{index}.txt" for index in range(amplitudes.size)]
    lines = []
    for amplitude, output in zip(amplitudes, outputs):
        # the source's emf is twice the available amplitude
        lines.append(f"alter @vrf[sin] = [ 0 {2 * amplitude:.6g} {F_WANTED} ]")
        lines.append("tran 2p 80n 0 5p")
        lines.append(f"wrdata {output} v(if_p) v(if_n) v(lna_out) v(mix_p) v(mix_n)")
    run(corner, name, f"chain at rising input, {mode}", top_level(corner, mode), "\n".join(lines), outputs)

    lna_gain, conversion_gain = [], []
    for index, amplitude in enumerate(amplitudes):
        data = read_wrdata(corner.folder / outputs[index])
        t = need(data, "time")
        v_if = need(data, "v(if_p)") - need(data, "v(if_n)")
        at_lna = tone_amplitude(t, need(data, "v(lna_out)"), F_WANTED, *WINDOW, tones=(F_LO, F_IF))
        at_if = tone_amplitude(t, v_if, F_IF, *WINDOW, tones=(F_WANTED, F_LO))
        lna_gain.append(at_lna / amplitude)
        conversion_gain.append(at_if / amplitude)
    return amplitudes, np.asarray(lna_gain), np.asarray(conversion_gain)


@dataclass
class MixerBlock:
    drive: np.ndarray
    gain: np.ndarray  # differential IF over the amplitude at lna_out, 2.44 GHz
    image_gain: float  # the same at 1.84 GHz, smallest drive
    lo_residue: float  # 2.14 GHz at the buffer's input, smallest drive


def mixer_buffer(corner):
    """The mixer and IF buffer with the LO running and 1 pF loads, lna_out held by a source.

    The core stays in, in high gain, for its bias.
    """
    vdd = corner.vdd
    circuit = top_level(
        corner, "hg",
        replace={
            "xld": f"vdrive lna_out 0 dc {vdd} sin({vdd} 0 {F_WANTED})",
            "vrf": "vrf rf_src 0 dc 0",
        },
    )
    drives = [(d, F_WANTED) for d in MIXER_DRIVE] + [(MIXER_DRIVE[0], F_IMAGE)]
    lines = []
    for index, (amplitude, freq) in enumerate(drives):
        lines.append(f"alter @vdrive[sin] = [ {vdd} {amplitude} {freq} ]")
        lines.append("tran 2p 80n 0 5p")
        lines.append(f"wrdata mixer_{index}.txt v(if_p) v(if_n) v(mix_p) v(mix_n)")
    outputs = [f"mixer_{i}.txt" for i in range(len(drives))]
    run(corner, "mixer", "mixer and if buffer, lo running", circuit, "\n".join(lines), outputs)

    gains = []
    for index, (amplitude, freq) in enumerate(drives):
        data = read_wrdata(corner.folder / outputs[index])
        t = need(data, "time")
        v_if = need(data, "v(if_p)") - need(data, "v(if_n)")
        gains.append(tone_amplitude(t, v_if, F_IF, *WINDOW, tones=(freq, F_LO)) / amplitude)
        if index == 0:
            v_mix = need(data, "v(mix_p)") - need(data, "v(mix_n)")
            residue = tone_amplitude(t, v_mix, F_LO, *WINDOW, tones=(F_WANTED, F_IF))
    return MixerBlock(np.asarray(MIXER_DRIVE), np.asarray(gains[:-1]), gains[-1], residue)


@dataclass
class IfResponse:
    freq: np.ndarray
    drains: np.ndarray  # differential IF per unit differential current at the mixer's drains
    buffer: np.ndarray  # differential IF over the buffer's differential input
    noise_density: float  # differential output noise at F_IF, V^2/Hz, lo stopped at its mean


def if_response(corner):
    """The mixer's drains to the IF output with the LO stopped, and the output noise.

    The LO sources start at their mean, so both switches are half on.
    """
    circuit = top_level(
        corner, "hg",
        replace={"vrf": "vrf rf_src 0 dc 0"},
        add=("iinject xmixer.drain_p xmixer.drain_n dc 0 ac 1",),
    )
    control = "\n".join([
        "ac dec 40 1e6 6.4e9",
        "let drains = v(if_p) - v(if_n)",
        "let buffer = (v(if_p) - v(if_n)) / (v(mix_p) - v(mix_n))",
        "wrdata if_response.txt drains buffer",
        f"noise v(if_p, if_n) iinject lin 3 {F_IF * 0.9} {F_IF * 1.1}",
        "setplot noise1",
        "wrdata if_noise.txt onoise_spectrum",
    ])
    run(corner, "if_response", "if path, lo stopped", circuit, control, ["if_response.txt", "if_noise.txt"])
    data = read_wrdata(corner.folder / "if_response.txt")
    noise = read_wrdata(corner.folder / "if_noise.txt")
    density = float(np.interp(F_IF, need(noise, "frequency").real, need(noise, "onoise_spectrum").real ** 2))
    return IfResponse(need(data, "frequency").real, need(data, "drains"), need(data, "buffer"), density)
