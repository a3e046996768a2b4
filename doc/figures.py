"""Datasheet curves at tt on the extracted core: doc/s11.png, doc/noise_figure.png and doc/mode_change.png."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("MPLCONFIGDIR", str(ROOT / "build/matplotlib"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rfmeas.errors import MeasurementError  # noqa: E402
from rfmeas.modeswitch import (  # noqa: E402
    CHANNELS,
    F_IF,
    PIN,
    WINDOW,
    coil_current,
    edge_starts,
    running_mean,
    window_starts,
)
from rfmeas.post import F_LO, F_WANTED  # noqa: E402
from rfmeas.rawfile import read_raw  # noqa: E402
from rfmeas.rf import noise_figure_db, s11_db, value_at, worst_s11_db  # noqa: E402
from rfmeas.tone import tone_amplitude  # noqa: E402
from rfmeas.wrdata import need, read_wrdata  # noqa: E402

BUILD = ROOT / "build/figures"
CONFIG = BUILD / "figures.toml"
PROJECT_CONFIG = "signoff/frontend.toml"
CORNER = "tt"
BAND = (2.40e9, 2.48e9)
NETLIST_TITLE = "tt, extracted core"
SIZE_LIMIT = 80_000

# the sweeps are defined only in the generated configuration, mode_switch in the project's
BENCHES = {
    "sweep_match": CONFIG.relative_to(ROOT).as_posix(),
    "sweep_noise": CONFIG.relative_to(ROOT).as_posix(),
    "mode_switch": PROJECT_CONFIG,
}

# node b and m1's current are averaged over five periods of the rf
SMOOTHING = 5 / F_WANTED
SMOOTH_STEP = 1e-9

NETLIST_LINE = re.compile(r"^Not a sign-off\. (.+?); runs in ", re.M)


def fail(message):
    sys.exit(f"figures: {message}")


def write_config():
    lines = [
        "# written by doc/figures.py: the project's configuration and the wide sweeps",
        f'include = "{PROJECT_CONFIG}"',
        'name = "figures"',
    ]
    for bench in ("sweep_match", "sweep_noise"):
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "benches/{bench}.sp"']
    BUILD.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines) + "\n")


def run_folder(bench):
    return BUILD / bench / "spec" / bench / CORNER


def check_netlist(bench, text):
    # the titles say "extracted core", so a run on the core's schematic is refused
    found = NETLIST_LINE.search(text)
    if not found:
        fail(f"{bench}: signoff sim printed no netlist line")
    if re.search(r"\bchematic of [^;]*\bcore\b", found.group(1)):
        fail(f"{bench}: the core has no extraction, and signoff sim ran its schematic ({found.group(1)})")


def simulate(bench):
    config = BENCHES[bench]
    command = ["signoff", "sim", config, bench, "--corner", CORNER, "--out", f"build/figures/{bench}"]
    print(" ".join(command), flush=True)
    log = BUILD / f"{bench}.log"
    log.unlink(missing_ok=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        fail("signoff is not on PATH")
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    sys.stdout.flush()
    if result.returncode != 0:
        fail(f"{bench}: signoff sim exited with {result.returncode}, see {run_folder(bench).relative_to(ROOT)}/run.log")
    check_netlist(bench, result.stdout)

    # written only after a good run, so that --replay never draws from a failed one
    log.write_text(result.stdout + result.stderr)


def replay(bench):
    log = BUILD / f"{bench}.log"
    if not log.is_file():
        fail(f"{bench}: {log.relative_to(ROOT)} is missing, so there is no good run to redraw from")
    check_netlist(bench, log.read_text())


def save(figure, name):
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=100, metadata={"Description": "written by doc/figures.py"})
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        fail(f"doc/{name} is {size} bytes, over {SIZE_LIMIT}")
    print(f"doc/{name}: {size} bytes")


def new_axis():
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.grid(True, linewidth=0.3)
    return figure, axis


def finish_band_plot(figure, axis, ylabel, title, legend, name):
    """The band shaded, 1.5 to 3.5 GHz, labels, and the file."""
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="grey", alpha=0.2, linewidth=0, label="2.40 to 2.48 GHz")
    axis.set_xlim(1.5, 3.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel(ylabel)
    axis.set_title(f"{title}, {NETLIST_TITLE}")
    axis.legend(loc=legend, fontsize=8)
    figure.tight_layout()
    save(figure, name)


def read_match():
    curves = []
    for mode, label in (("hg", "high gain"), ("lg", "low gain")):
        data = read_wrdata(run_folder("sweep_match") / f"sweep_match_{mode}.txt")
        freq = need(data, "frequency")
        zin = need(data, "zin")
        at_wanted = float(s11_db(value_at(freq, zin, F_WANTED)))
        worst, worst_at = worst_s11_db(freq, zin, *BAND)
        print(
            f"S11 {label}: {at_wanted:.2f} dB at 2.44 GHz, "
            f"worst {worst:.2f} dB at {worst_at / 1e9:.2f} GHz over 2.40 to 2.48 GHz"
        )
        curves.append((label, freq, s11_db(zin)))
    return curves


def draw_match(curves):
    figure, axis = new_axis()
    for label, freq, s11 in curves:
        axis.plot(freq / 1e9, s11, label=label)
    finish_band_plot(figure, axis, "S11 (dB)", "Input match (S11)", "lower right", "s11.png")


def read_noise():
    data = read_wrdata(run_folder("sweep_noise") / "sweep_noise.txt")
    freq = need(data, "frequency")
    inoise = need(data, "inoise_spectrum")
    curve = noise_figure_db(inoise)
    at_wanted = noise_figure_db(inoise, freq=freq, at=F_WANTED)
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    print(
        f"NF high gain: {at_wanted:.3f} dB at 2.44 GHz, "
        f"at most {np.max(curve[band]):.3f} dB over 2.40 to 2.48 GHz, "
        f"least {np.min(curve):.3f} dB at {freq[np.argmin(curve)] / 1e9:.2f} GHz"
    )
    return freq, curve


def draw_noise(freq, curve):
    figure, axis = new_axis()
    axis.plot(freq / 1e9, curve)
    finish_band_plot(figure, axis, "noise figure (dB)", "LNA noise figure at lna_out, high gain", "upper right",
                     "noise_figure.png")


def smoothed(t, values):
    starts = np.arange(t[0], t[-1] - SMOOTHING, SMOOTH_STEP)
    return starts + SMOOTHING / 2, running_mean(t, values, SMOOTHING, starts)


def level(t, values, start, stop):
    inside = (t >= start) & (t <= stop)
    return float(np.mean(values[inside]))


def read_mode_change():
    folder = run_folder("mode_switch")
    data = read_raw(folder / "mode_switch.raw")
    t = need(data, "time")
    edges = edge_starts(t, need(data, PIN))
    if [rising for _, rising in edges] != [True, False]:
        raise MeasurementError(f"expected one rising and one falling pin edge, found {len(edges)} edges")
    (to_low, _), (to_high, _) = edges

    current_time, current = smoothed(t, coil_current(data, folder, CHANNELS["2g44"].source_coil))
    node_time, node_b = smoothed(t, need(data, CHANNELS["2g44"].node_b))

    v_if = need(data, "v(if_p)") - need(data, "v(if_n)")
    # a window ending on the last sample itself is read as outside the data
    starts = window_starts(float(t[0]), float(t[-1]) - 1e-12)
    envelope = np.array(
        [tone_amplitude(t, v_if, F_IF, start, start + WINDOW, tones=(F_WANTED, F_LO)) for start in starts]
    )
    envelope_time = starts + WINDOW / 2

    # settled levels over the last 100 ns before each edge and before the end
    spans = {
        "high gain": (to_low - 100e-9, to_low),
        "low gain": (to_high - 100e-9, to_high),
        "high gain again": (t[-1] - 100e-9, t[-1]),
    }
    for name, (start, stop) in spans.items():
        print(
            f"mode change, {name}: M1 {level(current_time, current, start, stop) * 1e3:.3f} mA, "
            f"node B {level(node_time, node_b, start, stop):.3f} V, "
            f"IF {level(envelope_time, envelope, start + WINDOW / 2, stop - WINDOW / 2) * 1e3:.2f} mV"
        )

    traces = [
        (t, need(data, "v(low_gain)"), "low_gain (V)"),
        (current_time, current * 1e3, "M1 current (mA)"),
        (node_time, node_b, "node B (V)"),
        (envelope_time, envelope * 1e3, "IF amplitude (mV)"),
    ]
    return traces, [edge for edge, _ in edges], float(t[-1])


def draw_mode_change(traces, edges, stop):
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 3.6), dpi=100, sharex=True)
    for axis, (x, y, label) in zip(axes.flat, traces):
        axis.plot(x * 1e6, y, linewidth=0.9)
        for edge in edges:
            axis.axvline(edge * 1e6, color="grey", linewidth=0.6, linestyle="--")
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[1, 1].set_yscale("log")
    for axis in axes[1]:
        axis.set_xlabel("time (us)", fontsize=8)
    axes[0, 0].set_xlim(0, stop * 1e6)
    figure.suptitle(f"Mode change at -40 dBm and 2.44 GHz, {NETLIST_TITLE}", fontsize=10)
    figure.tight_layout()
    save(figure, "mode_change.png")


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/figures.py")
    parser.add_argument("--replay", action="store_true", help="redraw from the last runs under build/figures/")
    args = parser.parse_args(argv)

    if args.replay:
        for bench in BENCHES:
            replay(bench)
    else:
        write_config()
        for bench in BENCHES:
            simulate(bench)

    # every file is read before any figure is written, so a bad run leaves the old set whole
    try:
        match = read_match()
        noise = read_noise()
        mode_change = read_mode_change()
    except MeasurementError as error:
        fail(str(error))
    draw_match(match)
    draw_noise(*noise)
    draw_mode_change(*mode_change)


if __name__ == "__main__":
    main(sys.argv[1:])
