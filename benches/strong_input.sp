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

set probes = ( v(vdd) v(low_gain) v(iref)
+ v(gate) v(xcore.xlna.g1) v(source) v(cascode) v(notch)
+ v(lna_out) v(xmixer.gate) v(xcore.cascode_gate) v(xcore.xlna.m2_gate)
+ v(xcore.bias_gate) v(xcore.bias_cascode) v(xcore.release_ref) v(xcore.pref)
+ v(xcore.xmode.high_gain) v(xcore.xmode.m3_gate) v(xcore.xmode.m3_drain)
+ v(xcore.xmode.switch_drive) v(xcore.xmode.switch_feed) v(xcore.xmode.nand_out)
+ v(xcore.xmode.nand_mid) v(xcore.xmode.m3_drive) v(xcore.xmode.nor_mid)
+ v(xcore.xmode.switch_drive_b) v(xcore.xmode.compare) v(xcore.xmode.compare_tail)
+ v(xcore.xmode.ready) v(xcore.xmode.park)
+ v(xcore.xbias.replica_b) v(xcore.xbias.cascode_diode) )
save $probes

tran 2p 60n 0 5p
wrdata strong_input.txt $probes
.endc
.end
