* tcoil_lna: 1 to 4 GHz LNA with a bridged T-coil ESD input
* Benches include this file and tcoil.spice; the listed cells come from signoff.
.include tcoil_cd.spice

.subckt tcoil_lna RFIN RFOUT VDD VSS EN
xcoil RFIN CT IN tcoil cd={tcoil_cd}
xcore RFIN CT IN OUT VBP VBC VPU VDD VSS lna_core
xbuffer OUT RFOUT VBSF VBN VDD VSS sf_buffer
xbias VBP VBC VBSF VBN VPU EN VDD VSS bias_cgm
xdecap VDD VSS decap

* wires between the blocks, estimated until the IP is assembled on the chip
xwire_out OUT VSS cparasitic c=20f
xwire_rfout RFOUT VSS cparasitic c=20f
.ends tcoil_lna
