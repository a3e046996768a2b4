lna two-port of the 915 mhz channel from rf_in_915 to lna_out_915, both modes
.include ../cells/frontend_915.spice
.include fixture_915.spice

* port 1 is the rf source, port 2 sits at lna_out_915 through a bias tee, 50 ohm each
vp2 port2_src 0 dc 0 ac 0
rp2 port2_src port2 50
ctee port2 lna_out_915 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let supply_now = v(vdd)
set supply = $&supply_now

* each port driven in turn with 2 V open circuit, so the incident wave is 1 V
alter vrf ac = 2
ac dec 40 1e8 2e10
wrdata stability_hg_port1.txt v(rf_in_915) v(port2)
alter vrf ac = 0
alter vp2 ac = 2
ac dec 40 1e8 2e10
wrdata stability_hg_port2.txt v(rf_in_915) v(port2)

alter vlg dc = $supply
ac dec 40 1e8 2e10
wrdata stability_lg_port2.txt v(rf_in_915) v(port2)
alter vrf ac = 2
alter vp2 ac = 0
ac dec 40 1e8 2e10
wrdata stability_lg_port1.txt v(rf_in_915) v(port2)
.endc
.end
