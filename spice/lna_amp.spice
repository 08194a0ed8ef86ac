* lna_amp: cascoded common-source stage with resistive shunt feedback
.subckt lna_amp IN OUT VBP VBC VDD VSS

* M1, twenty RF cells of 12 um (240 um, about 6.2 mA at tt)
* The RF model puts 40 ohm of gate resistance (rgo) on every instance, so M1 is split into
* cells to bring it near 2 ohm. The cells match the unit device of bias_cgm finger for finger.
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

* M2 cascode, six cells of 20 um
xm2_0 OUT VBC x VSS sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm2_1 OUT VBC x VSS sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm2_2 OUT VBC x VSS sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm2_3 OUT VBC x VSS sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm2_4 OUT VBC x VSS sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm2_5 OUT VBC x VSS sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1

* PMOS load, 60 fingers of 4 um at l = 0.5 um (about 2.2 mA)
xmp OUT VBP VDD VDD sg13_lv_pmos w=240u l=0.5u ng=60

* Bleed into the cascode node, 40 fingers of the load's own device (about 1.5 mA)
* It lets M1 run near 6 mA while OUT carries less, so R_L can stay near 200 ohm without a
* wider load on OUT. It shares VBP with the load.
xmb x VBP VDD VDD sg13_lv_pmos w=160u l=0.5u ng=40

* R_D about 260 ohm
xrd VDD OUT VSS rppd w=6u l=5.78u
* R_F about 420 ohm
xrf OUT IN VSS rppd w=2u l=2.98u
* R_PU about 4 kohm into IN, which sets OUT about 60 mV under V_GS1
xrpu VDD IN VSS rppd w=0.5u l=7.48u
.ends lna_amp
