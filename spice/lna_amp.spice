* lna_amp: current-reuse cascoded common-source stage with resistive shunt feedback
.subckt lna_amp IN OUT VBP VBC VDD VSS
xm1_0 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_1 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_2 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_3 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_4 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_5 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_6 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_7 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_8 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_9 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_10 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_11 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_12 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_13 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_14 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_15 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_16 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_17 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_18 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm1_19 x IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm2_0 OUT VBC x VSS sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm2_1 OUT VBC x VSS sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm2_2 OUT VBC x VSS sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm2_3 OUT VBC x VSS sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm2_4 OUT VBC x VSS sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm2_5 OUT VBC x VSS sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xmp_0 OUT gp VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
xmp_1 OUT gp VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
xmp_2 OUT gp VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
xmp_3 OUT gp VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
xmp_4 OUT gp VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
xmp_5 OUT gp VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
xcc IN gp cap_cmim w=50u l=50u
xrb VBP gp VSS rppd w=0.5u l=60u
xrf OUT IN VSS rppd w=2u l=4.0u

.ends lna_amp
