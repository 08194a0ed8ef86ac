* rail_clamp: RC-triggered sg13_hv supply clamp

.subckt rail_clamp VDD VSS

* trigger, RC near 1 us (0.8 us at bcs)
xrtrig VDD sense VSS rppd w=0.5u l=385u
xctrig sense VSS cap_cmim w=58u l=58u

* tapered inverter chain, about 5x a stage
xn1 stage1 sense VSS VSS sg13_hv_nmos w=4u l=0.45u
xp1 stage1 sense VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
xn2 stage2 stage1 VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8
xp2 stage2 stage1 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
xn3 gate stage2 VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10
xp3 gate stage2 VDD VDD sg13_hv_pmos w=400u l=0.4u ng=40

* clamp, 5 mm and about 10 pF of gate
xclamp VDD gate VSS VSS sg13_hv_nmos w=5000u l=0.45u ng=500
.ends rail_clamp
