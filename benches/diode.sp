* diode: pad diodes and rail clamp at 0.3 A with the chip unpowered, and their leakage when powered

* ports: PAD CT IN OUT VBP VBC VPU VDD VSS

* D_up, into CT with VDD and VSS held at 0 V
xup 0 ct_up 0 out_up 0 0 0 0 0 lna_core
iup 0 ct_up pulse(0 0.3 5n 2n 2n 100n 1)

* D_dn, out of CT
xdn 0 ct_dn 0 out_dn 0 0 0 0 0 lna_core
idn 0 ct_dn pulse(0 -0.3 5n 2n 2n 100n 1)

* rail clamp, into VDD with MP held off through VBP and CT on the rail
xrail 0 rail 0 out_rail rail 0 rail rail 0 lna_core
irail 0 rail pulse(0 0.3 5n 2n 2n 100n 1)

* leakage of the powered core with each diode reverse biased by the whole supply
* IN and OUT are held at VDD from their own source, so the amplifier's resistors and devices
* draw nothing from vleak, which then carries the clamp, D_up and the PMOS well alone. D_dn's
* leakage is read from the source that holds the second core's CT at VDD.
vleak supply 0 {vdd}
vamp amp 0 {vdd}
xleak 0 0 amp amp supply 0 amp supply 0 lna_core
vleak_dn supply_dn 0 {vdd}
vct_dn ct_dn_leak 0 {vdd}
xleak_dn 0 ct_dn_leak amp amp supply_dn 0 amp supply_dn 0 lna_core

.control
set num_threads=1
op
let leak_ua = -1e6*(i(vleak) + i(vct_dn))
echo "leak_ua = $&leak_ua"

* The powered cores stall the pulse runs at ss_hot, so they sit at 0 V from here on.
alter vleak dc=0
alter vamp dc=0
alter vleak_dn dc=0
alter vct_dn dc=0

* The reverse-biased hv diodes stall Newton at reltol 1e-4 once the pulse is flat, so we relax it
* here. Gear still stalls on the clamp at tt and ss_hot with the powered cores in the deck, and
* trapezoidal integration reads the same peaks within 2 mV where both run.
option reltol=1e-3 method=trap
tran 0.1n 110n
let vdn = -v(ct_dn)
meas tran vf_up_v max v(ct_up) from=5n to=107n
meas tran vf_dn_v max vdn from=5n to=107n
meas tran v_rail_v max v(rail) from=5n to=107n
meas tran v_rail_end_v find v(rail) at=105n
let v_rail_over_v = v_rail_v - v_rail_end_v
echo "v_rail_over_v = $&v_rail_over_v"
.endc
.end
