# tcoil_lna datasheet

tcoil_lna is a 1 to 4 GHz low-noise amplifier for IHP SG13G2, built as hard IP for the input pad of
a wideband receiver. It takes a 50 ohm source at its pad, drives a 50 ohm load and carries its own
ESD protection. The pad diodes sit at the centre tap of a bridged T-coil, which turns their
capacitance into part of a 50 ohm artificial line instead of a load on the input, and the
amplifier's matched input terminates that line. A cascoded common-source stage with resistive shunt
feedback sets the match and the gain, and an AC-coupled source follower drives RFOUT. A constant-g_m
beta multiplier biases both stages from the supply alone, and an RC-triggered clamp carries the pad
current from VDD to VSS while the chip is unpowered.

```
               tcoil (lumped model, not drawn)
               L1                L2
 RFIN o---+---^^^^---+-- CT --^^^^---+-- IN
 (pad)    |          |               |
     .....|..........|...............|.......................................
     :    |     D_up, CT to VDD      |                                      :
     :    |     D_dn, CT to VSS      |      +---------------------+         :
     :    +--------| C_B |-----------+------| lna_amp             |---------:-------+ OUT
     :                                      | M1, M2 cascode,     |         :       |
     :    rail_clamp, VDD to VSS            | PMOS load, R_D,     |         :       |
     :                                      | R_F, R_PU           |         :       |
     :                                      +----------+----------+         :       |
     ..................................................|.....................       |
      lna_core (drawn)                                 | VBP, VBC                   |
                                                       |                            v
                                  bias_cgm ------------+--------- VBSF, VBN --> sf_buffer --o RFOUT
                                  decap, VDD to VSS
```

lna_core holds the two diodes, C_B, the rail clamp and the amplifier. It is drawn, clean in DRC and
LVS (`signoff run signoff/lna_core.toml` of 2026-12-23), and simulated from its extraction. The coil
is a lumped model with a Q of 10 at 2.4 GHz, sized for the C_D of the drawn diodes (1.329 pF at tt).
The follower, the bias and the decap are still schematics, and none of these three has a layout yet.

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | input | pad, at the DC level of M1's gate (0.64 V at tt, 0.69 V at ss_cold), so the source must be AC-coupled |
| RFOUT | output | AC-coupled on chip through C_O (10 pF at bcs), for a 50 ohm load |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | reference of every figure below |

The DC levels are those of the centre tap in the testbench cd, which the coil ties to RFIN and IN at
DC.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V, 1.2 V typical |
| temperature | -40 to 85 C |
| source and load | 50 ohm |
| DC block at RFIN | external, 100 pF in the testbenches |
| pad capacitance at RFIN | outside the IP, 40 fF estimated in the testbenches (the kit's bondpad model is empty) |
| supply feed | 1 nH and 0.2 ohm of bond wire in the testbenches |

The figures are given at four corners, each a MOS corner paired with the passives that make it
worse.

| corner | MOS (lv and hv) | rppd and cap_cmim | supply | temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.2 V | 27 C |
| ss_hot | ss | wcs | 1.08 V | 85 C |
| ss_cold | ss | wcs | 1.08 V | -40 C |
| ff_cold | ff | bcs | 1.32 V | -40 C |

## Performance

Every transistor figure in this sheet comes from `signoff run signoff/tcoil_lna.toml` of
2026-12-23, unless it names another run. That run simulated lna_core from its extracted layout
(Magic's capacitance-only extraction, with the ESD devices' parallel fingers merged into the kit's
m) and the coil, follower, bias and decap from their schematics. The limits are the specification's,
except those of mu and of the coil's match, which are rows of the project's own. The worst value is
the worst of the four corners.

| figure | limit | tt | worst | source | status |
|---|---|---|---|---|---|
| transient gain of a -30 dBm 2.4 GHz tone after a supply ramp, tt | >= 9 dB | 9.93 dB | | extracted core | met |
| the same at every corner | >= 9 dB | 9.93 dB | 8.34 dB (ss_hot) | extracted core | missed at ss_hot |
| least S21, 1 to 4 GHz | >= 9 dB | 8.57 dB | 6.50 dB (ss_hot) | extracted core | missed, met at ff_cold only (9.65 dB) |
| largest S11, 1 to 4 GHz | <= -9 dB | -8.05 dB | -5.87 dB (ss_hot) | extracted core | missed, met at ff_cold only (-11.05 dB) |
| largest S11, 1 to 4 GHz (stretch) | <= -12 dB | -8.05 dB | -5.87 dB (ss_hot) | extracted core | missed at every corner |
| least Rollett K, 0.1 to 10 GHz | > 1 | 6.71 | 6.59 (ss_cold) | extracted core | met |
| least Edwards-Sinsky mu, 0.1 to 10 GHz | > 1 | 1.105 | 1.074 (ff_cold) | extracted core | met |
| noise figure at 2.4 GHz, 290 K source | <= 4.5 dB | 4.08 dB | 5.32 dB (ss_hot) | extracted core | missed at ss_hot |
| noise figure at 2.4 GHz (stretch) | <= 3.5 dB | 4.08 dB | 5.32 dB (ss_hot) | extracted core | missed, met at ff_cold only (3.11 dB) |
| bias start-up after the supply ramp | <= 10 us | 0.07 us | 1.49 us (ss_cold) | extracted core | met |
| supply power, tt | <= 14 mW | 13.38 mW | | extracted core | met |
| largest V_GS of M1 under +/-0.3 A into the pad, unpowered | <= 2.5 V | 2.15 V | 2.29 V (ss_cold) | extracted core | met |
| samples of 30 with S21 >= 9 dB and S11 <= -9 dB at 2.4 GHz, 1.08 V | >= 28 | 19 | 0 (ss_hot, ss_cold) | extracted core | missed, met at ff_cold only (28) |
| lossless coil and the measured C_D into 50 ohm, 1 to 4 GHz | <= -30 dB | -152.2 dB | -151.8 dB (ff_cold) | extracted core | met |
| IIP3 at 2.4 GHz | >= -12 dBm | -6.76 dBm | -7.81 dBm (ss_cold) | model fitted to the extracted core | met |
| \|S21 of the model - S21 of the transistors\| at 2.4 GHz | <= 0.5 dB | 0.05 dB | 0.24 dB (ss_hot) | model and extracted core | met |

The last two rows come from the model bench of the same run, which fits the Verilog-A model to the
transistors at each corner (section Linearity). The two stretch rows are printed by sign-off and gate nothing.
The yield row's samples combine the process corner with a fixed-seed mismatch draw, and its figure
is the count that passes at 2.4 GHz.

The misses come from the stage running hot at the low supply and from the top of the band. At 1.08 V
and 85 C the stage loses g_m and gain, and the noise of M1, the PMOS load and R_F rises. At 4 GHz
the loop gain and the pole at OUT fall together, so the amplifier's input resistance climbs to 80 to
90 ohm and S21 drops. At 2.4 GHz and 1.08 V the nominal design sits on the S21 and S11 limits, so
the mismatch samples fall on both sides of them. An asymmetric coil that also absorbs the
amplifier's input capacitance is the known cure for S11, and it is a change of architecture that
must be reviewed before it is made. The design notes follow each miss to its cause (section Attempts
on the missed rows).

The same run gives these figures at the centre of the band, and the power and C_D, by corner.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 2.4 GHz | 9.98 dB | 8.40 dB | 9.27 dB | 10.67 dB |
| S11 at 2.4 GHz | -10.75 dB | -7.58 dB | -8.30 dB | -14.95 dB |
| supply power after start-up | 13.38 mW | 9.76 mW | 7.03 mW | 17.65 mW |
| C_D at the centre tap (testbench cd) | 1.329 pF | 1.395 pF | 1.366 pF | 1.274 pF |

The power limit holds at tt alone, and ff_cold draws 17.65 mW at 1.32 V.

![S21, S11 and S22 at the four corners, extracted core](sparameters.png)

S21, S11 and S22 from the testbench sp of the same run (extracted core). The band is shaded, and
the limits are drawn across it. The gain peaks between 1 and 2 GHz and rolls off above. S11 rises
toward the top of the band and crosses -9 dB below 4 GHz at every corner but ff_cold.

![Noise figure over the band at the four corners, extracted core](noise.png)

The noise figure over the band is from the testbench noise (extracted core), run once at each
corner by `signoff sim signoff/tcoil_lna.toml noise` on the netlists of that run (2026-12-23). Its
point at 2.4 GHz is the nf row's figure. The source resistor is noiseless in the testbench, and the
noise figure refers the input noise to a 50 ohm source at 290 K, so the coil's loss, the diodes and
every device of the IP are in it. At tt it rises from 3.80 dB at 1 GHz to 4.48 dB at 4 GHz, and at
ss_hot from 4.91 dB to 5.81 dB.

## Linearity

IIP3 is judged on the Verilog-A model. At each corner the model bench first runs the transistors
(the extracted core with the schematic blocks) in a two-tone transient at 2.4 and 2.5 GHz, -40 dBm
a tone, and sets the model's cubic term g3 from the larger of the two IM3 products. The model alone
then runs 100 ns records at six levels from -45 to -20 dBm a tone, and its IIP3 is where lines of
slope 1 and 3 through the three lowest levels cross. Above -30 dBm the model's fundamental
compresses (0.4 dB at -25 dBm, 1.3 dB at -20 dBm), so those levels are drawn but left out of the
intercept. The figures below are from the model bench of the same sign-off run.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IIP3, model (iip3 row) | -6.76 dBm | -7.31 dBm | -7.81 dBm | -6.86 dBm |
| IIP3, transistors at -40 dBm a tone | -6.75 dBm | -7.31 dBm | -7.81 dBm | -6.83 dBm |
| S21 at 2.4 GHz, transistors | 9.98 dB | 8.40 dB | 9.27 dB | 10.67 dB |
| S21 at 2.4 GHz, model | 9.93 dB | 8.16 dB | 9.04 dB | 10.83 dB |
| largest S21 difference, 1 to 4 GHz | 0.24 dB | 0.27 dB | 0.23 dB | 0.60 dB |
| NF at 2.4 GHz, transistors and model | 4.08 dB | 5.32 dB | 3.86 dB | 3.11 dB |

At every corner the IM3 phase against its fundamentals is -160 to -167 degrees, close to opposite,
so the cubic term compresses (g3 has the opposite sign to g1).

![Two-tone output and IM3 power against input power, model and transistors, tt](linearity.png)

The input 1 dB compression point of the transistors at 2.4 GHz is -16.0 dBm at tt and -17.3 dBm at
ss_cold (`make compression`, schematic, recorded 2026-12-23).

## Protection

With the chip unpowered, VDD floats on the IP's own capacitance and VSS is the reference. A
positive pulse into the pad flows through L1 and D_up onto VDD and down through the rail clamp, and
a negative pulse flows through L1 and D_dn. No current flows through L2, so M1's gate follows the
centre tap. The clamp is an RC-triggered 40 mm sg13_hv_nmos whose gate is also coupled to the rail,
so it turns on during the 2 ns edge and not three inverter delays later. The pulse is the
specification's (+0.3 A and -0.3 A, 100 ns, 2 ns rise), and no other ESD model was simulated.

| figure at 0.3 A | tt | worst | source |
|---|---|---|---|
| V_GS of M1, positive pulse | 2.15 V | 2.29 V (ss_cold) | extracted core, IP run |
| V_GS of M1, negative pulse | -1.63 V | -1.69 V (ss_hot) | extracted core, IP run |
| V_GS of M1, positive pulse, core alone | 2.13 V | 2.27 V (ss_cold) | Magic's extraction as it is, `signoff run signoff/lna_core.toml` of 2026-12-23 |
| metal drop of the positive path, from the drawn widths and lengths | 0.102 V | | `make layout` |
| metal drop of the negative path | 0.002 V | | `make layout` |
| V_GS of M1, positive pulse, with that metal drop added | 2.25 V | 2.39 V (ss_cold) | extracted core and `make layout` |
| D_up and D_dn forward drop | 1.20 V and 1.65 V | 1.24 V (ss_cold) and 1.74 V (ss_hot) | schematic, `make diode` of 2026-12-22 |
| VDD across the clamp, peak and settled | 0.96 V and 0.88 V | 1.06 V and 0.97 V (ss_cold) | schematic, `make diode` of 2026-12-22 |

The extraction is capacitance only, so the simulated V_GS leaves out the metal of the pulse path,
and the layout script computes that drop from the drawing instead. Added to the worst corner it
still leaves 0.11 V to the limit. Note that the Metal1 strip of each diode finger carries more than
the 10 mA/um that the drawn wiring is held to (design notes, section Diode finger strips above the
density budget).

![V_GS of M1 under the +0.3 A and -0.3 A pulses, extracted core](esd.png)

## Area

lna_core measures 1090 x 451 um (0.49 mm2). Most of it is the rail clamp, and the core holds
0.147 mm2 of MIM. The coil, the follower, the bias and the decap are not drawn yet, so the area of
the whole IP is not known. With the capacitors of those blocks the IP would hold about 0.19 mm2 of
MIM, which is over the kit's recommended 0.175 mm2 for a chip (design notes, section MIMs over the
kit's largest single area).

![lna_core as drawn](lna_core.png)

## Simulating the IP

The transistor netlist is the top `spice/tcoil_lna.spice` (subcircuit tcoil_lna with the pins RFIN,
RFOUT, VDD and VSS), the coil model `spice/tcoil.spice` included beside it, and the cells lna_core,
sf_buffer, bias_cgm and decap. Each cell's schematic is `spice/CELL.spice`, and lna_core's schematic
includes esd_diodes, rail_clamp and lna_amp. The extracted lna_core, which the figures above use, is
written to `build/merged/lna_core.spice` by `make extract`. The coil takes the C_D it is sized for
as its parameter cd (1329f in the top) and its Q at 2.4 GHz as q.

The testbenches under `benches/` share one fixture, which we recommend for any simulation of the
IP:

```
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdd_ip 0.2
xdut rfin rfout vdd_ip 0 tcoil_lna
xpad rfin 0 cparasitic c=40f
cblock port1 rfin 100p
v1 port1 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
```

The kit's models are loaded by corner from `cornerMOSlv.lib` and `cornerMOShv.lib` (mos_tt, mos_ss
or mos_ff), `cornerRES.lib` (res_typ, res_wcs or res_bcs) and `cornerCAP.lib` (cap_typ, cap_wcs or
cap_bcs), with `.temp` and the parameter vdd set to the corner. `signoff sim signoff/tcoil_lna.toml
BENCH --corner CORNER` does all of this and leaves the whole deck as `run.sp` in its run folder,
which is the easiest place to start from.

The Verilog-A model `model/lna.va` is a two-port from RFIN to RFOUT about the bias point, with no
supply pins and no protection. It is the unilateral Y model of the IP at its pins at 2.4 GHz, fitted
with the 100 pF DC block and the 40 fF pad taken off: Y11 gives R_in and C_in, Y22 gives R_out and
C_out, and Y21 gives g1 and the delay, while Y12 (S12 near -35 dB) is left out. Its noise is one
input-referred source that reproduces the transistors' NF at 2.4 GHz from a 50 ohm source, so
noise at other source impedances is not modelled. Away from 2.4 GHz its S21 stays within 0.3 dB
of the transistors' across the band at tt and the slow corners and within 0.6 dB at ff_cold. DC
levels are not modelled and the model's pins sit at 0 V, so it stands for the IP behind the same
external DC block. `make model` compiles it
with OpenVAF to `build/model/lna.osdi`, and ngspice loads it with `pre_osdi build/model/lna.osdi`
in the `.control` section. The model bench writes its parameters for each corner as one `.param`
line into `build/signoff/tcoil_lna/spec/model/CORNER/lna_model.param`.

| parameter | meaning |
|---|---|
| r_in, c_in | input resistance and capacitance at RFIN |
| g1 | small-signal transconductance, drawing current from RFOUT as a common-source drain does |
| g3 | cubic term of the transconductance, i = g1*v + g3*v^3 |
| r_out, c_out | output resistance and capacitance at RFOUT |
| tau | time constant of each of two first-order all-pass sections, which give the delay without loss |
| en | input-referred noise voltage density (V^2/Hz) |

For example, at tt the model takes the place of xdut and the supply in that fixture:

```
.include build/signoff/tcoil_lna/spec/model/tt/lna_model.param
.model lna_model tcoil_lna_model r_in={model_r_in} c_in={model_c_in} g1={model_g1} g3={model_g3}
+ r_out={model_r_out} c_out={model_c_out} tau={model_tau} en={model_en}
nlna rfin rfout lna_model
```
