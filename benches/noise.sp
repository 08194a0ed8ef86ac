* noise: noise figure of tcoil_lna at 2.4 GHz
.include $ROOT/spice/tcoil_lna.spice
.include $ROOT/spice/tcoil.spice

* supply through the bond wire
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdd_ip 0.2

* VSS through its bond wires to the board ground, where the source, the load and the supply return
.param vss_wire = 0.3n
lgnd vss_ip gnd_bond {vss_wire}
rgnd gnd_bond 0 0.1

xdut rfin rfout vdd_ip vss_ip vdd_ip tcoil_lna

* pad estimate and external DC block
xpad rfin 0 cparasitic c=40f
cblock source rfin 100p

* noiseless 50 ohm source and load
vsrc drive 0 dc 0 ac 1
rsource drive source 50 noisy=0
rload rfout 0 50 noisy=0

.noise v(rfout) vsrc lin 1 2.4G 2.4G 1

.control
set num_threads=1
run
setplot noise1

* every device's output noise density at 2.4 GHz, for ranking the contributors
print all > noise_parts.txt

set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum

* the same noise over the band, 100 MHz steps through 2.4 GHz, for the datasheet
noise v(rfout) vsrc lin 31 1G 4G
setplot noise2
wrdata noise_band.txt inoise_spectrum
.endc
.end
