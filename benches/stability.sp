lna two-port from rf_in to lna_out, both modes
.include ../cells/frontend.spice

vdd vdd 0 {vdd}
vss vss 0 0
xfe rf_in if_p if_n lo_p lo_n iref low_gain vdd vss frontend

* port 1 at rf_in, port 2 at lna_out through a bias tee, 50 ohm each
vp1 port1_src 0 dc 0 ac 2
rp1 port1_src rf_in 50
vp2 port2_src 0 dc 0 ac 0
rp2 port2_src port2 50
ctee port2 xfe.lna_out 1u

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

* each port driven in turn with 2 V open circuit, so the incident wave is 1 V
ac dec 40 1e8 2e10
wrdata stability_hg_port1.txt v(rf_in) v(port2)
alter vp1 ac = 0
alter vp2 ac = 2
ac dec 40 1e8 2e10
wrdata stability_hg_port2.txt v(rf_in) v(port2)

alter vlg dc = $supply
ac dec 40 1e8 2e10
wrdata stability_lg_port2.txt v(rf_in) v(port2)
alter vp1 ac = 2
alter vp2 ac = 0
ac dec 40 1e8 2e10
wrdata stability_lg_port1.txt v(rf_in) v(port2)
.endc
.end
