* enable: supply current with EN low and turn-on time after EN rises, tcoil_lna behind the bond wire
.include $ROOT/spice/tcoil_lna.spice
.include $ROOT/spice/tcoil.spice

* steady supply through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdd_ip 0.2

* VSS through its bond wires to the board ground, where the source, the load and the supply return
.param vss_wire = 0.3n
lgnd vss_ip gnd_bond {vss_wire}
rgnd gnd_bond 0 0.1

xdut rfin rfout vdd_ip vss_ip en tcoil_lna

* EN from the radio's control logic on the same supply, through 100 ohm with 100 ps edges
* on from the operating point; low at 1.1 us for 6 us; high at 7.1 us; a 100 ns low at 8.7 us
ven en_drive vss_ip pwl(0 {vdd} 1.1u {vdd} 1.1001u 0 7.1u 0 7.1001u {vdd} 8.7u {vdd} 8.7001u 0 8.8u 0 8.8001u {vdd})
ren en_drive en 100

* -30 dBm available at 2.4 GHz (20 mV EMF) in two bursts of 156 cycles, each ending with its 5 ns
* gain window: one in the on-state part, one 1 us after EN rises. A burst is a sine started at its
* first instant and a sine of opposite sign started a whole number of cycles later.
vtone_a tone_a 0 sin(0 20m 2.4g 0.94u)
vstop_a tone_b tone_a sin(0 -20m 2.4g 1.005u)
vtone_b tone_c tone_b sin(0 20m 2.4g 8.04u)
vstop_b tone_d tone_c sin(0 -20m 2.4g 8.105u)
* 0 dBm available (632 mV EMF), as a transmitter in the same time slot leaks it: 72 cycles that end
* as EN rises, and 24 cycles in the on state after the last low
vlow_a tone_e tone_d sin(0 632.5m 2.4g 7.07u)
vlow_b tone_f tone_e sin(0 -632.5m 2.4g 7.1u)
von_a tone_g tone_f sin(0 632.5m 2.4g 10.4u)
von_b tone tone_g sin(0 -632.5m 2.4g 10.41u)
rsource tone port 50
* the external DC block
cblock port rfin 100p
xpad rfin 0 cparasitic c=40f
rload rfout 0 50

* Step pacing for the two gain windows: 500 pulses whose corners are breakpoints every 5 ps over the
* last 5 ns of each burst. They drive nothing else.
vpace pace 0 pulse(0 1 1u 5p 5p 0 10p 500)
rpace pace 0 1meg
vpace_b pace_b 0 pulse(0 1 8.1u 5p 5p 0 10p 500)
rpace_b pace_b 0 1meg
vpace_low pace_low 0 pulse(0 1 7.07u 5p 5p 0 10p 3000)
rpace_low pace_low 0 1meg
vpace_on pace_on 0 pulse(0 1 10.4u 5p 5p 0 10p 1000)
rpace_on pace_on 0 1meg

.control
set num_threads=1
* KLU, as in the tran bench: with every block extracted the sparse factorisation dominates the run.
option klu
* The off state leaves the follower's source and the replica's well on the isolboxes' junctions.
option rshunt=1e12
* At turn-on OUT falls from VDD and M5's gate follows it through C_I faster than the tail can pull
* the source down, so M5 is briefly cut off. Its NQS model's internal charges then held the step under
* 1 ps for minutes a nanosecond. A charge floor of 1 pC in the truncation error test (errors up to
* reltol times that, 0.1 fC a step) lets them through.
option chgtol=1e-12
save v(en) vsupply#branch v(vdd_ip) v(vss_ip) v(rfout) v(xdut.vpu) v(xdut.xbias.enb) v(xdut.xbias.mid)
save v(xdut.out) v(xdut.in) v(xdut.vbc) v(xdut.vbn) v(xdut.vbp) v(xdut.xcore.mp_gate) v(xdut.xcore.m1_drain)
save v(xdut.xbuffer.g) v(xdut.xbuffer.s) v(xdut.xbias.ns) v(xdut.vbsf)
* 1 ns steps at most: the settling criteria need no tone, and the bursts are paced on their own.
tran 1n 10.41u 0 1n

let isupply = -vsupply#branch
let en_half = 0.5*v(en)[0]

* record for the datasheet's plot
set wr_singlescale
set wr_vecnames
let v_en = v(en)
let v_rfout = v(rfout)
let v_out = v(xdut.out)
let v_in = v(xdut.in) - v(vss_ip)
wrdata enable.txt v_en isupply v_out v_rfout v_in

* on-state references from the settled part before the first burst
meas tran i_on avg isupply from=0.5u to=0.9u
meas tran out_on avg v(xdut.out) from=0.5u to=0.9u
meas tran gp_on avg v(xdut.xcore.mp_gate) from=0.5u to=0.9u
meas tran g5_on avg v(xdut.xbuffer.g) from=0.5u to=0.9u
meas tran vbc_on avg v(xdut.vbc) from=0.5u to=0.9u
meas tran i_on_pp pp isupply from=0.5u to=0.9u
meas tran out_on_pp pp v(xdut.out) from=0.5u to=0.9u
let i_on_ma = 1e3*i_on

* off current over the last 0.5 us of the 6 us low before the 0 dBm burst, and how much it still moves there
meas tran i_off avg isupply from=6.57u to=7.07u
meas tran i_off_pp pp isupply from=6.57u to=7.07u
let i_off_ua = 1e6*i_off
let i_off_pp_ua = 1e6*i_off_pp

* EN's 50 % points
meas tran t_rise_long when v(en)=$&en_half rise=1
meas tran t_fall_short when v(en)=$&en_half fall=2
meas tran t_rise_short when v(en)=$&en_half rise=2

* unsettled: supply current outside 3 % of its on-state value, or OUT, MP's gate, M5's gate or VBC
* outside 10 mV of theirs
let unsettled = (abs(isupply - i_on) gt 0.03*i_on) + (abs(v(xdut.out) - out_on) gt 10m)
let unsettled = unsettled + (abs(v(xdut.xcore.mp_gate) - gp_on) gt 10m)
let unsettled = unsettled + (abs(v(xdut.xbuffer.g) - g5_on) gt 10m) + (abs(v(xdut.vbc) - vbc_on) gt 10m)
let unsettled = unsettled gt 0

* long low: from EN's rise at 7.1 us to the low pulse at 8.7 us, the second burst left out
* The burst from 8.04 to 8.105 us moves OUT and the current by itself, so it reads nothing; an IP
* still unsettled as the burst starts counts as unsettled until 20 ns after the burst.
let in_long = (time gt t_rise_long)*(time lt 8.7u)*((time lt 8.04u) + (time gt 8.125u))
let last_long = vecmax(unsettled*in_long*time)
if last_long gt 8.03u
  let last_long = 8.125u
end
let t_on_long_us = 1e6*(last_long - t_rise_long)
if t_on_long_us lt 0
  let t_on_long_us = 0
end
* the same criteria over the last 0.2 us before the low pulse: an IP still moving reads the whole
* stretch after EN's rise
meas tran i_long_pp pp isupply from=8.5u to=8.7u
meas tran out_long_pp pp v(xdut.out) from=8.5u to=8.7u
meas tran gp_long_pp pp v(xdut.xcore.mp_gate) from=8.5u to=8.7u
meas tran g5_long_pp pp v(xdut.xbuffer.g) from=8.5u to=8.7u
meas tran vbc_long_pp pp v(xdut.vbc) from=8.5u to=8.7u
let moving = (i_long_pp gt 0.03*i_on) + (out_long_pp gt 10m) + (gp_long_pp gt 10m) + (g5_long_pp gt 10m) + (vbc_long_pp gt 10m)
if moving gt 0
  let t_on_long_us = 1e6*(8.7u - t_rise_long)
end

* the turn-on chain after the long low, each link from EN's rise: the reference (V(ns), I_ref times
* R_S, within 1 %), the four lines, IN's return, and the coupling nodes (each within 10 mV)
meas tran ns_on avg v(xdut.xbias.ns) from=0.5u to=0.9u
meas tran vbn_on avg v(xdut.vbn) from=0.5u to=0.9u
meas tran vbp_on avg v(xdut.vbp) from=0.5u to=0.9u
meas tran vbsf_on avg v(xdut.vbsf) from=0.5u to=0.9u
meas tran in_on avg v(xdut.in) from=0.5u to=0.9u
let off_ref = abs(v(xdut.xbias.ns) - ns_on) gt 0.01*ns_on
let off_lines = (abs(v(xdut.vbc) - vbc_on) gt 10m) + (abs(v(xdut.vbn) - vbn_on) gt 10m)
let off_lines = off_lines + (abs(v(xdut.vbp) - vbp_on) gt 10m) + (abs(v(xdut.vbsf) - vbsf_on) gt 10m)
let off_in = abs(v(xdut.in) - in_on) gt 10m
let off_gp = abs(v(xdut.xcore.mp_gate) - gp_on) gt 10m
let off_g5 = abs(v(xdut.xbuffer.g) - g5_on) gt 10m
let t_ref_us = 1e6*(vecmax((off_ref gt 0)*in_long*time) - t_rise_long)
let t_lines_us = 1e6*(vecmax((off_lines gt 0)*in_long*time) - t_rise_long)
let t_in_us = 1e6*(vecmax((off_in gt 0)*in_long*time) - t_rise_long)
let t_gp_us = 1e6*(vecmax((off_gp gt 0)*in_long*time) - t_rise_long)
let t_g5_us = 1e6*(vecmax((off_g5 gt 0)*in_long*time) - t_rise_long)

* 100 ns low: from EN's second rise to the 0 dBm burst at 10.4 us, its last 0.2 us checked the same way
let in_short = (time gt t_rise_short)*(time lt 10.4u)
let last_short = vecmax(unsettled*in_short*time)
let t_on_short_us = 1e6*(last_short - t_rise_short)
if t_on_short_us lt 0
  let t_on_short_us = 0
end
meas tran i_short_pp pp isupply from=10.2u to=10.4u
meas tran out_short_pp pp v(xdut.out) from=10.2u to=10.4u
meas tran gp_short_pp pp v(xdut.xcore.mp_gate) from=10.2u to=10.4u
meas tran g5_short_pp pp v(xdut.xbuffer.g) from=10.2u to=10.4u
meas tran vbc_short_pp pp v(xdut.vbc) from=10.2u to=10.4u
let moving = (i_short_pp gt 0.03*i_on) + (out_short_pp gt 10m) + (gp_short_pp gt 10m) + (g5_short_pp gt 10m) + (vbc_short_pp gt 10m)
if moving gt 0
  let t_on_short_us = 1e6*(10.4u - t_rise_short)
end
let t_on_us = t_on_long_us
if t_on_short_us gt t_on_us
  let t_on_us = t_on_short_us
end
* References from an on-state part that is not flat, or not on at all, judge nothing, so such a
* record reads the whole time from EN's first rise to its end.
let unsteady = (i_on_pp gt 0.03*i_on) + (out_on_pp gt 10m) + (i_on lt 100*i_off)
if unsteady gt 0
  let t_on_us = 1e6*(10.4u - t_rise_long)
end

* gain from the 2.4 GHz Fourier component of each 5 ns window (12 cycles)
let wt = 2*pi*2.4e9*time
let vcos = v(rfout)*cos(wt)
let vsin = v(rfout)*sin(wt)
meas tran on_cos integ vcos from=1u to=1.005u
meas tran on_sin integ vsin from=1u to=1.005u
meas tran en_cos integ vcos from=8.1u to=8.105u
meas tran en_sin integ vsin from=8.1u to=8.105u
let gain_on_db = 20*log10(2*sqrt(on_cos^2 + on_sin^2)/5n/10m)
let gain_en_db = 20*log10(2*sqrt(en_cos^2 + en_sin^2)/5n/10m)
let gain_step_db = abs(gain_en_db - gain_on_db)

* largest |V_GS| and |V_GD| of the devices in the signal path and of the parking, with EN low and
* with EN high, every voltage against the IP's own VSS
let vss_n = v(vss_ip)
let vdd_n = v(vdd_ip) - vss_n
let v_en = v(en) - vss_n
let v_enb = v(xdut.xbias.enb) - vss_n
let v_mid = v(xdut.xbias.mid) - vss_n
let v_pu = v(xdut.vpu) - vss_n
let v_in = v(xdut.in) - vss_n
let v_x = v(xdut.xcore.m1_drain) - vss_n
let v_gp = v(xdut.xcore.mp_gate) - vss_n
let v_out = v(xdut.out) - vss_n
let v_bc = v(xdut.vbc) - vss_n
let v_g5 = v(xdut.xbuffer.g) - vss_n
let v_s5 = v(xdut.xbuffer.s) - vss_n
let v_bn = v(xdut.vbn) - vss_n
let off_state = v_en lt en_half
let on_state = 1 - off_state
* m1
let gs = abs(v_in)
let gd = abs(v_in - v_x)
let worst = gs*(gs ge gd) + gd*(gs lt gd)
let m1_off = vecmax(worst*off_state)
let m1_on = vecmax(worst*on_state)
* mp
let gs = abs(v_gp - vdd_n)
let gd = abs(v_gp - v_out)
let worst = gs*(gs ge gd) + gd*(gs lt gd)
let mp_off = vecmax(worst*off_state)
let mp_on = vecmax(worst*on_state)
* m2
let gs = abs(v_bc - v_x)
let gd = abs(v_bc - v_out)
let worst = gs*(gs ge gd) + gd*(gs lt gd)
let m2_off = vecmax(worst*off_state)
let m2_on = vecmax(worst*on_state)
* m5
let gs = abs(v_g5 - v_s5)
let gd = abs(v_g5 - vdd_n)
let worst = gs*(gs ge gd) + gd*(gs lt gd)
let m5_off = vecmax(worst*off_state)
let m5_on = vecmax(worst*on_state)
* m6
let gs = abs(v_bn)
let gd = abs(v_bn - v_s5)
let worst = gs*(gs ge gd) + gd*(gs lt gd)
let m6_off = vecmax(worst*off_state)
let m6_on = vecmax(worst*on_state)
* park_p
let gs = abs(v_mid - vdd_n)
let gd = abs(v_mid - v_mid)
let worst = gs*(gs ge gd) + gd*(gs lt gd)
let park_p_off = vecmax(worst*off_state)
let park_p_on = vecmax(worst*on_state)
* park_n
let gs = abs(v_mid)
let gd = abs(v_mid - v_mid)
let worst = gs*(gs ge gd) + gd*(gs lt gd)
let park_n_off = vecmax(worst*off_state)
let park_n_on = vecmax(worst*on_state)
* pu_on
let gs = abs(v_enb - vdd_n)
let gd = abs(v_enb - v_pu)
let worst = gs*(gs ge gd) + gd*(gs lt gd)
let pu_on_off = vecmax(worst*off_state)
let pu_on_on = vecmax(worst*on_state)
* pass_n
let gs = abs(v_enb - v_mid)
let gd = abs(v_enb - v_pu)
let worst = gs*(gs ge gd) + gd*(gs lt gd)
let pass_n_off = vecmax(worst*off_state)
let pass_n_on = vecmax(worst*on_state)
* pass_p
let gs = abs(v_en - v_mid)
let gd = abs(v_en - v_pu)
let worst = gs*(gs ge gd) + gd*(gs lt gd)
let pass_p_off = vecmax(worst*off_state)
let pass_p_on = vecmax(worst*on_state)
* the overdrive row's figure, the largest of the thin-oxide devices in either state
* The parking's switches are thick-oxide devices and are printed beside it, as is the on-chip supply.
let each = vector(14)
let each[0] = m1_off
let each[1] = m1_on
let each[2] = mp_off
let each[3] = mp_on
let each[4] = m2_off
let each[5] = m2_on
let each[6] = m5_off
let each[7] = m5_on
let each[8] = m6_off
let each[9] = m6_on
let each[10] = park_p_off
let each[11] = park_p_on
let each[12] = park_n_off
let each[13] = park_n_on
let overdrive_v = vecmax(each)
let each = vector(6)
let each[0] = pu_on_off
let each[1] = pu_on_on
let each[2] = pass_n_off
let each[3] = pass_n_on
let each[4] = pass_p_off
let each[5] = pass_p_on
let thick_v = vecmax(each)
let supply_off_v = vecmax(vdd_n*off_state)
let supply_on_v = vecmax(vdd_n*on_state)

echo "i_on_ma = $&i_on_ma"
echo "i_off_ua = $&i_off_ua"
echo "i_off_pp_ua = $&i_off_pp_ua"
echo "t_on_long_us = $&t_on_long_us"
echo "t_on_short_us = $&t_on_short_us"
echo "t_on_us = $&t_on_us"
echo "t_ref_us = $&t_ref_us"
echo "t_lines_us = $&t_lines_us"
echo "t_in_us = $&t_in_us"
echo "t_gp_us = $&t_gp_us"
echo "t_g5_us = $&t_g5_us"
echo "gain_on_db = $&gain_on_db"
echo "gain_en_db = $&gain_en_db"
echo "gain_step_db = $&gain_step_db"
echo "m1_off_v = $&m1_off"
echo "m1_on_v = $&m1_on"
echo "mp_off_v = $&mp_off"
echo "mp_on_v = $&mp_on"
echo "m2_off_v = $&m2_off"
echo "m2_on_v = $&m2_on"
echo "m5_off_v = $&m5_off"
echo "m5_on_v = $&m5_on"
echo "m6_off_v = $&m6_off"
echo "m6_on_v = $&m6_on"
echo "park_p_off_v = $&park_p_off"
echo "park_p_on_v = $&park_p_on"
echo "park_n_off_v = $&park_n_off"
echo "park_n_on_v = $&park_n_on"
echo "pu_on_off_v = $&pu_on_off"
echo "pu_on_on_v = $&pu_on_on"
echo "pass_n_off_v = $&pass_n_off"
echo "pass_n_on_v = $&pass_n_on"
echo "pass_p_off_v = $&pass_p_off"
echo "pass_p_on_v = $&pass_p_on"
echo "overdrive_v = $&overdrive_v"
echo "thick_v = $&thick_v"
echo "supply_off_v = $&supply_off_v"
echo "supply_on_v = $&supply_on_v"
.endc
.end
