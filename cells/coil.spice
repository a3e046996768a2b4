* lumped coil, q stated at 2.44 GHz
.subckt coil a b l=1n q=10
l1 a mid {l}
r1 mid b {2*3.141592653589793*2.44e9*l/q}
.ends coil
