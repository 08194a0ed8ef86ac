* esd: +/-0.3 A pulses into the pad of the unpowered IP
.include $ROOT/spice/tcoil_lna.spice
.include $ROOT/spice/tcoil.spice

* VDD is left open and floats on the IP's own capacitance
xdut rfin rfout vdd 0 tcoil_lna
cpad rfin 0 40f
rload rfout 0 50
ipad 0 rfin pulse(0 0.3 5n 2n 2n 100n 1)

.control
set num_threads=1
* The reverse-biased hv diodes stall Newton at reltol 1e-4 once the pulse is flat, so we relax it here.
option reltol=1e-3
set wr_singlescale
set wr_vecnames

tran 0.1n 130n
let vgs = v(xdut.in)
wrdata esd_pos.txt vgs
meas tran vgs_max_v max vgs
meas tran vdd_max_v max v(vdd)
meas tran ct_max_v max v(xdut.ct)

alter @ipad[pulse] = [ 0 -0.3 5n 2n 2n 100n 1 ]
tran 0.1n 130n
let vgs = v(xdut.in)
wrdata esd_neg.txt vgs
meas tran vgs_min_v min vgs
meas tran ct_min_v min v(xdut.ct)
.endc
.end
