* rail_clamp: STUB, to be replaced
.subckt rail_clamp VDD VSS
xclamp VDD VSS VSS VSS sg13_hv_nmos w=100u l=0.45u
.ends rail_clamp
