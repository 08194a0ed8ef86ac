* lna_core, extracted by Magic
.subckt core A B VDD VSS
X0 A G VSS VSS sg13_hv_nmos ad=9.5p pd=50.38u as=17p ps=0.10068m w=50u l=0.45u pre_layout=0
X1 A G VSS VSS sg13_hv_nmos ad=9.5p pd=50.38u as=17p ps=0.10068m w=50u l=0.45u pre_layout=0
X2 VSS G A VSS sg13_hv_nmos ad=17p pd=0.10068m as=9.5p ps=50.38u w=50u l=0.45u pre_layout=0
X3 A G VSS VSS sg13_hv_nmos ad=9.5p pd=50.38u as=17p ps=0.10068m w=50u l=0.45u pre_layout=0
X4 B A VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X5 B A VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X6 A VDD VDD VDD sg13_hv_pmos ad=9.5p pd=50.38u as=17p ps=0.10068m w=50u l=0.4u pre_layout=0
X7 A VDD VSS rppd l=7.5u w=2u b=0
X8 A VDD VSS rppd l=7.5u w=2u b=0
C0 A VSS 1.2e-15
.ends core
