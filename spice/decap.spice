* decap: damped supply decoupling, 44 pF
.subckt decap VDD VSS
* Each branch is 11 pF with 23 ohm in series, so the four together damp the 1 nH bond wire
* with about 6 ohm, close to sqrt(L/C).
xc1 VDD n1 cap_cmim w=86u l=86u
xr1 n1 VSS VSS rppd w=20u l=1.5u
xc2 VDD n2 cap_cmim w=86u l=86u
xr2 n2 VSS VSS rppd w=20u l=1.5u
xc3 VDD n3 cap_cmim w=86u l=86u
xr3 n3 VSS VSS rppd w=20u l=1.5u
xc4 VDD n4 cap_cmim w=86u l=86u
xr4 n4 VSS VSS rppd w=20u l=1.5u
.ends decap
