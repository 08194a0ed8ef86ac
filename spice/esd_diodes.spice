* esd_diodes: sg13_hv gated diodes at the T-coil centre tap

.subckt esd_diodes CT VDD VSS

* Each diode needs at least 60 um of junction width. We allow 5 mA/um for the 100 ns pulse,
* well under the 13 mA/um that STI-bound and gated diodes reach (Thijs, section 3.5).
* The kit's PSP junction sits behind its body network (rjundo = 5000 l/w, rbulko = 0.002 ng/w),
* about 2.5 kohm um, so the forward drop at 0.3 A depends on total width alone and C_D sets it here.
* ng = 2 shares the drain between two gates, which halves the CT junction for the same width.

* D_up, p+ drain at CT in the n-well at VDD, 2.8 mm in 50 um fingers
xup CT VDD VDD VDD sg13_hv_pmos w=100u l=0.4u ng=2 m=28

* D_dn, n+ drain at CT in the p-well at VSS, 1 mm in 50 um fingers
xdn CT VSS VSS VSS sg13_hv_nmos w=100u l=0.45u ng=2 m=10
.ends esd_diodes
