* sources and loads around the whole front end for a change from the 915 MHz
* channel back to the 2.44 GHz one at 200 ns, both los running, with the
* tones of the change to 915 MHz mirrored
vdd vdd 0 {vdd}
vss vss 0 0

vrf1 rf_a 0 sin(0 0.63246 2.45e9 0)
vrf2 rf_b rf_a sin(0 -0.63246 2.45e9 160n)
vrf3 rf_src rf_b sin(0 2m 2.44e9 200n)
rrf rf_src rf_in 50

vrf9151 rf_915_a 0 sin(0 2m 915e6 0)
vrf9152 rf_915_b rf_915_a sin(0 -2m 915e6 200n)
vrf9153 rf_915_src rf_915_b sin(0 0.63246 925e6 240n)
rrf915 rf_915_src rf_in_915 50

vlop lo_p_src 0 pulse(-0.4 0.4 -35p 70p 70p 163.645p 467.29p)
vlon lo_n_src 0 pulse(0.4 -0.4 -35p 70p 70p 163.645p 467.29p)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50
vlo915p lo_915_p_src 0 pulse(-0.4 0.4 -35p 70p 70p 743.008p 1626.016p)
vlo915n lo_915_n_src 0 pulse(0.4 -0.4 -35p 70p 70p 743.008p 1626.016p)
rlo915p lo_915_p_src lo_915_p 50
rlo915n lo_915_n_src lo_915_n 50

iref vdd iref 100u
vlg low_gain_src 0 0
rlg low_gain_src low_gain 1k
vband band_915_src 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rband band_915_src band_915 1k

cifp if_p 0 1p
cifn if_n 0 1p
