* diode: pad diodes and rail clamp at 0.3 A, chip unpowered

* ports: PAD CT IN OUT VBP VBC VDD VSS

* D_up, into CT with VDD and VSS held at 0 V
xup 0 ct_up 0 out_up 0 0 0 0 lna_core
iup 0 ct_up pulse(0 0.3 5n 2n 2n 100n 1)

* D_dn, out of CT
xdn 0 ct_dn 0 out_dn 0 0 0 0 lna_core
idn 0 ct_dn pulse(0 -0.3 5n 2n 2n 100n 1)

* rail clamp, into VDD with the load PMOS held off and CT on the rail
xrail 0 rail 0 out_rail rail 0 rail 0 lna_core
irail 0 rail pulse(0 0.3 5n 2n 2n 100n 1)

.control
set num_threads=1
* The reverse-biased hv diodes stall Newton at reltol 1e-4 once the pulse is flat, so we relax it here.
option reltol=1e-3
tran 0.1n 110n
let vdn = -v(ct_dn)
meas tran vf_up_v max v(ct_up) from=5n to=107n
meas tran vf_dn_v max vdn from=5n to=107n
meas tran v_rail_v max v(rail) from=5n to=107n
meas tran v_rail_end_v find v(rail) at=105n
.endc
.end
