pulse: known gate waveforms, +2.1 V then 1.8 V for the positive pulse, -1.3 V for the negative one
vpos a 0 pwl(0 0 2n 2.1 20n 1.8 100n 1.8 102n 0 200n 0)
vneg b 0 pwl(0 0 2n -1.3 100n -1.1 102n 0.2 110n 0 200n 0)
ra a 0 1k
rb b 0 1k
.control
set num_threads=1
tran 1n 200n
set wr_singlescale
set wr_vecnames
let vgs = v(a)
wrdata pulse_pos.txt vgs
let vgs = v(b)
wrdata pulse_neg.txt vgs
.endc
.end
