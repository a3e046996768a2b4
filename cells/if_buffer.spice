.subckt if_buffer mix_p mix_n if_p if_n bias_buffer vdd vss

* differential pair
* 5 mS at 0.4 mA
xinp if_n mix_p tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6
xinn if_p mix_n tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6
cw_tail tail vss 10f

* tail mirror
* 0.8 mA, 16x the reference
xtail tail bias_buffer vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=18.6 as=18.6 pd=137.3 ps=137.3
cw_bias_buffer bias_buffer vss 10f

* loads
* 200 ohm, 800 MHz pole with 1 pF
xrlp vdd if_p vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xrln vdd if_n vss sky130_fd_pr__res_high_po w=5.73 l=2.24
cw_if_p if_p vss 20f
cw_if_n if_n vss 20f

.ends if_buffer
