input match in both modes
.include ../cells/frontend.spice
.include fixture.spice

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
