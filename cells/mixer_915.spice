.subckt mixer_915 lna_out_915 lo_915_p lo_915_n drain_p drain_n bias_mixer_915 bias_lo vdd vss

* rf gm stage
* 0.8 pF coupling and 5 kohm bias as in the 2.44 ghz mixer, about 0.53 mA
xcin lna_out_915 gate_rf sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrbias bias_mixer_915 gate_rf vss sky130_fd_pr__res_high_po w=0.69 l=10
xgm tail_rf gate_rf vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=12 ad=17.4 as=17.4 pd=126.9 ps=126.9
cw_gate_rf gate_rf vss 5f
cw_tail_rf tail_rf vss 10f

* balancing gm stage
* the 615 mhz lo passes the shared two-pole filter, so a second stage with its
* gate ac grounded carries the same current through a cross-coupled pair and
* cancels the lo fundamental on the loads. keep the two stages identical
xcground gate_dummy vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrbias_dummy bias_mixer_915 gate_dummy vss sky130_fd_pr__res_high_po w=0.69 l=10
xgm_dummy tail_dummy gate_dummy vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=12 ad=17.4 as=17.4 pd=126.9 ps=126.9
cw_gate_dummy gate_dummy vss 5f
cw_tail_dummy tail_dummy vss 10f
cw_bias_mixer_915 bias_mixer_915 vss 10f

* switching pairs
* the loads carry both stages' current, which leaves each switch about 0.43 V
* at ss_cold
xswp drain_p gate_p tail_rf vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6
xswn drain_n gate_n tail_rf vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6
xswp_dummy drain_n gate_p tail_dummy vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6
xswn_dummy drain_p gate_n tail_dummy vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6

* lo coupling and gate bias
* 0.6 pF, twice the 2.44 ghz mixer's, so that with 5 kohm the gates droop
* only about 50 mV over a half period of the 615 mhz lo
xclop lo_915_p gate_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xclon lo_915_n gate_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xrglp bias_lo gate_p vss sky130_fd_pr__res_high_po w=0.69 l=10
xrgln bias_lo gate_n vss sky130_fd_pr__res_high_po w=0.69 l=10
xcbyp bias_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_gate_p gate_p vss 10f
cw_gate_n gate_n vss 10f

* route to the shared loads
cw_drain_p drain_p vss 10f
cw_drain_n drain_n vss 10f

.ends mixer_915
