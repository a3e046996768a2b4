* lumped coil, series loss from the q stated at f
.subckt coil a b l=1n q=10 f=2.44e9
l1 a mid {l}
r1 mid b {2*3.141592653589793*f*l/q}
.ends coil
