* standard sources and loads around the front end, 915 mhz channel selected
vdd vdd 0 {vdd}
vss vss 0 0

* rf from 50 ohm, the source resistor is noiseless for the noise figure
vrf rf_src 0 dc 0 ac 1 sin(0 2m 915e6)
rrf rf_src rf_in_915 50 noisy=0
rterm_rf rf_in 0 50

* 615 mhz lo trapezoid, 0.8 V peak to peak, 70 ps edges, starts at its mean
vlo915p lo_915_p_src 0 pulse(-0.4 0.4 -35p 70p 70p 743.008p 1626.016p)
vlo915n lo_915_n_src 0 pulse(0.4 -0.4 -35p 70p 70p 743.008p 1626.016p)
rlo915p lo_915_p_src lo_915_p 50
rlo915n lo_915_n_src lo_915_n 50

* 2.44 ghz lo stopped
rlop lo_p 0 50
rlon lo_n 0 50

iref vdd iref 100u
vlg low_gain_src 0 0
rlg low_gain_src low_gain 1k
vband band_915_src 0 {vdd}
rband band_915_src band_915 1k

cifp if_p 0 1p
cifn if_n 0 1p
