* tcoil_lna: 1 to 4 GHz LNA with a bridged T-coil ESD input
* Benches include this file and tcoil.spice; the listed cells come from signoff.
.subckt tcoil_lna RFIN RFOUT VDD VSS
* coil sized for C_D 1.329 pF at tt, signoff sim cd on the extracted lna_core, 2026-12-23
xcoil RFIN CT IN tcoil cd=1329f
xcore RFIN CT IN OUT VBP VBC VDD VSS lna_core
xbuffer OUT RFOUT VBSF VBN VDD VSS sf_buffer
xbias VBP VBC VBSF VBN VDD VSS bias_cgm
xdecap VDD VSS decap
.ends tcoil_lna
