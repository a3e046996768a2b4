* standard sources and loads around the front end
vdd vdd 0 {vdd}
vss vss 0 0

* rf from 50 ohm, the source resistor is noiseless for the noise figure
vrf rf_src 0 dc 0 ac 1 sin(0 2m 2.44e9)
rrf rf_src rf_in 50 noisy=0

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
vband band_915_src 0 0
rband band_915_src band_915 1k
