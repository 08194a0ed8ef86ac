* sf_buffer: AC-coupled source follower into the 50 ohm load
.subckt sf_buffer IN OUT VBSF VBN VDD VSS
xci IN g cap_cmim w=40u l=40u
xrg g VBSF VSS rppd w=0.5u l=22u
xm5_0 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm5_1 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm5_2 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm5_3 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm5_4 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xm5_5 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xwell s VDD VSS isolbox w=20u l=30u
xm6 s VBN VSS VSS sg13_lv_nmos w=320u l=0.5u ng=80
xco s OUT cap_cmim w=86u l=86u
xwire_g g VSS cparasitic c=10f
xwire_out OUT VSS cparasitic c=20f
.ends sf_buffer
