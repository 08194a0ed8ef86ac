* lna_amp: cascoded common-source stage with resistive shunt feedback
.subckt lna_amp IN OUT VBP VBC VDD VSS

* M1, 520 um in thirteen RF cells
* The RF model puts a fixed 40 ohm gate resistance (rgo) on every instance, so M1 and M2
* are split into 40 um cells to keep that resistance and its noise near 3 ohm.
* Wider M1 buys g_m but its gate capacitance (about 1.4 fF/um) spoils S11 above 2 GHz.
xm1_0 x IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm1_1 x IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm1_2 x IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm1_3 x IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm1_4 x IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm1_5 x IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm1_6 x IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm1_7 x IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm1_8 x IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm1_9 x IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm1_10 x IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm1_11 x IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm1_12 x IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1

* M2 cascode, 80 fingers near 50 uA each
* fewer fingers keep its drain capacitance off OUT
xm2_0 OUT VBC x VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm2_1 OUT VBC x VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm2_2 OUT VBC x VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
xm2_3 OUT VBC x VSS sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1

* PMOS load, 80 fingers of 37.5 uA (3 mA, g_m/I_D near 8)
xmp OUT VBP VDD VDD sg13_lv_pmos w=160u l=0.13u ng=80

* R_D about 300 ohm, 8 um wide for 1.8 mA
xrd VDD OUT VSS rppd w=8u l=9u
* R_F about 810 ohm
xrf OUT IN VSS rppd w=2u l=6u
* R_G2 about 4.3 kohm lifts OUT to about 0.66 V
xrg2 IN VSS VSS rppd w=0.5u l=8u
.ends lna_amp
