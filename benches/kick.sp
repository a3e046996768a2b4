kick of m2's gate with inductance in the return of its bypass
.include ../cells/frontend.spice
.include fixture.spice

* 2 mA for 50 ps into m2's gate, 1 ns after the start
ikick 0 xcore.cascode_gate pulse(0 2m 1n 1p 1p 50p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high gain, lo held at its mean, no rf
alter @vlop[pulse] = [ 0 0 0 1p 1p 1 2 ]
alter @vlon[pulse] = [ 0 0 0 1p 1p 1 2 ]
alter @vrf[sin] = [ 0 0 2.44e9 ]

* the run fails here if the patched cells lack the inductor
let return_nh = @l.xcore.xmode.lbypass_return[inductance] * 1e9
echo "bypass_return_nh = $&return_nh"

save v(xcore.cascode_gate)
tran 2p 201n 0 2p
wrdata kick.txt v(xcore.cascode_gate)
.endc
.end
