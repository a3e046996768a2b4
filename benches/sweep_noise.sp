lna noise figure at lna_out, high gain, 1.5 to 3.5 GHz
.include ../cells/frontend.spice
.include fixture.spice
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice's noise analysis runs on its default solver only
option sparse
noise v(lna_out) vrf lin 201 1.5e9 3.5e9
setplot noise1
wrdata sweep_noise.txt inoise_spectrum
.endc
.end
