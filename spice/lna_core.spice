* lna_core: input protection, rail clamp, amplifier and the T-coil bridge capacitor
.include esd_diodes.spice
.include rail_clamp.spice
.include lna_amp.spice

.subckt lna_core PAD CT IN OUT VBP VBC VPU VDD VSS
xdiodes CT VDD VSS esd_diodes
xclamp VDD VSS rail_clamp
* MP's gate and M1's drain are named nets of the core, so that the schematic and the extraction
* share their names (the enable bench reads both)
xamp IN OUT VBP VBC VPU VDD VSS mp_gate m1_drain lna_amp

* C_B = cd/pi^2 for cd = 1.329 pF (135 fF)
xcb PAD IN cap_cmim w=9.42u l=9.42u

.ends lna_core
