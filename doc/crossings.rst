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
     - 23.444
     - tt_hot_1v7
     - met
   * - conversion_gain
     - at least 12 dB
     - 23.444
     - tt_hot_1v7
     - met
   * - conversion_gain_mismatch
     - at least 12 dB
     - not measured
     - none
     - conversion_mismatch is not run at the crossings
   * - noise_figure
     - at most 5 dB
     - 3.2729
     - tt_hot_1v7
     - met
   * - image_rejection
     - at least 12 dB
     - 15.006
     - ff_cold_high_rc
     - met
   * - gain_step
     - at least 15 dB
     - 33.581
     - ff_cold_high_rc
     - met
   * - s11_high_gain
     - at most -6 dB
     - -11.511
     - ss_cold_low_rc
     - met
   * - s11_low_gain
     - at most -6 dB
     - -13.179
     - ss_cold_low_rc
     - met
   * - p1db_step
     - at least 12 dB
     - not measured
     - none
     - model is not run at the crossings
   * - power
     - at most 11 mW (holds at tt only)
     - 10.392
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
     - 3.2729
     - tt_hot_1v7
     - met
   * - s11_high_gain_stretch
     - at most -10 dB (holds at tt only, stretch)
     - -11.511
     - ss_cold_low_rc
     - met
   * - s11_low_gain_stretch
     - at most -10 dB (holds at tt only, stretch)
     - -13.179
     - ss_cold_low_rc
     - met
   * - image_rejection_low_gain
     - at least 12 dB
     - 16.196
     - ff_cold_high_rc
     - met
   * - small_signal
     - at most 0.2 dB
     - 0.1387
     - tt_cold_1v9
     - met
   * - dft_window
     - at most 0.1 dB
     - 0.0016
     - ff_cold_high_rc
     - met
   * - lo_residue
     - at most 70 mV
     - 60.775
     - ss_cold_low_rc
     - met
   * - low_gain_power
     - at most 11 mW (holds at tt only)
     - 11.645
     - ff_hot_1v9
     - missed, 3 of 8 crossings not met
   * - mode_settling_to_low
     - at most 1000 ns
     - 250
     - ff_cold_high_rc
     - met
   * - mode_settling_to_high
     - at most 1000 ns
     - 430
     - ff_cold_high_rc
     - met
   * - mode_device_voltage
     - at most 1.95 V
     - 1.9357
     - tt_cold_1v9
     - met
   * - mode_bias_droop
     - at most 100 mV
     - 35.54
     - ff_hot_1v9
     - met
   * - mode_pin_sweep
     - at least 0.5
     - 1
     - ss_cold_low_rc
     - met
   * - mode_current_dip
     - at least 0.5
     - 0.9142
     - tt_cold_1v9
     - met
   * - node_b_undershoot
     - at most 0.1 V
     - 0.0411
     - sf
     - met
   * - strong_input_device_voltage
     - at most 1.95 V
     - 2.0256
     - ff_cold_high_rc
     - missed, 3 of 8 crossings not met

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
     - -11.511 met
     - -17.356 met
     - -12.868 met
     - -13.132 met
     - -13.304 met
     - -13.877 met
     - -12.874 met
     - -14.275 met
   * - s11_hg_db
     - s11_high_gain_stretch, at most -10 dB (holds at tt only, stretch)
     - -11.511 met
     - -17.356 met
     - -12.868 met
     - -13.132 met
     - -13.304 met
     - -13.877 met
     - -12.874 met
     - -14.275 met
   * - s11_hg_worst_ghz
     - no row
     - 2.4
     - 2.48
     - 2.4
     - 2.4
     - 2.4
     - 2.4
     - 2.4
     - 2.4
   * - s11_lg_db
     - s11_low_gain, at most -6 dB
     - -13.179 met
     - -18.228 met
     - -14.173 met
     - -14.896 met
     - -15.272 met
     - -16.417 met
     - -14.334 met
     - -17.032 met
   * - s11_lg_db
     - s11_low_gain_stretch, at most -10 dB (holds at tt only, stretch)
     - -13.179 met
     - -18.228 met
     - -14.173 met
     - -14.896 met
     - -15.272 met
     - -16.417 met
     - -14.334 met
     - -17.032 met
   * - s11_lg_worst_ghz
     - no row
     - 2.4
     - 2.48
     - 2.48
     - 2.48
     - 2.48
     - 2.48
     - 2.4
     - 2.48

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
     - 2.5323 met
     - 2.212 met
     - 3.1519 met
     - 3.0732 met
     - 2.68 met
     - 2.6468 met
     - 3.2729 met
     - 2.1777 met
   * - nf_db
     - noise_figure_stretch, at most 3.5 dB (holds at tt only, stretch)
     - 2.5323 met
     - 2.212 met
     - 3.1519 met
     - 3.0732 met
     - 2.68 met
     - 2.6468 met
     - 3.2729 met
     - 2.1777 met
   * - nf_band_max_db
     - no row
     - 2.7079
     - 2.3107
     - 3.1816
     - 3.1019
     - 2.707
     - 2.6782
     - 3.3094
     - 2.1989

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
     - 23.643 met
     - 26.316 met
     - 23.774 met
     - 24.74 met
     - 25.502 met
     - 25.887 met
     - 23.444 met
     - 27.79 met
   * - cg_hg_db
     - conversion_gain, at least 12 dB
     - 23.643 met
     - 26.316 met
     - 23.774 met
     - 24.74 met
     - 25.502 met
     - 25.887 met
     - 23.444 met
     - 27.79 met
   * - cg_image_db
     - no row
     - -2.3571
     - 11.31
     - -0.5112
     - 0.5436
     - 1.2709
     - 2.1649
     - -0.9951
     - 4.3034
   * - cg_lg_db
     - no row
     - -11.291
     - -7.2653
     - -11.564
     - -11.273
     - -9.1679
     - -9.9967
     - -11.201
     - -8.221
   * - cg_lg_image_db
     - no row
     - -32.133
     - -23.462
     - -32.1
     - -31.318
     - -30.179
     - -30.023
     - -32.265
     - -28.164
   * - image_rejection_hg_db
     - no row
     - 26
     - 15.006
     - 24.285
     - 24.196
     - 24.231
     - 23.722
     - 24.439
     - 23.487
   * - image_rejection_lg_db
     - image_rejection_low_gain, at least 12 dB
     - 20.842 met
     - 16.196 met
     - 20.537 met
     - 20.045 met
     - 21.011 met
     - 20.027 met
     - 21.064 met
     - 19.943 met
   * - image_rejection_db
     - image_rejection, at least 12 dB
     - 20.842 met
     - 15.006 met
     - 20.537 met
     - 20.045 met
     - 21.011 met
     - 20.027 met
     - 21.064 met
     - 19.943 met
   * - gain_step_db
     - gain_step, at least 15 dB
     - 34.934 met
     - 33.581 met
     - 35.337 met
     - 36.012 met
     - 34.67 met
     - 35.883 met
     - 34.645 met
     - 36.011 met
   * - power_mw
     - power, at most 11 mW (holds at tt only)
     - 8.5976 met
     - 10.056 met
     - 8.9454 met
     - 10.392 met
     - 9.2086 met
     - 9.7301 met
     - 8.9401 met
     - 10.024 met
   * - power_lg_mw
     - low_gain_power, at most 11 mW (holds at tt only)
     - 9.8677 met
     - 11.296 missed
     - 9.7041 met
     - 11.645 missed
     - 10.283 met
     - 10.827 met
     - 9.6068 met
     - 11.6 missed
   * - cg_strong_db
     - no row
     - 23.558
     - 26.236
     - 23.733
     - 24.692
     - 25.416
     - 25.801
     - 23.402
     - 27.652
   * - cg_compression_db
     - small_signal, at most 0.2 dB
     - 0.0845 met
     - 0.0798 met
     - 0.0404 met
     - 0.0476 met
     - 0.0857 met
     - 0.0854 met
     - 0.042 met
     - 0.1387 met
   * - cg_window_shift_db
     - dft_window, at most 0.1 dB
     - 0.0004 met
     - 0.0016 met
     - 0.0008 met
     - 0.0008 met
     - 0.0008 met
     - 0.0008 met
     - 0.0009 met
     - 0.0008 met
   * - lo_residue_mv
     - lo_residue, at most 70 mV
     - 60.775 met
     - 35.753 met
     - 45.813 met
     - 47.741 met
     - 45.381 met
     - 48.755 met
     - 46.507 met
     - 47.495 met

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
     - 250 met
     - 210 met
     - 160 met
     - 200 met
     - 200 met
     - 240 met
     - 210 met
   * - settle_to_high_ns
     - mode_settling_to_high, at most 1000 ns
     - 390 met
     - 430 met
     - 360 met
     - 370 met
     - 350 met
     - 430 met
     - 370 met
     - 410 met
   * - peak_device_v
     - mode_device_voltage, at most 1.95 V
     - 1.7411 met
     - 1.9304 met
     - 1.7283 met
     - 1.9298 met
     - 1.8297 met
     - 1.8367 met
     - 1.7304 met
     - 1.9357 met
   * - bias_cascode_droop_mv
     - mode_bias_droop, at most 100 mV
     - 26.521 met
     - 35.405 met
     - 33.208 met
     - 35.54 met
     - 33.528 met
     - 33.099 met
     - 33.526 met
     - 33 met
   * - m1_current_min_ma
     - no row
     - 2.8429
     - 2.9582
     - 2.9431
     - 3.0563
     - 2.8503
     - 3.0405
     - 2.9427
     - 2.9555
   * - m1_current_max_ma
     - no row
     - 3.5784
     - 3.5997
     - 3.3789
     - 3.7062
     - 3.4367
     - 3.6401
     - 3.3245
     - 3.7756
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
     - 0.9171 met
     - 0.9279 met
     - 0.9469 met
     - 0.9344 met
     - 0.92 met
     - 0.9436 met
     - 0.9527 met
     - 0.9142 met
   * - m1_current_ratio_lg_hg
     - no row
     - 1.2588
     - 1.2168
     - 1.1481
     - 1.2127
     - 1.2057
     - 1.1972
     - 1.1297
     - 1.2775
   * - node_b_undershoot_v
     - node_b_undershoot, at most 0.1 V
     - 0.0175 met
     - 0.0353 met
     - 0.0322 met
     - 0.0307 met
     - 0.0411 met
     - 0.0167 met
     - 0.0286 met
     - 0.027 met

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
     - 1.8391 met
     - 2.0256 missed
     - 1.7762 met
     - 1.971 missed
     - 1.8865 met
     - 1.8755 met
     - 1.7772 met
     - 1.9827 missed

Runs
----

The figures come from `signoff sim` on the generated configuration
build/crossings/extracted/crossings.toml, which includes signoff/frontend.toml
and adds the crossings as corners. Each crossing is one command, with at most
2 simulations at once, and the figures are those that signoff printed. The
script ran with --netlist extracted. The netlist of every run is the schematic
of mixer, if_buffer. This page was written again from the saved output of
those commands (--replay), once the script told a missed row apart from a
failed run::

    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner ss_cold_low_rc -j 2 --out build/crossings/extracted/ss_cold_low_rc
    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner ff_cold_high_rc -j 2 --out build/crossings/extracted/ff_cold_high_rc
    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner ff_hot_1v7 -j 2 --out build/crossings/extracted/ff_hot_1v7
    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner ff_hot_1v9 -j 2 --out build/crossings/extracted/ff_hot_1v9
    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner sf -j 2 --out build/crossings/extracted/sf
    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner fs -j 2 --out build/crossings/extracted/fs
    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner tt_hot_1v7 -j 2 --out build/crossings/extracted/tt_hot_1v7
    signoff sim build/crossings/extracted/crossings.toml match noise conversion mode_switch strong_input --corner tt_cold_1v9 -j 2 --out build/crossings/extracted/tt_cold_1v9
