pin edges: a slow ramp of low_gain and a pin toggled every 200 ns
.include ../cells/frontend.spice
.include fixture.spice

* gear integration, since the trapezoidal rule rings on the logic edges at
* these long time steps and reads as overshoot past the supply
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply_now = v(vdd)
set supply = $&supply_now

* rf off and the lo stopped, with no edges left to break the time steps
alter @vrf[sin] = [ 0 0 2.44e9 ]
alter @vlop[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vlon[pulse] = [ 0 0 0 1n 1n 1 2 ]

set probes = ( v(band_915) v(vdd) v(low_gain) v(xcore.xband.band_in) v(enable_915)
+ v(xcore.xband.band_b) v(enable_915_b) v(gate) v(xcore.xlna.g1) v(bias_gate)
+ v(xcore.xlna.rb_feed) v(cascode) v(source) v(xcore.cascode_gate) v(xcore.xlna.m2_gate)
+ v(lna_out) v(notch) v(xcore.xlna.damp) v(xcore.xlna.damp_switch)
+ v(xcore.xlna.damp_gate) v(xcore.nand_out) v(xcore.xmode.pin_in) v(xcore.xmode.pin_buf)
+ v(xcore.xmode.pin_b) v(xcore.xmode.high_gain) v(xcore.xmode.compare_tail) v(iref)
+ v(xcore.xmode.compare_foot) v(xcore.xmode.compare_gate) v(xcore.xmode.compare)
+ v(release_ref) v(pref) v(xcore.xmode.hysteresis) v(xcore.xmode.ready)
+ v(xcore.xmode.nand_top) v(xcore.xmode.nand_mid) v(xcore.xmode.m3_drive)
+ v(xcore.m3_gate) v(xcore.xmode.m3_drain) v(xcore.xmode.nor_mid)
+ v(xcore.xmode.switch_drive) v(xcore.xmode.nor_foot) v(bias_cascode)
+ v(xcore.xmode.switch_feed) v(xcore.xmode.switch_drive_b) v(xcore.xbias.replica_b)
+ v(xcore.xbias.cascode_diode) v(xcore.xbias.mixer_feed) v(bias_mixer)
+ v(xcore.xbias.mixer_915_feed) v(bias_mixer_915) v(bias_buffer) v(bias_lo)
+ v(xcore.xbias.lo_diode) v(xmixer.gate) )
save $probes

* toggled every 200 ns with 1 ns edges, ten times each way
alter @vlg[pulse] = [ 0 $supply 100n 1n 1n 199n 400n ]
tran 1n 4.1u 0 1n
wrdata pin_toggled.txt $probes

* up over 1 ms and down over 1 ms
alter @vlg[pwl] = [ 0 0 100n 0 1.0001m $supply 1.0101m $supply 2.0101m 0 2.1m 0 ]
tran 100n 2.1m 0 100n
wrdata pin_ramp.txt $probes
.endc
.end
