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
+ v(xfe.gate) v(xfe.xcore.xlna.g1) v(xfe.source) v(xfe.cascode) v(xfe.notch)
+ v(xfe.lna_out) v(xfe.xmixer.gate) v(xfe.xcore.cascode_gate) v(xfe.xcore.xlna.m2_gate)
+ v(xfe.xcore.bias_gate) v(xfe.xcore.bias_cascode) v(xfe.xcore.release_ref) v(xfe.xcore.pref)
+ v(xfe.xcore.xmode.high_gain) v(xfe.xcore.xmode.m3_gate) v(xfe.xcore.xmode.m3_drain)
+ v(xfe.xcore.xmode.switch_drive) v(xfe.xcore.xmode.switch_feed) v(xfe.xcore.xmode.nand_out)
+ v(xfe.xcore.xmode.nand_mid) v(xfe.xcore.xmode.m3_drive) v(xfe.xcore.xmode.nor_mid)
+ v(xfe.xcore.xmode.switch_drive_b) v(xfe.xcore.xmode.compare) v(xfe.xcore.xmode.compare_tail)
+ v(xfe.xcore.xmode.ready)
+ v(xfe.xcore.xbias.replica_b) v(xfe.xcore.xbias.cascode_diode) )
save $probes

tran 2p 60n 0 5p
wrdata strong_input.txt $probes
.endc
.end
