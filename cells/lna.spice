* inductively degenerated cascode lna, notch network at the cascode node
.subckt lna gate source cascode notch lna_out cascode_gate bias_gate enable enable_b damp_on vdd vss

* input
* dc block, about 6x the gate-source total so its corner barely moves the match
xcdc1 gate g1 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
xcdc2 gate g1 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
* gate bias, 56 kohm keeps its noise under 0.05 dB. the pass switch opens
* it while the channel is off, so that the hold below draws nothing
xmpass bias_gate enable rb_feed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb rb_feed g1 vss sky130_fd_pr__res_high_po w=0.35 l=60

* m1's gate and node b at vss while the channel is off, about 5 ohm and
* 2 kohm. a tone at this channel's pin would otherwise swing a floating
* node b past the supply. 0 dBm there swings m1's gate by 0.6 V against a
* 100 ohm hold, 2.4 V from the hold's gate to its drain, so the gate hold is
* 80 um wide and leaves about 50 mV
xmholdg g1 enable_b vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmholdb cascode enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* extra gate-source capacitance, 0.13 pF, sets the match with lg of 8 nH and ls
* of 1.2 nH once the extraction adds the plates' fringe, m1's wiring and the
* gate hold's drain
xcgs g1 source sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0

* gain device, 3 mA, 2 um fingers to keep the gate resistance near 2 ohm
xm1 cascode g1 source vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=96 ad=27.84 as=28.42 pd=219.8 ps=224.4

* gate stopper, 17 ohm. m2's gate shows a few ohms of negative resistance
* from 10 to 16 GHz, where a few hundred pH in the bypass's return resonate.
* 8 ohm still rings for tens of ns with 2 nH at ff_cold, 17 ohm costs 0.12 dB
xrstop1 cascode_gate m2_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrstop2 cascode_gate m2_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrstop3 cascode_gate m2_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrstop4 cascode_gate m2_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrstop5 cascode_gate m2_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrstop6 cascode_gate m2_gate vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* cascode, gm2 of 36 mS with l2 of 2.7 nH gives x = gm2 w l2 = 1.48
xm2 lna_out m2_gate cascode vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=96 ad=27.84 as=28.42 pd=219.8 ps=224.4

* notch capacitors
* c_b, 2.7 pF, tunes node b's pole to 2.44 GHz with l2, the device capacitance
* and about 0.25 pF of extracted wiring
xcb1 cascode vss sky130_fd_pr__cap_mim_m3_1 w=26.1 l=26.1
xcb2 cascode vss sky130_fd_pr__cap_mim_m3_1 w=26.1 l=26.1
* c3, 2.8 pF, with m3's drain and the wiring puts the series zero near 1.7 GHz,
* below the image, which trades a little rejection for noise figure at the
* slow hot corners
xc3a notch vss sky130_fd_pr__cap_mim_m3_1 w=26.4 l=26.4
xc3b notch vss sky130_fd_pr__cap_mim_m3_1 w=26.4 l=26.4

* node b damping in low gain, about 30 ohm to vss through 3.6 pF, on from
* the mode request until m3 is released. with m2 off, l2 and node b's
* capacitance otherwise ring at a strong input and swing node b and the
* notch node below ground
xcdmp1 cascode damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdmp2 cascode damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrdmp1 damp damp_switch vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdmp2 damp damp_switch vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdmp3 damp damp_switch vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdmp4 damp damp_switch vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdmp5 damp damp_switch vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xmdmp damp_switch damp_gate vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=123.5 ps=143.5
* the switch's gate is driven one threshold below the supply by a follower,
* because its drain swings below ground at 0 dBm and a full-swing gate puts
* 2.0 V across it at ff_cold. the follower is low-vt, since a standard one
* left the gate near 0.7 V at ss_cold, where the weak switch let node b dip
* to -0.26 V and put 1.953 V across m2 on the drawn core. about 10 uA pulls
* the gate down and holds it against node b's fall when m3 lets go
xmdfol vdd damp_on damp_gate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdpd damp_gate vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* load
* tank mim, 2.8 pF, with ld of 1.32 nH, the mixer input and the load shunt's drain
xcl1 lna_out vdd sky130_fd_pr__cap_mim_m3_1 w=26.36 l=26.36
xcl2 lna_out vdd sky130_fd_pr__cap_mim_m3_1 w=26.36 l=26.36
* low-gain feed, 18 fF, sets the step by passives. larger, it lets lna_out
* swing past 1.95 V at 0 dBm in low gain
xclg cascode lna_out sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends lna
