* bias_cgm: constant-gm beta multiplier with start-up and the four bias line generators
.subckt bias_cgm VBP VBC VBSF VBN VDD VSS

* beta multiplier, K = 4
* unit of four 2 um fingers, long for matching
xmn1 vn vn VSS VSS sg13_lv_nmos w=8u l=1u ng=4
* four units
xmn2 vp vn ns VSS sg13_lv_nmos w=32u l=1u ng=16
* R_S about 1.29 kohm for I_ref near 100 uA
xrs ns VSS VSS rppd w=2u l=9.8u
* wide fingers keep V_SD headroom at ss_cold
xmp3 vn vp VDD VDD sg13_lv_pmos w=32u l=1u ng=4
* mirror diode, same size
xmp4 vp vp VDD VDD sg13_lv_pmos w=32u l=1u ng=4

* start-up
* While the loop is off, vp floats near VDD and this device pushes current into vn. Once the loop
* runs, vp - vn is far below the sg13_hv threshold, so it carries leakage only. An sg13_lv device
* here still leaks about 80 nA at ff_cold.
xms VDD vp vn VSS sg13_hv_nmos w=2u l=0.5u

* VBP, replica of the load finger at 37.5 uA a finger
* 3/4 of I_ref
xmn_bp bp vn VSS VSS sg13_lv_nmos w=6u l=1u ng=3
* two load fingers
xmp_bp bp bp VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
* 4 MHz filter
xrf_bp bp VBP VSS rppd w=0.5u l=38u
* referred to VDD like the load gate
xcf_bp VBP VDD cap_cmim w=36u l=36u

* VBC, replica of M2 at 50 uA a finger
* I_ref/2
xmp_bc bc vp VDD VDD sg13_lv_pmos w=16u l=1u ng=2
* one M2 finger
xmn_bc bc bc nc VSS sg13_lv_nmos w=2u l=0.13u ng=1
* 6 kohm, 0.3 V for M1 V_DS at tt
xrc nc VSS VSS rppd w=1u l=23u
* 4 MHz filter
xrf_bc bc VBC VSS rppd w=0.5u l=38u
xcf_bc VBC VSS cap_cmim w=36u l=36u

* VBSF, replica of one M5 finger
* I_ref/2
xmp_sf sf vp VDD VDD sg13_lv_pmos w=16u l=1u ng=2
* one M5 finger
xmn_sf sf sf nsf VSS sg13_lv_nmos w=2u l=0.13u ng=1
* 6 kohm, sets the tail V_DS
xrsf nsf VSS VSS rppd w=1u l=23u
* 4 MHz filter
xrf_sf sf VBSF VSS rppd w=0.5u l=38u
xcf_sf VBSF VSS cap_cmim w=36u l=36u

* VBN, tail mirror diode
* I_ref
xmp_bn bn vp VDD VDD sg13_lv_pmos w=32u l=1u ng=4
* four M6 fingers
xmn_bn bn bn VSS VSS sg13_lv_nmos w=8u l=0.25u ng=4
* 4 MHz filter
xrf_bn bn VBN VSS rppd w=0.5u l=38u
xcf_bn VBN VSS cap_cmim w=36u l=36u
.ends bias_cgm
