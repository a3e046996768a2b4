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
wrdata mode_switch_dc.txt v(low_gain) v(xls.mid) v(cascode) v(xcore.cascode_gate)

* 2.44 GHz at -40 dBm available, low gain from 200 ns to 1.7 us with 1 ns edges
alter @vrf[sin] = [ 0 6.325m 2.44e9 ]
alter @vlg[pulse] = [ 0 $supply 200n 1n 1n 1.499u 10u ]

* nets that move with the mode, and the supply
set probes = ( v(low_gain_src) v(if_p) v(if_n) v(xls.mid) v(vdd) v(low_gain)
+ v(gate) v(xcore.xlna.g1) v(source) v(cascode) v(notch)
+ v(lna_out) v(xmixer.gate) v(xcore.cascode_gate) v(xcore.bias_gate)
+ v(xcore.bias_cascode) v(xcore.xmode.high_gain) v(xcore.xmode.m3_gate)
+ v(xcore.xmode.switch_drive) v(xcore.xmode.switch_feed) v(xcore.xmode.nand_out)
+ v(xcore.xmode.nand_mid) v(xcore.xmode.m3_drive) v(xcore.xmode.nor_mid)
+ v(xcore.xmode.switch_drive_b) v(xcore.xmode.compare) v(xcore.xmode.compare_tail)
+ v(xcore.xmode.ready) v(xcore.xmode.m3_drain) v(xcore.xmode.park)
+ v(xcore.xlna.m2_gate) v(xcore.release_ref) v(xcore.pref) v(iref)
+ v(xcore.xbias.replica_b) v(xcore.xbias.cascode_diode) )
save $probes

tran 5p 3.2u 0 5p
wrdata mode_switch.txt $probes
.endc
.end
