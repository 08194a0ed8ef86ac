* amp: lna_amp and the follower from a 50 ohm source, behind the bond wire and decap, no coil
.include $ROOT/spice/lna_amp.spice

* supply through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdd 0.2
xdecap vdd 0 decap

xbias vbp vbc vbsf vbn vpu vdd vdd 0 bias_cgm
xamp in out vbp vbc vpu vdd 0 gp x lna_amp
xbuffer out rfout vbsf vbn vdd 0 sf_buffer
rload rfout 0 50

* wire loads as in lna_core
xwire_in in 0 cparasitic c=20f
xwire_out out 0 cparasitic c=20f

* 50 ohm drive through the DC block
vsrc drive 0 dc 0 ac 1
rsource drive port 50
cblock port in 100p
iprobe 0 out dc 0 ac 0
isupply 0 vdd dc 0 ac 0

* R_F alone, the same rppd as in lna_amp, for the g_m R_F product
* No DC current flows in the stage's own R_F, so its value is read from this copy.
xrf_copy rcopy 0 0 rppd w=2u l=4u
icopy 0 rcopy dc 1m

.control
set num_threads=1
op

* M1 and MP are twenty and six equal cells
let gm1 = 20*@n.xamp.xm1_0.nsg13_lv_nmos[gm]
let id1 = 20*@n.xamp.xm1_0.nsg13_lv_nmos[ids]
let gmp = 6*@n.xamp.xmp_0.nsg13_lv_pmos[gm]
let r_f = v(rcopy)/1m
let gm_rf = (gm1 + gmp)*r_f
let vdsat_input = abs(@n.xamp.xm1_0.nsg13_lv_nmos[vdss])
let vdsat_cascode = abs(@n.xamp.xm2_0.nsg13_lv_nmos[vdss])
let vdsat_mp = abs(@n.xamp.xmp_0.nsg13_lv_pmos[vdss])
let vdsat_tail = abs(@n.xbuffer.xm6.nsg13_lv_nmos[vdss])
let vout = v(out)
let vx = v(x)

* OUT may fall to V(x) + V_DSsat2 and rise to VDD - V_DSsat,P; M1 keeps V(x) - V_DSsat1
let low = vout - vx - vdsat_cascode
let high = v(vdd) - vout - vdsat_mp
let input_margin = vx - vdsat_input
let tail_margin = v(xbuffer.s) - vdsat_tail
let gm1_ms = 1e3*gm1
let gmp_ms = 1e3*gmp
let id1_ma = 1e3*id1
let id5_ma = 1e3*@n.xbuffer.xm6.nsg13_lv_nmos[ids]
let iref_ua = 1e6*@n.xbias.xmn1.nsg13_lv_nmos[ids]
* what the start-up devices still carry once the loop runs
let startup_na = 1e9*(@n.xbias.xms1.nsg13_lv_nmos[ids] + @n.xbias.xms2.nsg13_lv_nmos[ids])
echo "gm1_ms = $&gm1_ms"
echo "gmp_ms = $&gmp_ms"
echo "r_f_ohm = $&r_f"
echo "gm_rf = $&gm_rf"
echo "id_stage_ma = $&id1_ma"
echo "id_follower_ma = $&id5_ma"
echo "iref_ua = $&iref_ua"
echo "startup_na = $&startup_na"
echo "vout_dc_v = $&vout"
echo "headroom_low_v = $&low"
echo "headroom_high_v = $&high"
echo "headroom_m1_v = $&input_margin"
echo "headroom_tail_v = $&tail_margin"

* Z_in, C_in and S11 at IN, 1 and 4 GHz
ac lin 4 1G 4G
let zin = 50*v(in)/(v(drive) - v(port))
let yin = 1/zin
let s11 = db((zin - 50)/(zin + 50))
let cin = imag(yin)/(2*pi*frequency)*1e15
let r_in = real(zin[0])
let r_in_4g = real(zin[3])
let x_in_4g = imag(zin[3])
let c_in = cin[3]
let s11_4g = s11[3]
echo "r_in_ohm = $&r_in"
echo "r_in_4g_ohm = $&r_in_4g"
echo "x_in_4g_ohm = $&x_in_4g"
echo "c_in_ff = $&c_in"
echo "s11_4g_db = $&s11_4g"

* OUT's own admittance at 1 GHz, driven at OUT with the source at rest
alter vsrc acmag = 0
alter iprobe acmag = 1
ac lin 1 1G 1G
let c_out = imag(1/v(out))/(2*pi*1e9)*1e15
echo "c_out_ff = $&c_out"

* supply impedance seen by the IP at 1 and 4 GHz
alter iprobe acmag = 0
alter isupply acmag = 1
ac lin 4 1G 4G
let zsupply = mag(v(vdd))
let z_supply_1g = zsupply[0]
let z_supply_4g = zsupply[3]
echo "z_supply_1g_ohm = $&z_supply_1g"
echo "z_supply_4g_ohm = $&z_supply_4g"
.endc
.end
