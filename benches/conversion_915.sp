conversion gain, image, low gain and power at 915 MHz
.include ../cells/frontend_915.spice
.include fixture_915.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(mix_p) v(mix_n) i(vdd) v(vdd)

* high gain, 915 MHz at -50 dBm
alter @vrf[sin] = [ 0 2m 915e6 ]
tran 2p 130n 0 15p
wrdata hg_wanted.txt v(if_p) v(if_n) v(mix_p) v(mix_n) i(vdd) v(vdd)
let supply_now = v(vdd)[0]
set supply = $&supply_now

* high gain, image at -50 dBm
alter @vrf[sin] = [ 0 2m 315e6 ]
tran 2p 130n 0 15p
wrdata hg_image.txt v(if_p) v(if_n)

* high gain, 915 MHz at -44 dBm
alter @vrf[sin] = [ 0 4m 915e6 ]
tran 2p 130n 0 15p
wrdata hg_strong.txt v(if_p) v(if_n)

* high gain, 915 MHz at -35 dBm
alter @vrf[sin] = [ 0 11.25m 915e6 ]
tran 2p 130n 0 15p
wrdata hg_35dbm.txt v(if_p) v(if_n)

* low gain, 915 MHz at -30 dBm
alter vlg dc = $supply
alter @vrf[sin] = [ 0 20m 915e6 ]
tran 2p 130n 0 15p
wrdata lg_wanted.txt v(if_p) v(if_n) i(vdd) v(vdd)

* low gain, image at -30 dBm
alter @vrf[sin] = [ 0 20m 315e6 ]
tran 2p 130n 0 15p
wrdata lg_image.txt v(if_p) v(if_n)

* low gain, 915 MHz at 0 dBm, for the gain's rise with level
alter @vrf[sin] = [ 0 0.63246 915e6 ]
tran 2p 130n 0 15p
wrdata lg_0dbm.txt v(if_p) v(if_n)
.endc
.end
