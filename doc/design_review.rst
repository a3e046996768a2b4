Design review
=============

The plan was reviewed before design, and a second review of the plan followed.
The table keeps each finding that held, its severity, the fix, and the test or
run that covers it. Cases C1 to C3 come from the second review, K1 to K7 from
the review of the first cut's measured figures, F1 to F5 from the review of
the plan's changes after it, F6 from the model's first runs, E1 to E7 from
the review of the drawn core, and G1 to G5 from the review of the 915 MHz
channel's plan, whose figures came from a hand-check deck and are replaced
here by those of the first cut, and D1 from the review of the documents. Figures of
the present circuit are those of `signoff run signoff/frontend.toml` with the
core's extraction, unless a row names another run. Figures of earlier circuits come from `signoff sim` runs of
the bench named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - An LNA loaded only by device capacitance gives 38 to 41 dB, which
       drives the mixer's gm device into compression at -40 dBm.
     - serious
     - Load tank of Ld 1.32 nH with the load MIM C_L (now two 26.36 um
       units). On the first cut the LNA gave 18.1 dB at tt, and its gain is
       not cut by a resistor. Nothing but the coil loads lna_out much in high
       gain (the mixer presents about 6 kohm), so the loaded Q is near the
       coil's 10 by hand, not the 5 of the plan.
     - conversion bench: cg_compression_db (-44 against -50 dBm) at every
       corner, row small_signal
   * - R2
     - The image budget counted too much from the input match and a notch
       immune to the MIM corners.
     - serious
     - x = 1.48, a load tank of Ld and C_L, rejection budget 22 dB at tt.
     - image_rejection row at every corner in CI. The passive crossings (ss
       with low R and C, ff with high R and C) are run in the corner work that
       follows and are on the pending list.
   * - R3
     - Switching M2's gate from the replica node drops M1's current, and a
       mid-rail pin could turn both M2 and M3 off.
     - serious
     - One pin inverter sets the mode. An interlock after it releases M3 only
       once M2's gate is back up and pulls M2's gate down only once M3's gate
       is low, so M1 always has M2 or M3 in series. The switch is a
       transmission gate behind a 60 kohm resistor (23 uA, under a third of
       the replica's 125 uA), and low_gain has a weak pull-down.
     - mode_switch bench at every corner: rows mode_bias_droop,
       mode_current_dip (M1's least current during both changes) and
       mode_pin_sweep (a DC sweep of low_gain from vss to vdd). The
       conversion gain at each step of the sweep is not run.
   * - R4
     - A 20 ns mode change cannot be met, because M1's gate settles through
       R_b.
     - serious
     - The target is 1 us in both directions, measured.
     - mode_switch bench at every corner: rows mode_settling_to_low and
       mode_settling_to_high
   * - R5
     - A fast edge at the notch node rings L2 and C_par and overshoots node B
       to 2.0 to 2.2 V across M1.
     - serious
     - M3's gate is driven through 50 kohm into a 0.8 pF MIM and its own
       gate, about 45 ns.
     - mode_switch bench at every corner: row mode_device_voltage
       (peak_device_v at or below 1.95 V)
   * - R6
     - In low gain the only path to lna_out is parasitic coupling, so the step
       is 50 to 64 dB and moves with each fF of extraction.
     - serious
     - The low-gain feed C_lg, now an 18 fF MIM beside about 46 fF of M2's
       own drain-source wiring, and the load shunt of K5 set the step. It is
       36.0 dB at tt and at least 31.6 dB over the corners. The Colpitts loop
       gain gm2 R_L C_lg / (C_lg + C_par) stays under 0.14 by hand, with R_L
       the load coil's parallel loss.
     - gain_step row at every corner, stability row in both modes
   * - R7
     - The single-balanced mixer puts 60 to 350 mV of LO on the buffer pair.
     - serious
     - A two-pole RC filter between the switching pair and the buffer. The
       residue is 30 mV at tt and at most 40 mV over the corners.
     - conversion bench: lo_residue_mv at every corner, row lo_residue
   * - R8
     - An instance temperature on the source resistor makes its noise 317 K,
       not 290 K, so the noise figure reads high.
     - serious
     - The source resistor has noisy=0 and F = 1 + inoise^2 / (4 k 290 K
       50 ohm).
     - pytest: a matched 6 dB attenuator run at 16.85 C reads 6.02 dB within
       0.05 dB
   * - C1
     - Low gain shorts C3 and removes the notch, and the image was measured
       only in high gain. A simulation of the first cut gave 12.5 dB of
       low-gain rejection at tt.
     - serious
     - M3 is sized at about 55 ohm, and the 100 ohm drop of K3 adds to it, so
       that C3 keeps its zero in low gain. The conversion bench measures the
       image in both modes and reports the lower rejection as
       image_rejection_db. Low gain gives 18.2 dB at tt and at least 16.1 dB
       over the corners.
     - image_rejection row, and the project's row image_rejection_low_gain,
       at every corner
   * - C2
     - The kit's MOS model has no gate resistance and a capacitance-only
       extraction adds no wire resistance, so noise and notch depth read
       optimistic.
     - serious
     - frontend.spice carries M1's gate resistance (2.2 ohm for 96 fingers of
       2 um contacted at one end) and 0.25 ohm of wiring on each side of L2.
       Both sit outside the core, so they stay in every bench after
       extraction. The layout must keep M1's fingers at 2 um or recompute the
       resistor.
     - noise_figure and image_rejection rows
   * - C3
     - The gate pad and its ESD capacitance were missing, so the match would
       not hold on the chip.
     - serious
     - frontend.spice carries 150 fF on the gate pad and 100 fF on the source
       pad, outside the core, and Lg, Ls and the gate-source MIM were sized
       with them.
     - s11_high_gain and s11_low_gain rows
   * - K1
     - M2's gate shows negative resistance from 0.18 to 17.8 GHz. With a
       lossless 0.5 nH in the 1 pF bypass's return, a 2 mA, 50 ps kick into
       cascode_gate at tt still rang at 0.245 V peak to peak 170 to 190 ns
       later (1 nH: 0.482 V, 2 nH: 0.737 V), in a scratch kick run of the
       repaired circuit with its stopper taken out.
     - serious
     - A 17 ohm gate stopper (six res_high_po units of 5.73 um by 0.51 um)
       between the bypass and M2's gate. 8 ohm still rang for tens of ns with
       2 nH at ff_cold, where gm2 is highest. The stopper cost 0.12 dB of
       noise figure at tt on the schematic (2.96 to 3.08 dB). On the
       extracted and retuned core the worst noise figure is 3.73 dB, at
       ss_hot_low_rc.
     - `make kick` (doc/kick.rst), noise_figure row at every corner
   * - K2
     - mu equals 1/|S22| to five digits and its minimum is the top of the
       sweep, so rounding in the written vectors could decide a margin of
       1e-4.
     - minor
     - The stability deck writes 15 digits (numdgt). The row is kept.
     - stability row at every corner
   * - K3
     - In low gain node B sat at 1.45 to 1.52 V and drain-induced barrier
       lowering raised M1's current by 65 % at tt and 100 % at ff_cold
       (12.8 mW at tt).
     - serious
     - About 100 ohm of res_high_po between M3 and the notch node, a drop
       that follows M1's current, holds node B at 0.99 to 1.20 V (the model
       bench's operating points). No loop is added. M1's current ratio
       between the modes is 1.20 (ss_hot) to 1.67 (ff_cold), 1.38 at tt, and
       the low-gain power is 10.79 mW at tt. The drop was 200 ohm at first
       and was halved for the low-gain P1dB (F6).
     - row low_gain_power at tt; mode_switch prints m1_current_ratio_lg_hg at
       every corner
   * - K4
     - The interlock released M3 at a fixed 1.0 V on cascode_gate, and node
       B then fell 0.19 V below its settled level on the return to high gain
       (M1's current dipped to 0.61 at ss_cold).
     - serious
     - A comparator releases M3 only once cascode_gate passes release_ref, a
       tap about 60 mV under bias_cascode on the same leg, so the threshold
       follows bias_cascode at every corner. Node B now falls 23 to 33 mV
       and M1's least current is 0.82 of its high-gain value (ff_cold).
     - rows node_b_undershoot and mode_current_dip at every corner
   * - K5
     - In low gain M2's gate sat at vss while lna_out swung above the supply
       (2.00 V gate to drain at 0 dBm at ff_cold).
     - serious
     - Three parts. A 80 um PMOS across the load tank, driven from M3's slow
       gate, turns on in low gain and holds lna_out's swing at 0 dBm to a
       few tens of mV, because lna_out sits on the supply and M2's drain may
       swing only 50 mV above 1.9 V at ff_cold. M2's gate is parked on a
       diode one threshold above ground, not near 0.9 V as planned, because
       node B now sits near 1.1 V in low gain. There M2 stays off at small
       signal and catches node B when M1's current peaks pull it below
       ground at 0 dBm. C3 returns to vss, so that the notch node's dips do
       not add to the supply across it. The worst pair is 1.929 V, across the
       load shunt from lna_out to M3's gate at ff_cold, where the supply
       alone is 1.9 V.
     - row strong_input_device_voltage at every corner (strong_input bench)
   * - K6
     - The measurement package could print a figure from a cut last line, a
       doubled scale column, a non-finite corner value or a DFT window that
       does not hold whole periods of every tone.
     - serious
     - Each is refused with a MeasurementError, and the time step is checked
       against the highest tone present.
     - pytest cases in tests/test_wrdata.py, tests/test_tone.py and
       tests/test_corners.py
   * - K7
     - `signoff sim` and `signoff run` failed in the post step unless the
       virtual environment was on PATH.
     - minor
     - The post lines name .venv/bin/python. pandas, which nothing imports,
       left requirements.txt.
     - the README's commands, run as written
   * - F1
     - A stacked replica cannot copy node B at 1.45 V, and a loop would need
       its own stability and start-up rows.
     - serious
     - Fixed without a loop (K3). Node B's level over the corners is 0.99 to
       1.20 V, not the 0.2 to 1.2 V feared for a fixed resistance, because
       the drop's current is M1's own.
     - low_gain_power row, m1_current_ratio_lg_hg
   * - F2
     - The IF buffer's full-scale output (0.8 mA x 200 ohm) was below what
       -30 dBm needs at 25 dB of conversion gain, so the buffer, not the LNA
       or the mixer, set compression in both modes.
     - serious
     - At tt the chain lost 0.88 dB at -35 dBm and 2.6 dB at -30 dBm, while
       the buffer's input was within 0.11 dB. The buffer now has a split
       0.75 mA tail with 107 ohm between the sources and 186 ohm loads, and
       the mixer runs at 0.6 mA, which trims the gain ahead of the buffer to
       19.4 dB at tt. The chain loses 0.23 dB at -35 dBm at tt, and the model
       bench puts the high-gain input P1dB at -28.7 dBm at tt.
     - compression_high_gain row at every corner, p1db_step row (model)
   * - F3
     - The claim that splitting C_L into two MIM units takes mu below 1.
     - did not hold
     - None. Every MIM of the core is now split into units of at most 30 um,
       and mu_min is 1.00138 at ss_hot.
     - stability row at every corner
   * - F4
     - A row on Re(Z) at the bypass side of M2's gate cannot pass, since the
       negative resistance is kilohms below 1 GHz.
     - serious
     - No Re(Z) row. The stopper is sized from the kicked runs (K1).
     - `make kick`, noise_figure row
   * - F5
     - A bias that switches with the mode would dip M1's current on the
       return.
     - serious
     - The bias does not switch with the mode.
     - mode_current_dip row at every corner
   * - F6
     - The model's first runs put the two modes' P1dB too close together at
       ss_hot, where the high-gain chain has the least gain and the 200 ohm
       drop under M3 pulled node B into M1's triode region at -13.8 dBm in
       low gain.
     - serious
     - The drop is about 100 ohm and the buffer tail 0.75 mA (F2). The step
       is 12.52 dB at ss_hot and 15.27 to 19.79 dB at the other corners. In
       low gain the gain expands above about -8 dBm, by up to 10 dB at 0 dBm
       at the slow corners, once M2 conducts on node B's dips (K5); the
       low-gain P1dB is the first input at which the gain leaves its
       small-signal value by 1 dB either way, so the expansion counts.
     - p1db_step and model_agreement rows (model bench) at every corner,
       `make compression` (doc/compression.rst)
   * - E1
     - The layout script drew one via cut per level, so M3's drain and
       source, the drop resistor ends and M1's source ran far over the kit's
       average current limits (tech LEF, 90 C junction).
     - serious
     - The via procedure takes a cut count, and every path of the core that
       carries more than 0.2 mA is sized for its largest mean current, from
       runs of the extracted core at every corner in high gain, in low gain
       and at 0 dBm in low gain, with a margin of 1.5 or more.
     - the current table in the README's layout section, with the run of each
       figure
   * - E2
     - The release comparator had no hysteresis, and ready toggled on a slow
       supply ramp with the pin low.
     - serious
     - The comparator's load drops from 4 uA to 3 uA once ready rises, and it
       is switched off in low gain and while its channel is unselected. A
       first-cut reproduction on the extracted core at tt (10 us ramp, LO
       stopped) showed one edge, so the toggling depends on conditions that
       run did not hold; the power-up bench runs 1 and 10 us ramps with the
       pin low and high at every corner.
     - power_up bench: rows power_up_ready_edges (at most one edge),
       power_up_ready_rises and power_up_device_voltage at every corner
   * - E3
     - A 1 ms ramp of low_gain and a pin toggled every 200 ns put more than
       1.95 V across a device at ff_cold: 2.026 V across M3 on the ramp and
       1.975 V across the NOR on the toggled pin in a reproduction on the
       extracted core.
     - serious
     - The pin receivers have about 0.3 V of resistive hysteresis and no
       stacked midpoint, the NAND and NOR midpoints are held (failure notes),
       and the long logic runs use gear integration. The pin-edge bench reads
       at most 1.934 V (ff_cold) on the extracted core.
     - pin_edges bench: row pin_edges_device_voltage at every corner
   * - E4
     - At 0 dBm in low gain M1 rectifies, node B's mean falls through the
       drop, M2 conducts from lna_out and pumps the load tank: 2.021 V at ff
       with high R and C at 1.9 V and -20 C, and up to 7.5 dB of gain
       expansion.
     - serious
     - An AC-coupled damper from node B to vss (3.6 pF, about 20 ohm and a
       60 um switch whose gate a follower drives one threshold under the
       supply), and M2's gate follows the notch node in low gain instead of a
       fixed park level. The strong-input bench reads 1.750 to 1.935 V at
       four corners on the extracted core and 1.9531 V at ss_cold, where the
       drawn core's 48 fF from node B to lna_out adds to the feed; that corner
       stands in signoff/pending.
     - strong_input_device_voltage and low_gain_expansion rows at every
       corner; the crossings in signoff/pending until they are run again on
       the extraction
   * - E5
     - The model's low-gain compression came from the whole-chain transistor
       run it was compared with.
     - serious
     - The LNA gets a compression run of its own in each mode, loaded by the
       mixer's input with the LO held, and the model cascades block runs
       only.
     - p1db_step row (model bench), doc/compression.rst
   * - E6
     - The low-gain gain was not monotonic with level, up to 6.9 dB above its
       small-signal value at 0 dBm.
     - serious
     - Fixed with E4. The conversion bench adds a 0 dBm low-gain run, and the
       model's low-gain levels reach +5 dBm. The gain at 0 dBm is 7.3 to 9.1
       dB under its value at -30 dBm over the corners (extracted core). The
       low-gain P1dB then falls to about -12.5 dBm, and the mixer at 0.7 mA
       with the buffer tail at 0.65 mA keeps the P1dB step at 13.2 dB or more.
     - low_gain_expansion row (at most 1 dB above) at every corner
   * - E7
     - The peak-device-voltage measurement kept a hand-typed table of every
       device's terminals, which each new cell had to repeat.
     - minor
     - rfmeas/netlist.py reads the kit devices and their nets from the deck
       and cells that the run simulated, schematic or extraction, and joins
       resistor bodies drawn in series. A device whose net was not saved
       fails the measurement.
     - tests/test_modeswitch.py on a small two-file netlist with a known
       answer, and every device-voltage row
   * - G1
     - In low gain the 915 MHz node B' is an undamped tank of several hundred
       ohms, which detunes the match (S11 -3.3 dB in the review's check).
     - serious
     - About 46 ohm across L2' (six 17 ohm units and a transmission gate)
       turned on with M3'. The gate's PMOS is low-Vt, since a standard one
       left about 140 ohm at ss_cold, where the notch node sits near 1.0 V. S11 in low gain is -22.6 dB at tt and at most
       -11.3 dB over the corners (schematic).
     - s11_low_gain_915, strong_input_device_voltage_915 and
       low_gain_expansion_915 rows at every corner
   * - G2
     - A coil-limited 915 MHz load of 4 to 8 nH gives 27 to 33 dB of LNA
       gain and compresses the chain.
     - serious
     - Ld' 4 nH with 7.3 pF and 230 ohm across the tank, about 110 ohm at a
       loaded Q near 5. The LNA gives 18.9 dB at tt. The Colpitts bound with
       C_lg' of 0.21 pF comes to 0.46, over the plan's 0.3, so C_lg' has 100
       ohm in series on node B's side and mu stays at or above 1.0005 in both
       modes over the corners.
     - small_signal_915, compression_high_gain_915 and stability_915 rows at
       every corner
   * - G3
     - The unselected channel's bias is off, so M1's gate re-biases through
       R_b into the DC block and settles in 1.1 to 1.7 us.
     - serious
     - The band change is held to 2 us and measured, with the selected
       channel's IF and M1 current.
     - band_settling_to_915 and band_settling_to_244 rows at every corner
   * - G4
     - An unselected channel leaves node B floating near the supply, and 0
       dBm at its pin puts more than 2 V across M1 or M2.
     - serious
     - M1's gate is held at vss through about 210 ohm of resistor and a
       switch whose gate sits on its own MIM, node B through about 2 kohm,
       M2's gate at the notch node and so at vss, and M3 and the comparator
       are off. The 2.44 GHz channel's gate hold was first a bare 4 um
       switch, which saw 2.40 V at ff_cold with 0 dBm at rf_in and 2.41 V at
       tt in the band-change benches. It is now 80 um, about 5 ohm, which
       leaves the gate within about 50 mV of vss.
     - band_device_voltage_to_915, band_device_voltage_to_244 and
       unselected_current rows at every corner
   * - G5
     - With both channels in one top level every bench runs 2.2 to 2.8 times
       slower.
     - serious
     - The 2.44 GHz benches run cells/frontend.spice, that channel alone with
       the idle 915 MHz mixer as 60 fF on each shared load. The 915 MHz
       benches and the band change run cells/frontend_915.spice, which holds
       both channels, since the drawn core and the 2.44 GHz mixer carry parts
       that both share.
     - the CI time printed by .ci/run
   * - D1
     - The datasheet pooled three per-seed rows as gain; the pin pull-down
       current, the ss_cold band return, the ground return and the high-gain
       input limit were misstated or unsaid.
     - minor
     - Each statement corrected.
     - tests/test_model_blocks.py (mismatch rows)
