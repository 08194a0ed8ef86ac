* sp: S-parameters of tcoil_lna, 0.1 to 10 GHz
.include $ROOT/spice/tcoil_lna.spice
.include $ROOT/spice/tcoil.spice

* supply through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdd_ip 0.2

* VSS through its bond wires to the board ground, where the source, the load and the supply return
.param vss_wire = 0.3n
lgnd vss_ip gnd_bond {vss_wire}
rgnd gnd_bond 0 0.1

xdut rfin rfout vdd_ip vss_ip vdd_ip tcoil_lna

* pad estimate and external DC block
xpad rfin 0 cparasitic c=40f
cblock port1 rfin 100p

v1 port1 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.sp lin 100 0.1G 10G

.control
set num_threads=1
run

* wrs2p takes its reference impedance from a vector that .sp does not make
let Rbase = 50
wrs2p sp.s2p
.endc
.end
