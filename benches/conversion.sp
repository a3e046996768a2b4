conversion gain, image, low gain and power
.include ../cells/frontend.spice

vdd vdd 0 {vdd}
vss vss 0 0
xfe rf_in if_p if_n lo_p lo_n iref low_gain vdd vss frontend

* rf from 50 ohm, amplitude set per run
vrf rf_src 0 dc 0 sin(0 2m 2.44e9)
rrf rf_src rf_in 50

* lo trapezoid, 0.8 V peak to peak, 70 ps edges, starts at its mean
vlop lo_p_src 0 pulse(-0.4 0.4 -35p 70p 70p 163.645p 467.29p)
vlon lo_n_src 0 pulse(0.4 -0.4 -35p 70p 70p 163.645p 467.29p)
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
save v(if_p) v(if_n) v(xfe.mix_p) v(xfe.mix_n) i(vdd) v(vdd)

* high gain, 2.44 GHz at -50 dBm
tran 2p 100n 0 5p
wrdata hg_wanted.txt v(if_p) v(if_n) v(xfe.mix_p) v(xfe.mix_n) i(vdd) v(vdd)
let supply_now = v(vdd)[0]
set supply = $&supply_now

* high gain, image at -50 dBm
alter @vrf[sin] = [ 0 2m 1.84e9 ]
tran 2p 100n 0 5p
wrdata hg_image.txt v(if_p) v(if_n)

* high gain, 2.44 GHz at -44 dBm
alter @vrf[sin] = [ 0 4m 2.44e9 ]
tran 2p 100n 0 5p
wrdata hg_strong.txt v(if_p) v(if_n)

* low gain, 2.44 GHz at -30 dBm
alter vlg dc = $supply
alter @vrf[sin] = [ 0 20m 2.44e9 ]
tran 2p 100n 0 5p
wrdata lg_wanted.txt v(if_p) v(if_n)

* low gain, image at -30 dBm
alter @vrf[sin] = [ 0 20m 1.84e9 ]
tran 2p 100n 0 5p
wrdata lg_image.txt v(if_p) v(if_n)
.endc
.end
