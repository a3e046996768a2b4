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
     - 16.908
     - ss_cold_low_rc
     - met
   * - conversion_gain
     - at least 12 dB
     - 16.908
     - ss_cold_low_rc
     - met
   * - conversion_gain_mismatch
     - at least 12 dB
     - not measured
     - none
     - conversion_mismatch is not run at the crossings
   * - noise_figure
     - at most 5 dB
     - 3.2716
     - tt_hot_1v7
     - met
   * - image_rejection
     - at least 12 dB
     - 14.56
     - ff_cold_high_rc
     - met
   * - gain_step
     - at least 15 dB
     - 34.272
     - ff_cold_high_rc
     - met
   * - s11_high_gain
     - at most -6 dB
     - -11.498
     - ss_cold_low_rc
     - met
   * - s11_low_gain
     - at most -6 dB
     - -14.533
     - ss_cold_low_rc
     - met
   * - p1db_step
     - at least 12 dB
     - not measured
     - none
     - model is not run at the crossings
   * - power
     - at most 11 mW (holds at tt only)
     - 9.5887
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
     - 3.2716
     - tt_hot_1v7
     - met
   * - s11_high_gain_stretch
     - at most -10 dB (holds at tt only, stretch)
     - -11.498
     - ss_cold_low_rc
     - met
   * - s11_low_gain_stretch
     - at most -10 dB (holds at tt only, stretch)
     - -14.533
     - ss_cold_low_rc
     - met
   * - image_rejection_low_gain
     - at least 12 dB
     - 14.56
     - ff_cold_high_rc
     - met
   * - small_signal
     - at most 0.2 dB
     - 0.031
     - tt_cold_1v9
     - met
   * - compression_high_gain
     - at most 1 dB
     - 0.3202
     - tt_cold_1v9
     - met
   * - dft_window
     - at most 0.1 dB
     - 0.001
     - ff_cold_high_rc
     - met
   * - lo_residue
     - at most 70 mV
     - 39.032
     - ss_cold_low_rc
     - met
   * - low_gain_power
     - at most 11 mW (holds at tt only)
     - 11.991
     - tt_cold_1v9
     - missed, 4 of 8 crossings not met
   * - mode_settling_to_low
     - at most 1000 ns
     - 260
     - ff_cold_high_rc
     - met
   * - mode_settling_to_high
     - at most 1000 ns
     - 540
     - ff_cold_high_rc
     - met
   * - mode_device_voltage
     - at most 1.95 V
     - 1.9357
     - tt_cold_1v9
     - met
   * - mode_bias_droop
     - at most 100 mV
     - 35.53
     - ff_hot_1v9
     - met
   * - mode_pin_sweep
     - at least 0.5
     - 1
     - ss_cold_low_rc
     - met
   * - mode_current_dip
     - at least 0.5
     - 0.8608
     - tt_cold_1v9
     - met
   * - node_b_undershoot
     - at most 0.1 V
     - 0.0452
     - sf
     - met
   * - strong_input_device_voltage
     - at most 1.95 V
     - 2.0206
     - ff_cold_high_rc
     - missed, 3 of 8 crossings not met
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
     - -11.498 met
     - -17.335 met
     - -12.641 met
     - -12.896 met
     - -13.075 met
     - -13.614 met
     - -12.664 met
     - -13.987 met
   * - s11_hg_db
     - s11_high_gain_stretch, at most -10 dB (holds at tt only, stretch)
     - -11.498 met
     - -17.335 met
     - -12.641 met
     - -12.896 met
     - -13.075 met
     - -13.614 met
     - -12.664 met
     - -13.987 met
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
     - -14.533 met
     - -18.789 met
     - -16.58 met
     - -17.723 met
     - -17.749 met
     - -19.488 met
     - -16.763 met
     - -20.302 met
   * - s11_lg_db
     - s11_low_gain_stretch, at most -10 dB (holds at tt only, stretch)
     - -14.533 met
     - -18.789 met
     - -16.58 met
     - -17.723 met
     - -17.749 met
     - -19.488 met
     - -16.763 met
     - -20.302 met
   * - s11_lg_worst_ghz
     - no row
     - 2.4
     - 2.48
     - 2.48
     - 2.48
     - 2.48
     - 2.48
     - 2.48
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
     - 2.5464 met
     - 2.2062 met
     - 3.1515 met
     - 3.0732 met
     - 2.6798 met
     - 2.6467 met
     - 3.2716 met
     - 2.1781 met
   * - nf_db
     - noise_figure_stretch, at most 3.5 dB (holds at tt only, stretch)
     - 2.5464 met
     - 2.2062 met
     - 3.1515 met
     - 3.0732 met
     - 2.6798 met
     - 2.6467 met
     - 3.2716 met
     - 2.1781 met
   * - nf_band_max_db
     - no row
     - 2.7288
     - 2.3039
     - 3.1851
     - 3.1064
     - 2.7107
     - 2.6751
     - 3.3044
     - 2.2005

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
     - 16.908 met
     - 19.623 met
     - 17.655 met
     - 18.517 met
     - 19.232 met
     - 19.637 met
     - 17.368 met
     - 21.381 met
   * - cg_hg_db
     - conversion_gain, at least 12 dB
     - 16.908 met
     - 19.623 met
     - 17.655 met
     - 18.517 met
     - 19.232 met
     - 19.637 met
     - 17.368 met
     - 21.381 met
   * - cg_image_db
     - no row
     - -8.7016
     - 3.5935
     - -7.3467
     - -6.3918
     - -5.6959
     - -4.8169
     - -7.7951
     - -2.8248
   * - cg_lg_db
     - no row
     - -17.589
     - -14.649
     - -18.29
     - -18.224
     - -16.061
     - -17.01
     - -17.904
     - -15.382
   * - cg_lg_image_db
     - no row
     - -36.739
     - -29.209
     - -36.408
     - -35.631
     - -34.941
     - -34.562
     - -36.73
     - -32.902
   * - image_rejection_hg_db
     - no row
     - 25.609
     - 16.03
     - 25.002
     - 24.909
     - 24.928
     - 24.454
     - 25.163
     - 24.206
   * - image_rejection_lg_db
     - image_rejection_low_gain, at least 12 dB
     - 19.151 met
     - 14.56 met
     - 18.118 met
     - 17.408 met
     - 18.879 met
     - 17.552 met
     - 18.827 met
     - 17.52 met
   * - image_rejection_db
     - image_rejection, at least 12 dB
     - 19.151 met
     - 14.56 met
     - 18.118 met
     - 17.408 met
     - 18.879 met
     - 17.552 met
     - 18.827 met
     - 17.52 met
   * - gain_step_db
     - gain_step, at least 15 dB
     - 34.496 met
     - 34.272 met
     - 35.945 met
     - 36.741 met
     - 35.293 met
     - 36.647 met
     - 35.272 met
     - 36.763 met
   * - power_mw
     - power, at most 11 mW (holds at tt only)
     - 7.9563 met
     - 9.3073 met
     - 8.2582 met
     - 9.5887 met
     - 8.5164 met
     - 8.9818 met
     - 8.2475 met
     - 9.2753 met
   * - power_lg_mw
     - low_gain_power, at most 11 mW (holds at tt only)
     - 9.9558 met
     - 11.866 missed
     - 9.9367 met
     - 11.982 missed
     - 10.486 met
     - 11.083 missed
     - 9.7103 met
     - 11.991 missed
   * - cg_strong_db
     - no row
     - 16.889
     - 19.609
     - 17.651
     - 18.511
     - 19.21
     - 19.616
     - 17.36
     - 21.35
   * - cg_compression_db
     - small_signal, at most 0.2 dB
     - 0.0187 met
     - 0.0143 met
     - 0.0049 met
     - 0.0064 met
     - 0.0213 met
     - 0.0205 met
     - 0.008 met
     - 0.031 met
   * - cg_35dbm_db
     - no row
     - 16.718
     - 19.471
     - 17.514
     - 18.363
     - 19.009
     - 19.403
     - 17.219
     - 21.061
   * - cg_compression_35dbm_db
     - compression_high_gain, at most 1 dB
     - 0.1897 met
     - 0.1524 met
     - 0.1413 met
     - 0.1548 met
     - 0.2227 met
     - 0.2339 met
     - 0.1493 met
     - 0.3202 met
   * - cg_window_shift_db
     - dft_window, at most 0.1 dB
     - 0.0004 met
     - 0.001 met
     - 0.0006 met
     - 0.0006 met
     - 0.0006 met
     - 0.0006 met
     - 0.0006 met
     - 0.0005 met
   * - lo_residue_mv
     - lo_residue, at most 70 mV
     - 39.032 met
     - 23.019 met
     - 29.603 met
     - 30.811 met
     - 29.204 met
     - 31.341 met
     - 29.913 met
     - 30.555 met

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
     - 200 met
     - 260 met
     - 240 met
     - 230 met
     - 240 met
     - 230 met
     - 160 met
     - 230 met
   * - settle_to_high_ns
     - mode_settling_to_high, at most 1000 ns
     - 450 met
     - 540 met
     - 410 met
     - 450 met
     - 420 met
     - 510 met
     - 410 met
     - 490 met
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
     - 26.52 met
     - 35.403 met
     - 33.188 met
     - 35.53 met
     - 33.524 met
     - 33.093 met
     - 33.507 met
     - 32.999 met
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
     - 4.0049
     - 4.2921
     - 3.9179
     - 4.3039
     - 3.9321
     - 4.1962
     - 3.791
     - 4.3737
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
     - 0.8705 met
     - 0.8734 met
     - 0.9034 met
     - 0.8861 met
     - 0.8726 met
     - 0.8954 met
     - 0.9082 met
     - 0.8608 met
   * - m1_current_ratio_lg_hg
     - no row
     - 1.4087
     - 1.4509
     - 1.3312
     - 1.4082
     - 1.3796
     - 1.3801
     - 1.2883
     - 1.4798
   * - node_b_undershoot_v
     - node_b_undershoot, at most 0.1 V
     - 0.0212 met
     - 0.0395 met
     - 0.0365 met
     - 0.0346 met
     - 0.0452 met
     - 0.0209 met
     - 0.0334 met
     - 0.0309 met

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
     - 1.8162 met
     - 2.0206 missed
     - 1.7673 met
     - 1.9606 missed
     - 1.8779 met
     - 1.8662 met
     - 1.7683 met
     - 1.9733 missed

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
