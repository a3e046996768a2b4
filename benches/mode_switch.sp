mode switch: settling, device voltages and m1 current across gain-mode changes
.include ../cells/frontend.spice
.include fixture.spice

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

* 2.44 GHz at -40 dBm available, low gain from 200 ns to 1.7 us with 1 ns edges
alter @vrf[sin] = [ 0 6.325m 2.44e9 ]
alter @vlg[pulse] = [ 0 $supply 200n 1n 1n 1.499u 10u ]

* nets that move with the mode, and the supply
set probes = ( v(low_gain_src) v(if_p) v(if_n) v(xfe.xls.mid) v(vdd) v(low_gain)
+ v(xfe.gate) v(xfe.xcore.xlna.g1) v(xfe.source) v(xfe.cascode) v(xfe.notch)
+ v(xfe.lna_out) v(xfe.xmixer.gate) v(xfe.xcore.cascode_gate) v(xfe.xcore.bias_gate)
+ v(xfe.xcore.bias_cascode) v(xfe.xcore.xmode.high_gain) v(xfe.xcore.xmode.m3_gate)
+ v(xfe.xcore.xmode.switch_drive) v(xfe.xcore.xmode.switch_feed) v(xfe.xcore.xmode.nand_out)
+ v(xfe.xcore.xmode.nand_mid) v(xfe.xcore.xmode.m3_drive) v(xfe.xcore.xmode.nor_mid)
+ v(xfe.xcore.xmode.switch_drive_b) v(xfe.xcore.xmode.compare) v(xfe.xcore.xmode.compare_tail)
+ v(xfe.xcore.xmode.ready) v(xfe.xcore.xmode.m3_drain)
+ v(xfe.xcore.xlna.m2_gate) v(xfe.xcore.release_ref) v(xfe.xcore.pref) v(iref)
+ v(xfe.xcore.xbias.replica_b) v(xfe.xcore.xbias.cascode_diode) )
save $probes

tran 5p 3.2u 0 5p
wrdata mode_switch.txt $probes
.endc
.end
