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
core, mixer and if_buffer with their estimated wire loads (no layout is drawn
yet). The corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C, high R and C),
ff_cold (1.9 V, -20 C, low R and C) and ss_cold (1.7 V, -20 C, high R and C).

| Row | Limit | tt | Worst | Worst corner | Netlist |
|---|---|---|---|---|---|
| Conversion gain, high gain (dB) | at least 12 | 25.43 | 20.28 | ss_hot | schematic |
| Conversion gain over 10 mismatch samples (dB) | at least 12 | | 24.88 | tt, sample 4 | schematic |
| LNA noise figure at 2.44 GHz (dB) | at most 5 (stretch 3.5 at tt) | 2.94 | 3.85 | ss_hot | schematic |
| Image rejection, lower of the two modes (dB) | at least 12 | 23.75 | 18.99 | ss_hot | schematic |
| Image rejection, high gain (dB) | | 26.37 | | | schematic |
| Gain step between modes (dB) | at least 15 | 22.49 | 22.01 | ss_cold | schematic |
| S11 over 2.40 to 2.48 GHz, high gain (dB) | at most -6 (stretch -10 at tt) | -17.47 | -14.60 | ss_hot | schematic |
| S11 over 2.40 to 2.48 GHz, low gain (dB) | at most -6 (stretch -10 at tt) | -22.09 | -15.06 | ff_cold | schematic |
| Power, high gain (mW) | at most 11 at tt | 9.24 | | | schematic |
| Stability factor mu, 0.1 to 20 GHz, both modes | at least 1 | 1.0006 | 1.0005 | ss_hot | schematic |
| Low-gain P1dB above high-gain P1dB (dB) | at least 12 | not measured | | | model, not written yet |
| Model against transistors (dB) | at most 1 | not measured | | | model, not written yet |

The project's own rows, from the same run:

| Row | Limit | tt | Worst | Worst corner |
|---|---|---|---|---|
| Image rejection, low gain (dB) | at least 12 | 23.75 | 18.99 | ss_hot |
| Gain at -44 dBm against -50 dBm (dB) | at most 0.2 | 0.085 | 0.085 | tt |
| DFT window moved by 20 ns (dB) | at most 0.1 | 0.0008 | 0.0014 | ss_hot |
| LO residue at the buffer input (mV) | at most 70 | 46.1 | 61.0 | ff_cold |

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

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner.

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
| doc/ | design review table and design failures |
