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
image, at 1.75 GHz at tt and 1.66 to 1.86 GHz over the corners (Eq. (2)
with the capacitances of the model's block runs), and the response bench at tt
puts the minimum of the LNA's gain at 1.69 GHz. The parallel resonance with
node B's own capacitance, at 2.41 GHz at tt (2.29 to 2.55 GHz), tunes out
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
     - 1.8 V CMOS, high for low gain, pulled down by a weak NMOS, which draws several tens of uA while the pin is high, so that an open pin gives high gain
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V, vss on a low-inductance ground (see Operating conditions)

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
     - 19.02
     - -29.6
     - 8.66
   * - Low gain
     - high
     - -20.93
     - -11.5
     - 10.71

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

The 0 dBm bound holds in low gain only. In high gain lna_out rides on the
supply, and the device voltages pass 1.95 V at inputs far below 0 dBm, so
low_gain must be set before a strong input arrives.

The figures assume vss joined to the ground of the source coil Ls and of
the RF source with no series inductance, and the die has no supply
decoupling of its own. Inductance in that ground return degrades the input
match and the noise figure, so vss needs a low-inductance ground.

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
from `signoff run signoff/frontend.toml` (verdict OPEN): rows marked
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
     - 13.04
     - 19.02
     - 19.40
     - dB
     - at least 12
     - transistors, extracted core, schematic mixer and IF buffer
   * - Conversion gain, low gain
     - -30 dBm at 2.44 GHz to 300 MHz
     - -22.74
     - -20.93
     - -16.61
     - dB
     - 
     - transistors, extracted core, schematic mixer and IF buffer
   * - Gain step between modes
     - 2.44 GHz
     - 32.80
     - 39.96
     - 41.53
     - dB
     - at least 15
     - transistors, extracted core, schematic mixer and IF buffer
   * - Image rejection
     - lower of the two modes
     - 12.80
     - 14.61
     - 17.05
     - dB
     - at least 12
     - transistors, extracted core, schematic mixer and IF buffer
   * - Image rejection, high gain
     - 2.44 GHz over 1.84 GHz
     - 15.20
     - 23.92
     - 26.44
     - dB
     - 
     - transistors, extracted core, schematic mixer and IF buffer
   * - Image rejection, low gain
     - 2.44 GHz over 1.84 GHz
     - 12.80
     - 14.61
     - 17.05
     - dB
     - at least 12
     - transistors, extracted core, schematic mixer and IF buffer
   * - Gain compression, high gain
     - -35 dBm against -50 dBm
     - 0.04
     - 0.28
     - 0.39
     - dB
     - at most 1
     - transistors, extracted core, schematic mixer and IF buffer
   * - Gain change, low gain
     - 0 dBm against -30 dBm
     - -8.77
     - -7.67
     - -7.50
     - dB
     - at most 1
     - transistors, extracted core, schematic mixer and IF buffer
   * - Input P1dB, high gain
     - 2.44 GHz
     - -30.90
     - -29.61
     - -23.33
     - dBm
     - 
     - model, from block runs on the extracted core and schematic mixer and IF buffer
   * - Input P1dB, low gain
     - 2.44 GHz, gain within 1 dB either way
     - -12.26
     - -11.53
     - -10.90
     - dBm
     - 
     - model, from block runs on the extracted core and schematic mixer and IF buffer
   * - Input P1dB step between modes
     - low gain over high gain
     - 12.08
     - 18.08
     - 18.65
     - dB
     - at least 12
     - model, from block runs on the extracted core and schematic mixer and IF buffer
   * - LNA noise figure
     - 2.44 GHz, high gain, .noise at lna_out
     - 2.40
     - 2.88
     - 4.06
     - dB
     - at most 5, at most 3.5 (stretch)
     - transistors, extracted core, schematic mixer and IF buffer
   * - LNA noise figure, worst in band
     - 2.40 to 2.48 GHz, high gain
     - 2.52
     - 2.94
     - 4.29
     - dB
     - 
     - transistors, extracted core, schematic mixer and IF buffer
   * - Noise figure of the chain
     - 2.44 GHz, high gain, Friis over LNA and IF path
     - 7.02
     - 7.02
     - 11.85
     - dB
     - 
     - model estimate, IF noise with the LO stopped, see the note
   * - S11, high gain
     - worst over 2.40 to 2.48 GHz
     - -11.59
     - -10.89
     - -9.15
     - dB
     - at most -6, at most -10 (stretch)
     - transistors, extracted core, schematic mixer and IF buffer
   * - S11, low gain
     - worst over 2.40 to 2.48 GHz
     - -15.56
     - -14.60
     - -11.65
     - dB
     - at most -6, at most -10 (stretch)
     - transistors, extracted core, schematic mixer and IF buffer
   * - LNA stability factor mu
     - least over 0.1 to 20 GHz, both modes
     - 1.00140
     - 1.00167
     - 1.00199
     - 
     - at least 1
     - transistors, extracted core, schematic mixer and IF buffer
   * - LO at the IF buffer input
     - 2.14 GHz, differential, high gain
     - 22.91
     - 31.04
     - 41.16
     - mV
     - at most 70
     - transistors, extracted core, schematic mixer and IF buffer
   * - IF buffer bandwidth
     - its input to the 1 pF loads
     - 726
     - 851
     - 1014
     - MHz
     - at least 700
     - transistors, schematic IF buffer, from the model bench's AC run
   * - Notch series resonance
     - Eq. (2), from the block runs
     - 1.66
     - 1.75
     - 1.86
     - GHz
     - 
     - model, from block runs on the extracted core and schematic mixer and IF buffer
   * - Notch parallel resonance
     - Eq. (3), from the block runs
     - 2.29
     - 2.41
     - 2.55
     - GHz
     - 
     - model, from block runs on the extracted core and schematic mixer and IF buffer
   * - Model against transistors
     - high-gain conversion gain, absolute
     - 0.07
     - 0.08
     - 0.13
     - dB
     - at most 1
     - model, from block runs on the extracted core and schematic mixer and IF buffer
   * - Mode change, high to low gain
     - pin edge to within 0.5 dB
     - 160
     - 210
     - 300
     - ns
     - at most 1000
     - transistors, extracted core, schematic mixer and IF buffer
   * - Mode change, low to high gain
     - pin edge to within 0.5 dB
     - 360
     - 420
     - 480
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
     - 1.74
     - 1.84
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
     - 8.66
     - 8.20
     - 9.15
     - 7.89
     - 8.18
   * - Low gain
     - 10.71
     - 9.22
     - 12.91
     - 9.23
     - 9.76

Area
----

The core (LNA, mode branch and bias) measures 47,788 um2, signoff's
core.area_um2 from `signoff run signoff/core.toml` (verdict PASS). The
mixer and the IF buffer are not drawn.

Mismatch
--------

The mismatch bench (conversion_mismatch in `signoff run
signoff/frontend.toml`, extracted core with schematic mixer and IF buffer)
draws 10 fixed-seed samples at tt, and the row conversion_gain_mismatch judges
each of them. The high-gain conversion gain lies between 18.41 and
19.41 dB, with a mean of 18.93 dB and a standard deviation of
0.36 dB.

Crossings
---------

doc/crossings.rst runs the shortest bench of each block at eight crossings of process, supply, temperature and R and C that CI does not run, on the extracted core. That page is written by its own run (make crossings), which may be older than the circuits above, and signoff/pending says where it is. Of its 119 rows, these are missed at one crossing or more. A row whose limit holds at tt only is shown against it for information.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Crossing
     - Verdict
   * - image_rejection
     - at least 12 dB
     - 10.697
     - ff_cold_high_rc
     - missed, 1 of 8 crossings not met
   * - noise_figure_stretch
     - at most 3.5 dB (holds at tt only, stretch)
     - 3.5378
     - tt_hot_1v7
     - missed, 1 of 8 crossings not met
   * - s11_high_gain_stretch
     - at most -10 dB (holds at tt only, stretch)
     - -9.9654
     - ss_cold_low_rc
     - missed, 1 of 8 crossings not met
   * - image_rejection_low_gain
     - at least 12 dB
     - 10.697
     - ff_cold_high_rc
     - missed, 1 of 8 crossings not met
   * - low_gain_power
     - at most 11 mW (holds at tt only)
     - 11.915
     - ff_hot_1v9
     - missed, 4 of 8 crossings not met
   * - strong_input_device_voltage
     - at most 1.95 V
     - 1.9649
     - ff_cold_high_rc
     - missed, 1 of 8 crossings not met

The model bench and the mismatch run are not run at the crossings, so the P1dB step is known at the five corners only.

Rows not met
------------

At the five corners every row of the specification and of the project is met, and the verdict of `signoff run` is OPEN on signoff/frontend.toml and PASS on signoff/core.toml. signoff/pending lists what is not met or not built, and `signoff run` reads it:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Reason
   * - core_915_layout
     - core_915 (the 915 MHz LNA with its notch capacitors, damping across L2', unselected holds and its mode instance) is a schematic with estimated wire loads; its layout script, its configuration (kind analog, DRC, LVS, extraction) and its locked limits come with its drawing
   * - frontend:spec:low_gain_power_915
     - 11.58 mW at tt against 11 mW (`signoff sim` of conversion_915 at tt on this revision). M1' rises about 40 % in low gain from drain-induced barrier lowering, as M1 does, and the 915 MHz mixer carries two gm devices. Three attempts are recorded: the shared 100 ohm drop under M3' (11.96 mW), 133 ohm (11.45 mW, 1.960 V at 0 dBm at ff_cold) and 200 ohm (10.8 mW, 2.015 V across M1' at 0 dBm), the last two in scratch runs with the first input network; the mend needs a drop of the 915 MHz channel's own that the strong-input row allows, or less mixer current
   * - crossing_strong_input
     - the strong-input row at the crossings CI does not run: `signoff sim` of strong_input on the extracted core of this revision at the eight crossings (make crossings, doc/crossings.rst) reads 1.9649 V at ff with high R and C, -20 C, 1.9 V (M2, cascode to load, node B dipping below ground), 15 mV over; the other seven read 1.7376 to 1.9361 V. Recorded attempts: the node B damper with M2's gate following the notch node (2.021 V before, on the schematic), its low-Vt follower (1.9792 V on the extraction), and the 8 um enable pull-down (2.0034 V before it, across the enable's driver, with the 80 um gate hold). doc/crossings_schematic.rst, the same crossings on the core's schematic, still holds the figures of an earlier circuit
   * - crossing_image_rejection
     - the image-rejection rows at the crossings CI does not run: `make crossings` on the extracted core of this revision (doc/crossings.rst) reads 10.697 dB in low gain at ff with high R and C, -20 C, 1.9 V, against 12 dB; the other seven crossings are met, and CI's ff_cold corner reads 12.8 dB. The cause is not found yet: the page of the earlier circuit, before the 80 um gate hold, the 8 um enable pull-down and the 8.0 um gate-source MIM, had no miss here. No attempt is recorded yet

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
