matched resistor noise at 16.85 C
V1 in 0 dc 0 ac 1
R1 in out 50
R2 out 0 50 noisy=0
.temp 16.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) V1 lin 3 1e9 3e9
setplot noise1
wrdata resistor_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
