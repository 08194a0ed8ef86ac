* amp: lna_amp from a 50 ohm source, biased by bias_cgm and loaded by the follower
.include $ROOT/spice/lna_amp.spice

* the amplifier on a supply of its own, so that its current reads alone
vsupply_amp vdd_amp 0 {vdd}
vsupply vdd 0 {vdd}

xbias vbp vbc vbsf vbn vdd 0 bias_cgm
xamp in out vbp vbc vdd_amp 0 lna_amp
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

.control
set num_threads=1
op

* M1 is twenty equal cells
let cells = 20
let gm1 = cells*@n.xamp.xm1_0.nsg13_lv_nmos[gm]
let id1 = cells*@n.xamp.xm1_0.nsg13_lv_nmos[ids]
let gmp = @n.xamp.xmp.nsg13_lv_pmos[gm]
let iref = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let vdsat_input = abs(@n.xamp.xm1_0.nsg13_lv_nmos[vdss])
let vdsat_cascode = abs(@n.xamp.xm2_0.nsg13_lv_nmos[vdss])
let vdsat_load = abs(@n.xamp.xmp.nsg13_lv_pmos[vdss])
let vout = v(out)
let vx = v(xamp.x)

* OUT may fall to V(x) + V_DSsat2 and rise to VDD - |V_DSsat,P|; M1 keeps V(x) - V_DSsat1
let low = vout - vx - vdsat_cascode
let high = {vdd} - vout - vdsat_load
let input_margin = vx - vdsat_input
let gm1_ms = 1e3*gm1
let id1_ma = 1e3*id1
let gmp_ms = 1e3*gmp
let idd_ma = -1e3*i(vsupply_amp)
echo "gm1_ms = $&gm1_ms"
echo "id1_ma = $&id1_ma"
echo "gmp_ms = $&gmp_ms"
let iref_ua = 1e6*iref
echo "iref_ua = $&iref_ua"
echo "vout_dc_v = $&vout"
echo "headroom_low_v = $&low"
echo "headroom_high_v = $&high"
echo "headroom_m1_v = $&input_margin"
echo "idd_amp_ma = $&idd_ma"

* Z_in at 1 and 4 GHz
ac lin 4 1G 4G
let zin = 50*v(in)/(v(drive) - v(port))
let yin = 1/zin
let s11 = db((zin - 50)/(zin + 50))
let cin = imag(yin)/(2*pi*frequency)*1e15
let r_in = real(zin[0])
let r_in_4g = real(zin[3])
let c_in = cin[3]
let s11_4g = s11[3]
echo "r_in_ohm = $&r_in"
echo "r_in_4g_ohm = $&r_in_4g"
echo "c_in_ff = $&c_in"
echo "s11_4g_db = $&s11_4g"

* OUT's own admittance at 1 GHz, driven at OUT with the source at rest
alter vsrc acmag = 0
alter iprobe acmag = 1
ac lin 1 1G 1G
let c_out = imag(1/v(out))/(2*pi*1e9)*1e15
echo "c_out_ff = $&c_out"
.endc
.end
