amp: amplifier with 50 ohm in and out, gm = 0.2 S and a 5 kohm feedback resistor
.csparam Rbase=50
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50
rin in 0 50
g1 out 0 in 0 -0.2
rout out 0 50
rfb in out 5k
.control
set num_threads=1
sp lin 100 0.1G 10G
wrs2p amp.s2p
.endc
.end
