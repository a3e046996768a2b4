.. written by doc/crossings.py from its own signoff sim runs

Crossings, schematic core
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
     - 14.599
     - ss_cold_low_rc
     - met
   * - conversion_gain
     - at least 12 dB
     - 14.599
     - ss_cold_low_rc
     - met
   * - conversion_gain_mismatch
     - at least 12 dB
     - not measured
     - none
     - conversion_mismatch is not run at the crossings
   * - noise_figure
     - at most 5 dB
     - 3.0377
     - tt_hot_1v7
     - met
   * - image_rejection
     - at least 12 dB
     - 17.048
     - ff_cold_high_rc
     - met
   * - gain_step
     - at least 15 dB
     - 44.312
     - ss_cold_low_rc
     - met
   * - s11_high_gain
     - at most -6 dB
     - -9.0618
     - ss_cold_low_rc
     - met
   * - s11_low_gain
     - at most -6 dB
     - -10.216
     - ss_cold_low_rc
     - met
   * - p1db_step
     - at least 12 dB
     - not measured
     - none
     - model is not run at the crossings
   * - power
     - at most 11 mW (holds at tt only)
     - 9.5733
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
     - 3.0377
     - tt_hot_1v7
     - met
   * - s11_high_gain_stretch
     - at most -10 dB (holds at tt only, stretch)
     - -9.0618
     - ss_cold_low_rc
     - missed, 1 of 8 crossings not met
   * - s11_low_gain_stretch
     - at most -10 dB (holds at tt only, stretch)
     - -10.216
     - ss_cold_low_rc
     - met
   * - image_rejection_low_gain
     - at least 12 dB
     - 17.048
     - ff_cold_high_rc
     - met
   * - small_signal
     - at most 0.2 dB
     - 0.0325
     - tt_cold_1v9
     - met
   * - compression_high_gain
     - at most 1 dB
     - 0.3319
     - tt_cold_1v9
     - met
   * - dft_window
     - at most 0.1 dB
     - 0.001
     - ff_cold_high_rc
     - met
   * - lo_residue
     - at most 70 mV
     - 38.747
     - ss_cold_low_rc
     - met
   * - low_gain_power
     - at most 11 mW (holds at tt only)
     - 12.189
     - tt_cold_1v9
     - missed, 4 of 8 crossings not met
   * - mode_settling_to_low
     - at most 1000 ns
     - 230
     - ff_cold_high_rc
     - met
   * - mode_settling_to_high
     - at most 1000 ns
     - 470
     - ff_cold_high_rc
     - met
   * - mode_device_voltage
     - at most 1.95 V
     - 1.9247
     - tt_cold_1v9
     - met
   * - mode_bias_droop
     - at most 100 mV
     - 31.259
     - ff_hot_1v9
     - met
   * - mode_pin_sweep
     - at least 0.5
     - 1
     - ss_cold_low_rc
     - met
   * - mode_current_dip
     - at least 0.5
     - 0.8746
     - sf
     - met
   * - node_b_undershoot
     - at most 0.1 V
     - 0.0481
     - sf
     - met
   * - strong_input_device_voltage
     - at most 1.95 V
     - 2.0165
     - ff_cold_high_rc
     - missed, 2 of 8 crossings not met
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
     - -9.0618 met
     - -15.673 met
     - -11.365 met
     - -11.401 met
     - -11.316 met
     - -11.377 met
     - -11.253 met
     - -11.368 met
   * - s11_hg_db
     - s11_high_gain_stretch, at most -10 dB (holds at tt only, stretch)
     - -9.0618 missed
     - -15.673 met
     - -11.365 met
     - -11.401 met
     - -11.316 met
     - -11.377 met
     - -11.253 met
     - -11.368 met
   * - s11_hg_worst_ghz
     - no row
     - 2.4
     - 2.4
     - 2.4
     - 2.4
     - 2.4
     - 2.4
     - 2.4
     - 2.4
   * - s11_lg_db
     - s11_low_gain, at most -6 dB
     - -10.216 met
     - -16.046 met
     - -15.79 met
     - -16.047 met
     - -15.437 met
     - -15.572 met
     - -15.162 met
     - -15.388 met
   * - s11_lg_db
     - s11_low_gain_stretch, at most -10 dB (holds at tt only, stretch)
     - -10.216 met
     - -16.046 met
     - -15.79 met
     - -16.047 met
     - -15.437 met
     - -15.572 met
     - -15.162 met
     - -15.388 met
   * - s11_lg_worst_ghz
     - no row
     - 2.4
     - 2.48
     - 2.4
     - 2.4
     - 2.4
     - 2.4
     - 2.4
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
     - 2.7065 met
     - 1.9016 met
     - 2.9336 met
     - 2.865 met
     - 2.4933 met
     - 2.4535 met
     - 3.0377 met
     - 2.0231 met
   * - nf_db
     - noise_figure_stretch, at most 3.5 dB (holds at tt only, stretch)
     - 2.7065 met
     - 1.9016 met
     - 2.9336 met
     - 2.865 met
     - 2.4933 met
     - 2.4535 met
     - 3.0377 met
     - 2.0231 met
   * - nf_band_max_db
     - no row
     - 3.0459
     - 1.9393
     - 3.1049
     - 3.0313
     - 2.6436
     - 2.592
     - 3.2135
     - 2.1417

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
     - 14.599 met
     - 22.217 met
     - 17.832 met
     - 18.654 met
     - 19.269 met
     - 19.854 met
     - 17.571 met
     - 21.47 met
   * - cg_hg_db
     - conversion_gain, at least 12 dB
     - 14.599 met
     - 22.217 met
     - 17.832 met
     - 18.654 met
     - 19.269 met
     - 19.854 met
     - 17.571 met
     - 21.47 met
   * - cg_image_db
     - no row
     - -8.9123
     - 1.306
     - -9.6538
     - -8.6927
     - -7.9937
     - -7.1095
     - -10.132
     - -5.0826
   * - cg_lg_db
     - no row
     - -29.713
     - -22.435
     - -27.905
     - -27.84
     - -25.758
     - -26.658
     - -27.562
     - -25.091
   * - cg_lg_image_db
     - no row
     - -47.739
     - -39.483
     - -47.144
     - -46.281
     - -45.773
     - -45.293
     - -47.577
     - -43.631
   * - image_rejection_hg_db
     - no row
     - 23.511
     - 20.911
     - 27.486
     - 27.347
     - 27.262
     - 26.963
     - 27.703
     - 26.553
   * - image_rejection_lg_db
     - image_rejection_low_gain, at least 12 dB
     - 18.027 met
     - 17.048 met
     - 19.239 met
     - 18.441 met
     - 20.015 met
     - 18.635 met
     - 20.014 met
     - 18.54 met
   * - image_rejection_db
     - image_rejection, at least 12 dB
     - 18.027 met
     - 17.048 met
     - 19.239 met
     - 18.441 met
     - 20.015 met
     - 18.635 met
     - 20.014 met
     - 18.54 met
   * - gain_step_db
     - gain_step, at least 15 dB
     - 44.312 met
     - 44.652 met
     - 45.737 met
     - 46.494 met
     - 45.026 met
     - 46.511 met
     - 45.134 met
     - 46.562 met
   * - power_mw
     - power, at most 11 mW (holds at tt only)
     - 7.9497 met
     - 9.2909 met
     - 8.247 met
     - 9.5733 met
     - 8.5055 met
     - 8.9713 met
     - 8.2384 met
     - 9.2629 met
   * - power_lg_mw
     - low_gain_power, at most 11 mW (holds at tt only)
     - 10.085 met
     - 12.095 missed
     - 10.094 met
     - 12.181 missed
     - 10.645 met
     - 11.25 missed
     - 9.843 met
     - 12.189 missed
   * - cg_strong_db
     - no row
     - 14.588
     - 22.19
     - 17.808
     - 18.629
     - 19.245
     - 19.827
     - 17.548
     - 21.438
   * - cg_compression_db
     - small_signal, at most 0.2 dB
     - 0.011 met
     - 0.0269 met
     - 0.0241 met
     - 0.0255 met
     - 0.0233 met
     - 0.0266 met
     - 0.0229 met
     - 0.0325 met
   * - cg_35dbm_db
     - no row
     - 14.487
     - 21.934
     - 17.659
     - 18.469
     - 19.04
     - 19.601
     - 17.396
     - 21.138
   * - cg_compression_35dbm_db
     - compression_high_gain, at most 1 dB
     - 0.1122 met
     - 0.2829 met
     - 0.1728 met
     - 0.1847 met
     - 0.2291 met
     - 0.2529 met
     - 0.1753 met
     - 0.3319 met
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
     - 38.747 met
     - 22.824 met
     - 29.405 met
     - 30.588 met
     - 28.979 met
     - 31.111 met
     - 29.711 met
     - 30.304 met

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
     - 140 met
     - 230 met
     - 160 met
     - 200 met
     - 210 met
     - 190 met
     - 180 met
     - 200 met
   * - settle_to_high_ns
     - mode_settling_to_high, at most 1000 ns
     - 440 met
     - 470 met
     - 360 met
     - 390 met
     - 360 met
     - 470 met
     - 360 met
     - 430 met
   * - peak_device_v
     - mode_device_voltage, at most 1.95 V
     - 1.7201 met
     - 1.9224 met
     - 1.7213 met
     - 1.9218 met
     - 1.8228 met
     - 1.8231 met
     - 1.7212 met
     - 1.9247 met
   * - bias_cascode_droop_mv
     - mode_bias_droop, at most 100 mV
     - 22.881 met
     - 31.133 met
     - 29.41 met
     - 31.259 met
     - 29.505 met
     - 29.148 met
     - 29.818 met
     - 28.893 met
   * - m1_current_min_ma
     - no row
     - 2.8425
     - 2.954
     - 2.94
     - 3.0523
     - 2.8481
     - 3.0384
     - 2.9407
     - 2.9533
   * - m1_current_max_ma
     - no row
     - 4.0813
     - 4.4174
     - 4.0107
     - 4.4095
     - 4.0212
     - 4.2901
     - 3.869
     - 4.4793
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
     - 0.9067 met
     - 0.8771 met
     - 0.9027 met
     - 0.8879 met
     - 0.8746 met
     - 0.9198 met
     - 0.9098 met
     - 0.8866 met
   * - m1_current_ratio_lg_hg
     - no row
     - 1.4358
     - 1.4954
     - 1.3642
     - 1.4446
     - 1.4119
     - 1.4119
     - 1.3157
     - 1.5167
   * - node_b_undershoot_v
     - node_b_undershoot, at most 0.1 V
     - 0.0145 met
     - 0.0404 met
     - 0.0385 met
     - 0.0369 met
     - 0.0481 met
     - 0.0118 met
     - 0.0357 met
     - 0.0204 met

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
     - 1.9308 met
     - 2.0165 missed
     - 1.7581 met
     - 1.9454 met
     - 1.8591 met
     - 1.8491 met
     - 1.7983 met
     - 1.9534 missed

Runs
----

The figures come from `signoff sim` on the generated configuration
build/crossings/schematic/crossings.toml, which includes signoff/frontend.toml
and adds the crossings as corners. Each crossing is one command, with at most
2 simulations at once, and the figures are those that signoff printed. The
script ran with --netlist schematic. The netlist of every run is the schematic
of core, mixer, if_buffer::

    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner ss_cold_low_rc -j 2 --schematic --out build/crossings/schematic/ss_cold_low_rc
    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner ff_cold_high_rc -j 2 --schematic --out build/crossings/schematic/ff_cold_high_rc
    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner ff_hot_1v7 -j 2 --schematic --out build/crossings/schematic/ff_hot_1v7
    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner ff_hot_1v9 -j 2 --schematic --out build/crossings/schematic/ff_hot_1v9
    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner sf -j 2 --schematic --out build/crossings/schematic/sf
    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner fs -j 2 --schematic --out build/crossings/schematic/fs
    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner tt_hot_1v7 -j 2 --schematic --out build/crossings/schematic/tt_hot_1v7
    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner tt_cold_1v9 -j 2 --schematic --out build/crossings/schematic/tt_cold_1v9
