* three fingers of one device, one drawn the other way round, and a lone device
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.4 ps=2.4 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.6 ps=2.6 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=2.7 as=0.8 ps=2.8 w=2 l=0.15
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=2 l=0.15
X4 a b vss sky130_fd_pr__res_high_po_0p35 l=13.5
C0 a b 1e-15
.ends cell
