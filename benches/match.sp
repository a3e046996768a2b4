input match in both modes
.include ../cells/frontend.spice

vdd vdd 0 {vdd}
vss vss 0 0
xfe rf_in if_p if_n lo_p lo_n iref low_gain vdd vss frontend

vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50

vlop lo_p_src 0 dc 0
vlon lo_n_src 0 dc 0
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

iref vdd iref 100u
vlg low_gain_src 0 0
rlg low_gain_src low_gain 1k

cifp if_p 0 1p
cifn if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply_now = v(vdd)
set supply = $&supply_now

ac lin 9 2.40e9 2.48e9
let zin = v(rf_in)/(-i(vrf))
wrdata match_hg.txt zin

alter vlg dc = $supply
ac lin 9 2.40e9 2.48e9
let zin = v(rf_in)/(-i(vrf))
wrdata match_lg.txt zin
.endc
.end
