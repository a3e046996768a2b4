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
rejection in low gain" on are the project's own. The two model rows are not
measured, since the model is not written yet.

<!-- results frontend: written by doc/results.py from the values of `signoff run signoff/frontend.toml` -->
<!-- end of results -->

The core alone, on its extraction:

<!-- results core: written by doc/results.py from the values of `signoff run signoff/core.toml` -->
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
and every MIM unit is at most 30 um square. The core measures AREA_UM2 um2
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
process, supply, temperature and R and C that CI does not run
(doc/crossings.rst, on the core's extraction with `NETLIST=extracted`).

The project needs the sign-off command `signoff`, which is installed on the
machine with ngspice-45, Magic, Netgen, KLayout and the SKY130 PDK under
$PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off.
While rows or parts stand in signoff/pending the verdict is SIGNOFF OPEN.

The front end holds no logic beyond the mode control, which is drawn in the
core as transistors, so it has no logic testbench and no digital flow.

Each configuration lists planted faults ([[fault]]), patches in tests/faults/
that `signoff run` applies to a copy of the project: the mixer's second LO
pole left out (caught by the lo_residue row) and the release comparator's
gates crossed in the layout (caught by LVS).

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file: lna, mode, bias, core, mixer, if_buffer, coil, and frontend.spice, the top level that joins them |
| benches/ | ngspice testbenches, one a bench, and the shared sources and loads |
| rfmeas/ | measurement package (numpy, scipy, scikit-rf) run after each deck |
| tests/ | pytest cases, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the configuration and the pending list |
| layout/ | the Magic script that draws the core from the kit's device generators |
| doc/ | design review table, design failures, the kick and crossings pages, and the scripts that write those pages, the results table and the plots |
