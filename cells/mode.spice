* gain-mode branch: m3 at the notch node, cascode-gate switch
.subckt mode notch cascode_gate lna_out low_gain bias_cascode release_ref iref pref vdd vss

* open pin reads as high gain, about 2 uA
xmpd low_gain vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pin inverter, the one threshold seen from the pin
* long channels and the mim slow its edge, which would otherwise kick the
* weakly held nodes that follow past the supply
xmi1p high_gain low_gain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1n high_gain low_gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchg high_gain vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* m3 release interlock
* m3 turns off only when high gain is asked for and m2's gate is back within
* about 60 mV of bias_cascode (release_ref), so m1 always has m2 or m3 to carry
* its current and node b lands near its settled level instead of below it
* comparator, a 10 uA tail mirrored from the reference diode and a 4 uA pmos
* source on the cascode_gate side, so compare falls once that side takes 40 %
* of the tail. the inputs sit near 1.4 V, which leaves no room for a pmos
* mirror. the pair is long and the inverter's pull-down weak, so compare's low
* of 0.5 to 0.7 V still reads as low
xmct compare_tail iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xmca compare cascode_gate compare_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb vdd release_ref compare_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcl compare pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrp ready compare vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn ready compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate capacitance that holds ready against nand_out's edge, which kicked it
* past 1.95 V at ff_cold. a mim would need a lane beside switch_drive's
xmcrd vss ready vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nand of high_gain and ready
xmnap nand_out high_gain vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbp nand_out ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbn nand_out ready nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
xm3 m3_drain m3_gate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=123.5 ps=143.5
* 100 ohm below m3. the drop follows m1's current and holds node b near
* 1.1 V in low gain instead of 1.5 V, which holds the rise of m1's current
* from drain-induced barrier lowering to 38 % at tt instead of 65 %. a
* larger drop sets the low-gain p1db: m1's current rises with a strong input
* and the drop then pulls node b into m1's triode region, about 4 db earlier
* with 200 ohm at ss_hot. four units keep the current density near 0.17 mA/um
xrdrop1 m3_drain notch vss sky130_fd_pr__res_high_po w=5.73 l=5.8
xrdrop2 m3_drain notch vss sky130_fd_pr__res_high_po w=5.73 l=5.8
xrdrop3 m3_drain notch vss sky130_fd_pr__res_high_po w=5.73 l=5.8
xrdrop4 m3_drain notch vss sky130_fd_pr__res_high_po w=5.73 l=5.8

* load shunt, about 70 ohm across the load tank in low gain. it cuts lna_out's
* swing at 0 dBm, which sits on the supply, so that m2's drain stays within
* 1.95 V of its gate and bulk at ff_cold. it follows m3's slow gate
xmsh lna_out m3_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=12.18 pd=84.64 ps=88.87

* switch drive
* nor of high_gain and m3_gate, so m2's gate is pulled down only once m3
* conducts. the weak pull-up puts the m3_gate threshold near 0.65 V
xmo1p nor_mid high_gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo2p switch_drive m3_gate nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo1n switch_drive high_gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2n switch_drive m3_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the weakly driven node against coupling from high_gain's edge
xcsd switch_drive vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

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
* in low gain m2's gate is parked one threshold above ground, so that m2
* catches node b when m1's current peaks at 0 dBm pull it below ground
xmswn cascode_gate switch_drive park vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpk park pref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpkd park park vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* m2 gate bypass, 1 pF, 5x m2's gate
xcbyp cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends mode
