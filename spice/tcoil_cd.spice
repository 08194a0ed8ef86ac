* tcoil_cd: the C_D that the IP's coil is sized for, shared by tcoil_lna and the core_esd testbench
* coil sized for C_D 1.329 pF at tt, signoff sim cd on the extracted lna_core, 2026-12-23
* The redrawn core with the current-reuse stage reads 1.3288 pF at tt (same bench), so it stays.
.param tcoil_cd = 1329f
