mode switch: settling, device voltages and m1 current across gain-mode changes
.include ../cells/frontend.spice

vdd vdd 0 {vdd}
vss vss 0 0
xfe rf_in if_p if_n lo_p lo_n iref low_gain vdd vss frontend

* 2.44 GHz from 50 ohm, -40 dBm available
vrf rf_src 0 dc 0 sin(0 6.325m 2.44e9)
rrf rf_src rf_in 50

* lo trapezoid, 0.8 V peak to peak, 70 ps edges, starts at its mean
vlop lo_p_src 0 pulse(-0.4 0.4 -35p 70p 70p 163.645p 467.29p)
vlon lo_n_src 0 pulse(0.4 -0.4 -35p 70p 70p 163.645p 467.29p)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

iref vdd iref 100u

* low gain from 200 ns to 1.7 us, 1 ns edges
vlg low_gain_src 0 dc 0 pulse(0 {vdd} 200n 1n 1n 1.499u 10u)
rlg low_gain_src low_gain 1k

cifp if_p 0 1p
cifn if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pin swept slowly, rf and lo at their dc values
op
let supply_now = v(vdd)
let sweep_step = supply_now / 36
set supply = $&supply_now
set sweep_step = $&sweep_step
dc vlg 0 $supply $sweep_step
wrdata mode_switch_dc.txt v(low_gain) v(xfe.xls.mid) v(xfe.cascode) v(xfe.xcore.cascode_gate)

* nets that move with the mode, and the supply
save v(low_gain_src) v(if_p) v(if_n) v(xfe.xls.mid) v(vdd) v(low_gain)
+ v(xfe.gate) v(xfe.xcore.xlna.g1) v(xfe.source) v(xfe.cascode) v(xfe.notch)
+ v(xfe.lna_out) v(xfe.xmixer.gate) v(xfe.xcore.cascode_gate) v(xfe.xcore.bias_gate)
+ v(xfe.xcore.bias_cascode) v(xfe.xcore.xmode.high_gain) v(xfe.xcore.xmode.m3_gate)
+ v(xfe.xcore.xmode.switch_drive) v(xfe.xcore.xmode.switch_feed)
+ v(xfe.xcore.xbias.pref) v(xfe.xcore.xbias.replica_b) v(xfe.xcore.xbias.cascode_diode)

tran 10p 3.2u 0 10p
wrdata mode_switch.txt v(low_gain_src) v(if_p) v(if_n) v(xfe.xls.mid) v(vdd) v(low_gain)
+ v(xfe.gate) v(xfe.xcore.xlna.g1) v(xfe.source) v(xfe.cascode) v(xfe.notch)
+ v(xfe.lna_out) v(xfe.xmixer.gate) v(xfe.xcore.cascode_gate) v(xfe.xcore.bias_gate)
+ v(xfe.xcore.bias_cascode) v(xfe.xcore.xmode.high_gain) v(xfe.xcore.xmode.m3_gate)
+ v(xfe.xcore.xmode.switch_drive) v(xfe.xcore.xmode.switch_feed)
+ v(xfe.xcore.xbias.pref) v(xfe.xcore.xbias.replica_b) v(xfe.xcore.xbias.cascode_diode)
.endc
.end
