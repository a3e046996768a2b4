.. written by doc/datasheet.py (make datasheet) from the last signoff run of
   signoff/frontend.toml and signoff/core.toml, build/sweeps and doc/crossings.rst

2.44 GHz receiver front end
===========================

The front end takes a 2.44 GHz signal from a 50 ohm antenna pin and delivers a
differential 300 MHz IF into 1 pF loads. An inductively degenerated cascode LNA
(M1 under M2, gate coil Lg, source coil Ls) drives a load tank of Ld and C_L.
A low-side LO at 2.14 GHz puts the image at 1.84 GHz, where a series-parallel
network at the cascode node B notches it. L2 runs from node B to the notch
node, where C3 returns to vss. The series resonance of L2 with C3 sits below the
image, at 1.76 GHz at tt and 1.66 to 1.86 GHz over the corners (Eq. (2)
with the capacitances of the model's block runs), and the response bench at tt
puts the minimum of the LNA's gain at 1.75 GHz. The parallel resonance with
node B's own capacitance, at 2.43 GHz at tt (2.31 to 2.57 GHz), tunes out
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
resistance and the notch wiring stay outside the core in the top level.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_in
     - input
     - RF from a 50 ohm source, through the gate coil
   * - if_p, if_n
     - output
     - differential 300 MHz IF into 1 pF each
   * - lo_p, lo_n
     - input
     - 2.14 GHz LO, 0.8 V peak to peak from 50 ohm each side, AC coupled
   * - iref
     - input
     - 100 uA reference current, sourced from vdd
   * - low_gain
     - input
     - 1.8 V CMOS, high for low gain, weakly pulled down so that an open pin gives high gain
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V

Modes
-----

The pin low_gain sets the mode through one inverter, and the mode change
settles within 1 us in either direction. The bias does not switch with the
mode. In low gain node B sits near 1.1 V instead of 0.5 V, and M1's current
rises with it through drain-induced barrier lowering, so the low-gain power is
the larger. The gain and power below come from the conversion bench on the
transistors (extracted core, schematic mixer and IF buffer) and the P1dB from
the model bench, both in `signoff run signoff/frontend.toml` at tt.

.. list-table::
   :header-rows: 1

   * - Mode
     - low_gain
     - Conversion gain at tt (dB)
     - Input P1dB at tt (dBm)
     - Power at tt (mW)
   * - High gain
     - low or open
     - 19.45
     - -28.7
     - 8.75
   * - Low gain
     - high
     - -16.57
     - -8.9
     - 10.79

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply
     - 1.7
     - 1.8
     - 1.9
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - LO frequency
     - 
     - 2.14
     - 
     - GHz
   * - LO amplitude, each side
     - 
     - 0.8
     - 
     - V peak to peak from 50 ohm
   * - Reference current
     - 
     - 100
     - 
     - uA
   * - IF load, each side
     - 
     - 1
     - 
     - pF
   * - RF input, low gain, for device voltages within 1.95 V
     - 
     - 
     - 0
     - dBm

Every figure below is judged or printed at five corners, with the typical
value at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - R and C
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.7
     - 85
     - high
   * - ff_cold
     - ff
     - 1.9
     - -20
     - low
   * - ss_cold
     - ss
     - 1.7
     - -20
     - high
   * - ss_hot_low_rc
     - ss
     - 1.7
     - 85
     - low

Electrical characteristics
--------------------------

Min and max are taken over the five corners and typ is tt. Each figure comes
from `signoff run signoff/frontend.toml` (verdict PASS): rows marked
transistors come from the benches on the extracted core with the schematic
mixer and IF buffer, and rows marked model from the model bench, which runs
its own block simulations of the same netlists at each corner and cascades
them in Python. The noise of the clocked part of the chain is not simulated,
since ngspice has no periodic noise analysis. The chain's noise figure is an
estimate from .noise of the LNA and of the IF path with the LO stopped and
both switches half on.

.. list-table::
   :header-rows: 1
   :widths: 18 18 7 7 7 5 14 24

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Conversion gain, high gain
     - -50 dBm at 2.44 GHz to 300 MHz
     - 13.78
     - 19.45
     - 19.45
     - dB
     - at least 12
     - transistors, extracted core, schematic mixer and IF buffer
   * - Conversion gain, low gain
     - -30 dBm at 2.44 GHz to 300 MHz
     - -20.18
     - -16.57
     - -15.09
     - dB
     - 
     - transistors, extracted core, schematic mixer and IF buffer
   * - Gain step between modes
     - 2.44 GHz
     - 31.55
     - 36.02
     - 36.76
     - dB
     - at least 15
     - transistors, extracted core, schematic mixer and IF buffer
   * - Image rejection
     - lower of the two modes
     - 16.07
     - 18.15
     - 19.07
     - dB
     - at least 12
     - transistors, extracted core, schematic mixer and IF buffer
   * - Image rejection, high gain
     - 2.44 GHz over 1.84 GHz
     - 16.20
     - 24.68
     - 26.54
     - dB
     - 
     - transistors, extracted core, schematic mixer and IF buffer
   * - Image rejection, low gain
     - 2.44 GHz over 1.84 GHz
     - 16.07
     - 18.15
     - 19.07
     - dB
     - at least 12
     - transistors, extracted core, schematic mixer and IF buffer
   * - Gain compression, high gain
     - -35 dBm against -50 dBm
     - 0.04
     - 0.23
     - 0.26
     - dB
     - at most 1
     - transistors, extracted core, schematic mixer and IF buffer
   * - Input P1dB, high gain
     - 2.44 GHz
     - -29.22
     - -28.70
     - -22.73
     - dBm
     - 
     - model, from block runs on the extracted core and schematic mixer and IF buffer
   * - Input P1dB, low gain
     - 2.44 GHz, gain within 1 dB either way
     - -10.21
     - -8.91
     - -8.91
     - dBm
     - 
     - model, from block runs on the extracted core and schematic mixer and IF buffer
   * - Input P1dB step between modes
     - low gain over high gain
     - 12.52
     - 19.79
     - 19.79
     - dB
     - at least 12
     - model, from block runs on the extracted core and schematic mixer and IF buffer
   * - LNA noise figure
     - 2.44 GHz, high gain, .noise at lna_out
     - 2.30
     - 2.66
     - 3.73
     - dB
     - at most 5, at most 3.5 (stretch)
     - transistors, extracted core, schematic mixer and IF buffer
   * - LNA noise figure, worst in band
     - 2.40 to 2.48 GHz, high gain
     - 2.46
     - 2.69
     - 3.99
     - dB
     - 
     - transistors, extracted core, schematic mixer and IF buffer
   * - Noise figure of the chain
     - 2.44 GHz, high gain, Friis over LNA and IF path
     - 6.95
     - 6.95
     - 11.57
     - dB
     - 
     - model estimate, IF noise with the LO stopped, see the note
   * - S11, high gain
     - worst over 2.40 to 2.48 GHz
     - -16.20
     - -13.35
     - -10.82
     - dB
     - at most -6, at most -10 (stretch)
     - transistors, extracted core, schematic mixer and IF buffer
   * - S11, low gain
     - worst over 2.40 to 2.48 GHz
     - -20.94
     - -18.64
     - -13.34
     - dB
     - at most -6, at most -10 (stretch)
     - transistors, extracted core, schematic mixer and IF buffer
   * - LNA stability factor mu
     - least over 0.1 to 20 GHz, both modes
     - 1.00138
     - 1.00165
     - 1.00197
     - 
     - at least 1
     - transistors, extracted core, schematic mixer and IF buffer
   * - LO at the IF buffer input
     - 2.14 GHz, differential, high gain
     - 22.45
     - 30.27
     - 40.15
     - mV
     - at most 70
     - transistors, extracted core, schematic mixer and IF buffer
   * - IF buffer bandwidth
     - its input to the 1 pF loads
     - 728
     - 854
     - 1021
     - MHz
     - at least 700
     - transistors, schematic IF buffer, from the model bench's AC run
   * - Notch series resonance
     - Eq. (2), from the block runs
     - 1.66
     - 1.76
     - 1.86
     - GHz
     - 
     - model, from block runs on the extracted core and schematic mixer and IF buffer
   * - Notch parallel resonance
     - Eq. (3), from the block runs
     - 2.31
     - 2.43
     - 2.57
     - GHz
     - 
     - model, from block runs on the extracted core and schematic mixer and IF buffer
   * - Model against transistors
     - high-gain conversion gain, absolute
     - 0.04
     - 0.07
     - 0.10
     - dB
     - at most 1
     - model, from block runs on the extracted core and schematic mixer and IF buffer
   * - Mode change, high to low gain
     - pin edge to within 0.5 dB
     - 160
     - 240
     - 250
     - ns
     - at most 1000
     - transistors, extracted core, schematic mixer and IF buffer
   * - Mode change, low to high gain
     - pin edge to within 0.5 dB
     - 400
     - 450
     - 510
     - ns
     - at most 1000
     - transistors, extracted core, schematic mixer and IF buffer
   * - Largest device voltage, mode change
     - any two terminals
     - 1.73
     - 1.83
     - 1.94
     - V
     - at most 1.95
     - transistors, extracted core, schematic mixer and IF buffer
   * - Largest device voltage, 0 dBm
     - low gain, 0 dBm at 2.44 GHz
     - 1.77
     - 1.87
     - 1.93
     - V
     - at most 1.95
     - transistors, extracted core, schematic mixer and IF buffer

Power
-----

The power is drawn from vdd at each corner, in mW, from the conversion bench
in `signoff run signoff/frontend.toml` on the transistors (extracted core,
schematic mixer and IF buffer).
The specification bounds it at 11 mW at tt in high gain, and the project holds
low gain to the same bound at tt.

.. list-table::
   :header-rows: 1

   * - Mode
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ss_hot_low_rc
   * - High gain
     - 8.75
     - 8.27
     - 9.26
     - 7.98
     - 8.25
   * - Low gain
     - 10.79
     - 9.29
     - 13.02
     - 9.34
     - 9.84

Area
----

The core (LNA, mode branch and bias) measures 32,599 um2, signoff's
core.area_um2 from `signoff run signoff/core.toml` (verdict PASS). The
mixer and the IF buffer are not drawn.

Mismatch
--------

The mismatch bench (conversion_mismatch in `signoff run
signoff/frontend.toml`, extracted core with schematic mixer and IF buffer)
draws 10 fixed-seed samples at tt. The high-gain
conversion gain lies between 19.01 and 20.08 dB, with a mean of
19.50 dB and a standard deviation of 0.35 dB.

Crossings
---------

doc/crossings.rst runs the shortest bench of each block at eight crossings of process, supply, temperature and R and C that CI does not run, on the extracted core. Of its 73 rows, these are missed at one crossing or more. A row whose limit holds at tt only is shown against it for information.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Crossing
     - Verdict
   * - low_gain_power
     - at most 11 mW (holds at tt only)
     - 11.991
     - tt_cold_1v9
     - missed, 4 of 8 crossings not met
   * - strong_input_device_voltage
     - at most 1.95 V
     - 2.0206
     - ff_cold_high_rc
     - missed, 3 of 8 crossings not met

The model bench and the mismatch run are not run at the crossings, so the P1dB step is known at the five corners only.

Rows not met
------------

At the five corners every row of the specification and of the project is met, and the verdict of `signoff run` is PASS on signoff/frontend.toml and PASS on signoff/core.toml. signoff/pending lists what is not met or not built, and `signoff run` reads it:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Reason
   * - crossing_strong_input
     - the strong-input row is missed at three crossings on the extracted core: 2.021 V at ff with high R and C, -20 C, 1.9 V; 1.961 V at ff, 85 C, 1.9 V; 1.973 V at tt, -20 C, 1.9 V (the schematic misses 2.017 V and 1.953 V at the first and the third). At 0 dBm in low gain node B is pulled below ground each cycle and M2, parked one threshold up, pumps the load tank; a lower park level moved the stress to M2's drain-source voltage (2.021 V) and a higher one to lna_out (2.108 V), both at ff with high R and C on the schematic of the circuit with the 200 ohm drop, and a load shunt of twice the width gave 1.989 V there on the schematic of the present circuit (best figure after three recorded attempts). Node B's swing at 0 dBm, set by L2 resonating with node B's capacitance in low gain, is the cause; the mend needs damping of that network in low gain or a clamp from node B to vdd, a new device in the drawn core; doc/crossings.rst and doc/crossings_schematic.rst hold every figure
   * - second_channel
     - the 915 MHz channel, which the specification names as later work, is not built

Curves
------

The model sweeps ran at tt, ss_hot, ff_cold, ss_cold, ss_hot_low_rc (`make sweeps`).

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
