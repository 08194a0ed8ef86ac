* core_esd: +/-0.3 A pulses into the pad of the unpowered lna_core through the coil model
.include $ROOT/spice/tcoil.spice
.include $ROOT/spice/tcoil_cd.spice

* VDD is left open and floats on the core's own capacitance
xcoil pad ct in tcoil cd={tcoil_cd}
xdut pad ct in out vbp vbc vpu vdd 0 lna_core
cpad pad 0 40f
ipad 0 pad pulse(0 0.3 5n 2n 2n 100n 1)

* bias lines of the unpowered bias block
rvbp vbp 0 100k
rvbc vbc 0 100k
rvpu vpu 0 100k

.control
set num_threads=1
* The reverse-biased hv diodes stall Newton at reltol 1e-4 once the pulse is flat, so we relax it here.
option reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(in) v(vdd) v(xdut.mp_gate) v(out)

* M1's V_GS and the nodes around MP, to 3 ns after the pulse's falling edge as in the IP's bench
tran 0.1n 112n
let vgs = v(in)
let v_vdd = v(vdd)
let v_gp = v(xdut.mp_gate)
let v_out = v(out)
wrdata esd_pos.txt vgs v_vdd v_gp v_out
meas tran vdd_max_v max v(vdd)

alter @ipad[pulse] = [ 0 -0.3 5n 2n 2n 100n 1 ]
tran 0.1n 112n
let vgs = v(in)
let v_vdd = v(vdd)
let v_gp = v(xdut.mp_gate)
let v_out = v(out)
wrdata esd_neg.txt vgs v_vdd v_gp v_out
.endc
.end
