* bias_cgm: constant-g_m beta multiplier with start-up and the four bias line generators
.subckt bias_cgm VBP VBC VBSF VBN VDD VSS
xmn1 d1 vn VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xmc1 vn bc d1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xmn2 d2 vn ns VSS sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xmc2 vp bc d2 VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xrs ns VSS VSS rppd w=1u l=3.22u
xmp3 vn vp VDD VDD sg13_lv_pmos w=64u l=1u ng=16
xmp4 vp vp VDD VDD sg13_lv_pmos w=64u l=1u ng=16
xms1 VDD vp vn VSS sg13_lv_nmos w=1u l=1u
xms2 VDD vp bc VSS sg13_lv_nmos w=1u l=1u

xmp_bc bc vp VDD VDD sg13_lv_pmos w=88u l=1u ng=22
xmn_bc bc bc nc VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xrc nc VSS VSS rppd w=1u l=5.93u
xrf_bc bc VBC VSS rppd w=0.5u l=38u
xcf_bc VBC VSS cap_cmim w=36u l=36u

* VBP replica loop
xmp_r r bp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm2_r r bc xr VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xm1_r xr ri VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xrf_r r ri VSS rppd w=0.5u l=60.0u

xmn_c c_x ri VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xmc_c c bc c_x VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xmp_d c c VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
xmp_c bp c VDD VDD sg13_lv_pmos w=14u l=0.5u ng=7
xmn_k k_x vn VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xmc_k bp bc k_x VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xcl_bp bp VDD cap_cmim w=20u l=20u
xrf_bp bp VBP VSS rppd w=0.5u l=38u
xcf_bp VBP VDD cap_cmim w=36u l=36u

xmp_sf sf vp VDD VDD sg13_lv_pmos w=64u l=1u ng=16
xmn_sf sf sf nsf nsf sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xwell_sf nsf VDD VSS isolbox w=6u l=6u
xrsf nsf VSS VSS rppd w=1u l=13.29u
xrf_sf sf VBSF VSS rppd w=0.5u l=38u
xcf_sf VBSF VSS cap_cmim w=36u l=36u

xmp_bn bn vp VDD VDD sg13_lv_pmos w=64u l=1u ng=16
xmn_bn bn bn VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
xrf_bn bn VBN VSS rppd w=0.5u l=38u
xcf_bn VBN VSS cap_cmim w=36u l=36u
.ends bias_cgm
