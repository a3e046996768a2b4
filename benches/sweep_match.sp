input match in both modes, 1.5 to 3.5 GHz
.include ../cells/frontend.spice
.include fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply_now = v(vdd)
set supply = $&supply_now

* 10 MHz steps, so 2.40, 2.44 and 2.48 GHz are sweep points
ac lin 201 1.5e9 3.5e9
let zin = v(rf_in)/(-i(vrf))
wrdata sweep_match_hg.txt zin

alter vlg dc = $supply
ac lin 201 1.5e9 3.5e9
let zin = v(rf_in)/(-i(vrf))
wrdata sweep_match_lg.txt zin
.endc
.end
