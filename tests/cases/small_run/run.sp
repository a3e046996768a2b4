* a stage in a subcircuit, a resistor drawn as two bodies in series
.include cells.spice
xcore in out bias vdd vss stage
xra out net_1 vss sky130_fd_pr__res_high_po_0p35 l=5
xrb net_1 load vss sky130_fd_pr__res_high_po_0p35 l=5
r1 load 0 1k
xls source vss coil l=1.2n q=20
.subckt coil a b l=1n q=10 f=2.44e9
l1 a mid {l}
r1 mid b {2*3.141592653589793*f*l/q}
.ends coil
vdd vdd 0 1.8
vss vss 0 0

.control
tran 1n 10n
.endc
.end
