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
     - 21.47
     - ss_cold_low_rc
     - met
   * - conversion_gain
     - at least 12 dB
     - 21.47
     - ss_cold_low_rc
     - met
   * - conversion_gain_mismatch
     - at least 12 dB
     - not measured
     - none
     - conversion_mismatch is not run at the crossings
   * - noise_figure
     - at most 5 dB
     - 3.025
     - tt_hot_1v7
     - met
   * - image_rejection
     - at least 12 dB
     - 19.231
     - ff_cold_high_rc
     - met
   * - gain_step
     - at least 15 dB
     - 43.664
     - ff_cold_high_rc
     - met
   * - s11_high_gain
     - at most -6 dB
     - -9.0751
     - ss_cold_low_rc
     - met
   * - s11_low_gain
     - at most -6 dB
     - -9.9481
     - ss_cold_low_rc
     - met
   * - p1db_step
     - at least 12 dB
     - not measured
     - none
     - model is not run at the crossings
   * - power
     - at most 11 mW (holds at tt only)
     - 10.37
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
     - 3.025
     - tt_hot_1v7
     - met
   * - s11_high_gain_stretch
     - at most -10 dB (holds at tt only, stretch)
     - -9.0751
     - ss_cold_low_rc
     - missed, 1 of 8 crossings not met
   * - s11_low_gain_stretch
     - at most -10 dB (holds at tt only, stretch)
     - -9.9481
     - ss_cold_low_rc
     - missed, 1 of 8 crossings not met
   * - image_rejection_low_gain
     - at least 12 dB
     - 19.231
     - ff_cold_high_rc
     - met
   * - small_signal
     - at most 0.2 dB
     - 0.164
     - tt_cold_1v9
     - met
   * - dft_window
     - at most 0.1 dB
     - 0.0016
     - ff_cold_high_rc
     - met
   * - lo_residue
     - at most 70 mV
     - 60.329
     - ss_cold_low_rc
     - met
   * - low_gain_power
     - at most 11 mW (holds at tt only)
     - 11.791
     - ff_hot_1v9
     - missed, 3 of 8 crossings not met
   * - mode_settling_to_low
     - at most 1000 ns
     - 270
     - ss_cold_low_rc
     - met
   * - mode_settling_to_high
     - at most 1000 ns
     - 430
     - fs
     - met
   * - mode_device_voltage
     - at most 1.95 V
     - 1.9256
     - tt_cold_1v9
     - met
   * - mode_bias_droop
     - at most 100 mV
     - 31.27
     - ff_hot_1v9
     - met
   * - mode_pin_sweep
     - at least 0.5
     - 1
     - ss_cold_low_rc
     - met
   * - mode_current_dip
     - at least 0.5
     - 0.9156
     - tt_cold_1v9
     - met
   * - node_b_undershoot
     - at most 0.1 V
     - 0.0443
     - sf
     - met
   * - strong_input_device_voltage
     - at most 1.95 V
     - 2.0235
     - ff_cold_high_rc
     - missed, 4 of 8 crossings not met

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
     - -9.0751 met
     - -15.666 met
     - -11.491 met
     - -11.528 met
     - -11.433 met
     - -11.51 met
     - -11.367 met
     - -11.504 met
   * - s11_hg_db
     - s11_high_gain_stretch, at most -10 dB (holds at tt only, stretch)
     - -9.0751 missed
     - -15.666 met
     - -11.491 met
     - -11.528 met
     - -11.433 met
     - -11.51 met
     - -11.367 met
     - -11.504 met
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
     - -9.9481 met
     - -18.365 met
     - -14.3 met
     - -14.84 met
     - -14.547 met
     - -15.051 met
     - -13.989 met
     - -15.343 met
   * - s11_lg_db
     - s11_low_gain_stretch, at most -10 dB (holds at tt only, stretch)
     - -9.9481 missed
     - -18.365 met
     - -14.3 met
     - -14.84 met
     - -14.547 met
     - -15.051 met
     - -13.989 met
     - -15.343 met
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
     - 2.6752 met
     - 1.9027 met
     - 2.9207 met
     - 2.8521 met
     - 2.4822 met
     - 2.4427 met
     - 3.025 met
     - 2.0138 met
   * - nf_db
     - noise_figure_stretch, at most 3.5 dB (holds at tt only, stretch)
     - 2.6752 met
     - 1.9027 met
     - 2.9207 met
     - 2.8521 met
     - 2.4822 met
     - 2.4427 met
     - 3.025 met
     - 2.0138 met
   * - nf_band_max_db
     - no row
     - 3.0048
     - 1.9422
     - 3.0846
     - 3.0113
     - 2.6262
     - 2.5749
     - 3.1931
     - 2.1272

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
     - 21.47 met
     - 28.902 met
     - 24.576 met
     - 25.507 met
     - 26.173 met
     - 26.727 met
     - 24.276 met
     - 28.509 met
   * - cg_hg_db
     - conversion_gain, at least 12 dB
     - 21.47 met
     - 28.902 met
     - 24.576 met
     - 25.507 met
     - 26.173 met
     - 26.727 met
     - 24.276 met
     - 28.509 met
   * - cg_image_db
     - no row
     - -2.7016
     - 9.0423
     - -2.868
     - -1.8066
     - -1.0778
     - -0.1814
     - -3.3841
     - 1.9943
   * - cg_lg_db
     - no row
     - -23.515
     - -14.761
     - -21.302
     - -20.883
     - -18.811
     - -19.569
     - -20.943
     - -17.823
   * - cg_lg_image_db
     - no row
     - -43.087
     - -33.992
     - -43.263
     - -42.279
     - -41.237
     - -41.011
     - -43.507
     - -39.099
   * - image_rejection_hg_db
     - no row
     - 24.172
     - 19.86
     - 27.444
     - 27.314
     - 27.251
     - 26.909
     - 27.661
     - 26.515
   * - image_rejection_lg_db
     - image_rejection_low_gain, at least 12 dB
     - 19.572 met
     - 19.231 met
     - 21.961 met
     - 21.396 met
     - 22.426 met
     - 21.442 met
     - 22.564 met
     - 21.275 met
   * - image_rejection_db
     - image_rejection, at least 12 dB
     - 19.572 met
     - 19.231 met
     - 21.961 met
     - 21.396 met
     - 22.426 met
     - 21.442 met
     - 22.564 met
     - 21.275 met
   * - gain_step_db
     - gain_step, at least 15 dB
     - 44.985 met
     - 43.664 met
     - 45.878 met
     - 46.39 met
     - 44.984 met
     - 46.296 met
     - 45.219 met
     - 46.332 met
   * - power_mw
     - power, at most 11 mW (holds at tt only)
     - 8.5858 met
     - 10.033 met
     - 8.9294 met
     - 10.37 met
     - 9.1921 met
     - 9.7139 met
     - 8.9261 met
     - 10.005 met
   * - power_lg_mw
     - low_gain_power, at most 11 mW (holds at tt only)
     - 9.9706 met
     - 11.453 missed
     - 9.8209 met
     - 11.791 missed
     - 10.404 met
     - 10.951 met
     - 9.7078 met
     - 11.747 missed
   * - cg_strong_db
     - no row
     - 21.419
     - 28.757
     - 24.506
     - 25.43
     - 26.072
     - 26.619
     - 24.21
     - 28.345
   * - cg_compression_db
     - small_signal, at most 0.2 dB
     - 0.0512 met
     - 0.1452 met
     - 0.0694 met
     - 0.0771 met
     - 0.1015 met
     - 0.1084 met
     - 0.0661 met
     - 0.164 met
   * - cg_window_shift_db
     - dft_window, at most 0.1 dB
     - 0.0004 met
     - 0.0016 met
     - 0.0009 met
     - 0.0009 met
     - 0.0008 met
     - 0.0008 met
     - 0.0008 met
     - 0.0008 met
   * - lo_residue_mv
     - lo_residue, at most 70 mV
     - 60.329 met
     - 35.47 met
     - 45.524 met
     - 47.416 met
     - 45.038 met
     - 48.407 met
     - 46.197 met
     - 47.12 met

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
     - 270 met
     - 220 met
     - 200 met
     - 160 met
     - 180 met
     - 200 met
     - 240 met
     - 150 met
   * - settle_to_high_ns
     - mode_settling_to_high, at most 1000 ns
     - 390 met
     - 380 met
     - 300 met
     - 320 met
     - 300 met
     - 430 met
     - 320 met
     - 360 met
   * - peak_device_v
     - mode_device_voltage, at most 1.95 V
     - 1.7201 met
     - 1.9206 met
     - 1.7222 met
     - 1.9227 met
     - 1.8238 met
     - 1.8239 met
     - 1.7221 met
     - 1.9256 met
   * - bias_cascode_droop_mv
     - mode_bias_droop, at most 100 mV
     - 22.884 met
     - 31.136 met
     - 29.432 met
     - 31.27 met
     - 29.51 met
     - 29.154 met
     - 29.838 met
     - 28.895 met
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
     - 3.6425
     - 3.6912
     - 3.4504
     - 3.7872
     - 3.5074
     - 3.7135
     - 3.3866
     - 3.8576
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
     - 0.9372 met
     - 0.9262 met
     - 0.9429 met
     - 0.9322 met
     - 0.9174 met
     - 0.9565 met
     - 0.9502 met
     - 0.9156 met
   * - m1_current_ratio_lg_hg
     - no row
     - 1.2814
     - 1.2496
     - 1.1736
     - 1.2407
     - 1.2315
     - 1.2222
     - 1.1516
     - 1.3062
   * - node_b_undershoot_v
     - node_b_undershoot, at most 0.1 V
     - 0.0116 met
     - 0.0366 met
     - 0.0344 met
     - 0.0333 met
     - 0.0443 met
     - 0.0119 met
     - 0.0311 met
     - 0.0285 met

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
     - 1.9578 missed
     - 2.0235 missed
     - 1.819 met
     - 1.9595 missed
     - 1.8731 met
     - 1.8823 met
     - 1.8513 met
     - 1.9676 missed

Runs
----

The figures come from `signoff sim` on the generated configuration
build/crossings/schematic/crossings.toml, which includes signoff/frontend.toml
and adds the crossings as corners. Each crossing is one command, with at most
2 simulations at once, and the figures are those that signoff printed. The
script ran with --netlist schematic. The netlist of every run is the schematic
of core, mixer, if_buffer. This page was written again from the saved output
of those commands (--replay), once the script told a missed row apart from a
failed run::

    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner ss_cold_low_rc -j 2 --schematic --out build/crossings/schematic/ss_cold_low_rc
    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner ff_cold_high_rc -j 2 --schematic --out build/crossings/schematic/ff_cold_high_rc
    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner ff_hot_1v7 -j 2 --schematic --out build/crossings/schematic/ff_hot_1v7
    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner ff_hot_1v9 -j 2 --schematic --out build/crossings/schematic/ff_hot_1v9
    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner sf -j 2 --schematic --out build/crossings/schematic/sf
    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner fs -j 2 --schematic --out build/crossings/schematic/fs
    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner tt_hot_1v7 -j 2 --schematic --out build/crossings/schematic/tt_hot_1v7
    signoff sim build/crossings/schematic/crossings.toml match noise conversion mode_switch strong_input --corner tt_cold_1v9 -j 2 --schematic --out build/crossings/schematic/tt_cold_1v9
