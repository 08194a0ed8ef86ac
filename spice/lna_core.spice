* lna_core: input protection, rail clamp, amplifier and the T-coil bridge capacitor
.include esd_diodes.spice
.include rail_clamp.spice
.include lna_amp.spice

.subckt lna_core PAD CT IN OUT VBP VBC VDD VSS
xdiodes CT VDD VSS esd_diodes
xclamp VDD VSS rail_clamp
* MP's gate is a named net of the core, so that the schematic and the extraction share its name
xamp IN OUT VBP VBC VDD VSS mp_gate lna_amp

* C_B = cd/pi^2 for cd = 1.329 pF (135 fF)
xcb PAD IN cap_cmim w=9.42u l=9.42u

.ends lna_core
