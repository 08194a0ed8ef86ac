* esd: +/-0.3 A pulses into the pad of the unpowered IP
.include $ROOT/spice/tcoil_lna.spice
.include $ROOT/spice/tcoil.spice

* VDD is left open and floats on the IP's own capacitance
* EN at VSS: its driver is unpowered with the chip
* VSS through its bond wires to the board ground, where the pulse and the load return
.param vss_wire = 0.3n
lgnd vss_ip gnd_bond {vss_wire}
rgnd gnd_bond 0 0.1
xdut rfin rfout vdd vss_ip vss_ip tcoil_lna
cpad rfin 0 40f
rload rfout 0 50
ipad 0 rfin pulse(0 0.3 5n 2n 2n 100n 1)

.control
set num_threads=1
* The reverse-biased hv diodes stall Newton at reltol 1e-4 once the pulse is flat, so we relax it here.
option reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(xdut.in) v(vdd) v(vss_ip) v(xdut.xcore.mp_gate) v(xdut.out) v(xdut.ct)

* M1's V_GS and the nodes around MP, against the IP's own VSS
* Each record ends 3 ns after the pulse's falling edge, past the peak and the coil's ringing. Later
* on, M5's source is left above the floating VDD, and its NQS model holds the step under 1 ps: at
* ff_cold the tail from 112 to 130 ns took 13 minutes and held no peak.
tran 0.1n 112n
let vgs = v(xdut.in) - v(vss_ip)
let v_vdd = v(vdd) - v(vss_ip)
let v_gp = v(xdut.xcore.mp_gate) - v(vss_ip)
let v_out = v(xdut.out) - v(vss_ip)
wrdata esd_pos.txt vgs v_vdd v_gp v_out
meas tran vdd_max_v max v_vdd
let v_ct = v(xdut.ct) - v(vss_ip)
meas tran ct_max_v max v_ct

alter @ipad[pulse] = [ 0 -0.3 5n 2n 2n 100n 1 ]
tran 0.1n 112n
let vgs = v(xdut.in) - v(vss_ip)
let v_vdd = v(vdd) - v(vss_ip)
let v_gp = v(xdut.xcore.mp_gate) - v(vss_ip)
let v_out = v(xdut.out) - v(vss_ip)
wrdata esd_neg.txt vgs v_vdd v_gp v_out
let v_ct = v(xdut.ct) - v(vss_ip)
meas tran ct_min_v min v_ct
.endc
.end
