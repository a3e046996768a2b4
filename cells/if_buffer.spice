.subckt if_buffer mix_p mix_n if_p if_n bias_buffer vdd vss

* degenerated differential pair
* 0.33 mA a side, 107 ohm between the sources. the full-scale output is the
* 0.65 mA tail times the 186 ohm loads, 120 mV, and the degeneration keeps
* the pair linear to within 1 dB up to most of it. the tail sets the
* high-gain p1db, which must sit 12 dB under the low-gain p1db at
* ss_hot_low_rc
xinp if_n mix_p source_p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5
xinn if_p mix_n source_n vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5
xrdeg source_p source_n vss sky130_fd_pr__res_high_po w=5.73 l=0.6
cw_source_p source_p vss 10f
cw_source_n source_n vss 10f

* split tail, 6.5x the 50 ua reference each
xtailp source_p bias_buffer vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.5 nf=6 ad=7.54 as=7.54 pd=55.5 ps=55.5
xtailn source_n bias_buffer vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.5 nf=6 ad=7.54 as=7.54 pd=55.5 ps=55.5
cw_bias_buffer bias_buffer vss 10f

* loads
* 186 ohm, with the 1 pF pins the output pole sits near 850 mhz at tt and
* 730 mhz at ss_hot, above the 700 mhz bandwidth row
xrlp vdd if_p vss sky130_fd_pr__res_high_po w=5.73 l=2.0
xrln vdd if_n vss sky130_fd_pr__res_high_po w=5.73 l=2.0
cw_if_p if_p vss 20f
cw_if_n if_n vss 20f

.ends if_buffer
