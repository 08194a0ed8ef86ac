* esd_out: +/-0.3 A pulses into RFOUT of the unpowered IP
.include $ROOT/spice/tcoil_lna.spice
.include $ROOT/spice/tcoil.spice

* VDD is left open and EN sits at the IP's VSS
* The IP's VSS returns to the board ground (node 0) through its bond wires, as the pulse and the
* input's termination do, so every device voltage is read against vss_ip.
.param vss_wire = 0.3n
lgnd vss_ip gnd_bond {vss_wire}
rgnd gnd_bond 0 0.1
xdut rfin rfout vdd vss_ip vss_ip tcoil_lna

* pads, 40 fF estimates each, to the IP's own ground
cpad_out rfout vss_ip 40f
cpad_in rfin vss_ip 40f

* RFIN terminated in 50 ohm
* At ss_hot ngspice stops about 28 ns into the negative pulse with a timestep too small at rfin,
* with the board's 100 pF DC block in series as well as without it.
rsource rfin 0 50

ipad 0 rfout pulse(0 0.3 5n 2n 2n 100n 1)

.control
set num_threads=1
* The reverse-biased hv diodes stall Newton at reltol 1e-4 once the pulse is flat, so we relax it here.
option reltol=1e-3
save v(rfout) v(vdd) v(vss_ip) v(xdut.xbuffer.s) v(xdut.xbuffer.g) v(xdut.vbn)

* Each record ends 3 ns after the pulse's falling edge, as in the esd bench, past the peak and the
* ringing and before the slow tail of the floating supply.
* positive pulse
tran 0.1n 112n
let vdd_max_v = vecmax(v(vdd) - v(vss_ip))
let co = vecmax(abs(v(rfout) - v(xdut.xbuffer.s)))
let m5 = max(vecmax(abs(v(xdut.xbuffer.g) - v(xdut.xbuffer.s))), vecmax(abs(v(xdut.xbuffer.g) - v(vdd))))
let m6 = max(vecmax(abs(v(xdut.vbn) - v(vss_ip))), vecmax(abs(v(xdut.vbn) - v(xdut.xbuffer.s))))
echo "vdd_max_v = $&vdd_max_v"
echo "co_pos_v = $&co"
echo "m5_pos_v = $&m5"
echo "m6_pos_v = $&m6"
set co_pos = "$&co"
set m5_pos = "$&m5"
set m6_pos = "$&m6"

* negative pulse
alter @ipad[pulse] = [ 0 -0.3 5n 2n 2n 100n 1 ]
tran 0.1n 112n
let co = vecmax(abs(v(rfout) - v(xdut.xbuffer.s)))
let m5 = max(vecmax(abs(v(xdut.xbuffer.g) - v(xdut.xbuffer.s))), vecmax(abs(v(xdut.xbuffer.g) - v(vdd))))
let m6 = max(vecmax(abs(v(xdut.vbn) - v(vss_ip))), vecmax(abs(v(xdut.vbn) - v(xdut.xbuffer.s))))
echo "co_neg_v = $&co"
echo "m5_neg_v = $&m5"
echo "m6_neg_v = $&m6"

* worst of both
let co_vmax_v = max(co, $co_pos)
let m5_vmax_v = max(m5, $m5_pos)
let m6_vmax_v = max(m6, $m6_pos)
let out_vmax_v = max(m5_vmax_v, m6_vmax_v)
echo "co_vmax_v = $&co_vmax_v"
echo "m5_vmax_v = $&m5_vmax_v"
echo "m6_vmax_v = $&m6_vmax_v"
echo "out_vmax_v = $&out_vmax_v"
.endc
.end
