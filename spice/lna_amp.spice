* lna_amp: current-reuse cascoded common-source stage with resistive shunt feedback
.subckt lna_amp IN OUT VBP VBC VPU VDD VSS GP X

* M1, twenty RF cells of 12 um (240 um, about 5.9 mA at tt, g_m/I_D near 9.5)
* Each RF instance carries 40 ohm of gate resistance (rgo), so twenty cells keep it near 2 ohm.
* M1 self-biases through R_F at the current that MP's mirror sets, so g_m1 follows that current
* (about 22 % either way over the corners, bench amp), not R_S.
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

* MP, six RF cells of 20 um, common source from VDD and carrying M1's current
* Its C_gd is Miller-multiplied at IN, so MP stays at six cells (g_mP near 28 mS at tt).
xmp_0 OUT GP VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
xmp_1 OUT GP VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
xmp_2 OUT GP VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
xmp_3 OUT GP VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
xmp_4 OUT GP VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1
xmp_5 OUT GP VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10 rfmode=1

* C_C, 3.7 pF, bottom plate on MP's gate
* The bottom plate's 26 fF to the substrate would cost S11 at 4 GHz on IN, and MP's gate can take it.
xcc IN GP cap_cmim w=50u l=50u
* R_B, 10 kohm, corner with C_C near 4.3 MHz
* At turn-on C_C recharges through R_B and VBP's filter resistor in series. With 31 kohm MP's gate
* took over 1 us to come within 10 mV at ss_cold (bench enable). As a shunt at IN it costs about
* 0.02 dB of NF.
xrb VBP GP VSS rppd w=0.5u l=19.4u

* R_F, about 560 ohm
xrf OUT IN VSS rppd w=2u l=4u

* R_PU, about 8 kohm from VDD into IN, which sets OUT 30 to 50 mV under V_GS1
* It opens the upper side of OUT's window at 1.08 V, where the two-tone run at ss_cold clips,
* and takes the same from the lower side at ff_cold, which has 2 dB of IIP3 to spare (bench model).
xrpu VPU IN VSS rppd w=0.5u l=15.4u
.ends lna_amp
