"""Sweeps through the model at every corner, outside CI.

    python -m model.sweeps run            the model bench at each corner, into build/sweeps/
    python -m model.sweeps compression    doc/compression.rst and doc/compression.png
    python -m model.sweeps out_of_band    doc/out_of_band.rst and doc/out_of_band.png

The pages are rebuilt from the saved run folders, so they need no new
simulation. A corner whose run failed is listed as failed.
"""

import argparse
import json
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
from model.bench import build  # noqa: E402
from model.blocks import ROOT  # noqa: E402
from rfmeas.post import F_IMAGE, F_LO, F_WANTED  # noqa: E402

BUILD = ROOT / "build/sweeps"
CONFIG = "signoff/frontend.toml"
STATUS = BUILD / "status.json"
MODES = {"hg": "high gain", "lg": "low gain"}
TABLE_GHZ = (0.5, 1.0, 1.5, 1.84, 2.14, 2.44, 3.0, 4.0, 5.0, 6.0)
NETLIST = "extracted core, schematic mixer and IF buffer"


def corners():
    limits = tomllib.loads((ROOT / "signoff/frontend.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def folder(corner):
    return BUILD / corner / "spec/model" / corner


def simulate(corner):
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str((BUILD / corner).relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    last = [line for line in text.splitlines() if line.startswith(f"model {corner}:")]
    ok = result.returncode == 0 and last and "cg_model_db" in last[0]
    return {"command": " ".join(command), "ok": bool(ok), "said": last[0] if last else text.strip()[-400:]}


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
            models[corner] = build(blocks.Corner(where, where / "header.spice", where / "cells.spice", _vdd(corner)))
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


def _failures(failures):
    if not failures:
        return "Every corner's model bench ran.\n"
    lines = ["These corners failed and are not in the results:", ""]
    lines += [f"- {corner}: {reason}" for corner, reason in failures.items()]
    return "\n".join(lines) + "\n"


def _commands(status):
    return "\n".join(f"    {result['command'].replace(f'{ROOT}/', '')}" for result in status.values())


def _write(name, page, failures, status):
    """The page with its failures, the runs behind it and its plot."""
    page += f"""\
{_failures(failures)}
The runs:

{_commands(status)}

.. image:: {name}.png
"""
    (ROOT / f"doc/{name}.rst").write_text(page)
    return 0 if not failures else 1


def compression():
    models, failures, status = load()
    rows = []
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, (front_end, chains) in models.items():
        for mode, label in MODES.items():
            grid, gains = front_end.compression_curve(mode)
            levels, _, transistor = chains[mode]
            try:
                model_p1db = f"{eq.dbm_of_amplitude(eq.one_db_point(grid, gains)):.1f}"
            except ValueError as error:
                model_p1db = f"failed ({error})"
            try:
                chain_p1db = f"{eq.dbm_of_amplitude(eq.one_db_point(levels, transistor)):.1f}"
            except ValueError:
                chain_p1db = f"beyond {eq.dbm_of_amplitude(levels[-1]):.0f}"
            rows.append((corner, label, f"{eq.db20(gains[0]):.2f}", model_p1db, chain_p1db))
            width = 1.6 if corner == "tt" else 0.6
            color = "C0" if mode == "hg" else "C1"
            axis.plot(eq.dbm_of_amplitude(grid), eq.db20(gains), color=color, linewidth=width,
                      label=f"{label}, model" if corner == "tt" else None)
            if corner == "tt":
                axis.plot(eq.dbm_of_amplitude(levels), eq.db20(transistor), "o", color=color, markersize=4,
                          label=f"{label}, transistors")
    axis.set_xlabel("available RF power (dBm)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Compression, tt bold and the other corners thin, extracted core")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/compression.png")

    page = f"""\
.. written by model/sweeps.py (make compression) from the runs listed below

Compression
===========

The input compression of each mode comes from the model, which takes the
LNA's compression from chain runs at rising input and the mixer and IF
buffer's compression from their own run with lna_out driven, and composes
the two. The last column is the input P1dB of the same chain runs on the
transistors, read between their points (-50 to -15 dBm in high gain, -40 to
0 dBm in low gain). All runs use the {NETLIST}.

{_table(("Corner", "Mode", "Conversion gain (dB)", "Input P1dB, model (dBm)",
         "Input P1dB, transistors (dBm)"), rows)}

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
    axis.set_title("Conversion gain through the model, tt bold, extracted core")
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
the LO's harmonics is not in the model. All runs use the {NETLIST}.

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
