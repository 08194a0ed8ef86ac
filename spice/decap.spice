* decap: STUB, to be replaced
.subckt decap VDD VSS
xc1 VDD n1 cap_cmim w=20u l=20u
xr1 n1 VSS VSS rppd w=2u l=2u
.ends decap
