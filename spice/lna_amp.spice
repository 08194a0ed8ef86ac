* lna_amp: STUB, to be replaced
.subckt lna_amp IN OUT VBP VBC VDD VSS
xm1 x IN VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20
xm2 OUT VBC x VSS sg13_lv_nmos w=100u l=0.13u ng=20
xmp OUT VBP VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
xrd VDD OUT VSS rppd w=2u l=1u
xrf OUT IN VSS rppd w=2u l=3u
xrg2 IN VSS VSS rppd w=1u l=10u
.ends lna_amp
