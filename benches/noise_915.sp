lna noise figure of the 915 mhz channel at lna_out_915, high gain
.include ../cells/frontend_915.spice
.include fixture_915.spice
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice's noise analysis runs on its default solver only
option sparse
noise v(lna_out_915) vrf lin 14 902e6 928e6
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
