# 2.44 GHz receiver front end on SKY130

This IP is the receive front end of a duty-cycled wearable radio. It takes the
antenna signal at a 50 ohm pin and delivers a differential 300 MHz IF into 1 pF
loads. An inductively degenerated cascode LNA drives a single-balanced active
mixer and a resistively loaded IF buffer. A low-side LO at 2.14 GHz puts the
image at 1.84 GHz, and a series-parallel L2-C3 network at the LNA's cascode
node notches it. Its parallel resonance at 2.44 GHz tunes out the node's
capacitance. The pin low_gain selects a low-gain mode for strong nearby
transmitters, in which the mode device M3 carries M1's current and a small MIM
(C_lg) feeds lna_out.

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

Figures of `signoff run signoff/frontend.toml`, on the schematic netlists of
core, mixer and if_buffer with their estimated wire loads and pad capacitances
(no layout is drawn yet). The corners are tt (1.8 V, 27 C), ss_hot (1.7 V,
85 C, high R and C), ff_cold (1.9 V, -20 C, low R and C) and ss_cold (1.7 V,
-20 C, high R and C). The mismatch row runs 10 fixed-seed samples at tt. Rows
from "Image rejection in low gain" on are the project's own. The two model
rows are not measured, since the model is not written yet.

<!-- results: written by doc/results.py from the values of `signoff run signoff/frontend.toml` -->
| Row | Unit | Limit | tt | ss_hot | ff_cold | ss_cold | Netlist |
|---|---|---|---|---|---|---|---|
| Conversion gain, high gain, 2.44 GHz to 300 MHz, typical (transistors) | dB | at least 12 | 25.16 |  |  |  | schematic |
| Conversion gain, high gain, 2.44 GHz to 300 MHz (transistors) | dB | at least 12 | 25.16 | 20.23 | 23.59 | 23.56 | schematic |
| Conversion gain, high gain, over mismatch samples (transistors) | dB | at least 12 | 24.59 to 25.95 over 10 samples |  |  |  | schematic |
| LNA noise figure at 2.44 GHz, high gain, from .noise (transistors) | dB | at most 5 | 2.985 | 3.888 | 2.834 | 2.662 | schematic |
| Image rejection, high gain, conversion gain at 2.44 GHz over 1.84 GHz (transistors) | dB | at least 12 | 23.89 | 19.12 | 21.47 | 19.2 | schematic |
| Gain step between modes at 2.44 GHz (transistors) | dB | at least 15 | 21.91 | 21.75 | 22.08 | 21.59 | schematic |
| S11, worst over 2.40 to 2.48 GHz, high gain (transistors) | dB | at most -6 | -17.39 | -14.72 | -14.49 | -17.12 | schematic |
| S11, worst over 2.40 to 2.48 GHz, low gain (transistors) | dB | at most -6 | -21.92 | -18.12 | -14.93 | -17.81 | schematic |
| Low-gain input P1dB above high-gain input P1dB (model) | dB | at least 12 |  |  |  |  | not measured |
| Power from the supply, high gain, typical (transistors) | mW | at most 11 | 9.427 |  |  |  | schematic |
| LNA stability factor mu, least over 0.1 to 20 GHz and both modes (transistors) |  | at least 1 | 1.000628 | 1.000550 | 1.000701 | 1.000555 | schematic |
| Model against transistors, high-gain conversion gain, absolute difference (model) | dB | at most 1 |  |  |  |  | not measured |
| LNA noise figure at 2.44 GHz, typical (transistors) | dB | at most 3.5 (stretch) | 2.985 |  |  |  | schematic |
| S11 across the band, high gain, typical (transistors) | dB | at most -10 (stretch) | -17.39 |  |  |  | schematic |
| S11 across the band, low gain, typical (transistors) | dB | at most -10 (stretch) | -21.92 |  |  |  | schematic |
| Image rejection in low gain, conversion gain at 2.44 GHz over 1.84 GHz (transistors) | dB | at least 12 | 23.89 | 19.12 | 21.47 | 20.34 | schematic |
| High-gain conversion gain at -44 dBm against -50 dBm, absolute difference (transistors) | dB | at most 0.2 | 0.0775 | 0.0216 | 0.075 | 0.0477 | schematic |
| High-gain conversion gain from a DFT window 20 ns later, absolute difference (transistors) | dB | at most 0.1 | 0.0008 | 0.0014 | 0.0003 | 0.0014 | schematic |
| 2.14 GHz amplitude at the IF buffer input, differential, high gain (transistors) | mV | at most 70 | 46.7 | 35.36 | 61.67 | 34.75 | schematic |
| Time from the pin's edge until M1's current and the IF amplitude stay within 0.5 dB, high to low gain (transistors) | ns | at most 1000 | 230 | 240 | 240 | 270 | schematic |
| Time from the pin's edge until M1's current and the IF amplitude stay within 0.5 dB, low to high gain (transistors) | ns | at most 1000 | 360 | 370 | 380 | 360 | schematic |
| Largest voltage across any pair of device terminals during both mode changes (transistors) | V | at most 1.95 | 1.822 | 1.717 | 1.921 | 1.746 | schematic |
| Droop of bias_cascode on either mode change (transistors) | mV | at most 100 | 73.53 | 75.32 | 67.51 | 75.49 | schematic |
| Least M1 current over a DC sweep of low_gain from vss to vdd, as a share of its high-gain value (transistors) |  | at least 0.5 | 1.000000 | 1.000000 | 1.000000 | 1.000000 | schematic |
| Least 10 ns mean of M1's current during both mode changes, as a share of its high-gain value (transistors) |  | at least 0.5 | 0.724500 | 0.762200 | 0.729500 | 0.606700 | schematic |
<!-- end of results -->

Image rejection is the lower of the two modes. In high gain alone it is 26.3 dB
at tt (the conversion bench's image_rejection_hg_db).

![LNA response](doc/response.png)

The response bench (`signoff sim signoff/frontend.toml response --corner tt`)
gives the LNA's gain from the available RF to lna_out, 18.1 dB at 2.44 GHz,
and the series zero of the notch in high gain, at 1.79 GHz. No row uses it, so
`signoff run` does not run it. doc/plots.py draws the figure from that run.

The noise figure of the clocked part of the chain is not simulated, since ngspice
has no periodic noise analysis. nf_db is the LNA's, from .noise at lna_out with
the mixer's input loading it.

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

    make          # Python environment, then the conversion bench at tt
    make test     # pytest, signoff run on signoff/frontend.toml, then the pending list
    make results  # README's results table and the response plot, after make test

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner.

`make layout` draws the core with Magic from layout/core.tcl into
build/layout/core.gds, and `signoff run signoff/core.toml` checks it (DRC,
LVS, extraction and the noise figure of the extracted core at every corner).
`$PYTHON_EXE doc/layout_plot.py` draws doc/core_layout.png from the GDS with
KLayout's Python module.

Two targets run outside CI and write their own pages in doc/. `make kick` kicks
M2's gate with inductance in the return of its bypass (doc/kick.rst), and
`make crossings` runs the shortest bench of each block at the crossings of
process, supply, temperature and R and C that CI does not run
(doc/crossings.rst, on the core's extraction with `NETLIST=extracted`).

The project needs the sign-off command `signoff`, which is installed on the
machine with ngspice-45 and the SKY130 PDK under $PDK_ROOT. Its last line is
the verdict, and only SIGNOFF PASS is signed off. While rows or parts stand in
signoff/pending the verdict is SIGNOFF OPEN.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file: lna, mode, bias, core, mixer, if_buffer, coil, frontend |
| benches/ | ngspice testbenches, one a bench, and the shared sources and loads |
| rfmeas/ | measurement package (numpy, scipy, scikit-rf) run after each deck |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| signoff/ | the locked limits, the configuration and the pending list |
| layout/ | the Magic script that draws the core from the kit's device generators |
| doc/ | design review table, design failures, the kick and crossings pages, and the scripts that write those pages, the results table and the plots |
