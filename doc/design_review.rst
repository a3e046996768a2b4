Design review
=============

The plan was reviewed before design, and a second review of the plan followed.
The table keeps each finding that held, its severity, the fix, and the test or
run that covers it. Cases C1 to C3 come from the second review. Figures of the
present circuit are those of `signoff run signoff/frontend.toml` on the
schematic, and of `signoff sim signoff/frontend.toml response --corner tt` for
the LNA alone. Figures of earlier circuits come from `signoff sim` runs of the
bench named.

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
     - Load tank of Ld 1.32 nH with the 2.9 pF MIM C_L. The LNA gives 18.1 dB
       at tt and its gain is not cut by a resistor. Nothing but the coil
       loads lna_out much (the mixer presents about 6 kohm), so the loaded Q
       is near the coil's 10 by hand, not the 5 of the plan.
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
     - The low-gain feed C_lg, a 70 fF MIM, sets the step. It is 21.9 dB at
       tt. The Colpitts loop gain gm2 R_L C_lg / (C_lg + C_par) is about 0.14
       by hand, with R_L the load coil's parallel loss.
     - gain_step row at every corner, stability row in both modes
   * - R7
     - The single-balanced mixer puts 60 to 350 mV of LO on the buffer pair.
     - serious
     - A two-pole RC filter between the switching pair and the buffer. The
       residue is 47 mV at tt.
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
     - M3 is sized at about 55 ohm so that C3 keeps its zero in low gain. The
       conversion bench measures the image in both modes and reports the
       lower rejection as image_rejection_db. Low gain gives 23.9 dB at tt.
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
