rc divider, wrdata layouts that repeat the scale
V1 in 0 dc 0 ac 1 sin(0 1 100meg)
R1 in out 50
C1 out 0 10p
.control
set num_threads=1
set wr_vecnames
tran 10p 2n 0 10p
wrdata tran_multiscale.txt v(in) v(out)
ac dec 10 1e6 1e10
wrdata ac_multiscale.txt v(in) v(out)
set wr_singlescale
wrdata ac_named_scale.txt frequency v(out)
wrdata ac_singlescale.txt v(in) v(out)
setplot tran1
wrdata tran_named_scale.txt time v(out)
.endc
.end
