* sf_buffer: STUB, to be replaced
.subckt sf_buffer IN OUT VBSF VBN VDD VSS
xci IN g cap_cmim w=40u l=40u
xrg g VBSF VSS rppd w=0.5u l=20u
xm5 VDD g s VSS sg13_lv_nmos w=100u l=0.13u ng=20
xm6 s VBN VSS VSS sg13_lv_nmos w=100u l=0.5u ng=20
xco s OUT cap_cmim w=80u l=80u
xwire_g g VSS cparasitic c=10f
xwire_out OUT VSS cparasitic c=20f
.ends sf_buffer
