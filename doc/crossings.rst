.. written by doc/crossings.py from its own signoff sim runs

Crossings
=========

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
     - not run, signoff/frontend.toml has no bench strong_input yet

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
     - 21.082
     - ss_cold_low_rc
     - met
   * - conversion_gain
     - at least 12 dB
     - 21.082
     - ss_cold_low_rc
     - met
   * - conversion_gain_mismatch
     - at least 12 dB
     - not measured
     - none
     - conversion_mismatch is not run at the crossings
   * - noise_figure
     - at most 5 dB
     - 3.6598
     - tt_hot_1v7
     - met
   * - image_rejection
     - at least 12 dB
     - 16.125
     - ff_cold_high_rc
     - met
   * - gain_step
     - at least 15 dB
     - 21.521
     - sf
     - met
   * - s11_high_gain
     - at most -6 dB
     - -14.444
     - ss_cold_low_rc
     - met
   * - s11_low_gain
     - at most -6 dB
     - -15.223
     - ff_cold_high_rc
     - met
   * - p1db_step
     - at least 12 dB
     - not measured
     - none
     - model is not run at the crossings
   * - power
     - at most 11 mW (holds at tt only)
     - 10.358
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
     - 3.6598
     - tt_hot_1v7
     - missed, 2 of 8 crossings not met
   * - s11_high_gain_stretch
     - at most -10 dB (holds at tt only, stretch)
     - -14.444
     - ss_cold_low_rc
     - met
   * - s11_low_gain_stretch
     - at most -10 dB (holds at tt only, stretch)
     - -15.223
     - ff_cold_high_rc
     - met
   * - image_rejection_low_gain
     - at least 12 dB
     - 16.125
     - ff_cold_high_rc
     - met
   * - small_signal
     - at most 0.2 dB
     - 0.1226
     - tt_cold_1v9
     - met
   * - dft_window
     - at most 0.1 dB
     - 0.0016
     - ff_cold_high_rc
     - met
   * - lo_residue
     - at most 70 mV
     - 60.321
     - ss_cold_low_rc
     - met
   * - mode_settling_to_low
     - at most 1000 ns
     - 310
     - ff_cold_high_rc
     - met
   * - mode_settling_to_high
     - at most 1000 ns
     - 490
     - ff_hot_1v9
     - met
   * - mode_device_voltage
     - at most 1.95 V
     - 1.9289
     - tt_cold_1v9
     - met
   * - mode_bias_droop
     - at most 100 mV
     - 75.232
     - fs
     - met
   * - mode_pin_sweep
     - at least 0.5
     - 1
     - ss_cold_low_rc
     - met
   * - mode_current_dip
     - at least 0.5
     - 0.5991
     - ss_cold_low_rc
     - met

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
     - -14.444 met
     - -18.212 met
     - -15.745 met
     - -16.32 met
     - -16.944 met
     - -17.786 met
     - -15.892 met
     - -18.544 met
   * - s11_hg_db
     - s11_high_gain_stretch, at most -10 dB (holds at tt only, stretch)
     - -14.444 met
     - -18.212 met
     - -15.745 met
     - -16.32 met
     - -16.944 met
     - -17.786 met
     - -15.892 met
     - -18.544 met
   * - s11_hg_worst_ghz
     - no row
     - 2.4
     - 2.48
     - 2.48
     - 2.48
     - 2.48
     - 2.4
     - 2.48
     - 2.4
   * - s11_lg_db
     - s11_low_gain, at most -6 dB
     - -17.066 met
     - -15.223 met
     - -21.61 met
     - -20.617 met
     - -22.172 met
     - -21.336 met
     - -22.519 met
     - -19.101 met
   * - s11_lg_db
     - s11_low_gain_stretch, at most -10 dB (holds at tt only, stretch)
     - -17.066 met
     - -15.223 met
     - -21.61 met
     - -20.617 met
     - -22.172 met
     - -21.336 met
     - -22.519 met
     - -19.101 met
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
     - 3.176 met
     - 2.3547 met
     - 3.5309 met
     - 3.4416 met
     - 3.0141 met
     - 2.9603 met
     - 3.6598 met
     - 2.4457 met
   * - nf_db
     - noise_figure_stretch, at most 3.5 dB (holds at tt only, stretch)
     - 3.176 met
     - 2.3547 met
     - 3.5309 missed
     - 3.4416 met
     - 3.0141 met
     - 2.9603 met
     - 3.6598 missed
     - 2.4457 met
   * - nf_band_max_db
     - no row
     - 3.5274
     - 2.4279
     - 3.6738
     - 3.5789
     - 3.139
     - 3.0739
     - 3.8067
     - 2.5426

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
     - 21.082 met
     - 26.514 met
     - 23.203 met
     - 24.162 met
     - 24.898 met
     - 25.385 met
     - 22.902 met
     - 27.259 met
   * - cg_hg_db
     - conversion_gain, at least 12 dB
     - 21.082 met
     - 26.514 met
     - 23.203 met
     - 24.162 met
     - 24.898 met
     - 25.385 met
     - 22.902 met
     - 27.259 met
   * - cg_image_db
     - no row
     - -1.3967
     - 7.6203
     - -3.4152
     - -2.3492
     - -1.6288
     - -0.6963
     - -3.9315
     - 1.4674
   * - cg_lg_db
     - no row
     - -1.3976
     - 3.9918
     - 1.5818
     - 2.3319
     - 3.3766
     - 3.1406
     - 1.2201
     - 5.1085
   * - cg_lg_image_db
     - no row
     - -26.628
     - -12.133
     - -21.953
     - -19.932
     - -21.79
     - -19.698
     - -23.29
     - -18.126
   * - image_rejection_hg_db
     - no row
     - 22.479
     - 18.893
     - 26.619
     - 26.512
     - 26.527
     - 26.081
     - 26.834
     - 25.792
   * - image_rejection_lg_db
     - image_rejection_low_gain, at least 12 dB
     - 25.23 met
     - 16.125 met
     - 23.534 met
     - 22.264 met
     - 25.167 met
     - 22.838 met
     - 24.51 met
     - 23.234 met
   * - image_rejection_db
     - image_rejection, at least 12 dB
     - 22.479 met
     - 16.125 met
     - 23.534 met
     - 22.264 met
     - 25.167 met
     - 22.838 met
     - 24.51 met
     - 23.234 met
   * - gain_step_db
     - gain_step, at least 15 dB
     - 22.479 met
     - 22.522 met
     - 21.622 met
     - 21.831 met
     - 21.521 met
     - 22.244 met
     - 21.682 met
     - 22.151 met
   * - power_mw
     - power, at most 11 mW (holds at tt only)
     - 8.5652 met
     - 10.007 met
     - 8.9089 met
     - 10.358 met
     - 9.1673 met
     - 9.6908 met
     - 8.9033 met
     - 9.9799 met
   * - cg_strong_db
     - no row
     - 21.035
     - 26.43
     - 23.155
     - 24.108
     - 24.823
     - 25.306
     - 22.855
     - 27.137
   * - cg_compression_db
     - small_signal, at most 0.2 dB
     - 0.0465 met
     - 0.0839 met
     - 0.0486 met
     - 0.0545 met
     - 0.0753 met
     - 0.0792 met
     - 0.047 met
     - 0.1226 met
   * - cg_window_shift_db
     - dft_window, at most 0.1 dB
     - 0.0004 met
     - 0.0016 met
     - 0.0009 met
     - 0.0009 met
     - 0.0008 met
     - 0.0008 met
     - 0.0009 met
     - 0.0008 met
   * - lo_residue_mv
     - lo_residue, at most 70 mV
     - 60.321 met
     - 35.446 met
     - 45.508 met
     - 47.399 met
     - 45.02 met
     - 48.388 met
     - 46.182 met
     - 47.095 met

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
     - 120 met
     - 310 met
     - 180 met
     - 250 met
     - 210 met
     - 230 met
     - 180 met
     - 260 met
   * - settle_to_high_ns
     - mode_settling_to_high, at most 1000 ns
     - 270 met
     - 470 met
     - 400 met
     - 490 met
     - 350 met
     - 380 met
     - 360 met
     - 380 met
   * - peak_device_v
     - mode_device_voltage, at most 1.95 V
     - 1.7546 met
     - 1.9187 met
     - 1.7181 met
     - 1.9186 met
     - 1.8204 met
     - 1.8229 met
     - 1.7186 met
     - 1.9289 met
   * - bias_cascode_droop_mv
     - mode_bias_droop, at most 100 mV
     - 71.534 met
     - 73.543 met
     - 70.287 met
     - 72.643 met
     - 71.78 met
     - 75.232 met
     - 72.51 met
     - 74.255 met
   * - m1_current_min_ma
     - no row
     - 2.8425
     - 2.9546
     - 2.9405
     - 3.0529
     - 2.8484
     - 3.0387
     - 2.941
     - 2.9536
   * - m1_current_max_ma
     - no row
     - 4.6013
     - 5.4181
     - 4.7221
     - 5.2035
     - 4.6605
     - 5.0234
     - 4.4592
     - 5.2846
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
     - 0.5991 met
     - 0.7032 met
     - 0.7987 met
     - 0.8445 met
     - 0.699 met
     - 0.7502 met
     - 0.7762 met
     - 0.6796 met

Runs
----

The figures come from `signoff sim` on the generated configuration
build/crossings/crossings.toml, which includes signoff/frontend.toml and adds
the crossings as corners. Each crossing is one command, with at most 2
simulations at once, and the figures are those that signoff printed. The
script ran with --netlist schematic. The netlist of every run is the schematic
of core, mixer, if_buffer::

    signoff sim build/crossings/crossings.toml match noise conversion mode_switch --corner ss_cold_low_rc -j 2 --schematic --out build/crossings/run/ss_cold_low_rc
    signoff sim build/crossings/crossings.toml match noise conversion mode_switch --corner ff_cold_high_rc -j 2 --schematic --out build/crossings/run/ff_cold_high_rc
    signoff sim build/crossings/crossings.toml match noise conversion mode_switch --corner ff_hot_1v7 -j 2 --schematic --out build/crossings/run/ff_hot_1v7
    signoff sim build/crossings/crossings.toml match noise conversion mode_switch --corner ff_hot_1v9 -j 2 --schematic --out build/crossings/run/ff_hot_1v9
    signoff sim build/crossings/crossings.toml match noise conversion mode_switch --corner sf -j 2 --schematic --out build/crossings/run/sf
    signoff sim build/crossings/crossings.toml match noise conversion mode_switch --corner fs -j 2 --schematic --out build/crossings/run/fs
    signoff sim build/crossings/crossings.toml match noise conversion mode_switch --corner tt_hot_1v7 -j 2 --schematic --out build/crossings/run/tt_hot_1v7
    signoff sim build/crossings/crossings.toml match noise conversion mode_switch --corner tt_cold_1v9 -j 2 --schematic --out build/crossings/run/tt_cold_1v9
