lna response from rf_in to lna_out in both modes
.include ../cells/frontend.spice
.include fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply_now = v(vdd)
set supply = $&supply_now

* gain is taken against the available voltage, half the source's 1 V
ac lin 301 1e9 4e9
let gain = 2 * v(lna_out)
wrdata response_hg.txt gain

alter vlg dc = $supply
ac lin 301 1e9 4e9
let gain = 2 * v(lna_out)
wrdata response_lg.txt gain
.endc
.end
