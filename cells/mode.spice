* gain-mode branch: m3 at the notch node, cascode-gate switch
.subckt mode notch cascode_gate low_gain bias_cascode vdd vss

* open pin reads as high gain, about 2 uA
xmpd low_gain vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pin inverter, the one threshold seen from the pin
xmi1p high_gain low_gain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1n high_gain low_gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* m3 gate drive
* 10 kohm into the mim and m3's gate gives about 5 ns, so the notch node
* rises slowly enough that l2 and c_par do not ring node b over the supply
xrg high_gain m3_gate vss sky130_fd_pr__res_high_po w=0.35 l=10.8
xcg m3_gate vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* mode device, carries m1's whole current in low gain. about 55 ohm on, which
* stays well above c3's reactance at 1.84 GHz, so the notch survives in low gain
xm3 notch m3_gate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=123.5 ps=143.5

* switch drive
* a weak pull-up puts this stage's threshold near 0.6 V, below the level at
* which m3 starts to conduct, so m2 is never released before m3 is on
xmi2p switch_drive high_gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2n switch_drive high_gain vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode-gate switch
* 80 kohm limits the recharge of the gate bypass to about 16 uA
xrsw bias_cascode switch_feed vss sky130_fd_pr__res_high_po w=0.35 l=86
xmswp cascode_gate switch_drive switch_feed vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmswn cascode_gate switch_drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* m2 gate bypass
xcbyp cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

cw_m3_gate m3_gate vss 10f
.ends mode
