* off: supply current of tcoil_lna with EN low, behind the bond wires
.include $ROOT/spice/tcoil_lna.spice
.include $ROOT/spice/tcoil.spice

* steady supply through the bond wire, VSS through its own to the board ground
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdd_ip 0.2
.param vss_wire = 0.3n
lgnd vss_ip gnd_bond {vss_wire}
rgnd gnd_bond 0 0.1

xdut rfin rfout vdd_ip vss_ip en tcoil_lna

* on from the operating point, EN low at 0.1 us for 6 us, through 100 ohm with 100 ps edges
ven en_drive vss_ip pwl(0 {vdd} 0.1u {vdd} 0.1001u 0)
ren en_drive en 100

rsource port 0 50
cblock port rfin 100p
xpad rfin 0 cparasitic c=40f
rload rfout 0 50

.control
set num_threads=1
* KLU, rshunt and chgtol as in the enable bench, which takes the same IP through the same edge
option klu
option rshunt=1e12
option chgtol=1e-12
save vsupply#branch
* 10 ns steps at most: nothing here is faster than the lines' filters once EN has fallen
tran 10n 6.1u 0 10n
let isupply = -vsupply#branch
meas tran i_on avg isupply from=0 to=0.1u
meas tran i_off avg isupply from=5.6u to=6.1u
meas tran i_off_pp pp isupply from=5.6u to=6.1u
let i_on_ma = 1e3*i_on
let i_off_ua = 1e6*i_off
let i_off_pp_ua = 1e6*i_off_pp
echo "i_on_ma = $&i_on_ma"
echo "i_off_ua = $&i_off_ua"
echo "i_off_pp_ua = $&i_off_pp_ua"
.endc
.end
