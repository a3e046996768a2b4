.subckt if_buffer mix_p mix_n if_p if_n bias_buffer vdd vss

* degenerated differential pair
* 0.55 mA a side, 107 ohm between the sources. the full-scale output is the
* 1.1 mA tail times the 200 ohm loads, and the degeneration keeps the pair
* linear up to about 0.7 of it, so the high-gain input p1db sits near -28 dBm
xinp if_n mix_p source_p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5
xinn if_p mix_n source_n vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5
xrdeg source_p source_n vss sky130_fd_pr__res_high_po w=5.73 l=0.6
cw_source_p source_p vss 10f
cw_source_n source_n vss 10f

* split tail, 11x the 50 ua reference each
xtailp source_p bias_buffer vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5
xtailn source_n bias_buffer vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5
cw_bias_buffer bias_buffer vss 10f

* loads
xrlp vdd if_p vss sky130_fd_pr__res_high_po w=5.73 l=2.0
xrln vdd if_n vss sky130_fd_pr__res_high_po w=5.73 l=2.0
cw_if_p if_p vss 20f
cw_if_n if_n vss 20f

.ends if_buffer
