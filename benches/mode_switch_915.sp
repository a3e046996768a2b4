mode switch at 915 MHz: settling, device voltages and m1 current across gain-mode changes
.include ../cells/frontend_915.spice
.include fixture_915.spice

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
wrdata mode_switch_915_dc.txt v(low_gain) v(xls915.mid) v(cascode_915) v(xcore_915.cascode_gate)

* 915 MHz at -40 dBm available, low gain from 200 ns to 1.4 us with 1 ns edges
alter @vrf[sin] = [ 0 6.325m 915e6 ]
alter @vlg[pulse] = [ 0 $supply 200n 1n 1n 1.199u 10u ]

* the pin, the if and every net of both cores
set probes = ( v(low_gain_src) v(if_p) v(if_n) v(xls915.mid) v(band_915) v(vdd)
+ v(low_gain) v(xcore.xband.band_in) v(enable_915) v(xcore.xband.band_b) v(enable_915_b)
+ v(gate) v(xcore.xlna.g1) v(bias_gate) v(xcore.xlna.rb_feed) v(cascode) v(source)
+ v(xcore.cascode_gate) v(xcore.xlna.m2_gate) v(lna_out) v(notch) v(xcore.xlna.damp)
+ v(xcore.xlna.damp_switch) v(xcore.xlna.damp_gate) v(xcore.nand_out)
+ v(xcore.xmode.pin_in) v(xcore.xmode.pin_buf) v(xcore.xmode.pin_b)
+ v(xcore.xmode.high_gain) v(xcore.xmode.compare_tail) v(iref)
+ v(xcore.xmode.compare_foot) v(xcore.xmode.compare_gate) v(xcore.xmode.compare)
+ v(release_ref) v(pref) v(xcore.xmode.hysteresis) v(xcore.xmode.ready)
+ v(xcore.xmode.nand_top) v(xcore.xmode.nand_mid) v(xcore.xmode.m3_drive)
+ v(xcore.m3_gate) v(xcore.xmode.m3_drain) v(xcore.xmode.nor_mid)
+ v(xcore.xmode.switch_drive) v(xcore.xmode.nor_foot) v(bias_cascode)
+ v(xcore.xmode.switch_feed) v(xcore.xmode.switch_drive_b) v(xcore.xbias.replica_b)
+ v(xcore.xbias.cascode_diode) v(xcore.xbias.mixer_feed) v(bias_mixer)
+ v(xcore.xbias.mixer_915_feed) v(bias_mixer_915) v(bias_buffer) v(bias_lo)
+ v(xcore.xbias.lo_diode) v(gate_915) v(xcore_915.xlna.g1) v(source_915)
+ v(xcore_915.xlna.bias_feed) v(xcore_915.xlna.hold_mid) v(xcore_915.xlna.hold_gate)
+ v(cascode_915) v(xcore_915.cascode_gate) v(xcore_915.xlna.m2_gate) v(lna_out_915)
+ v(notch_915) v(xcore_915.xlna.damp_mid) v(xcore_915.xlna.damp_gate_p)
+ v(xcore_915.xlna.damp_gate_n) v(xcore_915.xlna.damp_on) v(xcore_915.m3_gate)
+ v(xcore_915.xlna.damp_off) v(xcore_915.xlna.feed_mid) v(xcore_915.xmode.pin_in)
+ v(xcore_915.xmode.pin_buf) v(xcore_915.xmode.pin_b) v(xcore_915.xmode.high_gain)
+ v(xcore_915.xmode.compare_tail) v(xcore_915.xmode.compare_foot)
+ v(xcore_915.xmode.compare_gate) v(xcore_915.xmode.compare)
+ v(xcore_915.xmode.hysteresis) v(xcore_915.xmode.ready) v(xcore_915.xmode.nand_top)
+ v(xcore_915.nand_out) v(xcore_915.xmode.nand_mid) v(xcore_915.xmode.m3_drive)
+ v(xcore_915.xmode.m3_drain) v(xcore_915.xmode.nor_mid) v(xcore_915.xmode.switch_drive)
+ v(xcore_915.xmode.nor_foot) v(xcore_915.xmode.switch_feed)
+ v(xcore_915.xmode.switch_drive_b) v(xmixer_915.gate_rf) v(xmixer_915.tail_rf)
+ v(xmixer_915.gate_dummy) v(xmixer_915.tail_dummy) v(mixer_drain_p)
+ v(xmixer_915.gate_p) v(mixer_drain_n) v(xmixer_915.gate_n) v(lo_915_p) v(lo_915_n) )
save $probes

tran 15p 2.6u 0 15p
set filetype=binary
write mode_switch_915.raw $probes
.endc
.end
