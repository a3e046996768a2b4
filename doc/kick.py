"""Kick of M2's gate with inductance in the return of its bypass: doc/kick.rst and doc/kick.png."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rfmeas.errors import MeasurementError  # noqa: E402
from rfmeas.report import emit  # noqa: E402
from rfmeas.wrdata import need, read_wrdata  # noqa: E402

BUILD = ROOT / "build/kick"
PATCH = ROOT / "tests/cases/kick_bypass_return.patch"
LIMITS = "signoff/frontend.limits.toml"
CELLS = ("core", "mixer", "if_buffer")
CORNER = "tt"
INDUCTANCES_NH = (0.5, 1.0, 2.0)
PARAMETER = "bypass_return_l"
NET = "v(xcore.cascode_gate)"

# must match ikick in benches/kick.sp
KICK_AT = 1e-9
LATE_WINDOW = (170e-9, 190e-9)
THRESHOLD = 1e-3
STEP = 0.5e-12
# the ring is taken against a 1 ns running mean, which removes the gate's slow
# recovery through the 60 kohm feed (about 60 ns) but not a ring above 2 GHz
MEAN_SPAN = 1e-9
# a ring-down must be followed by this much quiet time inside the run
QUIET = 10e-9
FIGURES = ("bypass_return_nh", "late_pp_mv", "ring_ghz", "rings_down")


def ring(time, volts):
    """Uniform samples after the kick, and the ring about the running mean."""
    uniform = np.arange(KICK_AT, time[-1], STEP)
    sampled = np.interp(uniform, time, volts)
    width = int(round(MEAN_SPAN / STEP)) | 1
    if sampled.size < 3 * width:
        raise MeasurementError("the run ends too soon after the kick")
    mean = np.convolve(sampled, np.ones(width) / width, mode="valid")
    half = width // 2
    return uniform[half:-half], sampled[half:-half] - mean


def ring_frequency(time, residual, end):
    span = time <= end
    if np.count_nonzero(span) < 64:
        span = slice(0, 64)
    part = residual[span] * np.hanning(residual[span].size)
    size = 1 << 21
    spectrum = np.abs(np.fft.rfft(part, size))
    freq = np.fft.rfftfreq(size, STEP)
    band = (freq >= 1e9) & (freq <= 40e9)
    return freq[band][np.argmax(spectrum[band])]


def measure(folder):
    data = read_wrdata(folder / "kick.txt")
    time = need(data, "time")
    volts = need(data, NET)
    if time[-1] < KICK_AT + LATE_WINDOW[1]:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the late window")

    late = (time >= KICK_AT + LATE_WINDOW[0]) & (time <= KICK_AT + LATE_WINDOW[1])
    emit("late_pp_mv", (volts[late].max() - volts[late].min()) * 1e3)

    ring_time, residual = ring(time, volts)
    loud = np.flatnonzero(np.abs(residual) >= THRESHOLD)
    last = ring_time[loud[-1]] if loud.size else ring_time[0]
    settled = ring_time[-1] - last >= QUIET
    emit("ring_ghz", ring_frequency(ring_time, residual, last if settled else ring_time[-1]) / 1e9, digits=3)
    emit("rings_down", float(settled), digits=0)
    if settled:
        emit("ringdown_ns", (last - KICK_AT) * 1e9, digits=2)


def prepare():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    (BUILD / "benches").mkdir(parents=True)
    shutil.copytree(ROOT / "cells", BUILD / "cells")
    for deck in ("kick.sp", "fixture.spice"):
        shutil.copy(ROOT / "benches" / deck, BUILD / "benches" / deck)

    # the deck sits next to the patched cells so that its own copies of lna,
    # mode and bias, which signoff keeps after the listed cells, carry the
    # inductor too
    result = subprocess.run(
        ["patch", "-p1", "--forward", "--batch", "--no-backup-if-mismatch", "-r", "-", "-d", str(BUILD), "-i", str(PATCH)],
        capture_output=True,
        text=True,
    )
    if result.returncode != 0:
        sys.exit(
            f"kick: {PATCH.relative_to(ROOT)} does not apply to cells/ as they are now; "
            f"refresh it against cells/mode.spice\n{result.stdout}{result.stderr}"
        )

    lines = [
        f"# written by doc/kick.py: the project's cells with {PATCH.relative_to(ROOT)} applied",
        f'include = "{LIMITS}"',
        'name = "kick"',
    ]
    for cell in CELLS:
        lines += ["", "[[cell]]", f'name = "{cell}"', f'schematic = "build/kick/cells/{cell}.spice"']
    lines += [
        "",
        "[[bench]]",
        'name = "kick"',
        'deck = "build/kick/benches/kick.sp"',
        'post = "python3 doc/kick.py measure"',
    ]
    config = BUILD / "kick.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


def nanohenries(value):
    return f"{value:g}n"


def simulate(config, inductances, cores):
    out = BUILD / "run"
    command = [
        "signoff", "sim", str(config.relative_to(ROOT)), "kick",
        "--corner", CORNER,
        "-j", str(cores),
        "--at", f"{PARAMETER}={','.join(nanohenries(value) for value in inductances)}",
        "--out", str(out.relative_to(ROOT)),
    ]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.exit(f"kick: signoff sim exited with {result.returncode}")

    cases = {}
    pattern = re.compile(rf"^kick {CORNER} {PARAMETER}=(\S+): (.*)$")
    for line in result.stdout.splitlines():
        found = pattern.match(line)
        if not found:
            continue
        figures = {}
        for item in found.group(2).split(", "):
            name, _, value = item.partition("=")
            figures[name] = float(value)
        cases[found.group(1)] = figures

    netlist = re.search(r"Not a sign-off\. (.*?);", result.stdout)
    if not netlist:
        sys.exit("kick: signoff sim printed no netlist line")
    for value in inductances:
        figures = cases.get(nanohenries(value))
        if figures is None:
            sys.exit(f"kick: no figures for {nanohenries(value)}H")
        missing = [name for name in FIGURES if name not in figures]
        if figures.get("rings_down") == 1 and "ringdown_ns" not in figures:
            missing.append("ringdown_ns")
        if missing:
            sys.exit(f"kick: {nanohenries(value)}H printed no {', '.join(missing)}")
        if abs(figures["bypass_return_nh"] - value) > 1e-6:
            sys.exit(f"kick: the run of {nanohenries(value)}H simulated {figures['bypass_return_nh']} nH")
    return command, netlist.group(1), cases, out / "spec/kick"


def plot(inductances, runs):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (early, envelope) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=80)
    for value in inductances:
        data = read_wrdata(runs / f"{CORNER}_{PARAMETER}_{nanohenries(value)}" / "kick.txt")
        time = need(data, "time")
        volts = need(data, NET)
        rest = np.mean(volts[time < KICK_AT])
        label = f"{value:g} nH"

        shown = (time >= KICK_AT - 0.1e-9) & (time <= KICK_AT + 1.5e-9)
        early.plot((time[shown] - KICK_AT) * 1e9, (volts[shown] - rest) * 1e3, linewidth=0.8, label=label)

        ring_time, residual = ring(time, volts)
        bins = int(round(0.5e-9 / STEP))
        count = residual.size // bins
        peak = np.abs(residual[: count * bins]).reshape(count, bins).max(axis=1)
        centre = ring_time[: count * bins].reshape(count, bins).mean(axis=1)
        envelope.semilogy((centre - KICK_AT) * 1e9, np.maximum(peak, 1e-6) * 1e3, linewidth=0.9, label=label)

    early.set_xlabel("time after the kick (ns)")
    early.set_ylabel("cascode_gate (mV)")
    early.set_title(f"Kick of M2's gate, {CORNER}, inductance in the bypass's return")
    early.grid(True, linewidth=0.3)
    early.legend(loc="upper right", fontsize=8)

    envelope.axhline(THRESHOLD * 1e3, color="grey", linewidth=0.8, linestyle="--")
    envelope.axvspan(LATE_WINDOW[0] * 1e9, LATE_WINDOW[1] * 1e9, color="grey", alpha=0.15)
    envelope.set_xlabel("time after the kick (ns)")
    envelope.set_ylabel("ring peak per 0.5 ns (mV)")
    envelope.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/kick.png", metadata={"Description": "written by doc/kick.py"})
    plt.close(figure)


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=78)


def write(command, netlist, inductances, cases):
    rows = []
    quiet = 0
    for value in inductances:
        figures = cases[nanohenries(value)]
        if figures["rings_down"] == 1:
            settles = f"{figures['ringdown_ns']:.1f} ns"
            quiet += 1
        else:
            settles = "does not ring down within the run"
        # a ring of under a nanosecond holds too few periods for a frequency
        short = figures["rings_down"] == 1 and figures["ringdown_ns"] < 1.0
        rows += [
            f"   * - {value:g}",
            f"     - {figures['late_pp_mv']:.1f}",
            "     - under 1 ns of ring" if short else f"     - {figures['ring_ghz']:.2f}",
            f"     - {settles}",
        ]

    if quiet == len(inductances):
        outcome = "Every case rings down within the run."
    elif quiet == 0:
        outcome = (
            "No case rings down within the run. The ring grows to the amplitude that the devices "
            "limit and holds it to the end, so the gate oscillates (lower plot)."
        )
    else:
        outcome = f"{quiet} of the {len(inductances)} cases ring down within the run."

    design = """
        M2's gate (cascode_gate in the core) is held at RF by the 1 pF MIM xcbyp to vss. Seen
        in series, the gate of the cascode device shows a negative resistance of
        -gm2 / (w^2 C_gs2 C_node), a few ohms from 10 to 16 GHz. A few hundred picohenries in
        the return of the bypass can resonate with the gate there. A capacitance-only
        extraction never shows that inductance, so it is put in by hand on a copy of the
        schematic and the gate is kicked."""
    bench = f"""
        The patch {PATCH.relative_to(ROOT)} places a lossless inductor in series with the
        return of xcbyp to vss. doc/kick.py applies it to a copy of the cells under build/kick/
        and never to cells/. The testbench benches/kick.sp holds the front end at its
        high-gain operating point with the LO at its mean (DC) and no RF. An ideal 2 mA
        current pulse of 50 ps into cascode_gate kicks the gate 1 ns after the start, and the
        transient runs to 200 ns after the kick with a maximum step of 2 ps."""
    method = """
        The late peak to peak is that of cascode_gate from 170 to 190 ns after the kick. The
        ring is cascode_gate less its 1 ns running mean, which removes the gate's slow
        recovery through the feed resistor, and the ring frequency is its spectral peak while
        it lasts. The ring-down time is the last time after the kick at which the ring reaches
        1 mV, and counts only when at least 10 ns of quiet follow inside the run."""
    run = f"""
        The figures come from one run at {CORNER} through the device models of signoff. The
        netlist is the {netlist[0].lower() + netlist[1:]}, from the patched copy under
        build/kick/cells/ that the generated configuration build/kick/kick.toml names. That
        configuration includes the project's corners from {LIMITS}. The run was made with
        the command below."""

    text = "\n".join([
        ".. written by doc/kick.py from its own signoff sim run",
        "",
        "Kick of M2's gate",
        "=================",
        "",
        paragraph(design),
        "",
        paragraph(bench),
        "",
        "Results",
        "-------",
        "",
        paragraph(method),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Inductance (nH)",
        "     - Late peak to peak (mV)",
        "     - Ring frequency (GHz)",
        "     - Ring-down",
        *rows,
        "",
        paragraph(outcome),
        "",
        ".. image:: kick.png",
        "",
        "Run",
        "---",
        "",
        paragraph(run)[:-1] + "::",
        "",
        "    " + " ".join(command),
        "",
    ])
    (ROOT / "doc/kick.rst").write_text(text)


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/kick.py")
    parser.add_argument("step", nargs="?", choices=["run", "measure"], default="run")
    parser.add_argument("--nh", type=float, nargs="+", default=list(INDUCTANCES_NH), help="inductances in nH")
    parser.add_argument("-j", "--cores", type=int, default=1, choices=[1, 2], help="simulations at once")
    parser.add_argument("--no-doc", action="store_true", help="print the figures only")
    args = parser.parse_args(argv)

    if args.step == "measure":
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            sys.exit("kick measure: no run folder (SIGNOFF_DIR is not set)")
        try:
            measure(Path(folder))
        except MeasurementError as error:
            sys.exit(f"kick measure: {error}")
        return

    config = prepare()
    command, netlist, cases, runs = simulate(config, args.nh, args.cores)
    if args.no_doc:
        return
    if sorted(args.nh) != sorted(INDUCTANCES_NH):
        sys.exit("kick: doc/kick.rst holds the three cases, so it is written only from a run of all three")
    write(command, netlist, args.nh, cases)
    plot(args.nh, runs)
    size = (ROOT / "doc/kick.png").stat().st_size
    if size > 100_000:
        sys.exit(f"kick: doc/kick.png is {size} bytes, over 100 kB")


if __name__ == "__main__":
    main(sys.argv[1:])
