* 915 mhz inductively degenerated cascode lna, notch network at the cascode node
.subckt lna_915 gate source cascode notch lna_out cascode_gate bias_gate enable enable_b m3_gate vdd vss

* input
* dc block, 7.8 pF, about 5x the gate-source total
xcdc1 gate g1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcdc2 gate g1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcdc3 gate g1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcdc4 gate g1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcdc5 gate g1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* gate-source mim, 1.35 pF, with lg of 18 nH and ls of 2.3 nH. it lowers
* the input q, so that 0 dBm in low gain swings the gate little enough to
* keep m1's gate and source within 1.95 V at the low-c corners. 0.98 pF put
* 2.03 V there, and 1.8 pF cost 1 dB of noise figure and left 12.2 dB of
* conversion gain at ss_hot
xcgs g1 source sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* gate bias, 16 kohm, through its own pass switch from the shared replica.
* the gate re-biases into the dc block on each band change, and 61 or 31
* kohm with a 1 um pass switch left m1' short of its current 2.2 us after
* the change at ss_hot. 16 kohm costs about 0.2 dB of noise figure
xmpass bias_feed enable bias_gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb bias_feed g1 vss sky130_fd_pr__res_high_po w=0.35 l=15

* m1's gate and node b at vss while the channel is off, about 110 ohm and 2 kohm
* 0 dBm at this pin swings m1's gate by 0.4 V against the hold, so the hold
* is mostly resistor and its switch wide enough that the switch's drain
* stays within 40 mV of vss at 1.9 V. the switch's gate sits on its own mim,
* because the selected channel's gate swing would kick enable_b through it
xrhold g1 hold_mid vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xmhold_gate hold_mid hold_gate vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xrhold_gate enable_b hold_gate vss sky130_fd_pr__res_high_po w=0.35 l=2
xchold hold_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmhold_b cascode enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain device, the 2.44 ghz m1, so that the shared replica sets its 3 mA
xm1 cascode g1 source vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=96 ad=27.84 as=28.42 pd=219.8 ps=224.4

* gate stopper, 17 ohm, as m2's
xrstop1 cascode_gate m2_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrstop2 cascode_gate m2_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrstop3 cascode_gate m2_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrstop4 cascode_gate m2_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrstop5 cascode_gate m2_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrstop6 cascode_gate m2_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* cascode
xm2 lna_out m2_gate cascode vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=96 ad=27.84 as=28.42 pd=219.8 ps=224.4

* notch capacitors
* c_b, 0.98 pF, about 2 pF at node b with m1's drain, m2's source and the
* wiring, which puts the pole near 917 MHz with l2 of 17 nH
xcb1 cascode vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* c3, 14.3 pF, with m3's drain and the wiring puts the series zero near 314 MHz
xc3a notch vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc3b notch vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc3c notch vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc3d notch vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc3e notch vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc3f notch vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc3g notch vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc3h notch vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc3i notch vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* low-gain damping across l2, 17 ohm and a transmission gate, about 45 ohm
* in all. with m2 off, node b is otherwise a tank of a few hundred ohms that
* detunes the match and swings past the supply at a strong input. the pfet
* alone fades when the notch node sags at 0 dBm, so an nfet runs beside it.
* the pfet is low-vt, at that kind's shortest length of 0.35 um. at ss_cold
* the notch node sits near 1.0 V, where a standard pfet left about 140 ohm
* across l2 and its resistance moved with node b's swing, which took the
* low-gain gain 1 dB down at -18 dbm
xrdamp1 cascode damp_mid vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdamp2 cascode damp_mid vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdamp3 cascode damp_mid vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdamp4 cascode damp_mid vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdamp5 cascode damp_mid vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdamp6 cascode damp_mid vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xmdampp damp_mid damp_gate_p notch notch sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14
xmdampn damp_mid damp_gate_n notch vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* damping switch drive, from m3's gate. the switch channels couple node b's
* swing into their gates, so each gate sits on its own mim behind a resistor
xmdi1p damp_on m3_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdi1n damp_on m3_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* on selection the notch node rises to the supply in about 90 ns with the
* pfet's gate still high, and the pfet's gate capacitance pushes a few tens of
* ua into its gate. through 3 kohm and a 2 um pull-up that lifted the gate 0.1 V
* past the supply at ff_cold, so the pfet's gate has 390 ohm, 7.2 pF and a
* 16 um pull-up, which still keep 0 dbm's swing at its gate off the inverter
xmdi2p damp_off damp_on vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xmdi2n damp_off damp_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xrgn damp_on damp_gate_n vss sky130_fd_pr__res_high_po w=0.35 l=2
xcgn damp_gate_n vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrgp damp_off damp_gate_p vss sky130_fd_pr__res_high_po w=1.41 l=0.51
xcgp1 damp_gate_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgp2 damp_gate_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgp3 damp_gate_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgp4 damp_gate_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* load
* 7.3 pF with ld of 4 nH and 230 ohm across the tank, about 109 ohm at a
* loaded q near 5. a coil-limited tank of 2 nH lost 5 dB at ss_hot, detuned
* by the mim corner
xcl1 lna_out vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2 lna_out vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl3 lna_out vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl4 lna_out vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrload lna_out vdd vss sky130_fd_pr__res_high_po w=5.73 l=2.8
* low-gain feed, 0.2 pF. the 100 ohm in series damps the loop that the feed
* closes around m2, which took mu under 1 near 4 GHz. a larger feed lets
* lna_out swing past 1.95 V at 0 dBm in low gain
xclg feed_mid lna_out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrfeed cascode feed_mid vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* wire loads
cw_gate_g1 gate g1 100f
cw_g1 g1 vss 20f
cw_g1_source g1 source 20f
cw_bias_feed bias_feed vss 10f
cw_hold_mid hold_mid vss 10f
cw_hold_gate hold_gate vss 10f
cw_source source vss 20f
cw_cascode cascode vss 60f
cw_cascode_source cascode source 38f
cw_cascode_out cascode lna_out 46f
cw_m2_gate m2_gate vss 10f
cw_damp_mid damp_mid vss 20f
cw_damp_on damp_on vss 10f
cw_damp_off damp_off vss 10f
cw_damp_gate_n damp_gate_n vss 20f
cw_damp_gate_p damp_gate_p vss 20f
cw_notch notch vss 250f
cw_feed_mid feed_mid vss 10f
cw_lna_out lna_out vss 20f
cw_lna_out_vdd lna_out vdd 100f
.ends lna_915
