* gain-mode branch: m3 at the notch node, cascode-gate switch
.subckt mode notch cascode_gate lna_out low_gain bias_cascode release_ref iref pref enable enable_b m3_gate nand_out vdd vss

* pin receiver with about 0.3 V of hysteresis around mid-rail, so that a
* slow or noisy pin gives one clean edge. pin_buf feeds back through 120
* kohm against the pin's 20 kohm. plain inverters only, since a pin edge
* kicks the floating midpoint of a stacked schmitt past the supply
xrpin low_gain pin_in vss sky130_fd_pr__res_high_po w=0.35 l=20
xrfb pin_buf pin_in vss sky130_fd_pr__res_high_po w=0.35 l=120
xcpin pin_in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmi1p pin_b pin_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1n pin_b pin_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi4p pin_buf pin_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4n pin_buf pin_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* long channels and the mim slow high_gain's edge, which would otherwise
* kick the weakly held nodes that follow past the supply
xmi5p high_gain pin_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi5n high_gain pin_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
xmct compare_tail iref compare_foot vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
* on only while high gain is asked for on the selected channel, so that ready
* stays low in low gain, where m2's gate follows the notch node and can sit
* near release_ref
xmcen compare_foot enable compare_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmchl compare_gate high_gain vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmca compare cascode_gate compare_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb vdd release_ref compare_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3 uA load, and 1 uA more until ready rises. the release threshold is the
* 4 uA one, and ready then holds until the cascode_gate side falls under
* 3 uA, so a slow supply ramp or a noisy input gives one edge
xmcl compare pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmch hysteresis pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmchs compare ready hysteresis vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp ready compare vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn ready compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate capacitance that holds ready against nand_out's edge, which kicked it
* past 1.95 V at ff_cold. a mim would need a lane beside switch_drive's
xmcrd vss ready vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nand of high_gain and ready, held low while the channel is off so that
* m3 stays off
xmnep nand_top enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnap nand_out high_gain nand_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbp nand_out ready nand_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate capacitance on the stack's top, which floats while the channel is off
* and both inputs are high, so that the enable's edge cannot kick it past the
* supply through the enable device
xmntc vss nand_top vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* high_gain's device at the output, so that ready's device holds the stack's
* midpoint at vss when high_gain falls, instead of leaving it to float
xmnan nand_out high_gain nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbn nand_mid ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate capacitance on the midpoint, which floats in low gain, so that ready's
* falling edge cannot pull it below ground
xmnmc vss nand_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnen nand_out enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the damper's follower bootstraps nand_out past the supply when its source
* rises, unless the node carries some capacitance of its own
xcnand nand_out vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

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
* conducts. the weak pull-up puts the m3_gate threshold near 0.65 V. held
* high while the channel is off, which parks m2's gate at vss
xmo1p nor_mid high_gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper, about 1 uA. the midpoint floats in high gain and a slow pin ramp
* otherwise leaves it below ground
xmokp nor_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo2p switch_drive m3_gate nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo1n switch_drive high_gain nor_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2n switch_drive m3_gate nor_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmofn nor_foot enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmofp switch_drive enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
* in low gain m2's gate follows the notch node, which is node b's dc level,
* so m2 stays off when m1's current rectifies at a strong input and pulls
* node b down through the drop
xmswn cascode_gate switch_drive notch vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32
* m2 gate bypass, 1 pF, 5x m2's gate
xcbyp cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends mode
