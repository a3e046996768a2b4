"""Sweeps through the model at every corner, outside CI.

    python -m model.sweeps run            the model bench at each corner, into build/sweeps/
    python -m model.sweeps compression    doc/compression.rst and doc/compression.png
    python -m model.sweeps out_of_band    doc/out_of_band.rst and doc/out_of_band.png

The pages are rebuilt from the saved run folders, so they need no new
simulation. A corner whose run failed is listed as failed.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import blocks  # noqa: E402
from model import equations as eq  # noqa: E402
from model.bench import CHAIN_SWEEP, build  # noqa: E402
from model.blocks import LNA_LEVELS, ROOT  # noqa: E402
from rfmeas.post import F_IMAGE, F_LO, F_WANTED  # noqa: E402

BUILD = ROOT / "build/sweeps"
CONFIG = "signoff/frontend.toml"
STATUS = BUILD / "status.json"
MODES = {"hg": "high gain", "lg": "low gain"}
TABLE_GHZ = (0.5, 1.0, 1.5, 1.84, 2.14, 2.44, 3.0, 4.0, 5.0, 6.0)
LOW_GAIN_DBM = (-11.0, -5.0, 0.0, 5.0)
NETLIST_LINE = re.compile(r"^Not a sign-off\. (.+?); runs in ", re.MULTILINE)
MISSED_ROW = re.compile(r"^row [\w.+-]+, (missed|not measured)")


def corners():
    limits = tomllib.loads((ROOT / "signoff/frontend.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def folder(corner):
    return BUILD / corner / "spec/model" / corner


def simulate(corner):
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str((BUILD / corner).relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=os.environ | {CHAIN_SWEEP: "1"})
    text = result.stdout + result.stderr
    last = [line for line in text.splitlines() if line.startswith(f"model {corner}:")]
    # a missed row also makes signoff sim exit non-zero, but the run and its figures stand
    ok = bool(last) and "cg_model_db" in last[0]
    missed = [line.removeprefix("row ") for line in text.splitlines() if MISSED_ROW.match(line)]
    return {"command": " ".join(command), "ok": ok, "said": last[0] if last else text.strip()[-400:],
            "netlist": _netlist(text), "missed": missed}


def _netlist(text):
    """The netlists that signoff sim ran, from its line naming the cells it took as schematics."""
    found = NETLIST_LINE.search(text)
    if not found:
        return None
    if re.search(r"[Ss]chematic of [^;]*\bcore\b", found.group(1)):
        return "schematic core, mixer and IF buffer"
    return "extracted core, schematic mixer and IF buffer"


def _netlists(status):
    names = list(dict.fromkeys(result.get("netlist") or "netlist not recorded" for result in status.values()))
    return " and ".join(names)


def run(jobs):
    BUILD.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(corners(), pool.map(simulate, corners())))
    STATUS.write_text(json.dumps(results, indent=1))
    for corner, result in results.items():
        print(f"{corner}: {'ok' if result['ok'] else 'FAILED'}  {result['said'][:200]}")
    return 0 if all(result["ok"] for result in results.values()) else 1


def load():
    """The model at each corner from its saved run, or the reason it is missing."""
    if not STATUS.is_file():
        raise SystemExit("no sweep runs yet: python -m model.sweeps run")
    status = json.loads(STATUS.read_text())
    blocks.REPLAY = True
    models, failures = {}, {}
    for corner in corners():
        if not status.get(corner, {}).get("ok"):
            failures[corner] = status.get(corner, {}).get("said", "not run")
            continue
        where = folder(corner)
        try:
            models[corner] = build(blocks.Corner(where, where / "header.spice", where / "cells.spice", _vdd(corner)),
                                   chain_sweep=True)
        except (blocks.SimulationError, ValueError) as error:
            failures[corner] = str(error)
    return models, failures, status


def _vdd(corner):
    limits = tomllib.loads((ROOT / "signoff/frontend.limits.toml").read_text())
    return next(c["vdd"] for c in limits["corner"] if c["name"] == corner)


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)) for row in rows]
    return "\n".join([*lines, rule])


def _failures(failures, status):
    if not failures:
        text = "Every corner's model bench ran.\n"
    else:
        lines = ["These corners failed and are not in the results:", ""]
        lines += [f"- {corner}: {reason}" for corner, reason in failures.items()]
        text = "\n".join(lines) + "\n"
    missed = [(corner, row) for corner, result in status.items() for row in result.get("missed", [])]
    if missed:
        lines = ["", "These rows of signoff/frontend.toml were missed in the runs:", ""]
        lines += [f"- {corner}: {row}" for corner, row in missed]
        text += "\n".join(lines) + "\n"
    return text


def _commands(status):
    return "\n".join(f"    {result['command'].replace(f'{ROOT}/', '')}" for result in status.values())


def _write(name, page, failures, status):
    """The page with its failures, the runs behind it and its plot."""
    page += f"""\
{_failures(failures, status)}
The runs:

{_commands(status)}

.. image:: {name}.png
"""
    (ROOT / f"doc/{name}.rst").write_text(page)
    return 0 if not failures else 1


def _relative_db(levels, gains, dbm):
    """Gain at dbm against the first point, in dB, between the points on a monotone cubic."""
    return float(eq.db20(eq.compressed(levels, gains / gains[0], eq.amplitude_of_dbm(dbm))))


def _p1db_text(levels, gains):
    try:
        return f"{eq.dbm_of_amplitude(eq.one_db_point(levels, gains)):.1f}"
    except ValueError:
        return f"beyond {eq.dbm_of_amplitude(levels[-1]):.0f}"


def compression():
    models, failures, status = load()
    rows, low_gain_rows = [], []
    figure, axes = plt.subplots(1, 2, figsize=(9.6, 3.8), dpi=100)
    for index, (corner, (front_end, chains)) in enumerate(models.items()):
        color = f"C{index}"
        for axis, (mode, label) in zip(axes, MODES.items()):
            grid, gains = front_end.compression_curve(mode)
            levels, _, transistor = chains[mode]
            rows.append((corner, label, f"{eq.db20(gains[0]):.2f}", f"{eq.db20(transistor[0]):.2f}",
                         _p1db_text(grid, gains), _p1db_text(levels, transistor)))
            axis.plot(eq.dbm_of_amplitude(grid), eq.db20(gains), color=color, linewidth=1.2, label=corner)
            axis.plot(eq.dbm_of_amplitude(levels), eq.db20(transistor), "o", color=color, markersize=3.5)
        grid, gains = front_end.compression_curve("lg")
        levels, _, transistor = chains["lg"]
        cells = []
        for dbm in LOW_GAIN_DBM:
            cells += [f"{_relative_db(grid, gains, dbm):+.2f}", f"{_relative_db(levels, transistor, dbm):+.2f}"]
        low_gain_rows.append((corner, *cells))
    for axis, label in zip(axes, MODES.values()):
        axis.set_title(label.capitalize(), fontsize=10)
        axis.set_xlabel("available RF power (dBm)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("conversion gain (dB)")
    axes[0].legend(fontsize=8, title="lines model, dots chain", title_fontsize=8)
    figure.suptitle(f"Compression at every corner, {_netlists(status)}", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/compression.png")

    high_gain_range = f"{LNA_LEVELS['hg'][0]:g} to {LNA_LEVELS['hg'][-1]:g} dBm"
    lowest, highest = LNA_LEVELS["lg"][0], LNA_LEVELS["lg"][-1]
    low_gain_header = ("Corner", *[f"{dbm:+g} dBm, {source}".replace("+0 ", "0 ")
                                   for dbm in LOW_GAIN_DBM for source in ("model", "chain")])
    page = f"""\
.. written by model/sweeps.py (make compression) from the runs listed below

Compression
===========

The model cascades two block runs of the model bench for each mode. The LNA
runs alone at rising input (lna_hg.sp and lna_lg.sp), loaded by the mixer with
its LO sources held at their mean and without the IF buffer, and the mixer
with the IF buffer runs with the LO going and lna_out driven from a source
(mixer.sp). Each curve is taken against its own first point and scaled by
the small-signal gains of the LNA's cut runs (ss_hg.sp and ss_lg.sp) and of
the mixer run. The whole chain at the same levels (chain_hg.sp and
chain_lg.sp) gives the transistors' curve, which the model is compared with
and never reads. High gain runs from {high_gain_range} and low gain from
{lowest:g} to {highest:+g} dBm, with 0 dBm a point of its own. Every run of a corner is in
build/sweeps/CORNER/spec/model/CORNER.

In the table, the conversion gain is the small-signal value at the lowest
level. The model's input P1dB is read from its cascaded curve, and the
chain's between its points.

{_table(("Corner", "Mode", "Conversion gain, model (dB)", "Conversion gain, chain (dB)",
         "Input P1dB, model (dBm)", "Input P1dB, chain (dBm)"), rows)}

Low gain
--------

The low-gain conversion gain against its value at {lowest:g} dBm, in dB, from
the model (lna_lg.sp cascaded with mixer.sp) and from the chain (chain_lg.sp).
In its own run, the conversion bench bounds the low-gain gain at 0 dBm to
1 dB above its value at -30 dBm (cg_lg_expansion_db).

{_table(low_gain_header, low_gain_rows)}

"""
    return _write("compression", page, failures, status)


def out_of_band():
    models, failures, status = load()
    header = ("Corner", "Mode", *[f"{f:g} GHz" for f in TABLE_GHZ])
    rows = []
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, (front_end, _) in models.items():
        for mode, label in MODES.items():
            lna = front_end.lna[mode]
            freq = lna.freq[(lna.freq >= 0.5e9) & (lna.freq <= 6.0e9)]
            gain = np.array([front_end.conversion_gain(mode, f) for f in freq])
            table = [front_end.conversion_gain(mode, f * 1e9) for f in TABLE_GHZ]
            rows.append((corner, label, *[f"{eq.db20(g):.1f}" for g in table]))
            width = 1.6 if corner == "tt" else 0.6
            axis.plot(freq / 1e9, eq.db20(gain), color="C0" if mode == "hg" else "C1", linewidth=width,
                      label=label if corner == "tt" else None)
    for marker, text in ((F_IMAGE, "image"), (F_LO, "LO"), (F_WANTED, "wanted")):
        axis.axvline(marker / 1e9, color="grey", linewidth=0.8, linestyle="--")
        align = "right" if text == "image" else "left"
        axis.text(marker / 1e9, 0.98, f" {text} ", transform=axis.get_xaxis_transform(), va="top", ha=align,
                  fontsize=8)
    axis.set_xlabel("RF frequency (GHz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title(f"Conversion gain through the model, tt bold, {_netlists(status)}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/out_of_band.png")

    page = f"""\
.. written by model/sweeps.py (make out_of_band) from the runs listed below

Out-of-band gain
================

The conversion gain through the model for RF from 0.5 to 6 GHz, in dB, with
the LO at 2.14 GHz. The LNA's response comes from its small-signal blocks,
and the mixer and IF buffer's gain at 300 MHz from their run with the LO
going, scaled by the IF path's own response at the difference frequency (with
the LO stopped). At 2.14 GHz the IF is at DC, read at 1 MHz. Conversion by
the LO's harmonics is not in the model. The runs use the {_netlists(status)}.

{_table(header, rows)}

"""
    return _write("out_of_band", page, failures, status)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m model.sweeps")
    parser.add_argument("what", choices=("run", "compression", "out_of_band"))
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)
    if arguments.what == "run":
        return run(arguments.jobs)
    return {"compression": compression, "out_of_band": out_of_band}[arguments.what]()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
