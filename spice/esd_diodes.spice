* esd_diodes: sg13_hv gated diodes at the T-coil centre tap

.subckt esd_diodes CT VDD VSS

* Each diode needs at least 60 um of junction width. We allow 5 mA/um for the 100 ns pulse,
* well under the 13 mA/um that STI-bound and gated diodes reach (Thijs, section 3.5).
* The kit's PSP junction sits behind its body network (rjundo = 5000 l/w, rbulko = 0.002 ng/w),
* about 2.5 kohm um, so the forward drop at 0.3 A depends on total width alone and C_D sets it here.
* ng = 2 shares the drain between two gates, which halves the CT junction for the same width.

* D_up, p+ drain at CT in the n-well at VDD, 380 um for about 120 fF
xup1 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup2 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup3 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup4 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup5 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup6 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup7 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup8 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup9 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup10 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup11 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup12 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup13 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup14 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup15 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup16 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup17 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup18 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup19 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup20 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup21 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup22 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup23 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup24 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup25 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup26 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup27 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup28 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup29 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup30 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup31 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup32 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup33 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup34 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup35 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup36 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup37 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup38 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup39 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup40 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup41 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup42 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup43 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup44 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup45 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup46 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup47 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup48 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup49 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2
xup50 CT up_well up_well up_well sg13_hv_pmos w=7.6u l=0.4u ng=2

* D_dn, n+ drain at CT in the p-well at VSS, 230 um for about 110 fF
xdn1 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn2 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn3 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn4 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn5 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn6 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn7 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn8 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn9 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn10 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn11 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn12 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn13 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn14 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn15 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn16 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn17 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn18 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn19 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn20 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn21 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn22 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn23 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn24 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn25 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn26 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn27 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn28 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn29 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn30 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn31 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn32 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn33 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn34 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn35 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn36 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn37 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn38 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn39 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn40 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn41 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn42 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn43 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn44 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn45 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn46 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn47 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn48 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn49 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2
xdn50 CT dn_well dn_well dn_well sg13_hv_nmos w=4.6u l=0.45u ng=2

* well taps, contacts and rails, estimated until extraction
rwire_up up_well VDD 0.05
rwire_dn dn_well VSS 0.1
.ends esd_diodes
