* sf_buffer: AC-coupled source follower into the 50 ohm load
.subckt sf_buffer IN OUT VBSF VBN VDD VSS
* C_I, 3.7 pF
xci IN gi cap_cmim w=50u l=50u
* R_G, 10 kohm at bcs
xrg gi VBSF VSS rppd w=0.5u l=22u
* R_D, about 140 ohm in series with M5's gates
* The VSS bond wire carries the output current, and that bounce reaches IN through D_dn. With the
* follower's gate undamped K fell to 0.28 at ff_cold near 6.6 GHz; R_D brings it back over 1 for
* about 0.4 dB of S21 at 4 GHz (bench sp).
xrd gi g VSS rppd w=2u l=0.8u

* M5, nine RF cells of 20 um in an isolated p-well, body at the source
* Tying the body to the source removes the body effect, which was worth 0.5 to 0.85 dB.
xm5_0 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm5_1 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm5_2 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm5_3 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm5_4 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm5_5 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm5_6 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm5_7 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm5_8 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
* isolation box as drawn (68.5 x 9.5 um outside its n-well ring), its n-well tied to the p-well
* With the n-well on VDD, the unpowered pad pulses forward-bias the box's junctions past the point
* where ngspice's model of them stops converging (bench esd). Tied to the source, the p-well to
* n-well junction never conducts and no longer loads the source, and the n-well to substrate
* junction stays reverse biased in operation.
xwell s s VSS isolbox w=9.5u l=68.5u

* M6 tail, 90 fingers, a mirror of the one-finger VBN diode (about 4.9 mA at tt)
xm6 s VBN VSS VSS sg13_lv_nmos w=360u l=0.5u ng=90

* C_O, 10 pF at bcs in two halves, bottom plates on the source
xco_0 OUT s cap_cmim w=43u l=86u
xco_1 OUT s cap_cmim w=43u l=86u

* pad diodes on the pad side of C_O
* Without them a 0.3 A pulse into the unpowered pad charges C_O towards kilovolts (2.7 kV after
* 100 ns). Each diode is the smallest that keeps M5 and M6 under 2.5 V in the esd_out bench,
* because every femtofarad here loads the 50 ohm output.
* D_up, p+ drain at OUT in the n-well at VDD, 200 um
* With 100 um, the rising edge pushed s through C_O until M6's gate to drain reached 2.55 V at ss_hot.
xup OUT VDD VDD VDD sg13_hv_pmos w=100u l=0.4u ng=2 m=2
* D_dn, n+ drain at OUT in the p-well at VSS, 100 um, the smallest in two 50 um fingers
xdn OUT VSS VSS VSS sg13_hv_nmos w=100u l=0.45u ng=2 m=1
.ends sf_buffer
