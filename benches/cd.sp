* cd: C_D at the T-coil centre tap, and the coil's own match
.include $ROOT/spice/tcoil_lna.spice
.include $ROOT/spice/tcoil.spice

.param cd_top = 200f
.param cd_measured = 200f

* whole IP, for the operating point at CT
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdd 0.2
.param vss_wire = 0.3n
lgnd vss_ip gnd_bond {vss_wire}
rgnd gnd_bond 0 0.1
xdut rfin rfout vdd vss_ip vdd tcoil_lna
cblock rfin source 100p
rsource source 0 50
cpad rfin 0 40f
rload rfout 0 50

* a second lna_core, its centre tap biased like the IP's and probed alone
xcore pad ct in out vdd 0 vdd vdd 0 lna_core
vin in 0 dc 0.5
rpad pad in 1
vct ct_bias 0 dc 0.5
rct ct_bias ct 1meg
iprobe 0 ct dc 0 ac 1

* equations and sign: a lossless coil sized for the C_D measured here, into ideal 50 ohm ports
vport port 0 dc 0 ac 1
rport port a 50
xideal a tap b tcoil cd={cd_measured} q=0
ctap tap 0 {cd_measured}
cbridge a b {cd_measured/(3.14159265358979*3.14159265358979)}
rterm b 0 50

* the top's coil as built, with its Q and C_B, loaded by the measured C_D
vport_lossy port_lossy 0 dc 0 ac 1
rport_lossy port_lossy a_lossy 50
xlossy a_lossy tap_lossy b_lossy tcoil cd={cd_top}
ctap_lossy tap_lossy 0 {cd_measured}
cbridge_lossy a_lossy b_lossy {cd_top/(3.14159265358979*3.14159265358979)}
rterm_lossy b_lossy 0 50

.control
set num_threads=1
op
let ct_dc = v(xdut.ct)
let in_dc = v(xdut.in)
echo "ct_dc_v = $&ct_dc"
* the top's cd, read back from its coil (L = Z_C^2 cd (1/4 + 1/pi^2))
let lcoil = @l.xdut.xcoil.l1[inductance]
let cd_coil = lcoil/(2500*(0.25 + 1/(pi*pi)))
let cd_coil_ff = cd_coil*1e15
set cd_coil = "$&cd_coil"
echo "cd_coil_ff = $&cd_coil_ff"
alter vct dc = ct_dc
alter vin dc = in_dc

ac lin 1 2.4G 2.4G
let cd = imag(1/v(ct))/(2*pi*2.4e9)
let cd_ff = cd*1e15
set cd = "$&cd"
echo "cd_ff = $&cd_ff"
let cd_drift_pct = 100*(cd - $cd_coil)/$cd_coil
echo "cd_drift_pct = $&cd_drift_pct"

alterparam cd_top = $cd_coil
alterparam cd_measured = $cd
reset
ac lin 301 1G 4G
let s11_db = db(2*v(a) - 1)
let coil_s11_db = vecmax(s11_db)
echo "coil_s11_db = $&coil_s11_db"
let s11_lossy_db = db(2*v(a_lossy) - 1)
let coil_s11_lossy_db = vecmax(s11_lossy_db)
echo "coil_s11_lossy_db = $&coil_s11_lossy_db"
* two-port loss of the lossy coil at 2.4 GHz, S21 into 50 ohm
meas ac coil_s21_lossy find vm(b_lossy) at=2.4G
let coil_loss_db = -20*log10(2*coil_s21_lossy)
echo "coil_loss_db = $&coil_loss_db"
.endc
.end
