* compression: gain of tcoil_lna against input power at 2.4 GHz
.include $ROOT/spice/tcoil_lna.spice
.include $ROOT/spice/tcoil.spice

* supply through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdd_ip 0.2

* VSS through its bond wires to the board ground, where the source, the load and the supply return
.param vss_wire = 0.3n
lgnd vss_ip gnd_bond {vss_wire}
rgnd gnd_bond 0 0.1

xdut rfin rfout vdd_ip vss_ip vdd_ip tcoil_lna

* tone from a 50 ohm source through the DC block; amplitude set per step below
vtone tone 0 dc 0 sin(0 1m 2.4g 0)
rsource tone port 50
cblock port rfin 100p
xpad rfin 0 cparasitic c=40f
rload rfout 0 50

.control
set num_threads=1
* KLU, as in the tran bench: with every block extracted the sparse solver's factorisation set the
* pace of the 17 records.
option klu
save v(rfout) v(xdut.out)

* Each step starts from the operating point and runs 20 ns, so the follower's 20 ns input
* coupling has settled to within a few percent when the last 5 ns are read.
let pin_dbm = vector(17)*2.5 - 40
let gain_db = pin_dbm*0
let step = 0
while step < length(pin_dbm)
  let pin_now = pin_dbm[step]
  let emf = 2*sqrt(2*50*1e-3*10^(pin_now/10))
  alter @vtone[sin] = [ 0 $&emf 2.4g 0 ]
  tran 2p 20n 0 2p
  let wt = 2*pi*2.4e9*time
  let vcos = v(rfout)*cos(wt)
  let vsin = v(rfout)*sin(wt)
  meas tran int_cos integ vcos from=15n to=20n
  meas tran int_sin integ vsin from=15n to=20n
  meas tran out_pp pp v(xdut.out) from=15n to=20n
  let amp_out = 2*sqrt(int_cos^2 + int_sin^2)/5n
  let gain_now = 20*log10(amp_out/(emf/2))
  let swing_now = out_pp/2
  let gain_db[step] = gain_now
  echo "step $&pin_now dBm: gain $&gain_now dB, OUT swing $&swing_now V"
  destroy all
  let step = step + 1
end

* input 1 dB compression point, interpolated between the two steps that straddle it
let small = gain_db[0]
let p1db = pin_dbm[length(pin_dbm) - 1]
let step = 1
while step < length(pin_dbm)
  if gain_db[step] < small - 1
    let p1db = pin_dbm[step - 1] + 2.5*(small - 1 - gain_db[step - 1])/(gain_db[step] - gain_db[step - 1])
    let step = length(pin_dbm)
  end
  let step = step + 1
end
echo "gain_small_db = $&small"
echo "ip1db_dbm = $&p1db"
.endc
.end
