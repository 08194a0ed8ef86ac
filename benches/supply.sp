* supply: impedance at VDD behind the bond wire, decap alone
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdd 0.2
xdecap vdd 0 decap
isupply 0 vdd dc 0 ac 1

.control
set num_threads=1
ac dec 200 0.1G 10G
let z = mag(v(vdd))
let f = real(frequency)
let z_max = vecmax(z)
let f_max = vecmax(f*(z ge z_max))/1e9
echo "z_max_ohm = $&z_max"
echo "f_max_ghz = $&f_max"

* 1 and 4 GHz as points of their own, not read off the sweep
ac lin 4 1G 4G
let z_spot = mag(v(vdd))
let z_1g = z_spot[0]
let z_4g = z_spot[3]
echo "z_1g_ohm = $&z_1g"
echo "z_4g_ohm = $&z_4g"
.endc
.end
