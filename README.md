# Receiver front end on SKY130, 2.44 GHz and 915 MHz

This IP is the receive front end of a duty-cycled wearable radio. It has two
channels, one for the 2.40 to 2.48 GHz band and one for 902 to 928 MHz, each
with its own 50 ohm input pin, LNA and mixer, and both deliver a differential
300 MHz IF into 1 pF loads through one shared IF buffer. The pin band_915
selects the channel and the pin low_gain a low-gain mode for strong nearby
transmitters. Only the selected channel runs. The other one has its LNA
held off and draws no current.

Each LNA is inductively degenerated with a cascode, and a series-parallel
L2-C3 network at its cascode node (node B) notches the image of a low-side
LO: 1.84 GHz with the 2.14 GHz LO, and 315 MHz with the 615 MHz LO. Its
parallel resonance at the wanted frequency tunes out node B's capacitance. In
low gain the mode device M3 carries M1's current, node B is damped, a small
MIM (C_lg) feeds lna_out and a PMOS across the load tank lowers its gain. The
2.44 GHz channel drives a single-balanced active mixer. The 915 MHz mixer adds
a second switching pair on a matched, AC-grounded gm device, cross-coupled on
the shared loads, so that its LO cancels in the differential IF.

The supply is 1.7 to 1.9 V and the temperature range is -20 to 85 C. The LOs
and a 100 uA reference current come from outside. Nothing is trimmed.

```
              Lg (Q 30)           +------------------------ core (drawn) ------------------------+
 rf_in -------/\/\/---- gate pad -|-- C_dc -- M1 -- node B (C_B) -- M2 --+-- lna_out --|-- Ld (Q 10) -- vdd
 vss -------- Ls (Q 20) ---- source|-----------+     |                   C_L, C_lg       |      |
                                   |   node B -- L2 (Q 10) -- notch: C3, M3 to vdd, damper   |      +--> mixer --+
 band_915, low_gain, iref ---------|   band select, enables, mode branch, bias of both channels       | lo_p, lo_n  |
                                   +-------------------------------------------------------------+             |
                                                                                                     shared loads, LO filter --> if_buffer --> if_p, if_n
              Lg' (Q 30 at 915 MHz) +--------------------- core_915 (schematic) -------------------+             |
 rf_in_915 ---/\/\/---- gate pad -|-- C_dc' -- M1' -- node B' (C_B') -- M2' --+-- lna_out_915 --|-- Ld' -- vdd
 vss -------- Ls' (Q 20) -- source |   node B' -- L2' (Q 10) -- notch_915: C3', M3', damper across L2' |      +--> mixer_915 (two pairs)
                                   +---------------------------------------------------------------+        lo_915_p, lo_915_n
```

## Results

The tables hold the figures of `signoff run signoff/frontend.toml` and
`signoff run signoff/core.toml` from `.ci/run` on a clean clone of this
revision's circuits, written by doc/results.py. In both, the core
(2.44 GHz LNA, mode branch, bias of both channels and band select) is its
capacitance-only extraction by Magic from build/layout/core.gds, with its
parallel fingers merged into multi-finger devices by layout/merge_fingers.py.
core_915, the mixers and the IF buffer are still schematics with estimated
wire loads. The coils, the pad and ESD capacitance, M1's gate resistance and
the notch wiring resistors stay at the top level (cells/coils.spice and
cells/frontend_915.spice), outside the cores. The corners are tt (1.8 V, 27
C), ss_hot (1.7 V, 85 C, high R and C), ff_cold (1.9 V, -20 C, low R and C),
ss_cold (1.7 V, -20 C, high R and C) and ss_hot_low_rc (ss, 1.7 V, 85 C, low
R and C). The mismatch rows run 10 fixed-seed samples at tt. The rows marked
(model) come from the model benches, which run their own block simulations at
each corner and cascade them in Python. Rows that the specification does not
name are the project's own. doc/datasheet.rst gives the 2.44 GHz channel's
figures as minimum, typical and maximum, with the model's figures and the
curves; the 915 MHz channel's datasheet comes with its drawn core.

The 2.44 GHz channel, on its own top level (cells/frontend.spice):

<!-- results frontend: written by doc/results.py from the values of `signoff run signoff/frontend.toml` -->
| Row | Unit | Limit | tt | ss_hot | ff_cold | ss_cold | ss_hot_low_rc | Netlist |
|---|---|---|---|---|---|---|---|---|
| Conversion gain, high gain, 2.44 GHz to 300 MHz, typical (transistors) | dB | at least 12 | 19.02 |  |  |  |  | extracted core, schematic mixer and if_buffer |
| Conversion gain, high gain, 2.44 GHz to 300 MHz (transistors) | dB | at least 12 | 19.02 | 13.04 | 19.4 | 16.19 | 13.95 | extracted core, schematic mixer and if_buffer |
| Conversion gain, high gain, over mismatch samples (transistors) | dB | at least 12 | 18.41 to 19.41 over 10 samples |  |  |  |  | extracted core, schematic mixer and if_buffer |
| LNA noise figure at 2.44 GHz, high gain, from .noise (transistors) | dB | at most 5 | 2.878 | 4.064 | 2.395 | 2.765 | 3.916 | extracted core, schematic mixer and if_buffer |
| Image rejection, lower of the two modes, conversion gain at 2.44 GHz over 1.84 GHz (transistors) | dB | at least 12 | 14.61 | 13.9 | 12.8 | 14.58 | 17.05 | extracted core, schematic mixer and if_buffer |
| Gain step between modes at 2.44 GHz (transistors) | dB | at least 15 | 39.96 | 33.57 | 41.53 | 32.8 | 36.68 | extracted core, schematic mixer and if_buffer |
| S11, worst over 2.40 to 2.48 GHz, high gain (transistors) | dB | at most -6 | -10.89 | -10.46 | -10.26 | -11.59 | -9.151 | extracted core, schematic mixer and if_buffer |
| S11, worst over 2.40 to 2.48 GHz, low gain (transistors) | dB | at most -6 | -14.6 | -12.63 | -14.83 | -15.56 | -11.65 | extracted core, schematic mixer and if_buffer |
| Low-gain input P1dB above high-gain input P1dB (model) | dB | at least 12 | 18.08 | 12.08 | 18.65 | 15.44 | 15.24 | model |
| Power from the supply, high gain, typical (transistors) | mW | at most 11 | 8.664 |  |  |  |  | extracted core, schematic mixer and if_buffer |
| LNA stability factor mu, least over 0.1 to 20 GHz and both modes (transistors) |  | at least 1 | 1.001671 | 1.001402 | 1.001995 | 1.001474 | 1.001915 | extracted core, schematic mixer and if_buffer |
| Model against transistors, high-gain conversion gain, absolute difference (model) | dB | at most 1 | 0.082 | 0.1121 | 0.0792 | 0.1262 | 0.0731 | model |
| LNA noise figure at 2.44 GHz, typical (transistors) | dB | at most 3.5 (stretch) | 2.878 |  |  |  |  | extracted core, schematic mixer and if_buffer |
| S11 across the band, high gain, typical (transistors) | dB | at most -10 (stretch) | -10.89 |  |  |  |  | extracted core, schematic mixer and if_buffer |
| S11 across the band, low gain, typical (transistors) | dB | at most -10 (stretch) | -14.6 |  |  |  |  | extracted core, schematic mixer and if_buffer |
| Image rejection in low gain, conversion gain at 2.44 GHz over 1.84 GHz (transistors) | dB | at least 12 | 14.61 | 13.9 | 12.8 | 14.58 | 17.05 | extracted core, schematic mixer and if_buffer |
| High-gain conversion gain at -44 dBm against -50 dBm, absolute difference (transistors) | dB | at most 0.2 | 0.0256 | 0.0018 | 0.0377 | 0.0119 | 0.0224 | extracted core, schematic mixer and if_buffer |
| High-gain conversion gain at -35 dBm against -50 dBm, absolute difference (transistors) | dB | at most 1 | 0.2808 | 0.042 | 0.3857 | 0.1258 | 0.1523 | extracted core, schematic mixer and if_buffer |
| High-gain conversion gain from a DFT window 20 ns later, absolute difference (transistors) | dB | at most 0.1 | 0.0006 | 0.0011 | 0.0003 | 0.001 | 0.0005 | extracted core, schematic mixer and if_buffer |
| 2.14 GHz amplitude at the IF buffer input, differential, high gain (transistors) | mV | at most 70 | 31.04 | 23.61 | 40.79 | 22.91 | 41.16 | extracted core, schematic mixer and if_buffer |
| Power from the supply, low gain, typical (transistors) | mW | at most 11 | 10.71 |  |  |  |  | extracted core, schematic mixer and if_buffer |
| Low-gain conversion gain at 0 dBm above its value at -30 dBm (transistors) | dB | at most 1 | -7.67 | -7.496 | -8.774 | -8.653 | -7.729 | extracted core, schematic mixer and if_buffer |
| Time from the pin's edge until M1's current and the IF amplitude stay within 0.5 dB, high to low gain (transistors) | ns | at most 1000 | 210 | 300 | 190 | 220 | 160 | extracted core, schematic mixer and if_buffer |
| Time from the pin's edge until M1's current and the IF amplitude stay within 0.5 dB, low to high gain (transistors) | ns | at most 1000 | 420 | 480 | 360 | 400 | 420 | extracted core, schematic mixer and if_buffer |
| Largest voltage across any pair of device terminals during both mode changes (transistors) | V | at most 1.95 | 1.833 | 1.73 | 1.937 | 1.734 | 1.736 | extracted core, schematic mixer and if_buffer |
| Droop of bias_cascode on either mode change (transistors) | mV | at most 100 | 16.64 | 26.59 | 7.314 | 11.34 | 17.7 | extracted core, schematic mixer and if_buffer |
| Least M1 current over a DC sweep of low_gain from vss to vdd, as a share of its high-gain value (transistors) |  | at least 0.5 | 1.000000 | 1.000000 | 1.000000 | 1.000000 | 1.000000 | extracted core, schematic mixer and if_buffer |
| Least 10 ns mean of M1's current during both mode changes, as a share of its high-gain value (transistors) |  | at least 0.5 | 0.889800 | 0.937400 | 0.830700 | 0.929100 | 0.898200 | extracted core, schematic mixer and if_buffer |
| Fall of node B below its settled high-gain level on the return to high gain (transistors) | V | at most 0.1 | 0.0232 | 0.0222 | 0.0202 | 0.019 | 0.0153 | extracted core, schematic mixer and if_buffer |
| Largest voltage across any pair of device terminals in low gain with 0 dBm at 2.44 GHz (transistors) | V | at most 1.95 | 1.837 | 1.811 | 1.931 | 1.909 | 1.742 | extracted core, schematic mixer and if_buffer |
| Most edges of the M3 release signal ready on a 1 or 10 us supply ramp, pin held low or high (transistors) |  | at most 1 | 1.000000 | 1.000000 | 1.000000 | 1.000000 | 1.000000 | extracted core, schematic mixer and if_buffer |
| Fewest edges of ready on a 1 or 10 us supply ramp with the pin low, so that M3 is released (transistors) |  | at least 1 | 1.000000 | 1.000000 | 1.000000 | 1.000000 | 1.000000 | extracted core, schematic mixer and if_buffer |
| Largest voltage across any pair of device terminals on the supply ramps (transistors) | V | at most 1.95 | 1.819 | 1.724 | 1.913 | 1.718 | 1.731 | extracted core, schematic mixer and if_buffer |
| Largest voltage across any pair of device terminals with low_gain ramped over 1 ms each way or toggled every 200 ns (transistors) | V | at most 1.95 | 1.829 | 1.726 | 1.931 | 1.727 | 1.732 | extracted core, schematic mixer and if_buffer |
| IF buffer bandwidth, its input to the 1 pF loads, from the model bench's AC run (transistors) | MHz | at least 700 | 851 | 726.1 | 1014 | 756.8 | 955.1 | model |
<!-- end of results -->

The 915 MHz channel and the band change, on the top level with both channels
(cells/frontend_915.spice):

<!-- results frontend_915: written by doc/results.py from the values of `signoff run signoff/frontend.toml` -->
| Row | Unit | Limit | tt | ss_hot | ff_cold | ss_cold | ss_hot_low_rc | Netlist |
|---|---|---|---|---|---|---|---|---|
| Conversion gain, 915 MHz channel, high gain, 915 MHz to 300 MHz, typical (transistors) | dB | at least 12 | 16.83 |  |  |  |  | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| Conversion gain, 915 MHz channel, high gain, 915 MHz to 300 MHz (transistors) | dB | at least 12 | 16.83 | 13.19 | 17.88 | 16.05 | 12.75 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| Conversion gain, 915 MHz channel, high gain, over mismatch samples (transistors) | dB | at least 12 | 16.46 to 17.73 over 10 samples |  |  |  |  | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| LNA noise figure at 915 MHz, high gain, from .noise (transistors) | dB | at most 5 | 2.311 | 3.14 | 1.786 | 2.198 | 2.77 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| Image rejection, 915 MHz channel, lower of the two modes, conversion gain at 915 MHz over 315 MHz (transistors) | dB | at least 12 | 22.29 | 26.38 | 18.1 | 25.81 | 24.64 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| Gain step between modes at 915 MHz (transistors) | dB | at least 15 | 36.29 | 31.65 | 38.13 | 31.52 | 34.15 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| S11, worst over 902 to 928 MHz, high gain (transistors) | dB | at most -6 | -15.9 | -13.65 | -12.41 | -16.15 | -11.6 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| S11, worst over 902 to 928 MHz, low gain (transistors) | dB | at most -6 | -19.71 | -15.81 | -12.1 | -19.77 | -13.48 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 915 MHz channel, low-gain input P1dB above high-gain input P1dB (model) | dB | at least 12 | 17.05 | 12.36 | 18.73 | 14.95 | 14.36 | model |
| Power from the supply, 915 MHz channel, high gain, typical (transistors) | mW | at most 11 | 9.57 |  |  |  |  | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 915 MHz LNA stability factor mu, least over 0.1 to 20 GHz and both modes (transistors) |  | at least 1 | 1.000681 | 1.000535 | 1.000859 | 1.000547 | 1.000876 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| Model against transistors, 915 MHz channel, high-gain conversion gain, absolute difference (model) | dB | at most 1 | 0.0138 | 0.0402 | 0.0118 | 0.0417 | 0.0174 | model |
| LNA noise figure at 915 MHz, typical (transistors) | dB | at most 3.5 (stretch) | 2.311 |  |  |  |  | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| S11 across 902 to 928 MHz, high gain, typical (transistors) | dB | at most -10 (stretch) | -15.9 |  |  |  |  | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| S11 across 902 to 928 MHz, low gain, typical (transistors) | dB | at most -10 (stretch) | -19.71 |  |  |  |  | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| Image rejection in low gain, 915 MHz channel, conversion gain at 915 MHz over 315 MHz (transistors) | dB | at least 12 | 22.29 | 26.38 | 18.1 | 25.81 | 24.64 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 915 MHz channel, high-gain conversion gain at -44 dBm against -50 dBm, absolute difference (transistors) | dB | at most 0.2 | 0.0166 | 0.0058 | 0.0261 | 0.0122 | 0.0121 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 915 MHz channel, high-gain conversion gain at -35 dBm against -50 dBm, absolute difference (transistors) | dB | at most 1 | 0.1726 | 0.069 | 0.2724 | 0.1266 | 0.1056 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 915 MHz channel, high-gain conversion gain from a DFT window 20 ns later, absolute difference (transistors) | dB | at most 0.1 | 0.0004 | 0.0006 | 0.0003 | 0.0006 | 0.0003 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 615 MHz amplitude at the IF buffer input, differential, high gain (transistors) | mV | at most 70 | 0.1949 | 0.0904 | 0.273 | 0.1362 | 0.1653 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 615 MHz amplitude at the IF buffer input over mismatch samples (transistors) | mV | at most 70 | 0.7273 to 4.985 over 10 samples |  |  |  |  | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| Power from the supply, 915 MHz channel, low gain, typical (transistors) | mW | at most 11 | 11.58 |  |  |  |  | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 915 MHz channel, low-gain conversion gain at 0 dBm above its value at -30 dBm (transistors) | dB | at most 1 | -9.535 | -10.68 | -8.576 | -13 | -11.23 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 915 MHz channel, time from the pin's edge until M1's current and the IF amplitude stay within 0.5 dB, high to low gain (transistors) | ns | at most 1000 | 216.7 | 236.7 | 166.7 | 286.7 | 186.7 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 915 MHz channel, time from the pin's edge until M1's current and the IF amplitude stay within 0.5 dB, low to high gain (transistors) | ns | at most 1000 | 256.7 | 386.7 | 166.7 | 256.7 | 266.7 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 915 MHz channel, largest voltage across any pair of device terminals during both mode changes (transistors) | V | at most 1.95 | 1.822 | 1.877 | 1.926 | 1.866 | 1.758 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 915 MHz channel, droop of bias_cascode on either mode change (transistors) | mV | at most 100 | 12.17 | 24.34 | 5.443 | 4.535 | 13.42 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 915 MHz channel, least M1 current over a DC sweep of low_gain, as a share of its high-gain value (transistors) |  | at least 0.5 | 0.999600 | 1.000000 | 1.000000 | 1.000000 | 1.000000 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 915 MHz channel, least 10 ns mean of M1's current during both mode changes, as a share of its high-gain value (transistors) |  | at least 0.5 | 0.947300 | 0.968700 | 0.921400 | 0.960700 | 0.956300 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 915 MHz channel, fall of node B below its settled high-gain level on the return to high gain (transistors) | V | at most 0.1 | 0.0418 | 0.0383 | 0.038 | 0.0306 | 0.0344 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| Largest voltage across any pair of device terminals in low gain with 0 dBm at 915 MHz (transistors) | V | at most 1.95 | 1.832 | 1.876 | 1.933 | 1.865 | 1.787 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| Time from band_915's rising edge until the 915 MHz channel's M1 current and IF amplitude stay within 0.5 dB (transistors) | ns | at most 2000 | 1000 | 1300 | 800 | 1680 | 880 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| Time from band_915's falling edge until the 2.44 GHz channel's M1 current and IF amplitude stay within 0.5 dB (transistors) | ns | at most 2000 | 1240 | 1620 | 980 | 2000 | 1180 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| Largest voltage across any pair of device terminals over the change to 915 MHz, 0 dBm at the unselected input (transistors) | V | at most 1.95 | 1.851 | 1.868 | 1.94 | 1.857 | 1.768 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| Largest voltage across any pair of device terminals over the change to 2.44 GHz, 0 dBm at the unselected input (transistors) | V | at most 1.95 | 1.851 | 1.877 | 1.94 | 1.867 | 1.764 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 915 MHz channel's IF at -50 dBm over the 2.44 GHz channel's IF at 0 dBm, per available input power, 2 us after the change (transistors) | dB | at least 40 | 137 | 118.2 | 126 | 120.2 | 141.2 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| 2.44 GHz channel's IF at -50 dBm over the 915 MHz channel's IF at 0 dBm, per available input power, 2 us after the change (transistors) | dB | at least 40 | 124.9 | 118.1 | 126.4 | 102.1 | 124.9 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| Largest supply current over a DC sweep of band_915 from vss to vdd, as a share of the larger of its values at the two ends (transistors) |  | at most 1.25 | 1.001200 | 1.000700 | 1.002500 | 1.000800 | 1.001100 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
| DC current through the unselected channel's degeneration, notch and load coils, either band (transistors) | uA | at most 10 | 0.0117 | 0.0469 | 0.0109 | 0 | 0.2975 | extracted core, schematic core_915, mixer, mixer_915 and if_buffer |
<!-- end of results -->

The two band-change settling rows judge each window against the run's last
one, which ends 2.2 us after the pin's edge. At ss_cold the return to 2.44 GHz
does not settle within 2 us: in that last window M1's current is itself still
rising, so the 2000 ns read there is against a reference that has not settled.
M1's gate re-biases from the gate hold through the NMOS pass switch and the 56
kohm feed, and at ss_cold and 1.7 V that switch has little gate drive left. The
specification sets no band-change time, and the 2 us bound is the project's own.

The core alone, on its extraction:

<!-- results core: written by doc/results.py from the values of `signoff run signoff/core.toml` -->
| Row | Unit | Limit | tt | ss_hot | ff_cold | ss_cold | ss_hot_low_rc | Netlist |
|---|---|---|---|---|---|---|---|---|
| LNA noise figure at 2.44 GHz, high gain, from .noise, on the drawn core (transistors, extracted) | dB | at most 5 | 2.878 | 4.064 | 2.395 | 2.765 | 3.916 | extracted core |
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
and every MIM unit is at most 30 um square. The band select, the enable
switches, the node B damper and the pin receivers sit beside the mode branch.
The core measures 47,788 um2 (signoff's core.area_um2, from `signoff run
signoff/core.toml` on this layout). core_915 is not drawn yet.

### Current paths

No check of signoff applies the kit's current density limits, so the layout
script sizes each path itself. The via procedure takes a cut count, and every
path that carries more than 0.2 mA is drawn for 1.5 times its largest mean
current.

The currents are the largest mean values over the five corners, taken from three 100 ns transients on the extracted core (build/extracted/core_merged.spice from the final layout/core.tcl, with the new band, damper and enable devices). The runs are copies of signoff's strong_input run folders, with device currents saved:

- HG is high gain at -50 dBm, the conversion bench's first case.
- LG is low gain at -30 dBm, the conversion bench's low-gain case.
- LG 0 dBm is low gain at 0 dBm, the strong_input case.

The mean covers 40 to 100 ns, or 60 to 100 ns at 0 dBm. A 500 ns run at ff_cold and 0 dBm gives M1 8.92 mA and M3 8.92 mA over 400 to 500 ns. The limits are the tech LEF's averages at 90 C junction: mcon 0.36 mA, via1 0.29 mA and via2 and via3 0.48 mA a cut, metal1 and metal2 2.8 mA/um, metal3 and metal4 6.8 mA/um. The last column gives the drawn capacity over the current. The script sizes every path from the current table at its top, for 1.5 times the current.

| Net | Path and end points | Largest mean current | Run | Drawn | Cuts | Capacity | Ratio |
|---|---|---|---|---|---|---|---|
| source | source pin (metal4 bus, over the middle column) to the five source columns | 8.93 mA, at most 4.5 mA either side of the pin | LG 0 dBm, ff_cold | metal4 1.18 um | none on the pin's path | 8.0 mA | 1.8 |
| source | source bus to M1's source rails, one column | 2.23 mA (a quarter of M1) | LG 0 dBm, ff_cold | metal3 0.50 um | 9 via3 at the bus, 4 via2 at each rail | 3.4 mA; 4.3 mA; 1.9 mA | 1.5; 1.9; 1.7 |
| source, cascode | M1's rails to their strips (m1a, m1b) | 0.65 mA along a rail (seven end fingers), 0.19 mA a strip | LG 0 dBm, ff_cold | metal2 0.35 um | 1 via1 a strip | 0.98 mA; 0.29 mA | 1.5; 1.6 |
| cascode | cascode pin (node B mim plate) to the six cascode columns | 8.93 mA (M1 less M2) | LG 0 dBm, ff_cold | metal4 bus 1.97 um, tab 2 um | none | 13.4 mA | 1.5 |
| cascode | cascode bus to M1's drain rails, one column | 2.23 mA | LG 0 dBm, ff_cold | metal3 0.50 um | 9 via3 at the bus, 4 via2 at each M1 rail, 2 at each M2 rail | 3.4 mA; 4.3 mA; 1.9 mA | 1.5; 1.9; 1.7 |
| lna_out, cascode | M2's rails and columns to the lna_out bus and the load mim plate (pin) | 2.95 mA, 0.74 mA a column | HG, ss_hot | metal4 bus 0.8 um, metal3 columns 0.3 um, metal2 rails 0.26 um | 4 via3 at the bus, 2 via2 at each rail, 1 via1 a strip | 5.4 mA; 2.0 mA; 1.9 mA; 0.96 mA | 1.8; 2.8; 2.6; 2.6 |
| vdd | supply pin (supply column over the load mims' plate) to M3's source band | 9.06 mA (M3 and the load shunt) | LG 0 dBm, ff_cold | metal3 column 2.00 um, band 1.97 um | none | 13.6 mA; 13.4 mA | 1.5; 1.5 |
| vdd, m3_drain | M3's strips (24 fingers of 2.5 um) to its source band and drain sheet | 0.74 mA a strip | LG 0 dBm, ff_cold | metal2 0.26 um along each strip | 7 via1 a strip, 3 via2 a strip (2 on the end strips) | 2.0 mA; 1.44 mA | 2.7; 1.9 |
| m3_drain | M3's drain sheet to the four drop resistor heads | 8.90 mA, 2.23 mA a head | LG 0 dBm, ff_cold | metal3 sheet 11.9 um, line 0.99 um, head columns 0.50 um | 12 via1 and 12 via2 a head | 6.7 mA line; 3.4 mA column; 3.5 mA; 5.8 mA | 1.5; 1.5; 1.6; 2.6 |
| notch | drop resistor feet to the notch mim plates (pin on c3a) | 2.23 mA a foot | LG 0 dBm, ff_cold | metal4 0.6 um | 12 via1, 12 via2 and 12 via3 a foot | 4.1 mA; 3.5 mA; 5.8 mA | 1.8; 1.6; 2.6 |
| lna_out, vdd | load shunt's drain and source to the load mims' plate and the supply column | 0.22 mA | LG 0 dBm, tt | metal2 rails 0.26 um | 1 via1 a strip, 1 via2 into the column | 0.73 mA; 0.48 mA | 3.3; 2.2 |
| vdd | supply pin through the load mims' plate, tabs, supply line and west spine to the bias, select and mode buses | 0.50 mA, at most half of it in one tab | every run, ff_cold | metal1 line 0.5 um, metal2 spine 1.2 um | 2 via1 and 2 via2 a tab (7 tabs), 3 via1 into the spine, 4 via1 at the bias bus | 1.4 mA; 3.4 mA; 0.58 mA; 0.87 mA; 1.16 mA | 2.8; 6.7; 2.3; 1.7; 2.3 |
| vdd | bias supply bus to the pmos mirror's source rail, either end | 0.46 mA | every run, ff_cold | metal2 rail 0.26 um, end wires 0.29 um | 3 via1 at each end | 0.73 mA; 0.87 mA | 1.6; 1.9 |
| vss | bias ground bus to the west spine and the vss pin | 0.44 mA | every run, ff_cold | metal1 bus 0.8 um, metal2 spine 1.2 um | 4 via1 | 2.2 mA; 3.4 mA; 1.16 mA | 5.1; 7.6; 2.6 |
| vss | reference pair's sources to the bias ground bus | 0.20 mA | every run, ff_cold | metal2 0.26 um | 2 via1 | 0.73 mA; 0.58 mA | 3.7; 2.9 |

The damper (node B through the 3.6 pF mims, the resistors and the 60 um switch) and the M2 gate switch to the notch node carry AC only, so their mean current is zero. Their saved drain current reads 3.7 mA and 1.5 mA at ff_cold and 0 dBm because the model reports the channel current in its own drain-source sense, which rectifies a current that reverses. M1's gate hold, which holds the gate at vss in the unselected channel, carries only the RF current of a tone at that channel's pin (0 dBm in the band-change benches) and no mean; it is drawn as ten fingers on metal2 rails of both parities with two cuts each and a stack of four cuts to the gate bus. In the selected channel the hold's gate overlap couples about 0.5 mA of a 0 dBm input into enable_915, again with no mean, which the enable's 8 um pull-down takes. Every other path of the core carries under 0.2 mA, including the replica pair at 0.12 mA, the damper's follower at 0.04 mA and the pin pull-downs.

![Core layout](doc/core_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 2.44 GHz RF from a 50 ohm source, through the gate coil |
| rf_in_915 | input | 915 MHz RF from a 50 ohm source, through its own gate coil |
| if_p, if_n | output | differential 300 MHz IF of the selected channel, 1 pF each |
| lo_p, lo_n | input | 2.14 GHz LO, 0.8 V peak to peak from 50 ohm each side, AC coupled |
| lo_915_p, lo_915_n | input | 615 MHz LO, the same drive, AC coupled |
| iref | input | 100 uA reference current, sourced from vdd |
| band_915 | input | 1.8 V CMOS, high for the 915 MHz channel, about 0.3 V of hysteresis, pulled down by a weak NMOS, which draws several tens of uA while the pin is high, so that an open pin gives the 2.44 GHz channel |
| low_gain | input | 1.8 V CMOS, high for low gain on the selected channel, about 0.3 V of hysteresis, pulled down by a weak NMOS, which draws several tens of uA while the pin is high, so that an open pin gives high gain |
| vdd, vss | supply | 1.7 to 1.9 V, vss on a low-inductance ground (below) |

The unselected channel's LO can be left running: the band-change benches run
with both LOs.

Every figure here assumes vss joined to the ground of the source coils (Ls
and Ls') and of the RF sources with no series inductance, and the die has no
supply decoupling of its own. Inductance in that ground return degrades the
input match and the noise figure, so vss needs a low-inductance ground.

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

The front end holds no logic beyond the mode and band control, which is
drawn in the core as transistors, so it has no logic testbench and no digital
flow.

Each configuration lists planted faults ([[fault]]), patches in tests/faults/
that `signoff run` applies to a copy of the project: the mixer's second LO
pole left out (caught by the lo_residue row), the 915 MHz mixer's balancing
pair wired straight instead of crossed (caught by the lo_residue_915 row), the
IF buffer's degeneration drawn ten times long (caught by the model's
p1db_step row) and the release comparator's gates crossed in the layout
(caught by LVS).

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
P1dB (p1db_step_db). The LNA's compression comes from a run of its own in each
mode, loaded by the mixer's input with the LO held, and the whole chain's run
serves only as the comparison. model/channels.py describes each channel (top
level, fixture, frequencies, DFT window, coils and cells), and `python -m
model.bench 915` is the command bench `model_915`, the same model for the 915
MHz channel with its own block runs, in which the damping across L2' sits
beside the coil in Z_B(s).

Two sweeps run through the model outside CI, for the 2.44 GHz channel. `make compression` writes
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
| cells/ | one hand-written SPICE subcircuit a file: lna, mode, bias, band, core, lna_915, core_915, mixer, mixer_915, if_buffer and coil; the top levels frontend.spice (the 2.44 GHz channel) and frontend_915.spice (both channels), and coils.spice, the 2.44 GHz coils and pads that both include |
| benches/ | ngspice testbenches, one a bench, and the shared sources and loads |
| rfmeas/ | measurement package (numpy, scipy, scikit-rf) run after each deck |
| tests/ | pytest cases, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the configuration and the pending list |
| layout/ | the Magic script that draws the core from the kit's device generators, and the script that merges the extraction's fingers |
| model/ | the Python model: its equations, the block runs that give its parameters, the cascade, the model bench and the sweeps |
| doc/ | the datasheet, design review table, design failures, the kick, crossings, compression and out-of-band pages, and the scripts that write those pages, the results table and the plots |
