input match of the 915 mhz channel in both modes
.include ../cells/frontend_915.spice
.include fixture_915.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply_now = v(vdd)
set supply = $&supply_now

* 2 MHz steps over 902 to 928 MHz
ac lin 14 902e6 928e6
let zin = v(rf_in_915)/(-i(vrf))
wrdata match_hg.txt zin

alter vlg dc = $supply
ac lin 14 902e6 928e6
let zin = v(rf_in_915)/(-i(vrf))
wrdata match_lg.txt zin
.endc
.end
