* esd_diodes: STUB, to be replaced
.subckt esd_diodes CT VDD VSS
xup CT VDD VDD VDD sg13_hv_pmos w=10u l=0.6u
xdn VSS VSS CT VSS sg13_hv_nmos w=10u l=0.6u
.ends esd_diodes
