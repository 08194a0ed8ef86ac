* tran: bias start-up, supply power and 2.4 GHz gain of tcoil_lna after a supply ramp
.include $ROOT/spice/tcoil_lna.spice
.include $ROOT/spice/tcoil.spice

* 10 us supply ramp through the bond wire
vsupply supply 0 pwl(0 0 10u {vdd})
lbond supply bond 1n
rbond bond vdd_ip 0.2

* VSS through its bond wires to the board ground, where the source, the load and the supply return
.param vss_wire = 0.3n
lgnd vss_ip gnd_bond {vss_wire}
rgnd gnd_bond 0 0.1

xdut rfin rfout vdd_ip vss_ip vdd_ip tcoil_lna

* -30 dBm available at 2.4 GHz (20 mV EMF, 10 mV into a matched load), from 20 us on
* The supply reaches 90 % at 9 us, so an IP that meets the startup row's 10 us has settled before
* the power window opens at 19.5 us.
vtone tone 0 sin(0 20m 2.4g 20u)
rsource tone port 50
cblock port rfin 100p
xpad rfin 0 cparasitic c=40f
rload rfout 0 50

* Step pacing for the gain window. Its corners every 10 ps are breakpoints, which hold the step
* near 10 ps over the last 5 ns of the tone without slowing the ramp. It drives nothing else.
vpace pace 0 pwl(0 0 20.025u 0 20.02501u 1 20.02502u 0) r=20.025u
rpace pace 0 1meg

* bias hold, open during the ramp run
* In the release run the switch pins the beta multiplier's NMOS gate line to VSS at full VDD,
* so only the start-up device can bring the loop up once it opens. Note that at tt leakage alone
* restarts the loop in about 1 us, while at ss_cold it stays off without the start-up device.
vhold hold 0 pwl(0 0 1 0)
shold xdut.xbias.vn vss_ip hold 0 swhold
* 1 kohm on, so that the held operating point is not stiff. The start-up devices then lift vn
* to about 70 mV at ss_cold, far under the reference's threshold.
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e12

.control
set num_threads=1
* Gear stalls on the bond wire node about 0.2 us into the ramp at ff, -40 C with wcs passives.
* The trapezoidal rule runs there, and at tt and ss_hot it reads the gain within 0.02 dB of gear.
option method=trap
* With the bias held off, the follower's source and the VBSF replica's well float on the isolboxes'
* junctions alone, and at ss_cold the held operating point failed with every block extracted. 1 Tohm
* from each node to ground (1 pA at 1 V) lets it converge.
option rshunt=1e12
* KLU, because with every block extracted the sparse solver's factorisation took 70 % of the run
* (0.12 s an iteration), and the bench ran past 30 minutes at ss_cold. With KLU it takes about two
* minutes, and its settled supply current and OUT level agree with the sparse solver's operating
* point within 3 ppm.
option klu
save v(vdd_ip) vsupply#branch v(xdut.xbias.ns) v(rfout) v(xdut.out)

* release run, first
* The supply is steady at its final value and the operating point is taken with the hold on.
* The hold opens at 0.2 us and the run goes on for 10.8 us after that, so a dead start-up reads
* above the limit. Steps of 10 ns are fine enough here because there is no tone. It runs before
* the ramp because its operating point did not converge at ss_cold when ngspice started it from
* the end of the ramp run.
let ramp = @vsupply[pwl]
let vdd_set = ramp[3]
alter @vsupply[pwl] = [ 0 $&vdd_set 1 $&vdd_set ]
alter @vhold[pwl] = [ 0 1 0.2u 1 0.201u 0 2 0 ]
tran 1n 11u 0 10n
meas tran ns_held find v(xdut.xbias.ns) at=0.1u

* settled references from the release run's last 0.5 us
* They hold only if the release run is itself flat over its last 0.2 us.
let isupply = -vsupply#branch
meas tran i_set avg isupply from=10.5u to=11u
meas tran out_set avg v(xdut.out) from=10.5u to=11u
meas tran i_tail pp isupply from=10.8u to=11u
meas tran out_tail pp v(xdut.out) from=10.8u to=11u
set release_plot = $curplot
set release_figures = ( $&i_set $&out_set )

* ramp run
alter @vsupply[pwl] = [ 0 0 10u $&vdd_set ]
alter @vhold[pwl] = [ 0 0 1 0 ]
* The run ends 5 ps past the gain window, between two pacing breakpoints. Ending on one, as at
* 20.03 or 20.031 us, left ngspice a step of zero there.
tran 1n 20.030005u 0 10n

* I_ref flows through R_S, so V(xdut.xbias.ns) is I_ref times a fixed resistance and settles
* exactly as the reference current does.
meas tran vdd_final avg v(vdd_ip) from=19.5u to=20u
meas tran ns_final avg v(xdut.xbias.ns) from=19.5u to=20u
meas tran ns_drift pp v(xdut.xbias.ns) from=19.5u to=20u
let vdd_90 = 0.9*vdd_final
meas tran t_vdd90 when v(vdd_ip)=$&vdd_90 rise=1
let outside = abs(v(xdut.xbias.ns) - ns_final) gt 0.05*ns_final
let last_out = vecmax(outside*(time lt 20u)*time)
let t_ramp_us = 1e6*(last_out - t_vdd90)
if t_ramp_us < 0
  let t_ramp_us = 0
end

* the whole IP settled: supply current within 3 % and OUT within 10 mV of the release run's
let i_set = $release_figures[1]
let out_set = $release_figures[2]
let unsettled = (abs(-vsupply#branch - i_set) gt 0.03*i_set) + (abs(v(xdut.out) - out_set) gt 10m)
let last_unsettled = vecmax((unsettled gt 0)*(time lt 20u)*time)
let t_settle_us = 1e6*(last_unsettled - t_vdd90)
if t_settle_us < 0
  let t_settle_us = 0
end

* power over the settled window before the tone
let pvdd = -v(vdd_ip)*vsupply#branch
meas tran p_avg avg pvdd from=19.5u to=20u
let p_mw = 1e3*p_avg

* gain from the 2.4 GHz Fourier component over the last 12 cycles (5 ns)
let wt = 2*pi*2.4e9*time
let vcos = v(rfout)*cos(wt)
let vsin = v(rfout)*sin(wt)
meas tran int_cos integ vcos from=20.025u to=20.03u
meas tran int_sin integ vsin from=20.025u to=20.03u
let amp_out = 2*sqrt(int_cos^2 + int_sin^2)/5n
let gain_db = 20*log10(amp_out/10m)
let ramp_record_us = 1e6*(20u - t_vdd90)
set ramp_figures = ( $&ns_final $&t_ramp_us $&p_mw $&gain_db $&ns_drift $&t_settle_us $&last_unsettled $&ramp_record_us )

* release record against the ramp run's final reference
setplot $release_plot
let ns_final = $ramp_figures[1]
let outside = abs(v(xdut.xbias.ns) - ns_final) gt 0.05*ns_final
let last_out = vecmax(outside*time)
let t_release_us = 1e6*(last_out - 0.2u)

let t_ramp_us = $ramp_figures[2]
let p_mw = $ramp_figures[3]
let gain_db = $ramp_figures[4]
let t_settle_us = $ramp_figures[6]
let last_unsettled = $ramp_figures[7]
let ramp_record_us = $ramp_figures[8]

* A reference that never left its held level, or still moves at the end of the ramp record, has
* not started within the record, so both times read as the whole release record (10.8 us).
let drift = $ramp_figures[5]
if ns_final < 10*ns_held + 1m
  let t_ramp_us = 10.8
  let t_release_us = 10.8
end
if drift > 0.05*ns_final
  let t_ramp_us = 10.8
end

* An IP that never settles reads the whole ramp record: the release run still moving over its last
* 0.2 us, or the ramp run unsettled at the start of the power window.
if i_tail > 0.03*i_set
  let t_settle_us = ramp_record_us
end
if out_tail > 10m
  let t_settle_us = ramp_record_us
end
if last_unsettled > 19.5u
  let t_settle_us = ramp_record_us
end

let t_start_us = t_ramp_us
if t_release_us > t_start_us
  let t_start_us = t_release_us
end
if t_settle_us > t_start_us
  let t_start_us = t_settle_us
end

echo "t_ramp_us = $&t_ramp_us"
echo "t_release_us = $&t_release_us"
echo "t_settle_us = $&t_settle_us"
echo "t_start_us = $&t_start_us"
echo "p_mw = $&p_mw"
echo "gain_db = $&gain_db"
.endc
.end
