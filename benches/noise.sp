lna noise figure at lna_out, high gain
.include ../cells/frontend.spice
.include fixture.spice
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice's noise analysis runs on its default solver only
option sparse
noise v(lna_out) vrf lin 9 2.40e9 2.48e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
