fet: intrinsic FET, stable at low frequency and only conditionally stable above about 1.3 GHz
.csparam Rbase=50
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50
rin in 0 200
cgs in 0 0.5p
cgd in out 50f
g1 out 0 in 0 50m
rds out 0 500
.control
set num_threads=1
sp lin 100 0.1G 10G
wrs2p fet.s2p
.endc
.end
