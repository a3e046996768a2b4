matched 6 dB pi attenuator, noise figure at 290 K
* source and load are noisy=0 so that only the pad adds noise
V1 src 0 dc 0 ac 1
Rs src in 50 noisy=0
Ra in 0 150
Rb in out 37.5
Rc out 0 150
Rl out 0 50 noisy=0
.temp 16.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) V1 dec 5 1e8 1e10
setplot noise1
wrdata attenuator_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
