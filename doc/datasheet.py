"""Write doc/datasheet.rst from the last `signoff run` of both configurations,
the model sweeps in build/sweeps/ and the crossings page."""

import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from doc.results import values_from  # noqa: E402
from rfmeas.post import AVAILABLE  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ss_hot_low_rc"]
FRONTEND = ROOT / "build/signoff/frontend"
RESPONSE = ROOT / "build/signoff/frontend.sim.response/spec/response/tt"
F_IMAGE_GHZ = 1.84
CORE = ROOT / "build/signoff/core"
SWEEPS = ROOT / "build/sweeps/status.json"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

TRANSISTORS = "transistors, extracted core, schematic mixer and IF buffer"
MODEL = "model, from block runs on the extracted core and schematic mixer and IF buffer"
ESTIMATE = "model estimate, IF noise with the LO stopped, see the note"


def level_dbm(run):
    """Available RF power of one conversion run, from the measurement package's table."""
    if run not in AVAILABLE:
        raise KeyError(f"rfmeas.post.AVAILABLE holds no run {run}")
    return f"{10 * math.log10(AVAILABLE[run] ** 2 / (2 * 50.0) / 1e-3):.0f} dBm"


# label, conditions, bench, figure, unit, source
CHARACTERISTICS = [
    ("Conversion gain, high gain", f"{level_dbm('hg_wanted')} at 2.44 GHz to 300 MHz", "conversion", "cg_hg_db",
     "dB", TRANSISTORS),
    ("Conversion gain, low gain", f"{level_dbm('lg_wanted')} at 2.44 GHz to 300 MHz", "conversion", "cg_lg_db",
     "dB", TRANSISTORS),
    ("Gain step between modes", "2.44 GHz", "conversion", "gain_step_db", "dB", TRANSISTORS),
    ("Image rejection", "lower of the two modes", "conversion", "image_rejection_db", "dB", TRANSISTORS),
    ("Image rejection, high gain", "2.44 GHz over 1.84 GHz", "conversion", "image_rejection_hg_db", "dB",
     TRANSISTORS),
    ("Image rejection, low gain", "2.44 GHz over 1.84 GHz", "conversion", "image_rejection_lg_db", "dB",
     TRANSISTORS),
    ("Gain compression, high gain", f"{level_dbm('hg_35dbm')} against {level_dbm('hg_wanted')}", "conversion",
     "cg_compression_35dbm_db", "dB", TRANSISTORS),
    ("Gain change, low gain", f"{level_dbm('lg_0dbm')} against {level_dbm('lg_wanted')}", "conversion",
     "cg_lg_expansion_db", "dB", TRANSISTORS),
    ("Input P1dB, high gain", "2.44 GHz", "model", "p1db_hg_dbm", "dBm", MODEL),
    ("Input P1dB, low gain", "2.44 GHz, gain within 1 dB either way", "model", "p1db_lg_dbm", "dBm", MODEL),
    ("Input P1dB step between modes", "low gain over high gain", "model", "p1db_step_db", "dB", MODEL),
    ("LNA noise figure", "2.44 GHz, high gain, .noise at lna_out", "noise", "nf_db", "dB", TRANSISTORS),
    ("LNA noise figure, worst in band", "2.40 to 2.48 GHz, high gain", "noise", "nf_band_max_db", "dB",
     TRANSISTORS),
    ("Noise figure of the chain", "2.44 GHz, high gain, Friis over LNA and IF path", "model",
     "nf_chain_estimate_db", "dB", ESTIMATE),
    ("S11, high gain", "worst over 2.40 to 2.48 GHz", "match", "s11_hg_db", "dB", TRANSISTORS),
    ("S11, low gain", "worst over 2.40 to 2.48 GHz", "match", "s11_lg_db", "dB", TRANSISTORS),
    ("LNA stability factor mu", "least over 0.1 to 20 GHz, both modes", "stability", "mu_min", "", TRANSISTORS),
    ("LO at the IF buffer input", "2.14 GHz, differential, high gain", "conversion", "lo_residue_mv", "mV",
     TRANSISTORS),
    ("IF buffer bandwidth", "its input to the 1 pF loads", "model", "if_buffer_bandwidth_mhz", "MHz",
     "transistors, schematic IF buffer, from the model bench's AC run"),
    ("Notch series resonance", "Eq. (2), from the block runs", "model", "f_image_ghz", "GHz", MODEL),
    ("Notch parallel resonance", "Eq. (3), from the block runs", "model", "f_wanted_ghz", "GHz", MODEL),
    ("Model against transistors", "high-gain conversion gain, absolute", "model", "cg_error_db", "dB", MODEL),
    ("Mode change, high to low gain", "pin edge to within 0.5 dB", "mode_switch", "settle_to_low_ns", "ns",
     TRANSISTORS),
    ("Mode change, low to high gain", "pin edge to within 0.5 dB", "mode_switch", "settle_to_high_ns", "ns",
     TRANSISTORS),
    ("Largest device voltage, mode change", "any two terminals", "mode_switch", "peak_device_v", "V", TRANSISTORS),
    ("Largest device voltage, 0 dBm", "low gain, 0 dBm at 2.44 GHz", "strong_input", "peak_device_v", "V",
     TRANSISTORS),
]

POWER = [
    ("High gain", "conversion", "power_mw"),
    ("Low gain", "conversion", "power_lg_mw"),
]


def fail(text):
    sys.exit(f"datasheet: {text}")


def bench_figures(bench, corner):
    folder = FRONTEND / "spec" / bench / corner
    log = folder / ("command.log" if bench == "model" else "post.log")
    if not log.is_file():
        fail(f"{log.relative_to(ROOT)} is missing: run signoff run signoff/frontend.toml first")
    figures = {}
    for line in log.read_text().splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def collect():
    benches = {bench for _, _, bench, *_ in CHARACTERISTICS} | {bench for _, bench, _ in POWER}
    return {(bench, corner): bench_figures(bench, corner) for bench in benches for corner in CORNERS}


def value(figures, bench, key, corner):
    try:
        return figures[(bench, corner)][key]
    except KeyError:
        fail(f"{bench} at {corner} printed no {key}")


def limits():
    rows = {}
    for path in ("signoff/frontend.limits.toml", "signoff/frontend.toml"):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows.setdefault(row["figure"], []).append(row)
    return rows


def limit_text(rows):
    """Each distinct bound once; a bound held at some corners only is named with them."""
    everywhere = {(row.get("min"), row.get("max")) for row in rows if not row.get("corners") and not row.get("stretch")}
    parts = []
    for row in rows:
        if row.get("corners") and (row.get("min"), row.get("max")) in everywhere:
            continue
        words = []
        if "min" in row:
            words.append(f"at least {row['min']:g}")
        if "max" in row:
            words.append(f"at most {row['max']:g}")
        text = " and ".join(words)
        if row.get("stretch"):
            text += " (stretch)"
        elif row.get("corners"):
            text += f" ({', '.join(row['corners'])})"
        parts.append(text)
    return ", ".join(parts)


def number(x, unit):
    if not unit:
        return f"{x:.5f}"
    if abs(x) >= 100:
        return f"{x:.0f}"
    return f"{x:.2f}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(w) for w in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def characteristics(figures, rows):
    table = []
    for label, conditions, bench, key, unit, source in CHARACTERISTICS:
        values = [value(figures, bench, key, corner) for corner in CORNERS]
        typical = values[0]
        table.append((label, conditions, number(min(values), unit), number(typical, unit),
                      number(max(values), unit), unit, limit_text(rows.get(f"{bench}.{key}", [])), source))
    return list_table(("Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"), table,
                      (18, 18, 7, 7, 7, 5, 14, 24))


def power_table(figures):
    table = []
    for label, bench, key in POWER:
        values = [value(figures, bench, key, corner) for corner in CORNERS]
        table.append((label, *[f"{v:.2f}" for v in values]))
    return list_table(("Mode", *CORNERS), table)


MISMATCH_FIGURE = "conversion_mismatch.cg_hg_db"


def mismatch(rows, path=FRONTEND / "spec/values.csv"):
    """The high-gain conversion gain of each mismatch sample, from the row that judges it alone,
    read as the README's results table reads it: values.csv also holds other
    per-seed rows (the 915 MHz gain, its LO residue)."""
    names = {row["name"] for row in rows.get(MISMATCH_FIGURE, [])}
    if len(names) != 1:
        fail(f"the limits hold {len(names)} rows of {MISMATCH_FIGURE}, not one")
    name = names.pop()
    if not path.is_file():
        fail(f"{path} is missing")
    samples = values_from(path).get((name, "mismatch"), [])
    if len(samples) < 2:
        fail(f"values.csv holds {len(samples)} samples of row {name}")
    mean = sum(samples) / len(samples)
    spread = (sum((s - mean) ** 2 for s in samples) / (len(samples) - 1)) ** 0.5
    return name, len(samples), min(samples), max(samples), mean, spread


def area():
    path = CORE / "report.json"
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing: run signoff run signoff/core.toml first")
    report = json.loads(path.read_text())
    found = report.get("figures", {}).get("core.area_um2")
    if found is None:
        fail("the core report holds no core.area_um2")
    return float(found["value"] if isinstance(found, dict) else found)


def verdict(path):
    report = json.loads(path.read_text())
    return report.get("verdict", "unknown")


def crossings():
    """The rows that doc/crossings.rst marks missed, with their worst figure and crossing."""
    text = (ROOT / "doc/crossings.rst").read_text()
    if "Worst against each row" not in text:
        fail("doc/crossings.rst has no table of worst figures")
    section = text.split("Worst against each row", 1)[1]
    entries = re.findall(r"^   \* - (\w+)\n     - (.*)\n     - (.*)\n     - (.*)\n     - (.*)$", section, re.M)
    if not entries:
        fail("doc/crossings.rst's table of worst figures could not be read")
    return [entry for entry in entries if entry[4].startswith("missed")], len(entries)


def pending():
    lines = (ROOT / "signoff/pending").read_text().splitlines()
    entries = []
    for line in lines:
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            entries.append((key, " ".join(reason.split())))
    return entries


def notch_response():
    """The LNA's minimum between 1.5 GHz and the LO in high gain, from the response run at tt."""
    log = RESPONSE / "post.log"
    if not log.is_file():
        fail(f"{log.relative_to(ROOT)} is missing: run signoff sim signoff/frontend.toml response --corner tt")
    for line in log.read_text().splitlines():
        found = FIGURE.match(line)
        if found and found.group(1) == "notch_hg_ghz":
            return float(found.group(2))
    fail(f"{log.relative_to(ROOT)} holds no notch_hg_ghz")


def design(figures):
    series = [value(figures, "model", "f_image_ghz", c) for c in CORNERS]
    parallel = [value(figures, "model", "f_wanted_ghz", c) for c in CORNERS]
    notch = notch_response()
    side = "below" if series[0] < F_IMAGE_GHZ else "above"
    return f"""\
The front end takes a 2.44 GHz signal from a 50 ohm antenna pin and delivers a
differential 300 MHz IF into 1 pF loads. An inductively degenerated cascode LNA
(M1 under M2, gate coil Lg, source coil Ls) drives a load tank of Ld and C_L.
A low-side LO at 2.14 GHz puts the image at 1.84 GHz, where a series-parallel
network at the cascode node B notches it. L2 runs from node B to the notch
node, where C3 returns to vss. The series resonance of L2 with C3 sits {side} the
image, at {series[0]:.2f} GHz at tt and {min(series):.2f} to {max(series):.2f} GHz over the corners (Eq. (2)
with the capacitances of the model's block runs), and the response bench at tt
puts the minimum of the LNA's gain at {notch:.2f} GHz. The parallel resonance with
node B's own capacitance, at {parallel[0]:.2f} GHz at tt ({min(parallel):.2f} to {max(parallel):.2f} GHz), tunes out
that capacitance and the noise of M2 behind it. A single-balanced active mixer
with a two-pole RC filter on its drains feeds a degenerated differential IF
buffer with resistive loads. This datasheet covers the 2.44 GHz channel only,
and the 915 MHz channel, which shares the IF buffer and its pins, is not yet
in it.

The pin low_gain selects the low-gain mode. M3, a PMOS from the notch node to
vdd, then carries M1's whole current through about 100 ohm of res_high_po,
M2's gate follows the notch node so that M2 stays off, an 18 fF MIM (C_lg)
feeds lna_out from node B, and a PMOS across the load tank lowers its gain.
Node B is damped by about 30 ohm to vss through a MIM, switched on with the
mode, so that L2 does not ring against node B's capacitance at a strong
input. The network of L2 and C3 is kept in low gain, so the image is notched
in both modes. An interlock releases M3 only once M2's gate is back up, so M1
always has a path. The bias mirrors the 100 uA reference into every block,
with a replica of M1 and M2 that sets M1's gate. Nothing is trimmed.

The LNA, the mode branch and the bias form the core, which is drawn in Magic
from the kit's device generators. The mixer and the IF buffer are schematics
with estimated wire loads. The coils, the pad and ESD capacitance, M1's gate
resistance and the notch wiring stay outside the core in the top level."""


PORTS = [
    ("rf_in", "input", "RF from a 50 ohm source, through the gate coil"),
    ("if_p, if_n", "output", "differential 300 MHz IF into 1 pF each"),
    ("lo_p, lo_n", "input", "2.14 GHz LO, 0.8 V peak to peak from 50 ohm each side, AC coupled"),
    ("iref", "input", "100 uA reference current, sourced from vdd"),
    ("low_gain", "input", "1.8 V CMOS, high for low gain, pulled down by a weak NMOS, which draws several tens of uA "
     "while the pin is high, so that an open pin gives high gain"),
    ("vdd, vss", "supply", "1.7 to 1.9 V, vss on a low-inductance ground (see Operating conditions)"),
]

CONDITIONS = [
    ("Supply", "1.7", "1.8", "1.9", "V"),
    ("Temperature", "-20", "27", "85", "C"),
    ("LO frequency", "", "2.14", "", "GHz"),
    ("LO amplitude, each side", "", "0.8", "", "V peak to peak from 50 ohm"),
    ("Reference current", "", "100", "", "uA"),
    ("IF load, each side", "", "1", "", "pF"),
    ("RF input, low gain, for device voltages within 1.95 V", "", "", "0", "dBm"),
]


def page():
    rows = limits()
    figures = collect()
    mismatch_row, count, low, high, mean, spread = mismatch(rows)
    missed, crossing_rows = crossings()
    core_area = area()
    unmet = pending()
    frontend_verdict = verdict(FRONTEND / "report.json")
    core_verdict = verdict(CORE / "report.json")
    sweeps = json.loads(SWEEPS.read_text()) if SWEEPS.is_file() else {}

    hg = [value(figures, "conversion", "cg_hg_db", c) for c in CORNERS]
    lg = [value(figures, "conversion", "cg_lg_db", c) for c in CORNERS]
    power = [value(figures, "conversion", "power_mw", c) for c in CORNERS]
    power_lg = [value(figures, "conversion", "power_lg_mw", c) for c in CORNERS]
    p1db_hg = [value(figures, "model", "p1db_hg_dbm", c) for c in CORNERS]
    p1db_lg = [value(figures, "model", "p1db_lg_dbm", c) for c in CORNERS]

    modes = list_table(
        ("Mode", "low_gain", "Conversion gain at tt (dB)", "Input P1dB at tt (dBm)", "Power at tt (mW)"),
        [("High gain", "low or open", f"{hg[0]:.2f}", f"{p1db_hg[0]:.1f}", f"{power[0]:.2f}"),
         ("Low gain", "high", f"{lg[0]:.2f}", f"{p1db_lg[0]:.1f}", f"{power_lg[0]:.2f}")],
    )
    corner_table = list_table(
        ("Corner", "Process", "Supply (V)", "Temperature (C)", "R and C"),
        [(c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", "typical"))
         for c in tomllib.loads((ROOT / "signoff/frontend.limits.toml").read_text())["corner"]],
    )
    crossing_text = (
        f"doc/crossings.rst runs the shortest bench of each block at eight crossings of process, supply, "
        f"temperature and R and C that CI does not run, on the extracted core. That page is written by its "
        f"own run (make crossings), which may be older than the circuits above, and signoff/pending says "
        f"where it is. Of its {crossing_rows} rows, "
    )
    if missed:
        crossing_text += (
            "these are missed at one crossing or more. A row whose limit holds at tt only is shown against "
            "it for information.\n\n" + list_table(("Row", "Limit", "Worst", "Crossing", "Verdict"), missed) + "\n")
    else:
        crossing_text += "none is missed.\n"
    crossing_text += (
        "\nThe model bench and the mismatch run are not run at the crossings, so the P1dB step is known at "
        "the five corners only.\n"
    )
    met = (f"At the five corners every row of the specification and of the project is met, and the verdict of "
           f"`signoff run` is {frontend_verdict} on signoff/frontend.toml and {core_verdict} on signoff/core.toml. ")
    if unmet:
        unmet_text = met + ("signoff/pending lists what is not met or not built, and `signoff run` reads it:\n\n"
                      + list_table(("Item", "Reason"), unmet, (20, 80)) + "\n")
    else:
        unmet_text = met + "signoff/pending is empty.\n"
    sweep_line = ("The model sweeps ran at " + ", ".join(c for c, r in sweeps.items() if r.get("ok"))
                  + " (`make sweeps`).") if sweeps else "The model sweeps have not been run."

    return f"""\
.. written by doc/datasheet.py (make datasheet) from the last signoff run of
   signoff/frontend.toml and signoff/core.toml, build/sweeps and doc/crossings.rst

2.44 GHz receiver front end
===========================

{design(figures)}

Ports
-----

{list_table(("Port", "Direction", "Description"), PORTS)}

Modes
-----

The pin low_gain sets the mode through one inverter, and the mode change
settles within 1 us in either direction. The bias does not switch with the
mode. In low gain node B sits near 1.1 V instead of 0.5 V, and M1's current
rises with it through drain-induced barrier lowering, so the low-gain power is
the larger. The gain and power below come from the conversion bench on the
transistors (extracted core, schematic mixer and IF buffer) and the P1dB from
the model bench, both in `signoff run signoff/frontend.toml` at tt.

{modes}

Operating conditions
--------------------

{list_table(("Condition", "Min", "Typ", "Max", "Unit"), CONDITIONS)}

The 0 dBm bound holds in low gain only. In high gain lna_out rides on the
supply, and the device voltages pass 1.95 V at inputs far below 0 dBm, so
low_gain must be set before a strong input arrives.

The figures assume vss joined to the ground of the source coil Ls and of
the RF source with no series inductance, and the die has no supply
decoupling of its own. Inductance in that ground return degrades the input
match and the noise figure, so vss needs a low-inductance ground.

Every figure below is judged or printed at five corners, with the typical
value at tt.

{corner_table}

Electrical characteristics
--------------------------

Min and max are taken over the five corners and typ is tt. Each figure comes
from `signoff run signoff/frontend.toml` (verdict {frontend_verdict}): rows marked
transistors come from the benches on the extracted core with the schematic
mixer and IF buffer, and rows marked model from the model bench, which runs
its own block simulations of the same netlists at each corner and cascades
them in Python. The noise of the clocked part of the chain is not simulated,
since ngspice has no periodic noise analysis. The chain's noise figure is an
estimate from .noise of the LNA and of the IF path with the LO stopped and
both switches half on.

{characteristics(figures, rows)}

Power
-----

The power is drawn from vdd at each corner, in mW, from the conversion bench
in `signoff run signoff/frontend.toml` on the transistors (extracted core,
schematic mixer and IF buffer).
The specification bounds it at 11 mW at tt in high gain, and the project holds
low gain to the same bound at tt.

{power_table(figures)}

Area
----

The core (LNA, mode branch and bias) measures {core_area:,.0f} um2, signoff's
core.area_um2 from `signoff run signoff/core.toml` (verdict {core_verdict}). The
mixer and the IF buffer are not drawn.

Mismatch
--------

The mismatch bench (conversion_mismatch in `signoff run
signoff/frontend.toml`, extracted core with schematic mixer and IF buffer)
draws {count} fixed-seed samples at tt, and the row {mismatch_row} judges
each of them. The high-gain conversion gain lies between {low:.2f} and
{high:.2f} dB, with a mean of {mean:.2f} dB and a standard deviation of
{spread:.2f} dB.

Crossings
---------

{crossing_text}
Rows not met
------------

{unmet_text}
Curves
------

{sweep_line}

.. figure:: s11.png

   S11 in both modes at tt, from doc/figures.py (make figures), transistors,
   extracted core.

.. figure:: noise_figure.png

   LNA noise figure against frequency at tt, from doc/figures.py, transistors,
   extracted core.

.. figure:: out_of_band.png

   Conversion gain against RF frequency in both modes at every corner, with
   the image and the LO marked, from model/sweeps.py (make out_of_band), model
   built from block runs.

.. figure:: compression.png

   Compression in both modes at every corner, from model/sweeps.py (make
   compression). The lines are the model, which cascades the LNA's own runs
   with the mixer and IF buffer's run, and the points are the whole chain on
   transistors.

.. figure:: mode_change.png

   A mode change in both directions at tt, from doc/figures.py, transistors,
   extracted core.

.. figure:: core_layout.png

   The core's layout, build/layout/core.gds drawn by layout/core.tcl, from
   doc/layout_plot.py.
"""


def main():
    (ROOT / "doc/datasheet.rst").write_text(page())


if __name__ == "__main__":
    main()
