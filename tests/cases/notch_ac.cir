series lc notch with loss, shunting a node fed from 50 ohm
V1 in 0 dc 0 ac 1
Rs in mid 50
Rloss mid a 2
L1 a b 5n
C1 b 0 1.5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 2001 1e9 3e9
wrdata notch_ac.txt v(mid)
.endc
.end
