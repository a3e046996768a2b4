* inductively degenerated cascode lna, notch network at the cascode node
.subckt lna gate source cascode notch lna_out cascode_gate bias_gate vdd vss

* input
* dc block, about 6x the gate-source total so its corner barely moves the match
xcdc1 gate g1 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
xcdc2 gate g1 sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75
* gate bias, 56 kohm keeps its noise under 0.05 dB
xrb bias_gate g1 vss sky130_fd_pr__res_high_po w=0.35 l=60
* extra gate-source capacitance, 0.14 pF, sets the match with lg of 8 nH and ls
* of 1.2 nH once the extraction adds the plates' fringe and m1's wiring
xcgs g1 source sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4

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

* load
* tank mim, 2.8 pF, with ld of 1.32 nH, the mixer input and the load shunt's drain
xcl1 lna_out vdd sky130_fd_pr__cap_mim_m3_1 w=26.36 l=26.36
xcl2 lna_out vdd sky130_fd_pr__cap_mim_m3_1 w=26.36 l=26.36
* low-gain feed, 18 fF, sets the step by passives. larger, it lets lna_out
* swing past 1.95 V at 0 dBm in low gain
xclg cascode lna_out sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends lna
