* decap: damped supply decoupling, 44 pF
.subckt decap VDD VSS

* Four branches, each 23 ohm in series with 11 pF, so together they damp the 1 nH bond wire with
* about 6 ohm, close to sqrt(L/C). Every bottom plate sits on VSS, where its substrate capacitance
* does no harm.

* branch 1: rppd 20 x 1.5 um (23 ohm), two cmim halves of 43 x 86 um (5.5 pF each)
xr1 VDD n1 VSS rppd w=20u l=1.5u
xc1a n1 VSS cap_cmim w=43u l=86u
xc1b n1 VSS cap_cmim w=43u l=86u

* branch 2
xr2 VDD n2 VSS rppd w=20u l=1.5u
xc2a n2 VSS cap_cmim w=43u l=86u
xc2b n2 VSS cap_cmim w=43u l=86u

* branch 3
xr3 VDD n3 VSS rppd w=20u l=1.5u
xc3a n3 VSS cap_cmim w=43u l=86u
xc3b n3 VSS cap_cmim w=43u l=86u

* branch 4
xr4 VDD n4 VSS rppd w=20u l=1.5u
xc4a n4 VSS cap_cmim w=43u l=86u
xc4b n4 VSS cap_cmim w=43u l=86u
.ends decap
