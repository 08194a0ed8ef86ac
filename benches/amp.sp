* amp: lna_amp with ideal bias, loaded by the follower
.include $ROOT/spice/lna_amp.spice

vsupply vdd 0 {vdd}

* bias replicas with ideal currents, as bias_cgm builds them
iref_p vbp 0 37.5u
xrep_p vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
vdrop cas 0 0.3
iref_c vdd vbc 50u
xrep_c vbc vbc cas 0 sg13_lv_nmos w=2u l=0.13u ng=1
cfilter_p vbp vdd 20p
cfilter_c vbc 0 20p

xamp in out vbp vbc vdd 0 lna_amp
xwire_in in 0 cparasitic c=20f
xwire_out out 0 cparasitic c=20f

* the follower as the next stage, biased like bias_cgm biases it
vsupply_buffer vdd_buffer 0 {vdd}
xbuffer out rfout vbsf vbn vdd_buffer 0 sf_buffer
rload rfout 0 50
vbsf vbsf 0 0.93
iref_n vdd_buffer vbn 100u
xrep_n vbn vbn 0 0 sg13_lv_nmos w=8u l=0.25u ng=4
cfilter_n vbn 0 20p

* 50 ohm drive through the DC block
vsrc drive 0 dc 0 ac 1
rsource drive port 50
cblock port in 100p
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
op
let vout = v(out)
let vx = v(xamp.x)
let vdsat_cascode = abs(@n.xamp.xm2_0.nsg13_lv_nmos[vdss])
let vdsat_input = abs(@n.xamp.xm1_0.nsg13_lv_nmos[vdss])
let vdsat_load = abs(@n.xamp.xmp.nsg13_lv_pmos[vdss])
let idd = -i(vsupply) - 87.5u

* OUT may fall to V(x) + V_DSsat2 and rise to VDD - |V_DSsat,P|; M1 keeps V(x) - V_DSsat1
let low = vout - vx - vdsat_cascode
let high = {vdd} - vout - vdsat_load
let input_margin = vx - vdsat_input
echo "vout_dc_v = $&vout"
echo "headroom_low_v = $&low"
echo "headroom_high_v = $&high"
echo "headroom_m1_v = $&input_margin"
let idd_ma = idd*1e3
echo "idd_amp_ma = $&idd_ma"

ac lin 3 1G 4G
let s11 = db(2*v(port) - 1)
let yin = (v(drive) - v(port))/(50*v(in))
let cin = imag(yin)/(2*pi*frequency)*1e15
let s11_4g = s11[2]
let c_in = cin[2]
echo "s11_4g_db = $&s11_4g"
echo "c_in_ff = $&c_in"

* inject at OUT with the source at rest to see OUT's own admittance
alter vsrc acmag = 0
alter iprobe acmag = 1
ac lin 3 1G 4G
let cout = imag(1/v(out))/(2*pi*frequency)*1e15
let c_out = cout[0]
echo "c_out_ff = $&c_out"
.endc
.end
