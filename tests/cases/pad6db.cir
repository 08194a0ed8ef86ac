pad6db: matched 6 dB resistive pi pad, S21 = S12 = 0.5
.csparam Rbase=50
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50
r1 in 0 150
r2 in out 37.5
r3 out 0 150
.control
set num_threads=1
sp lin 100 0.1G 10G
wrs2p pad6db.s2p
.endc
.end
