* follower: sf_buffer behind lna_amp and bias_cgm, into 50 ohm at 2.4 GHz
.include $ROOT/spice/lna_amp.spice
.include $ROOT/spice/bias_cgm.spice
.include $ROOT/spice/decap.spice

* supply through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdd 0.2
xdecap vdd 0 decap

* The follower takes its supply through a 0 V source, which reads its current.
vfollower vdd vdd_follower 0
xbias vbp vbc vbsf vbn vpu vdd vdd 0 bias_cgm
xamp in out vbp vbc vpu vdd 0 gp x lna_amp
xbuffer out rfout vbsf vbn vdd_follower 0 sf_buffer
rload rfout 0 50

* wires of the top netlist, from the stage to the follower and from the follower to the pad
xwire_out out 0 cparasitic c=20f
xwire_rfout rfout 0 cparasitic c=20f

* 50 ohm drive through the DC block
vsrc drive 0 dc 0 ac 1
rsource drive port 50
cblock port in 100p

.control
set num_threads=1
op
let id_ma = 1e3*i(vfollower)
let v_in = v(out)
let v_gate = v(xbuffer.g)
let v_source = v(xbuffer.s)
echo "id_follower_ma = $&id_ma"
echo "v_ci_top_v = $&v_in"
echo "v_ci_bottom_v = $&v_gate"
echo "v_co_bottom_v = $&v_source"

ac lin 1 2.4G 2.4G
let gain_db = db(v(rfout)/v(out))
echo "gain_db = $&gain_db"
.endc
.end
