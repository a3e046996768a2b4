strong input: device voltages in low gain at 0 dBm
.include ../cells/frontend.spice
.include fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let supply_now = v(vdd)
set supply = $&supply_now
alter vlg dc = $supply

* 0 dBm available at 2.44 GHz, 10 dB above what a ble receiver must handle
alter @vrf[sin] = [ 0 0.6325 2.44e9 ]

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

tran 2p 60n 0 6.5p
wrdata strong_input.txt $probes
.endc
.end
