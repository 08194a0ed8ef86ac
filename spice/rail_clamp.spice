* rail_clamp: RC-triggered sg13_hv supply clamp with gate coupling

.subckt rail_clamp VDD VSS

* trigger, RC near 1 us (0.8 us at bcs)
xrtrig VDD sense VSS rppd w=0.5u l=385u
xctrig sense VSS cap_cmim w=58u l=58u

* inverter chain
* The hv devices are too weak below 1 V to switch within a 2 ns edge, so each node is held toward
* its pulse state by a capacitor (stage1 to VDD, stage2 to VSS) and the edge finds the last PMOS
* already on. A resistor returns each held node within about 100 ns. Without it a slow supply
* ramp, which the chain cannot follow while it is still in subthreshold, presets the nodes too and
* the clamp fires during power-up.
xn1 stage1 sense VSS VSS sg13_hv_nmos w=100u l=0.45u ng=2
xp1 stage1 sense VDD VDD sg13_hv_pmos w=100u l=0.4u ng=2 m=2
xhold1 VDD stage1 cap_cmim w=58u l=58u
xrhold1 stage1 VSS VSS rppd w=1u l=38u

xn2 stage2 stage1 VSS VSS sg13_hv_nmos w=100u l=0.45u ng=2 m=10
xp2 stage2 stage1 VDD VDD sg13_hv_pmos w=100u l=0.4u ng=2
xhold2_0a stage2 VSS cap_cmim w=50u l=100u
xhold2_0b stage2 VSS cap_cmim w=50u l=100u
xhold2_1a stage2 VSS cap_cmim w=50u l=100u
xhold2_1b stage2 VSS cap_cmim w=50u l=100u
xhold2_2a stage2 VSS cap_cmim w=50u l=100u
xhold2_2b stage2 VSS cap_cmim w=50u l=100u
xhold2_3a stage2 VSS cap_cmim w=50u l=100u
xhold2_3b stage2 VSS cap_cmim w=50u l=100u
xhold2_4a stage2 VSS cap_cmim w=50u l=100u
xhold2_4b stage2 VSS cap_cmim w=50u l=100u
xhold2_5a stage2 VSS cap_cmim w=50u l=100u
xhold2_5b stage2 VSS cap_cmim w=50u l=100u
xrhold2 VDD stage2 VSS rppd w=2u l=7.5u

* last stage, 10 mm of PMOS for about 80 pF of clamp gate
xn3 gate stage2 VSS VSS sg13_hv_nmos w=100u l=0.45u ng=2 m=4
xp3 gate stage2 VDD VDD sg13_hv_pmos w=100u l=0.4u ng=2 m=100

* gate coupling, 120 pF, returned to VSS in about 200 ns
* The kit allows at most 5625 um2 in one MIM, so each 100 x 100 um capacitor is two halves.
* The chain can only drive the gate once the rail is past the hv thresholds, so these capacitors
* lift the gate with the rail from the start of the edge.
xcouple_0a VDD gate cap_cmim w=50u l=100u
xcouple_0b VDD gate cap_cmim w=50u l=100u
xcouple_1a VDD gate cap_cmim w=50u l=100u
xcouple_1b VDD gate cap_cmim w=50u l=100u
xcouple_2a VDD gate cap_cmim w=50u l=100u
xcouple_2b VDD gate cap_cmim w=50u l=100u
xcouple_3a VDD gate cap_cmim w=50u l=100u
xcouple_3b VDD gate cap_cmim w=50u l=100u
xcouple_4a VDD gate cap_cmim w=50u l=100u
xcouple_4b VDD gate cap_cmim w=50u l=100u
xcouple_5a VDD gate cap_cmim w=50u l=100u
xcouple_5b VDD gate cap_cmim w=50u l=100u
xcouple_6a VDD gate cap_cmim w=50u l=100u
xcouple_6b VDD gate cap_cmim w=50u l=100u
xcouple_7a VDD gate cap_cmim w=50u l=100u
xcouple_7b VDD gate cap_cmim w=50u l=100u
xrgate gate VSS VSS rppd w=2u l=7.5u

* clamp, 40 mm in 50 um fingers
xclamp VDD gate VSS VSS sg13_hv_nmos w=100u l=0.45u ng=2 m=400

.ends rail_clamp
