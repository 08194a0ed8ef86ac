pad_noise: matched 6 dB pad at 290 K between a noiseless 50 ohm source and load, so F = L = 4 (6.02 dB)
.temp 16.85
vsrc src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in 0 150
r2 in out 37.5
r3 out 0 150
rl out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vsrc lin 1 2.4G 2.4G
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata pad_noise.txt inoise_spectrum
.endc
.end
