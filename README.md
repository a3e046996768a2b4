# 2.44 GHz receiver front end on SKY130

This IP is the receive front end of a duty-cycled wearable radio. It takes the
antenna signal at a 50 ohm pin and delivers a differential 300 MHz IF into 1 pF
loads. An inductively degenerated cascode LNA drives a single-balanced active
mixer and a resistively loaded IF buffer. A low-side LO at 2.14 GHz puts the
image at 1.84 GHz, and a series-parallel L2-C3 network at the LNA's cascode
node notches it. Its parallel resonance at 2.44 GHz tunes out the node's
capacitance. The pin low_gain selects a low-gain mode for strong nearby
transmitters, in which the mode device M3 carries M1's current, a small MIM
(C_lg) feeds lna_out and a PMOS across the load tank lowers its gain.

The supply is 1.7 to 1.9 V and the temperature range is -20 to 85 C. The LO and
a 100 uA reference current come from outside. Nothing is trimmed.

```
            Lg (Q 30)                 +------------------- core (drawn) --------------------+
 rf_in ----/\/\/---- gate pad --------|-- C_dc -- M1 -- node B (C_B) -- M2 --+-- lna_out ---|---+-- Ld (Q 10) -- vdd
                                      |           |         |     \          |   C_L        |   |
 vss ------ Ls (Q 20) ---- source pad-|-----------+         |      C_lg -----+              |   +--> mixer --> LO filter --> if_buffer --> if_p, if_n
                                      |                     |                               |          ^ lo_p, lo_n (50 ohm)
                                      |   node B --|-- L2 (Q 10) --|-- notch: C3 to vdd, M3 to vdd   |
 low_gain, iref ----------------------|   mode: inverter, M3 gate RC, cascode-gate switch          |
                                      |   bias: mirrors, M1/M2 replica, mixer, LO and buffer bias   |
                                      +-------------------------------------------------------------+
```

## Results

The tables hold the figures of `signoff run signoff/frontend.toml` and
`signoff run signoff/core.toml`, written by doc/results.py. In both, the core
(LNA, mode branch and bias) is its capacitance-only extraction by Magic from
build/layout/core.gds, with its parallel fingers merged into multi-finger
devices by layout/merge_fingers.py. The mixer and the IF buffer are still
schematics with estimated wire loads. The coils, the pad and ESD capacitance,
M1's gate resistance and the notch wiring resistors stay in
cells/frontend.spice, outside the core. The corners are tt (1.8 V, 27 C),
ss_hot (1.7 V, 85 C, high R and C), ff_cold (1.9 V, -20 C, low R and C),
ss_cold (1.7 V, -20 C, high R and C) and ss_hot_low_rc (ss, 1.7 V, 85 C, low
R and C). The mismatch row runs 10 fixed-seed samples at tt. Rows from "Image
rejection in low gain" on are the project's own. The rows marked (model) come
from the model bench, which runs its own block simulations of the extracted
core and the schematic mixer and buffer at each corner and cascades them in
Python. doc/datasheet.rst gives the same figures as minimum, typical and
maximum, with the model's figures and the curves.

<!-- results frontend: written by doc/results.py from the values of `signoff run signoff/frontend.toml` -->
| Row | Unit | Limit | tt | ss_hot | ff_cold | ss_cold | ss_hot_low_rc | Netlist |
|---|---|---|---|---|---|---|---|---|
| Conversion gain, high gain, 2.44 GHz to 300 MHz, typical (transistors) | dB | at least 12 | 19.45 |  |  |  |  | extracted core, schematic mixer and if_buffer |
| Conversion gain, high gain, 2.44 GHz to 300 MHz (transistors) | dB | at least 12 | 19.45 | 13.78 | 19.31 | 16.88 | 13.99 | extracted core, schematic mixer and if_buffer |
| Conversion gain, high gain, over mismatch samples (transistors) | dB | at least 12 | 19.01 to 20.08 over 10 samples |  |  |  |  | extracted core, schematic mixer and if_buffer |
| LNA noise figure at 2.44 GHz, high gain, from .noise (transistors) | dB | at most 5 | 2.662 | 3.687 | 2.298 | 2.505 | 3.727 | extracted core, schematic mixer and if_buffer |
| Image rejection, lower of the two modes, conversion gain at 2.44 GHz over 1.84 GHz (transistors) | dB | at least 12 | 18.15 | 16.23 | 16.07 | 16.1 | 19.07 | extracted core, schematic mixer and if_buffer |
| Gain step between modes at 2.44 GHz (transistors) | dB | at least 15 | 36.02 | 31.55 | 36.76 | 31.97 | 34.16 | extracted core, schematic mixer and if_buffer |
| S11, worst over 2.40 to 2.48 GHz, high gain (transistors) | dB | at most -6 | -13.35 | -14.21 | -11.56 | -16.2 | -10.82 | extracted core, schematic mixer and if_buffer |
| S11, worst over 2.40 to 2.48 GHz, low gain (transistors) | dB | at most -6 | -18.64 | -18.96 | -16.97 | -20.94 | -13.34 | extracted core, schematic mixer and if_buffer |
| Low-gain input P1dB above high-gain input P1dB (model) | dB | at least 12 | 19.79 | 12.52 | 19.59 | 15.39 | 15.27 | model |
| Power from the supply, high gain, typical (transistors) | mW | at most 11 | 8.747 |  |  |  |  | extracted core, schematic mixer and if_buffer |
| LNA stability factor mu, least over 0.1 to 20 GHz and both modes (transistors) |  | at least 1 | 1.001647 | 1.001381 | 1.001972 | 1.001453 | 1.001895 | extracted core, schematic mixer and if_buffer |
| Model against transistors, high-gain conversion gain, absolute difference (model) | dB | at most 1 | 0.0687 | 0.0893 | 0.0408 | 0.0991 | 0.0381 | model |
| LNA noise figure at 2.44 GHz, typical (transistors) | dB | at most 3.5 (stretch) | 2.662 |  |  |  |  | extracted core, schematic mixer and if_buffer |
| S11 across the band, high gain, typical (transistors) | dB | at most -10 (stretch) | -13.35 |  |  |  |  | extracted core, schematic mixer and if_buffer |
| S11 across the band, low gain, typical (transistors) | dB | at most -10 (stretch) | -18.64 |  |  |  |  | extracted core, schematic mixer and if_buffer |
| Image rejection in low gain, conversion gain at 2.44 GHz over 1.84 GHz (transistors) | dB | at least 12 | 18.15 | 16.23 | 16.07 | 16.1 | 19.07 | extracted core, schematic mixer and if_buffer |
| High-gain conversion gain at -44 dBm against -50 dBm, absolute difference (transistors) | dB | at most 0.2 | 0.0212 | 0.0045 | 0.0259 | 0.0104 | 0.0212 | extracted core, schematic mixer and if_buffer |
| High-gain conversion gain at -35 dBm against -50 dBm, absolute difference (transistors) | dB | at most 1 | 0.2297 | 0.0372 | 0.2613 | 0.1073 | 0.1244 | extracted core, schematic mixer and if_buffer |
| High-gain conversion gain from a DFT window 20 ns later, absolute difference (transistors) | dB | at most 0.1 | 0.0006 | 0.0009 | 0.0003 | 0.0009 | 0.0004 | extracted core, schematic mixer and if_buffer |
| 2.14 GHz amplitude at the IF buffer input, differential, high gain (transistors) | mV | at most 70 | 30.27 | 22.82 | 39.99 | 22.45 | 40.15 | extracted core, schematic mixer and if_buffer |
| Power from the supply, low gain, typical (transistors) | mW | at most 11 | 10.79 |  |  |  |  | extracted core, schematic mixer and if_buffer |
| Time from the pin's edge until M1's current and the IF amplitude stay within 0.5 dB, high to low gain (transistors) | ns | at most 1000 | 240 | 250 | 180 | 200 | 160 | extracted core, schematic mixer and if_buffer |
| Time from the pin's edge until M1's current and the IF amplitude stay within 0.5 dB, low to high gain (transistors) | ns | at most 1000 | 450 | 460 | 430 | 510 | 400 | extracted core, schematic mixer and if_buffer |
| Largest voltage across any pair of device terminals during both mode changes (transistors) | V | at most 1.95 | 1.833 | 1.73 | 1.937 | 1.734 | 1.736 | extracted core, schematic mixer and if_buffer |
| Droop of bias_cascode on either mode change (transistors) | mV | at most 100 | 33.29 | 34.64 | 27.49 | 32.92 | 29.61 | extracted core, schematic mixer and if_buffer |
| Least M1 current over a DC sweep of low_gain from vss to vdd, as a share of its high-gain value (transistors) |  | at least 0.5 | 1.000000 | 1.000000 | 1.000000 | 1.000000 | 1.000000 | extracted core, schematic mixer and if_buffer |
| Least 10 ns mean of M1's current during both mode changes, as a share of its high-gain value (transistors) |  | at least 0.5 | 0.884100 | 0.934300 | 0.822100 | 0.914100 | 0.897500 | extracted core, schematic mixer and if_buffer |
| Fall of node B below its settled high-gain level on the return to high gain (transistors) | V | at most 0.1 | 0.0327 | 0.0298 | 0.0306 | 0.027 | 0.0225 | extracted core, schematic mixer and if_buffer |
| Largest voltage across any pair of device terminals in low gain with 0 dBm at 2.44 GHz (transistors) | V | at most 1.95 | 1.871 | 1.806 | 1.929 | 1.834 | 1.766 | extracted core, schematic mixer and if_buffer |
| IF buffer bandwidth, its input to the 1 pF loads, from the model bench's AC run (transistors) | MHz | at least 700 | 854.4 | 727.7 | 1021 | 759 | 956.9 | model |
<!-- end of results -->

The core alone, on its extraction:

<!-- results core: written by doc/results.py from the values of `signoff run signoff/core.toml` -->
| Row | Unit | Limit | tt | ss_hot | ff_cold | ss_cold | ss_hot_low_rc | Netlist |
|---|---|---|---|---|---|---|---|---|
| LNA noise figure at 2.44 GHz, high gain, from .noise, on the drawn core (transistors, extracted) | dB | at most 5 | 2.662 | 3.687 | 2.298 | 2.505 | 3.727 | extracted core |
<!-- end of results -->

Image rejection is the lower of the two modes. The noise figure of the clocked
part of the chain is not simulated, since ngspice has no periodic noise
analysis. nf_db is the LNA's, from .noise at lna_out with the mixer's input
loading it.

![LNA response](doc/response.png)

The response bench (`signoff sim signoff/frontend.toml response --corner tt`)
gives the LNA's gain from the available RF to lna_out and the series zero of
the notch. No row uses it, so `signoff run` does not run it. doc/plots.py draws
the figure from that run.

## Layout

The core is drawn by layout/core.tcl in Magic from the kit's device
generators. M1 is 96 fingers of 2 um, each contacted at one end, with its
replica and dummies in the same rows. The PMOS mirror devices share one
common-centroid row with dummies, the bias resistors one array with dummies,
and every MIM unit is at most 30 um square. The core measures 32,599 um2
(signoff's core.area_um2, from `signoff run signoff/core.toml`).

![Core layout](doc/core_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF from a 50 ohm source, through the gate coil |
| if_p, if_n | output | differential 300 MHz IF, 1 pF each |
| lo_p, lo_n | input | 2.14 GHz LO, 0.8 V peak to peak from 50 ohm each side, AC coupled |
| iref | input | 100 uA reference current, sourced from vdd |
| low_gain | input | 1.8 V CMOS, high for low gain, pulled down weakly so that an open pin gives high gain |
| vdd, vss | supply | 1.7 to 1.9 V |

## Use

Two commands do the whole set-up on a fresh machine of this project's kind:

    make          # Python environment, the core's layout and extraction, then the conversion bench at tt
    make test     # pytest, then signoff run on every configuration in signoff/, then the pending list
    make results  # README's results tables and the response plot, after make test
    make datasheet  # doc/datasheet.rst, after make test and make sweeps

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner.

`make layout` draws the core with Magic from layout/core.tcl into
build/layout/core.gds, and `make extract` extracts it and merges its fingers
into build/extracted/core_merged.spice, the netlist that both configurations
simulate. `signoff run signoff/core.toml` checks the drawn core (DRC, LVS,
extraction and the noise figure of the extracted core at every corner).
`$PYTHON_EXE doc/layout_plot.py` draws doc/core_layout.png from the GDS with
KLayout's Python module.

Two targets run outside CI and write their own pages in doc/. `make kick` kicks
M2's gate with inductance in the return of its bypass (doc/kick.rst), and
`make crossings` runs the shortest bench of each block at the crossings of
process, supply, temperature and R and C that CI does not run, on the core's
extraction (doc/crossings.rst) or, with `NETLIST=schematic`, on its schematic
(doc/crossings_schematic.rst).

The project needs the sign-off command `signoff`, which is installed on the
machine with ngspice-45, Magic, Netgen, KLayout and the SKY130 PDK under
$PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off.
While rows or parts stand in signoff/pending the verdict is SIGNOFF OPEN.

The front end holds no logic beyond the mode control, which is drawn in the
core as transistors, so it has no logic testbench and no digital flow.

Each configuration lists planted faults ([[fault]]), patches in tests/faults/
that `signoff run` applies to a copy of the project: the mixer's second LO
pole left out (caught by the lo_residue row), the IF buffer's degeneration
drawn ten times long (caught by the model's p1db_step row) and the release
comparator's gates crossed in the layout (caught by LVS).

## Model

model/ is the front end's behavioural model in Python (numpy, scipy,
scikit-rf). model/equations.py holds its equations: the notch impedance Z_B(s)
of L2, C3 and M3 at finite Q, the notch's series and parallel resonances, the
LNA's transfer from the input match through node B to the load tank, the
input reflection, Friis's cascade and the input P1dB of a sampled compression
curve. model/blocks.py runs the short block simulations that give its
parameters at one corner, through signoff's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST: the LNA's operating point and its two-port cut at L2, M2's
input conductance, the LNA's noise, the mixer and buffer together with the LO
running and the 1 pF loads attached, and the compression of the LNA and of
the whole chain in each mode. model/bench.py is the command bench `model`,
which prints the model's conversion gain against the transistors' own
conversion transient (cg_error_db) and the step between the two modes' input
P1dB (p1db_step_db).

Two sweeps run through the model outside CI. `make compression` writes
doc/compression.rst and doc/compression.png, the input compression curve in
each mode at each corner, and `make out_of_band` writes doc/out_of_band.rst and
doc/out_of_band.png, the gain from 0.5 to 6 GHz in each mode with the image
and the LO among the points. Both read the model bench's runs at every corner
in build/sweeps/, made once by `make sweeps`. `make figures` draws the
datasheet's S11, noise figure and mode-change curves at tt from their own
runs (doc/figures.py), and `make datasheet`, after `make test` and `make
sweeps`, writes doc/datasheet.rst from the last `signoff run` of both
configurations, the sweeps and the crossings page.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file: lna, mode, bias, core, mixer, if_buffer, coil, and frontend.spice, the top level that joins them |
| benches/ | ngspice testbenches, one a bench, and the shared sources and loads |
| rfmeas/ | measurement package (numpy, scipy, scikit-rf) run after each deck |
| tests/ | pytest cases, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the configuration and the pending list |
| layout/ | the Magic script that draws the core from the kit's device generators, and the script that merges the extraction's fingers |
| model/ | the Python model: its equations, the block runs that give its parameters, the cascade, the model bench and the sweeps |
| doc/ | the datasheet, design review table, design failures, the kick, crossings, compression and out-of-band pages, and the scripts that write those pages, the results table and the plots |
