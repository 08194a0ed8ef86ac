* rppd_noise: thermal noise of one rppd against 4kT/R
xr a 0 0 rppd w=2u l=6u
idrive 0 a dc 100u ac 1
btemp celsius 0 v=temper
rtemp celsius 0 1meg noisy=0

.control
set num_threads=1
op
let r_ohm = v(a)/100u
let kelvin = v(celsius) + 273.15
noise v(a) idrive lin 1 2.4G 2.4G
setplot noise1
let ratio = onoise_spectrum^2/(4*1.380649e-23*op1.kelvin*op1.r_ohm)
echo "r_ohm = $&op1.r_ohm"
echo "noise_ratio = $&ratio"
.endc
.end
