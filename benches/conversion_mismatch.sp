conversion gain in high gain, one mismatch sample
.include ../cells/frontend.spice
.include fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n)
tran 2p 80n 0 6.5p
wrdata hg_wanted.txt v(if_p) v(if_n)
.endc
.end
