* gain-mode branch: m3 at the notch node, cascode-gate switch
.subckt mode notch cascode_gate low_gain bias_cascode vdd vss

* open pin reads as high gain, about 2 uA
xmpd low_gain vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pin inverter, the one threshold seen from the pin
* long channels and the mim slow its edge, which would otherwise kick the
* weakly held nodes that follow past the supply
xmi1p high_gain low_gain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1n high_gain low_gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchg high_gain vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* m3 release interlock
* m3 turns off only when high gain is asked for and m2's gate is back up, so
* m1 always has m2 or m3 to carry its current. the weak cascode_gate nfet puts
* that input's threshold near 1.0 V
xmnap nand_out high_gain vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbp nand_out cascode_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbn nand_out cascode_gate nand_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnan nand_mid high_gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* m3 gate drive
xmdp m3_drive nand_out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn m3_drive nand_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 50 kohm into the mim and m3's gate gives about 45 ns. the notch node then
* moves slowly enough that l2 and c_par do not ring node b over the supply in
* low gain, nor below m1's saturation on the return to high gain
xrg m3_drive m3_gate vss sky130_fd_pr__res_high_po w=0.35 l=54
xcg m3_gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* mode device, carries m1's whole current in low gain. about 55 ohm on, which
* stays well above c3's reactance at 1.84 GHz, so the notch survives in low gain
xm3 notch m3_gate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=123.5 ps=143.5

* switch drive
* nor of high_gain and m3_gate, so m2's gate is pulled down only once m3
* conducts. the weak pull-up puts the m3_gate threshold near 0.65 V
xmo1p nor_mid high_gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo2p switch_drive m3_gate nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo1n switch_drive high_gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2n switch_drive m3_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the weakly driven node against coupling from high_gain's edge
xcsd switch_drive vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* cascode-gate switch
* 60 kohm limits the recharge of the gate bypass to about 23 uA, under a third
* of the replica's 125 uA
xrsw bias_cascode switch_feed vss sky130_fd_pr__res_high_po w=0.35 l=60
* transmission gate, the nfet carries the recharge while m2's gate is low and
* the pfet, in its own n-well tied to its source, takes it up to bias_cascode
xmsip switch_drive_b switch_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsin switch_drive_b switch_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmswp cascode_gate switch_drive switch_feed switch_feed sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xmswt switch_feed switch_drive_b cascode_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmswn cascode_gate switch_drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* m2 gate bypass, 1 pF, 5x m2's gate
xcbyp cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends mode
