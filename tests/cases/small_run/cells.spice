* the stage, as signoff writes a listed cell
.subckt stage in out bias vdd vss
xm1 out in tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ nf=1
xr1 vdd out vss sky130_fd_pr__res_high_po w=0.35 l=10
xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmt tail bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends stage
