* bias: supply current and start-up of bias_cgm after a supply ramp, lines loaded by the stage and follower
.include $ROOT/spice/lna_amp.spice
.include $ROOT/spice/sf_buffer.spice
.include $ROOT/spice/decap.spice

* 10 us supply ramp through the bond wire
vsupply supply 0 pwl(0 0 10u {vdd})
lbond supply bond 1n
rbond bond vdd 0.2

xbias vbp vbc vbsf vbn vpu vdd vdd 0 bias_cgm

* loads on a supply of their own with its decap, so that vsupply carries the bias current alone
vload load_supply 0 pwl(0 0 10u {vdd})
lload load_supply load_bond 1n
rload_bond load_bond vdd_load 0.2
xdecap vdd_load 0 decap

* R_PU's supply passes the block's VPU switch, so its current is read here and left out of the block's own
vpu_sense vpu vpu_stage 0
xamp in out vbp vbc vpu_stage vdd_load 0 gp x lna_amp
xbuffer out rfout vbsf vbn vdd_load 0 sf_buffer
rload rfout 0 50
rsource port 0 50
cblock port in 100p
xwire_in in 0 cparasitic c=20f
xwire_out out 0 cparasitic c=20f

* copy of R_S at about I_ref, for the current through the block's own R_S
xrs_copy rcopy 0 0 rppd w=1u l=3.22u
icopy 0 rcopy dc 110u

.control
set num_threads=1
save v(vdd) vsupply#branch vpu_sense#branch v(xbias.ns) v(rcopy) v(vbp) v(vbc) v(vbsf) v(vbn)
tran 1n 13u 0 10n

* settled window
meas tran vdd_final avg v(vdd) from=12.5u to=13u
meas tran i_supply avg vsupply#branch from=12.5u to=13u
meas tran i_pull_up avg vpu_sense#branch from=12.5u to=13u
meas tran ns_final avg v(xbias.ns) from=12.5u to=13u
meas tran ns_drift pp v(xbias.ns) from=12.5u to=13u
meas tran v_copy avg v(rcopy) from=12.5u to=13u
meas tran vbp_v avg v(vbp) from=12.5u to=13u
meas tran vbc_v avg v(vbc) from=12.5u to=13u
meas tran vbsf_v avg v(vbsf) from=12.5u to=13u
meas tran vbn_v avg v(vbn) from=12.5u to=13u
let current_ma = -1e3*(i_supply + i_pull_up)
let pull_up_ma = 1e3*i_pull_up
let r_s = v_copy/110u
let iref_ua = 1e6*ns_final/r_s

* start-up, from the supply's 90 % point until V(ns), and so I_ref, stays within 5 %
let vdd_90 = 0.9*vdd_final
meas tran t_vdd90 when v(vdd)=$&vdd_90 rise=1
let outside = abs(v(xbias.ns) - ns_final) gt 0.05*ns_final
let last_out = vecmax(outside*time)
let t_start_us = 1e6*(last_out - t_vdd90)
if t_start_us < 0
  let t_start_us = 0
end

* A reference still moving at the end has not settled, so it reads the whole record after the ramp.
if ns_drift > 0.05*ns_final
  let t_start_us = 1e6*(13u - t_vdd90)
end

echo "current_ma = $&current_ma"
echo "iref_ua = $&iref_ua"
echo "pull_up_ma = $&pull_up_ma"
echo "vbp_v = $&vbp_v"
echo "vbc_v = $&vbc_v"
echo "vbsf_v = $&vbsf_v"
echo "vbn_v = $&vbn_v"
echo "t_start_us = $&t_start_us"
.endc
.end
