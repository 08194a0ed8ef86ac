* esd_diodes: sg13_hv gated diodes at the T-coil centre tap

.subckt esd_diodes CT VDD VSS

* The kit's hv junctions sit behind a body network (rjundo = 5000 l/w, rbulko = 0.002 ng/w), so at
* a fixed ng the forward drop at 0.3 A falls with total width alone. ng = 2 shares the drain between
* two gates, which halves the CT junction for the same width. Each diode is the narrowest that holds
* its drop at the worst corner (D_up 1.25 V, D_dn 1.8 V), because every picofarad at CT costs noise.

* D_up, p+ drain at CT in the n-well at VDD, 2.7 mm in 50 um fingers
xup CT VDD VDD VDD sg13_hv_pmos w=100u l=0.4u ng=2 m=27

* D_dn, n+ drain at CT in the p-well at VSS, 1.1 mm in 50 um fingers
xdn CT VSS VSS VSS sg13_hv_nmos w=100u l=0.45u ng=2 m=11

.ends esd_diodes
