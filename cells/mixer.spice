.subckt mixer lna_out lo_p lo_n drain_p drain_n mix_p mix_n bias_mixer bias_lo vdd vss

* rf input and gm stage
* 0.8 pF, 6x the gm gate
xcin lna_out gate sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 5 kohm, 5 ns with the coupling capacitor
xrbias bias_mixer gate vss sky130_fd_pr__res_high_po w=0.69 l=10
* 0.7 mA, 14x the reference. more gain ahead of the buffer lowers the
* high-gain p1db, which the low-gain p1db must stay 12 dB above now that m2
* stays off at a strong input, and the buffer's smaller tail pays for it
xgm tail gate vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.25 nf=14 ad=20.3 as=20.3 pd=148.1 ps=148.1
cw_gate gate vss 5f
cw_tail tail vss 10f

* switching pair
* 90 % steered at 0.2 V differential
xswp drain_p gate_p tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6
xswn drain_n gate_n tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6

* lo coupling and gate bias
* 0.3 pF, 10x the switch gate
xclop lo_p gate_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xclon lo_n gate_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* 5 kohm, 2 ns settling
xrglp bias_lo gate_p vss sky130_fd_pr__res_high_po w=0.69 l=10
xrgln bias_lo gate_n vss sky130_fd_pr__res_high_po w=0.69 l=10
* 1.8 pF bypass
xcbyp bias_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_gate_p gate_p vss 5f
cw_gate_n gate_n vss 5f

* loads
* 700 ohm, 0.21 V drop at 0.3 mA
xrlp vdd drain_p vss sky130_fd_pr__res_high_po w=2.85 l=4.88
xrln vdd drain_n vss sky130_fd_pr__res_high_po w=2.85 l=4.88

* two-pole lo filter
* 0.5 pF first pole
xc1p drain_p vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc1n drain_n vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* 800 ohm series
xr2p drain_p mix_p vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xr2n drain_n mix_n vss sky130_fd_pr__res_high_po w=1.41 l=2.27
* 0.25 pF plus the buffer gate
xc2p mix_p vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xc2n mix_n vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
cw_drain_p drain_p vss 10f
cw_drain_n drain_n vss 10f
cw_mix_p mix_p vss 15f
cw_mix_n mix_n vss 15f

.ends mixer
