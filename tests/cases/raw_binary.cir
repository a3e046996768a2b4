rc divider written as a binary raw file and as an ascii one
V1 in 0 dc 0 sin(0 1 100meg)
R1 in out 50
C1 out 0 10p
.control
set num_threads=1
tran 10p 20n 0 10p
set filetype=binary
write rc.raw v(in) v(out)
set filetype=ascii
write rc_ascii.raw v(in) v(out)
.endc
.end
