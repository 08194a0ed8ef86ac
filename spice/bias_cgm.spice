* bias_cgm: constant-g_m beta multiplier with start-up, the four bias line generators, R_PU's supply and the enable
* EN high: on. EN low: the reference, its start-up and every line draw nothing, each line parked by a
* switch on the generator's side of its RC filter, so that the RF side sees only its filter.
.subckt bias_cgm VBP VBC VBSF VBN VPU EN VDD VSS
* The layout's shorted dummies (pair row, PMOS row, beside R_S, R_C and R_SF) are not listed.

* beta multiplier, K = 4, built from M1's own cell
* Both NMOS devices are cascoded from the VBC line, so they sit at M1's V_DS and do not follow
* VDD. Without the cascodes the l = 0.13 um pair moved g_m*R_S by -10 % to +10 % between 1.08
* and 1.32 V.
xmn1 d1 vn VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xmc1 vn bc d1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
* xmn2 as four units of xmn1's size, two on each side of it
xmn2 d2 vn ns VSS sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xmc2 vp bc d2 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
* R_S about 900 ohm for I_ref near 110 uA
xrs ns VSS VSS rppd w=1u l=3.22u
* xmp3 and xmp4 as four units of 16 um each, interleaved ABBAABBA
xmp3 vn vp VDD VDD sg13_lv_pmos w=64u l=1u ng=16
xmp4 vp vp VDD VDD sg13_lv_pmos w=64u l=1u ng=16

* start-up
* While the loop is off, vp floats near VDD and these devices push current into vn and into the
* cascode line, which both must rise before any current flows. Once the loop runs, vp sits 0.35 to
* 0.47 V under bc and within 0.2 V of vn, so they carry at most about 1 nA (ff_cold). sg13_hv
* devices here left the loop off at ss_cold, because their threshold is above vp - vn there.
xms1 su vp vn VSS sg13_lv_nmos w=1u l=1u
xms2 su vp bc VSS sg13_lv_nmos w=1u l=1u
* cut-off switch in series, open with EN low, when vp is parked at VDD and vn and bc at VSS and the
* start-up devices would otherwise conduct into the held lines
xms_cut su enb VDD VDD sg13_lv_pmos w=2u l=0.13u

* VBC, replica of one M2 finger at 1.4 I_ref
* V(x) is I*R_C, which tracks M1's V_DSsat because the reference holds g_m
* two halves of 44 um, one on each side of the mirror
xmp_bc bc vp VDD VDD sg13_lv_pmos w=88u l=1u ng=22
xmn_bc bc bc nc VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xrc nc VSS VSS rppd w=1u l=5.93u
* 4 MHz filter
xrf_bc bc VBC VSS rppd w=0.5u l=38u
xcf_bc VBC VSS cap_cmim w=36u l=36u

* VBP, one MP finger at I_ref, so that the stage carries about 53 I_ref
* A loop that held this finger at MP's own V_SD (a stand-in for M1 and a current comparator)
* left 11 to 21 of 30 samples at ss_cold to ngspice's transient fallback, so VBP is a plain diode
* and the stage's current follows the supply (bench amp).
xmp_bp bp bp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 rfmode=1
xmn_bp dbp vn VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xmc_bp bp bc dbp VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xcl_bp bp VDD cap_cmim w=20u l=20u
* 16 MHz filter, referred to VDD like MP's source
* R_B and C_C filter the line again at MP's gate, near 4.3 MHz. C_C recharges through this resistor
* and R_B in series at turn-on, so it is a quarter of the others' (bench enable).
xrf_bp bp VBP VSS rppd w=0.5u l=9.5u
xcf_bp VBP VDD cap_cmim w=36u l=36u

* VBSF, replica of one M5 finger in its own isolated well at I_ref/2
* two halves of 16 um, one on each side of the mirror
xmp_sf sf vp VDD VDD sg13_lv_pmos w=32u l=1u ng=8
xmn_sf sf sf nsf nsf sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
* its n-well tied to the p-well as in sf_buffer, the box 7.11 x 9.1 um as drawn
xwell_sf nsf nsf VSS isolbox w=9.1u l=7.11u
* sets the tail's V_DS
xrsf nsf rsf VSS rppd w=1u l=26.6u
* cut-off of the replica's current with EN low, when its drain is parked at VDD
xsf_cut rsf EN VSS VSS sg13_lv_nmos w=4u l=0.13u
* 16 MHz filter, a quarter of the others' as for VBP
* R_G and C_I filter the line again at M5's gate, near 3.4 MHz.
xrf_sf sf VBSF VSS rppd w=0.5u l=9.5u
xcf_sf VBSF VSS cap_cmim w=36u l=36u

* VBN, tail mirror diode of one M6 finger at I_ref/2
* two halves of 16 um, one on each side of the mirror
xmp_bn bn vp VDD VDD sg13_lv_pmos w=32u l=1u ng=8
xmn_bn bn bn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* 4 MHz filter
xrf_bn bn VBN VSS rppd w=0.5u l=38u
xcf_bn VBN VSS cap_cmim w=36u l=36u
* enable
* ENB from EN, a CMOS level from the radio's control logic on the same supply
xen_p enb EN VDD VDD sg13_lv_pmos w=4u l=0.13u
xen_n enb EN VSS VSS sg13_lv_nmos w=2u l=0.13u
* restart kick: ENB's fall pulls vp about 0.5 V down, so that every mirror leg conducts at once
* Without it the start-up devices lift bc only to vp less an NMOS threshold with body effect, the
* pair's cascodes starve the loop, and the restart took 0.6 to 1.5 us at ss_cold. ENB is driven
* hard so that the kick is fast; with a 0.6 pF kick and a 0.5 um inverter the loop stayed stuck.
xkick vp enb cap_cmim w=36u l=36u
* With EN low: the reference's NMOS gate line to VSS and its PMOS gate line to VDD
xoff_vn vn enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xoff_vp vp EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* VBP to VDD (MP off), VBC and VBN to VSS (M2 and M6 off)
xoff_bp bp EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xoff_bc bc enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xoff_bn bn enb VSS VSS sg13_lv_nmos w=1u l=0.13u
* VBSF to VDD rather than VSS: M5's gate then starts the turn-on from VDD, and the step that OUT
* makes at turn-on through C_I cannot drive it under VSS
xoff_sf sf EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* VPU, R_PU's supply: VDD with EN high, a stack's midpoint near 0.4 VDD with EN low
* Parked there, IN and OUT leave room both ways for a 0 dBm tone at the unterminated pad, which
* swings IN by about 0.53 V. The switches see the whole rail, and the on-chip supply rises above
* 1.32 V under a 0 dBm tone, so they are thick-oxide devices. The thin-oxide stack sees about half
* the supply on each device.
* on-switch, 26 mV of drop at ss_hot for R_PU's 90 uA
xpu_on VPU enb VDD VDD sg13_hv_pmos w=80u l=0.4u ng=8
* diode stack, 0.15 to 0.34 uA (tt, ff_cold), about 1 Mohm at its midpoint
xpark_p mid mid VDD VDD sg13_lv_pmos w=0.15u l=8u
xpark_n mid mid VSS VSS sg13_lv_nmos w=0.15u l=16u
* pass gate from the stack to VPU with EN low
* At ss_cold both devices sit near their thresholds, so they are wide.
xpass_n VPU enb mid VSS sg13_hv_nmos w=10u l=0.45u
xpass_p VPU EN mid VDD sg13_hv_pmos w=10u l=0.4u
* 33 MHz with R_PU, so that the tone at IN leaves VPU and the switches alone
xcf_pu VPU VSS cap_cmim w=20u l=20u
.ends bias_cgm
