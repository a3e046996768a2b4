.. written by doc/crossings.py from its own signoff sim runs

Crossings, extracted core
=========================

CI judges the rows at the corners of the specification (tt, ss_hot, ff_cold,
ss_cold, ss_hot_low_rc). The crossings below are the other combinations of
process, supply, temperature and the corners of the resistors and MIMs that
the design can meet. R and C are typical where none is named. Each crossing
runs the shortest bench of each block through signoff, and each figure is
marked with signoff's own verdict on every row of the specification and of the
project that uses it. A row that holds at tt only is marked as well, for
information.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - R and C
   * - ss_cold_low_rc
     - ss
     - 1.7
     - -20
     - low
   * - ff_cold_high_rc
     - ff
     - 1.9
     - -20
     - high
   * - ff_hot_1v7
     - ff
     - 1.7
     - 85
     - typical
   * - ff_hot_1v9
     - ff
     - 1.9
     - 85
     - typical
   * - sf
     - sf
     - 1.8
     - 27
     - typical
   * - fs
     - fs
     - 1.8
     - 27
     - typical
   * - tt_hot_1v7
     - tt
     - 1.7
     - 85
     - typical
   * - tt_cold_1v9
     - tt
     - 1.9
     - -20
     - typical

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
     - Status
   * - match
     - LNA
     - run
   * - noise
     - LNA
     - run
   * - conversion
     - mixer, IF buffer, image rejection and power
     - run
   * - mode_switch
     - mode branch and bias
     - run
   * - strong_input
     - strong input
     - run

Worst against each row
----------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Crossing
     - Verdict
   * - conversion_gain_tt
     - at least 12 dB (holds at tt only)
     - 16.873
     - ss_cold_low_rc
     - met
   * - conversion_gain
     - at least 12 dB
     - 16.873
     - ss_cold_low_rc
     - met
   * - conversion_gain_mismatch
     - at least 12 dB
     - not measured
     - none
     - conversion_mismatch is not run at the crossings
   * - noise_figure
     - at most 5 dB
     - 3.5378
     - tt_hot_1v7
     - met
   * - image_rejection
     - at least 12 dB
     - 10.697
     - ff_cold_high_rc
     - missed, 1 of 8 crossings not met
   * - gain_step
     - at least 15 dB
     - 35.67
     - ss_cold_low_rc
     - met
   * - s11_high_gain
     - at most -6 dB
     - -9.9654
     - ss_cold_low_rc
     - met
   * - s11_low_gain
     - at most -6 dB
     - -12.602
     - ss_cold_low_rc
     - met
   * - p1db_step
     - at least 12 dB
     - not measured
     - none
     - model is not run at the crossings
   * - power
     - at most 11 mW (holds at tt only)
     - 9.5197
     - ff_hot_1v9
     - met
   * - stability
     - at least 1
     - not measured
     - none
     - stability is not run at the crossings
   * - model_agreement
     - at most 1 dB
     - not measured
     - none
     - model is not run at the crossings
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
   * - s11_low_gain_stretch
     - at most -10 dB (holds at tt only, stretch)
     - -12.602
     - ss_cold_low_rc
     - met
   * - conversion_gain_915_tt
     - at least 12 dB (holds at tt only)
     - not measured
     - none
     - conversion_915 is not run at the crossings
   * - conversion_gain_915
     - at least 12 dB
     - not measured
     - none
     - conversion_915 is not run at the crossings
   * - conversion_gain_915_mismatch
     - at least 12 dB
     - not measured
     - none
     - conversion_915_mismatch is not run at the crossings
   * - noise_figure_915
     - at most 5 dB
     - not measured
     - none
     - noise_915 is not run at the crossings
   * - image_rejection_915
     - at least 12 dB
     - not measured
     - none
     - conversion_915 is not run at the crossings
   * - gain_step_915
     - at least 15 dB
     - not measured
     - none
     - conversion_915 is not run at the crossings
   * - s11_high_gain_915
     - at most -6 dB
     - not measured
     - none
     - match_915 is not run at the crossings
   * - s11_low_gain_915
     - at most -6 dB
     - not measured
     - none
     - match_915 is not run at the crossings
   * - p1db_step_915
     - at least 12 dB
     - not measured
     - none
     - model_915 is not run at the crossings
   * - power_915
     - at most 11 mW (holds at tt only)
     - not measured
     - none
     - conversion_915 is not run at the crossings
   * - stability_915
     - at least 1
     - not measured
     - none
     - stability_915 is not run at the crossings
   * - model_agreement_915
     - at most 1 dB
     - not measured
     - none
     - model_915 is not run at the crossings
   * - noise_figure_915_stretch
     - at most 3.5 dB (holds at tt only, stretch)
     - not measured
     - none
     - noise_915 is not run at the crossings
   * - s11_high_gain_915_stretch
     - at most -10 dB (holds at tt only, stretch)
     - not measured
     - none
     - match_915 is not run at the crossings
   * - s11_low_gain_915_stretch
     - at most -10 dB (holds at tt only, stretch)
     - not measured
     - none
     - match_915 is not run at the crossings
   * - image_rejection_low_gain
     - at least 12 dB
     - 10.697
     - ff_cold_high_rc
     - missed, 1 of 8 crossings not met
   * - small_signal
     - at most 0.2 dB
     - 0.0391
     - tt_cold_1v9
     - met
   * - compression_high_gain
     - at most 1 dB
     - 0.4123
     - tt_cold_1v9
     - met
   * - dft_window
     - at most 0.1 dB
     - 0.0012
     - ff_cold_high_rc
     - met
   * - lo_residue
     - at most 70 mV
     - 39.5
     - ss_cold_low_rc
     - met
   * - low_gain_power
     - at most 11 mW (holds at tt only)
     - 11.915
     - ff_hot_1v9
     - missed, 4 of 8 crossings not met
   * - low_gain_expansion
     - at most 1 dB
     - -7.0591
     - fs
     - met
   * - mode_settling_to_low
     - at most 1000 ns
     - 260
     - ff_cold_high_rc
     - met
   * - mode_settling_to_high
     - at most 1000 ns
     - 480
     - ff_cold_high_rc
     - met
   * - mode_device_voltage
     - at most 1.95 V
     - 1.9359
     - tt_cold_1v9
     - met
   * - mode_bias_droop
     - at most 100 mV
     - 21.854
     - tt_hot_1v7
     - met
   * - mode_pin_sweep
     - at least 0.5
     - 1
     - ss_cold_low_rc
     - met
   * - mode_current_dip
     - at least 0.5
     - 0.8678
     - tt_cold_1v9
     - met
   * - node_b_undershoot
     - at most 0.1 V
     - 0.0354
     - sf
     - met
   * - strong_input_device_voltage
     - at most 1.95 V
     - 1.9649
     - ff_cold_high_rc
     - missed, 1 of 8 crossings not met
   * - power_up_ready_edges
     - at most 1
     - not measured
     - none
     - power_up is not run at the crossings
   * - power_up_ready_rises
     - at least 1
     - not measured
     - none
     - power_up is not run at the crossings
   * - power_up_device_voltage
     - at most 1.95 V
     - not measured
     - none
     - power_up is not run at the crossings
   * - pin_edges_device_voltage
     - at most 1.95 V
     - not measured
     - none
     - pin_edges is not run at the crossings
   * - image_rejection_low_gain_915
     - at least 12 dB
     - not measured
     - none
     - conversion_915 is not run at the crossings
   * - small_signal_915
     - at most 0.2 dB
     - not measured
     - none
     - conversion_915 is not run at the crossings
   * - compression_high_gain_915
     - at most 1 dB
     - not measured
     - none
     - conversion_915 is not run at the crossings
   * - dft_window_915
     - at most 0.1 dB
     - not measured
     - none
     - conversion_915 is not run at the crossings
   * - lo_residue_915
     - at most 70 mV
     - not measured
     - none
     - conversion_915 is not run at the crossings
   * - lo_residue_915_mismatch
     - at most 70 mV
     - not measured
     - none
     - conversion_915_mismatch is not run at the crossings
   * - low_gain_power_915
     - at most 11 mW (holds at tt only)
     - not measured
     - none
     - conversion_915 is not run at the crossings
   * - low_gain_expansion_915
     - at most 1 dB
     - not measured
     - none
     - conversion_915 is not run at the crossings
   * - mode_settling_to_low_915
     - at most 1000 ns
     - not measured
     - none
     - mode_switch_915 is not run at the crossings
   * - mode_settling_to_high_915
     - at most 1000 ns
     - not measured
     - none
     - mode_switch_915 is not run at the crossings
   * - mode_device_voltage_915
     - at most 1.95 V
     - not measured
     - none
     - mode_switch_915 is not run at the crossings
   * - mode_bias_droop_915
     - at most 100 mV
     - not measured
     - none
     - mode_switch_915 is not run at the crossings
   * - mode_pin_sweep_915
     - at least 0.5
     - not measured
     - none
     - mode_switch_915 is not run at the crossings
   * - mode_current_dip_915
     - at least 0.5
     - not measured
     - none
     - mode_switch_915 is not run at the crossings
   * - node_b_undershoot_915
     - at most 0.1 V
     - not measured
     - none
     - mode_switch_915 is not run at the crossings
   * - strong_input_device_voltage_915
     - at most 1.95 V
     - not measured
     - none
     - strong_input_915 is not run at the crossings
   * - band_settling_to_915
     - at most 2000 ns
     - not measured
     - none
     - band_to_915 is not run at the crossings
   * - band_settling_to_244
     - at most 2000 ns
     - not measured
     - none
     - band_to_244 is not run at the crossings
   * - band_device_voltage_to_915
     - at most 1.95 V
     - not measured
     - none
     - band_to_915 is not run at the crossings
   * - band_device_voltage_to_244
     - at most 1.95 V
     - not measured
     - none
     - band_to_244 is not run at the crossings
   * - band_isolation_915
     - at least 40 dB
     - not measured
     - none
     - band_to_915 is not run at the crossings
   * - band_isolation_244
     - at least 40 dB
     - not measured
     - none
     - band_to_244 is not run at the crossings
   * - band_pin_sweep
     - at most 1.25
     - not measured
     - none
     - band_to_915 is not run at the crossings
   * - unselected_current
     - at most 10 uA
     - not measured
     - none
     - band_to_915 is not run at the crossings
   * - if_buffer_bandwidth
     - at least 700 MHz
     - not measured
     - none
     - model is not run at the crossings

Bench match
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - ss_cold_low_rc
     - ff_cold_high_rc
     - ff_hot_1v7
     - ff_hot_1v9
     - sf
     - fs
     - tt_hot_1v7
     - tt_cold_1v9
   * - s11_hg_db
     - s11_high_gain, at most -6 dB
     - -9.9654 met
     - -12.558 met
     - -10.405 met
     - -10.597 met
     - -10.883 met
     - -10.907 met
     - -10.33 met
     - -11.437 met
   * - s11_hg_db
     - s11_high_gain_stretch, at most -10 dB (holds at tt only, stretch)
     - -9.9654 missed
     - -12.558 met
     - -10.405 met
     - -10.597 met
     - -10.883 met
     - -10.907 met
     - -10.33 met
     - -11.437 met
   * - s11_hg_worst_ghz
     - no row
     - 2.48
     - 2.48
     - 2.4
     - 2.4
     - 2.4
     - 2.4
     - 2.4
     - 2.4
   * - s11_lg_db
     - s11_low_gain, at most -6 dB
     - -12.602 met
     - -18.077 met
     - -13.486 met
     - -14.624 met
     - -14.776 met
     - -14.479 met
     - -12.915 met
     - -16.487 met
   * - s11_lg_db
     - s11_low_gain_stretch, at most -10 dB (holds at tt only, stretch)
     - -12.602 met
     - -18.077 met
     - -13.486 met
     - -14.624 met
     - -14.776 met
     - -14.479 met
     - -12.915 met
     - -16.487 met
   * - s11_lg_worst_ghz
     - no row
     - 2.4
     - 2.48
     - 2.48
     - 2.48
     - 2.48
     - 2.48
     - 2.48
     - 2.4

Bench noise
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - ss_cold_low_rc
     - ff_cold_high_rc
     - ff_hot_1v7
     - ff_hot_1v9
     - sf
     - fs
     - tt_hot_1v7
     - tt_cold_1v9
   * - nf_db
     - noise_figure, at most 5 dB
     - 2.6811 met
     - 2.3976 met
     - 3.3852 met
     - 3.2986 met
     - 2.8694 met
     - 2.8886 met
     - 3.5378 met
     - 2.3541 met
   * - nf_db
     - noise_figure_stretch, at most 3.5 dB (holds at tt only, stretch)
     - 2.6811 met
     - 2.3976 met
     - 3.3852 met
     - 3.2986 met
     - 2.8694 met
     - 2.8886 met
     - 3.5378 missed
     - 2.3541 met
   * - nf_band_max_db
     - no row
     - 2.8164
     - 2.5206
     - 3.4543
     - 3.3645
     - 2.9269
     - 2.9584
     - 3.6182
     - 2.4052

Bench conversion
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - ss_cold_low_rc
     - ff_cold_high_rc
     - ff_hot_1v7
     - ff_hot_1v9
     - sf
     - fs
     - tt_hot_1v7
     - tt_cold_1v9
   * - cg_hg_db
     - conversion_gain_tt, at least 12 dB (holds at tt only)
     - 16.873 met
     - 19.11 met
     - 17.285 met
     - 18.188 met
     - 18.796 met
     - 19.222 met
     - 16.896 met
     - 20.988 met
   * - cg_hg_db
     - conversion_gain, at least 12 dB
     - 16.873 met
     - 19.11 met
     - 17.285 met
     - 18.188 met
     - 18.796 met
     - 19.222 met
     - 16.896 met
     - 20.988 met
   * - cg_image_db
     - no row
     - -8.6611
     - 3.9843
     - -6.9598
     - -5.9774
     - -5.4281
     - -4.4105
     - -7.467
     - -2.4805
   * - cg_lg_db
     - no row
     - -18.797
     - -19.735
     - -22.473
     - -23.215
     - -21.266
     - -20.174
     - -21.835
     - -20.248
   * - cg_lg_image_db
     - no row
     - -36.874
     - -30.433
     - -37.314
     - -36.765
     - -36.002
     - -35.028
     - -37.458
     - -33.875
   * - image_rejection_hg_db
     - no row
     - 25.534
     - 15.125
     - 24.245
     - 24.165
     - 24.224
     - 23.632
     - 24.363
     - 23.468
   * - image_rejection_lg_db
     - image_rejection_low_gain, at least 12 dB
     - 18.077 met
     - 10.697 missed
     - 14.841 met
     - 13.55 met
     - 14.735 met
     - 14.854 met
     - 15.623 met
     - 13.627 met
   * - image_rejection_db
     - image_rejection, at least 12 dB
     - 18.077 met
     - 10.697 missed
     - 14.841 met
     - 13.55 met
     - 14.735 met
     - 14.854 met
     - 15.623 met
     - 13.627 met
   * - gain_step_db
     - gain_step, at least 15 dB
     - 35.67 met
     - 38.845 met
     - 39.758 met
     - 41.403 met
     - 40.062 met
     - 39.396 met
     - 38.732 met
     - 41.236 met
   * - power_mw
     - power, at most 11 mW (holds at tt only)
     - 7.8625 met
     - 9.205 met
     - 8.1993 met
     - 9.5197 met
     - 8.4194 met
     - 8.9122 met
     - 8.1854 met
     - 9.1696 met
   * - power_lg_mw
     - low_gain_power, at most 11 mW (holds at tt only)
     - 9.8374 met
     - 11.783 missed
     - 9.8621 met
     - 11.915 missed
     - 10.396 met
     - 11.012 missed
     - 9.6424 met
     - 11.904 missed
   * - cg_strong_db
     - no row
     - 16.848
     - 19.091
     - 17.282
     - 18.183
     - 18.77
     - 19.198
     - 16.89
     - 20.948
   * - cg_compression_db
     - small_signal, at most 0.2 dB
     - 0.0256 met
     - 0.0183 met
     - 0.0037 met
     - 0.0054 met
     - 0.0255 met
     - 0.0243 met
     - 0.007 met
     - 0.0391 met
   * - cg_35dbm_db
     - no row
     - 16.612
     - 18.913
     - 17.117
     - 18.001
     - 18.522
     - 18.938
     - 16.726
     - 20.575
   * - cg_compression_35dbm_db
     - compression_high_gain, at most 1 dB
     - 0.2611 met
     - 0.1966 met
     - 0.1682 met
     - 0.1871 met
     - 0.274 met
     - 0.2843 met
     - 0.1707 met
     - 0.4123 met
   * - cg_window_shift_db
     - dft_window, at most 0.1 dB
     - 0.0004 met
     - 0.0012 met
     - 0.0007 met
     - 0.0006 met
     - 0.0007 met
     - 0.0006 met
     - 0.0007 met
     - 0.0006 met
   * - lo_residue_mv
     - lo_residue, at most 70 mV
     - 39.5 met
     - 23.665 met
     - 30.586 met
     - 31.874 met
     - 29.621 met
     - 32.453 met
     - 30.841 met
     - 31.162 met
   * - cg_lg_0dbm_db
     - no row
     - -27.48
     - -27.706
     - -30.494
     - -30.784
     - -29.52
     - -27.233
     - -29.521
     - -28.07
   * - cg_lg_expansion_db
     - low_gain_expansion, at most 1 dB
     - -8.683 met
     - -7.9705 met
     - -8.0212 met
     - -7.5696 met
     - -8.2535 met
     - -7.0591 met
     - -7.6853 met
     - -7.8217 met

Bench mode_switch
-----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - ss_cold_low_rc
     - ff_cold_high_rc
     - ff_hot_1v7
     - ff_hot_1v9
     - sf
     - fs
     - tt_hot_1v7
     - tt_cold_1v9
   * - settle_to_low_ns
     - mode_settling_to_low, at most 1000 ns
     - 210 met
     - 260 met
     - 160 met
     - 230 met
     - 210 met
     - 220 met
     - 170 met
     - 230 met
   * - settle_to_high_ns
     - mode_settling_to_high, at most 1000 ns
     - 450 met
     - 480 met
     - 380 met
     - 370 met
     - 380 met
     - 460 met
     - 400 met
     - 410 met
   * - peak_device_v
     - mode_device_voltage, at most 1.95 V
     - 1.74 met
     - 1.931 met
     - 1.7285 met
     - 1.9301 met
     - 1.8298 met
     - 1.8369 met
     - 1.7307 met
     - 1.9359 met
   * - bias_cascode_droop_mv
     - mode_bias_droop, at most 100 mV
     - 7.9798 met
     - 17.096 met
     - 19.967 met
     - 13.164 met
     - 16.397 met
     - 8.9149 met
     - 21.854 met
     - 8.968 met
   * - m1_current_min_ma
     - no row
     - 2.8428
     - 2.9582
     - 2.943
     - 3.0561
     - 2.8503
     - 3.0405
     - 2.9425
     - 2.9555
   * - m1_current_max_ma
     - no row
     - 3.9799
     - 4.2675
     - 3.8941
     - 4.2826
     - 3.9149
     - 4.1794
     - 3.7763
     - 4.3539
   * - m1_current_ratio_min
     - mode_pin_sweep, at least 0.5
     - 1 met
     - 1 met
     - 1 met
     - 1 met
     - 1 met
     - 1 met
     - 1 met
     - 1 met
   * - m1_current_dip_ratio
     - mode_current_dip, at least 0.5
     - 0.8873 met
     - 0.8828 met
     - 0.909 met
     - 0.8915 met
     - 0.8783 met
     - 0.898 met
     - 0.9129 met
     - 0.8678 met
   * - m1_current_ratio_lg_hg
     - no row
     - 1.4
     - 1.4426
     - 1.3232
     - 1.4013
     - 1.3735
     - 1.3746
     - 1.2834
     - 1.4731
   * - node_b_undershoot_v
     - node_b_undershoot, at most 0.1 V
     - 0.0149 met
     - 0.0287 met
     - 0.0278 met
     - 0.0254 met
     - 0.0354 met
     - 0.0119 met
     - 0.0248 met
     - 0.0206 met

Bench strong_input
------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - ss_cold_low_rc
     - ff_cold_high_rc
     - ff_hot_1v7
     - ff_hot_1v9
     - sf
     - fs
     - tt_hot_1v7
     - tt_cold_1v9
   * - peak_device_v
     - strong_input_device_voltage, at most 1.95 V
     - 1.7682 met
     - 1.9649 missed
     - 1.7398 met
     - 1.9361 met
     - 1.8409 met
     - 1.855 met
     - 1.7376 met
     - 1.9352 met

Runs
----

The figures come from `signoff sim` on the generated configuration
build/crossings/extracted/crossings.toml, which includes signoff/frontend.toml
and adds the crossings as corners. Each crossing is one command, with at most
2 simulations at once, and the figures are those that signoff printed. The
script ran with --netlist extracted. The netlist of every run is the schematic
of mixer, if_buffer::

    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner ss_cold_low_rc -j 2 --out build/crossings/extracted/ss_cold_low_rc
    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner ff_cold_high_rc -j 2 --out build/crossings/extracted/ff_cold_high_rc
    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner ff_hot_1v7 -j 2 --out build/crossings/extracted/ff_hot_1v7
    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner ff_hot_1v9 -j 2 --out build/crossings/extracted/ff_hot_1v9
    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner sf -j 2 --out build/crossings/extracted/sf
    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner fs -j 2 --out build/crossings/extracted/fs
    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner tt_hot_1v7 -j 2 --out build/crossings/extracted/tt_hot_1v7
    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner tt_cold_1v9 -j 2 --out build/crossings/extracted/tt_cold_1v9
