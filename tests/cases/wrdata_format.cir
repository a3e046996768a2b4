rc divider, transient and ac vectors through wrdata
V1 in 0 dc 0 ac 1 sin(0 1 100meg)
R1 in out 50
C1 out 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 20n 0 10p
wrdata wrdata_tran.txt v(in) v(out)
ac dec 10 1e6 1e10
let gain_db = db(v(out))
wrdata wrdata_ac.txt v(out) gain_db
.endc
.end
