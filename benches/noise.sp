lna noise figure at lna_out, high gain
.include ../cells/frontend.spice
.options sparse

vdd vdd 0 {vdd}
vss vss 0 0
xfe rf_in if_p if_n lo_p lo_n iref low_gain vdd vss frontend

* the source resistor is noiseless, its 290 K noise is added in the figure
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50 noisy=0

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
noise v(xfe.lna_out) vrf lin 9 2.40e9 2.48e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
