* sf_buffer: AC-coupled source follower into the 50 ohm load
.subckt sf_buffer IN OUT VBSF VBN VDD VSS
* C_I, 2 pF at bcs
xci IN g cap_cmim w=39u l=39u
* R_G, 10 kohm at bcs
xrg g VBSF VSS rppd w=0.5u l=22u
* M5, 38 mS at 4.9 mA; a wider M5 gains little and loads OUT
xm5 VDD g s VSS sg13_lv_nmos w=120u l=0.13u ng=60 rfmode=1
* M6, 56x the VBN diode, which makes up for its lower V_DS
xm6 s VBN VSS VSS sg13_lv_nmos w=448u l=0.25u ng=224
* C_O, 10 pF at bcs
xco s OUT cap_cmim w=86u l=86u

* wire loads
xwire_g g VSS cparasitic c=10f
xwire_out OUT VSS cparasitic c=20f
.ends sf_buffer
