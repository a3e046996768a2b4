conversion gain and lo residue in high gain at 915 MHz, one mismatch sample
.include ../cells/frontend_915.spice
.include fixture_915.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(mix_p) v(mix_n)
alter @vrf[sin] = [ 0 2m 915e6 ]
tran 2p 110n 0 15p
wrdata hg_wanted.txt v(if_p) v(if_n) v(mix_p) v(mix_n)
.endc
.end
