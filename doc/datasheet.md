# tcoil_lna datasheet

tcoil_lna is a 1 to 4 GHz low-noise amplifier for IHP SG13G2, built as hard IP for the input pad of
a wideband receiver. It takes a 50 ohm source at its pad, drives a 50 ohm load and carries its own
ESD protection. The pad diodes sit at the centre tap of a bridged T-coil, which turns their
capacitance into part of a 50 ohm artificial line instead of a load on the input, and the
amplifier's matched input terminates that line. The amplifier is a cascoded common-source stage
with resistive shunt feedback in its current-reuse form, in which an NMOS and a PMOS are both driven
from IN and carry one current. An AC-coupled source follower drives RFOUT. A constant-g_m beta
multiplier biases both stages from the supply alone, and an RC-triggered clamp carries the pad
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
     :    rail_clamp, VDD to VSS            | MP via C_C and R_B, |         :       |
     :                                      | R_F, R_PU           |         :       |
     :                                      +----------+----------+         :       |
     ..................................................|.....................       |
      lna_core (drawn)                                 | VBP, VBC                   |
                                                       |                            v
                                  bias_cgm ------------+--------- VBSF, VBN --> sf_buffer --o RFOUT
                                  decap, VDD to VSS
```

In lna_amp, M1 (20 RF cells of sg13_lv_nmos, 240 um) and its cascode M2 (6 cells) pull OUT down,
and MP (6 RF cells of sg13_lv_pmos, 120 um, common source from VDD) pulls it up. MP's gate, the net
mp_gate of lna_core, follows IN through C_C (a 50 x 50 um cap_cmim of 3.7 pF with its bottom plate
on the gate) and takes its DC level from VBP through R_B (31 kohm). The stage therefore works with
g_m1 + g_mP at the current of M1 alone. R_F (about 560 ohm) from OUT to IN sets the input resistance
and the gain. R_PU (about 8 kohm) from VDD into IN drives a small current through R_F, so OUT sits a
little under IN, which is M1's V_GS. This gives OUT more room to swing up at 1.08 V.

The follower sf_buffer takes OUT through C_I (3.7 pF). Its M5 (9 RF cells) sits in the kit's
isolbox with its body and the box's n-well tied to its source, so it has no body effect, and its
tail M6 has 90 fingers (about 4.9 mA at tt). C_O couples the source to RFOUT. bias_cgm makes VBP
from one MP finger as a diode at I_ref, VBC from a replica of one M2 finger, VBSF from one M5 finger
in its own isolbox at I_ref/2, and VBN from one M6 finger at I_ref/2. Each line has its own 4 MHz
filter.

lna_core holds the two diodes, C_B, the rail clamp and the amplifier. It is drawn, clean in DRC and
LVS (`signoff run signoff/lna_core.toml` of 2026-12-23, SIGNOFF PASS), and simulated from its
extraction. The coil is a lumped model with a Q of 10 at 2.4 GHz, sized for the C_D of the drawn
diodes (1.329 pF at tt). The follower, the bias and the decap are still schematics, and none of
these three has a layout yet.

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | input | pad, at the DC level of M1's gate (0.64 V at tt, 0.69 V at ss_cold), so the source must be AC-coupled |
| RFOUT | output | AC-coupled on chip through C_O (10 pF at bcs), for a 50 ohm load |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | reference of every figure below |

The DC levels are those of the centre tap in the testbench cd of the sign-off run (extracted core),
which the coil ties to RFIN and IN at DC.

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
(Magic's capacitance-only extraction, with the hv devices' parallel fingers merged into the kit's m)
and the coil, follower, bias and decap from their schematics.

In that run the tran bench failed to find the operating point of its release run at ss_cold, so
the function and startup rows were not measured there. The bench now runs its release run first,
and the switch that holds the reference off has 1 kohm on. The fixed bench was run alone on the
same extracted core with `signoff sim signoff/tcoil_lna.toml tran --corner
tt,ss_hot,ss_cold,ff_cold` (2026-12-23), and every transient figure in this sheet (gain, start-up
time and power) is from that run. The sign-off run itself did not end in SIGNOFF PASS, and a whole
sign-off run with the fixed tran bench has not been made yet.

The limits are the specification's, except those of mu and of the coil's match, which are rows of
the project's own. The worst value is the worst of the four corners.

| figure | limit | tt | worst | source | status |
|---|---|---|---|---|---|
| transient gain of a -30 dBm 2.4 GHz tone after a supply ramp, tt | >= 9 dB | 15.03 dB | | extracted core, tran run alone | met |
| the same at every corner | >= 9 dB | 15.03 dB | 13.47 dB (ss_hot) | extracted core, tran run alone | met |
| least S21, 1 to 4 GHz | >= 9 dB | 12.37 dB | 10.52 dB (ss_hot) | extracted core | met |
| largest S11, 1 to 4 GHz | <= -9 dB | -14.23 dB | -10.59 dB (ss_hot) | extracted core | met |
| largest S11, 1 to 4 GHz (stretch) | <= -12 dB | -14.23 dB | -10.59 dB (ss_hot) | extracted core | missed at ss_hot and ss_cold (-11.37 dB) |
| least Rollett K, 0.1 to 10 GHz | > 1 | 3.19 | 3.09 (ff_cold) | extracted core | met |
| least Edwards-Sinsky mu, 0.1 to 10 GHz | > 1 | 1.089 | 1.062 (ff_cold) | extracted core | met |
| noise figure at 2.4 GHz, 290 K source | <= 4.5 dB | 2.71 dB | 3.63 dB (ss_hot) | extracted core | met |
| noise figure at 2.4 GHz (stretch) | <= 3.5 dB | 2.71 dB | 3.63 dB (ss_hot) | extracted core | missed at ss_hot only |
| bias start-up after the supply ramp | <= 10 us | 0.06 us | 1.37 us (ss_cold) | extracted core, tran run alone | met |
| supply power, tt | <= 14 mW | 13.86 mW | | extracted core | met |
| largest V_GS of M1, or V_GS and V_GD of MP, under +/-0.3 A into the pad, unpowered | <= 2.5 V | 2.14 V | 2.28 V (ss_cold) | extracted core | met |
| samples of 30 with S21 >= 9 dB and S11 <= -9 dB at 2.4 GHz, 1.08 V | >= 28 | 30 | 30 at every corner | extracted core | met |
| lossless coil and the measured C_D into 50 ohm, 1 to 4 GHz | <= -30 dB | -152.6 dB | -151.7 dB (ss_cold) | extracted core | met |
| IIP3 at 2.4 GHz | >= -12 dBm | -10.20 dBm | -11.62 dBm (ss_cold) | model fitted to the extracted core | met |
| \|S21 of the model - S21 of the transistors\| at 2.4 GHz | <= 0.5 dB | 0.000 dB | 0.002 dB (ss_cold) | model and extracted core | met |

Every row of the specification is met on the extracted core. The two stretch rows
are printed by sign-off and gate nothing. The power at tt reads 13.86 mW in both the sign-off run
and the tran run alone. The yield row's samples combine the process corner with a fixed-seed
mismatch draw at 1.08 V, and its figure is the count that passes at 2.4 GHz. Over all 120 samples
the least S21 at 2.4 GHz is 13.29 dB and the largest S11 is -12.58 dB, both at ss_hot. The last two
rows come from the model bench of the sign-off run, which fits the Verilog-A model to the transistors
at each corner (section Linearity).

Sign-off also plants two circuit faults and expects a row to catch each. A coil with its coupling
reversed gives -2.87 to -1.95 dB in the coil_match row, against -30 dB. A follower tail cut to 22
of its 90 fingers drops the model's IIP3 to between -13.95 dBm (ff_cold) and -16.23 dBm (ss_cold),
so the iip3 row catches it at every corner. Both are from the fault runs of the same sign-off run.

The same runs give these figures by corner.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| least S21, 1 to 4 GHz | 12.37 dB | 10.52 dB | 11.22 dB | 13.37 dB |
| S21 at 2.4 GHz | 15.14 dB | 13.60 dB | 14.33 dB | 15.73 dB |
| largest S11, 1 to 4 GHz | -14.23 dB | -10.59 dB | -11.37 dB | -15.78 dB |
| S11 at 2.4 GHz | -24.51 dB | -13.45 dB | -15.61 dB | -21.60 dB |
| noise figure at 2.4 GHz | 2.71 dB | 3.63 dB | 2.49 dB | 2.01 dB |
| least K and mu, 0.1 to 10 GHz | 3.19 and 1.089 | 3.39 and 1.125 | 3.36 and 1.124 | 3.09 and 1.062 |
| largest V_GS of M1 at 0.3 A | 2.14 V | 2.19 V | 2.28 V | 2.08 V |
| transient gain at 2.4 GHz (tran run alone) | 15.03 dB | 13.47 dB | 13.88 dB | 15.64 dB |
| bias start-up (tran run alone) | 0.06 us | 0.32 us | 1.37 us | 0.03 us |
| supply power after start-up (tran run alone) | 13.86 mW | 10.03 mW | 5.29 mW | 18.06 mW |
| supply power at the operating point (model bench) | 13.82 mW | 10.00 mW | 8.35 mW | 18.03 mW |
| C_D at the centre tap (testbench cd) | 1.329 pF | 1.395 pF | 1.365 pF | 1.274 pF |

The power limit is stated at tt alone, and ff_cold draws 18.06 mW at 1.32 V. At ss_cold the tran
bench reads its power between 10.5 and 11 us, 1.5 us after the supply reaches 90 %, and gets
5.29 mW against 8.35 mW at the operating point of the same core. The design notes put this down to
the bias still settling at ss_cold (section Start-up at ss_cold ends close to the tone). The
transient gain there is 0.45 dB under S21 at 2.4 GHz, while at the other corners the two agree
within 0.13 dB.

The amplifier's block bench (`make amp` of 2026-12-23) gives its operating point on the schematic,
with lna_amp, the follower and the bias driven from 50 ohm without the coil. The room for OUT is
how far it can move before M2 (down) or MP (up) reaches its V_DSsat, and M1's margin is its V_DS
over its V_DSsat.

| figure (schematic) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| I_ref | 111.5 uA | 98.2 uA | 83.2 uA | 125.4 uA |
| stage current | 6.08 mA | 4.64 mA | 3.90 mA | 7.47 mA |
| follower current | 4.85 mA | 4.14 mA | 3.40 mA | 5.53 mA |
| g_m1 and g_mP | 56.5 and 28.9 mS | 44.0 and 22.0 mS | 45.5 and 23.9 mS | 68.3 and 37.5 mS |
| R_F | 552 ohm | 608 ohm | 600 ohm | 498 ohm |
| (g_m1 + g_mP)*R_F | 47.2 | 40.2 | 41.6 | 52.7 |
| OUT at DC | 0.605 V | 0.621 V | 0.660 V | 0.590 V |
| room for OUT, down and up | 0.102 and 0.253 V | 0.167 and 0.120 V | 0.257 and 0.156 V | 0.076 and 0.402 V |
| M1's margin | 42 mV | 11 mV | 36 mV | 42 mV |
| C_in, and Z_in at 4 GHz | 440 fF, 42.1 - j28.8 ohm | 449 fF, 44.1 - j40.2 ohm | 451 fF, 43.6 - j37.4 ohm | 460 fF, 37.4 - j21.5 ohm |
| S11 of the amplifier alone at 4 GHz | -10.19 dB | -8.03 dB | -8.48 dB | -11.15 dB |
| C at OUT (1 GHz) | 497 fF | 482 fF | 477 fF | 498 fF |
| supply impedance at 1 and 4 GHz | 4.96 and 4.71 ohm | 4.98 and 5.19 ohm | 4.91 and 5.13 ohm | 5.00 and 4.25 ohm |

On the extracted core the operating point of the model bench puts OUT 38 mV under IN at tt, 29 mV
at ss_hot, 27 mV at ss_cold and 48 mV at ff_cold. Because VBP comes from a plain MP finger, the
stage's current follows the supply (5.31, 6.08 and 6.68 mA at 1.08, 1.2 and 1.32 V at tt,
`make amp`).

Two of the project's own targets are not met, and both are listed in `signoff/pending`:

- (g_m1 + g_mP)*R_F should stay within 10 % of its value at tt. It is 14.8 % low at ss_hot and
  11.8 % high at ff_cold, and at tt it moves from 42.9 to 50.1 between 1.08 and 1.32 V.
- OUT should have 0.15 V of room each way. It has 0.102 V down at tt, 0.120 V up at ss_hot and
  0.076 V down at ff_cold. At 1.08 V and ss_hot the stack leaves too little for both sides and
  M1's margin together (design notes, section OUT's window is short of +/-0.15 V). The iip3 row,
  which the window serves, is met.

![S21, S11 and S22 at the four corners, extracted core](sparameters.png)

S21, S11 and S22 from 0.1 to 10 GHz, from the testbench sp of the sign-off run (extracted core). The
band is shaded, and the limits are drawn across it. S21 peaks at 15.1 to 16.4 dB between 1.2 and
1.5 GHz and falls toward 4 GHz, where every corner has its least in-band value. S11 has its minimum
between 1.1 and 2.6 GHz (-34 dB near 1.3 GHz at tt) and rises toward 4 GHz, where every corner
has its largest in-band value. Above the band it climbs to about -5 dB. S22 has no limit and lies
between -5.4 and -10.8 dB in the band, highest at ff_cold.

![Noise figure over the band at the four corners, extracted core](noise.png)

The noise figure from 1 to 4 GHz is from the testbench noise of the sign-off run (extracted core),
and its point at 2.4 GHz is the nf row's figure. The source resistor is noiseless in the testbench,
and the noise figure refers the input noise to a 50 ohm source at 290 K, so the coil's loss, the
diodes and every device of the IP are in it. The noise figure rises with frequency at every corner,
at tt from 2.45 dB at 1 GHz to 3.17 dB at 4 GHz and at ss_hot from 3.25 dB to 4.19 dB. At 2.4 GHz
and tt, MP gives 35 % of the output noise, M1 25 %, R_F 20 %, the coil's loss 11 % and the
follower's M5 and M6 together 5 %. These shares come from the bench's list of device noise,
summed over each transistor's extracted fingers.

## Linearity

IIP3 is judged on the Verilog-A model. At each corner the model bench first runs the transistors
(the extracted core with the schematic blocks) in a two-tone transient at 2.4 and 2.5 GHz, -40 dBm
a tone, and sets the model's cubic term g3 from the larger of the two IM3 products. The model alone
then runs 100 ns records at six levels from -45 to -20 dBm a tone, and its IIP3 is where lines of
slope 1 and 3 through the three lowest levels (-45 to -35 dBm) cross. Above -30 dBm the model's
fundamental compresses (at tt by 0.9 dB at -25 dBm and 3.3 dB at -20 dBm), so those levels are
drawn but left out of the intercept. The figures below are from the model bench of the sign-off run.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IIP3, model (iip3 row) | -10.20 dBm | -10.99 dBm | -11.62 dBm | -9.65 dBm |
| IIP3, transistors at -40 dBm a tone | -10.16 dBm | -10.99 dBm | -11.61 dBm | -9.59 dBm |
| S21 at 2.4 GHz, transistors and model | 15.14 dB | 13.60 dB | 14.33 dB | 15.73 dB |
| largest S21 difference, 1 to 4 GHz | 1.85 dB | 2.23 dB | 2.28 dB | 1.25 dB |
| NF at 2.4 GHz, transistors and model | 2.71 dB | 3.63 dB | 2.49 dB | 2.01 dB |
| compression of the model's fundamental at -25 dBm | 0.89 dB | 1.08 dB | 1.26 dB | 0.78 dB |

The model's S21 and NF at 2.4 GHz agree with the transistors' within 0.003 dB at every corner. At
every corner the IM3 phase against its fundamentals lies 170 to 179 degrees away from in-phase, so
the cubic term compresses (g3 has the opposite sign to g1). The margin to the row is 0.38 dB at
ss_cold, where the follower adds about as much IM3 as the stage and the top of OUT's window is
close (design notes, section IIP3 at ss_cold is set by the follower and the top of OUT's window).

![Two-tone output and IM3 power against input power, model and transistors, tt](linearity.png)

Output power per tone of the fundamental and of IM3 against input power per tone at tt, from the
model bench of the sign-off run. Circles and squares are the model's six levels, and the diamond
and triangle are the transistors' run at -40 dBm, which lands on the model's points. The dotted
lines of slope 1 and 3 through the three lowest levels cross at the IIP3 of -10.20 dBm, and the
dashed line marks the -12 dBm limit. From -25 dBm on the fundamental falls under its line.

The transistors' 1 dB compression point is left out until `make compression` has been recorded for
the current-reuse stage.

## Protection

With the chip unpowered, VDD floats on the IP's own capacitance and VSS is the reference. A
positive pulse into the pad flows through L1 and D_up onto VDD and down through the rail clamp, and
a negative pulse flows through L1 and D_dn. No current flows through L2, so M1's gate follows the
centre tap, and MP's gate follows it through C_C. The clamp is an RC-triggered 40 mm sg13_hv_nmos
whose gate is also coupled to the rail, so it turns on during the 2 ns edge and not three inverter
delays later. The pulse is the specification's (+0.3 A and -0.3 A, 100 ns, 2 ns rise), and no other
ESD model was simulated.

| figure at 0.3 A | tt | worst | source |
|---|---|---|---|
| V_GS of M1, positive pulse | 2.14 V | 2.28 V (ss_cold) | extracted core, testbench esd of the IP run |
| V_GS of M1, negative pulse | -1.63 V | -1.69 V (ss_hot) | extracted core, testbench esd of the IP run |
| V_GS of MP, positive and negative pulse | -1.15 V and 1.42 V | -1.20 V (ss_cold) and 1.49 V (ss_hot) | extracted core, testbench esd of the IP run |
| V_GD of MP, positive and negative pulse | 0.46 V and -1.38 V | 0.53 V (ss_cold) and -1.45 V (ss_hot) | extracted core, testbench esd of the IP run |
| V_GS of M1, positive pulse, core alone | 2.13 V | 2.27 V (ss_cold) | Magic's extraction as it is, `signoff run signoff/lna_core.toml` of 2026-12-23 |
| metal drop of the positive path, from the drawn widths and lengths | 0.102 V | | `make layout` |
| metal drop of the negative path | 0.002 V | | `make layout` |
| V_GS of M1, positive pulse, with that metal drop added | 2.24 V | 2.38 V (ss_cold) | extracted core and `make layout` |
| D_up and D_dn forward drop | 1.20 V and 1.65 V | 1.24 V (ss_cold) and 1.74 V (ss_hot) | schematic, `make diode` of 2026-12-22 |
| VDD across the clamp, peak and settled | 0.96 V and 0.88 V | 1.06 V and 0.97 V (ss_cold) | schematic, `make diode` of 2026-12-22 |

The extraction is capacitance only, so the simulated V_GS leaves out the metal of the pulse path,
and the layout script computes that drop from the drawing instead. Added to the worst corner it
still leaves 0.12 V to the limit. The diode record dates from before the current-reuse stage, while
the diodes and the clamp have kept their sizes since. Note that the Metal1 strip of each diode
finger carries more than the 10 mA/um that the drawn wiring is held to (design notes, section Diode
finger strips above the density budget).

![V_GS of M1 under the +0.3 A and -0.3 A pulses, extracted core](esd.png)

V_GS of M1 under the positive (solid) and negative (dashed) pulse at the four corners, from the
testbench esd of the sign-off run (extracted core), with the 2.5 V limit dotted on both sides.
V_GS jumps by 0.12 to 0.15 V at each edge of the pulse and is flat in between, at 1.94 to 2.13 V for
the positive pulse and -1.42 to -1.57 V for the negative one. After the pulse it decays, to
0.5 to 0.8 V and -0.4 to -0.5 V at 130 ns.

## Area

lna_core measures 1071 x 451 um (482,852 um2, 0.48 mm2, from `signoff run
signoff/lna_core.toml`). Most of it is the rail clamp, and the core holds 0.149 mm2 of MIM, measured
on the MIM layer of the same drawing. The coil, the follower, the bias and the decap are not drawn
yet, so the area of the whole IP is not known. Their schematics hold another 0.045 mm2 of MIM, so
the IP would come to about 0.19 mm2, which is over the kit's recommended 0.175 mm2 for a chip
(design notes, section MIMs over the kit's largest single area).

![lna_core as drawn](lna_core.png)

The VDD rail (top) and the VSS rail (bottom) run the length of the core in TopMetal2. The
amplifier sits at the lower left with C_C beside it, then come D_up above D_dn, the clamp's three
rows of sg13_hv_nmos in the middle and the clamp's RC trigger and inverters at the right. The
hatched rows above and below the rails are the clamp's coupling and holding capacitors. The same
sign-off run of the core catches its planted layout fault, which leaves the clamp's gate open, in
LVS.

## Simulating the IP

The transistor netlist is the top `spice/tcoil_lna.spice` (subcircuit tcoil_lna with the pins RFIN,
RFOUT, VDD and VSS), the coil model `spice/tcoil.spice` included beside it, and the cells lna_core,
sf_buffer, bias_cgm and decap. Each cell's schematic is `spice/CELL.spice`, and lna_core's schematic
includes esd_diodes, rail_clamp and lna_amp. The extracted lna_core, which the figures above use, is
written to `build/merged/lna_core.spice` by `make extract`. The coil takes the C_D it is sized for
as its parameter cd, which the top reads from `spice/tcoil_cd.spice` (1329f), and its Q at 2.4 GHz
as q.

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
supply pins and no protection. It is a unilateral model of the IP at its pins at 2.4 GHz, fitted
with the 100 pF DC block and the 40 fF pad taken off. Y11 gives R_in and C_in, and Y22 gives R_out
and C_out. The transconductance g1 and the delay are then set so that the model's own S21 in the
fixture equals the transistors' at 2.4 GHz. Y21 alone would miss it, because MP's C_gd makes Y12 too
large to neglect (design notes, section The model's Y21 missed S21 by 0.7 to 0.9 dB), while the
model itself has no Y12. An input that looks inductive at 2.4 GHz keeps its R_in and gets no C_in,
since a negative capacitance would make the model unstable in a transient. The noise is one
input-referred source that reproduces the transistors' NF at 2.4 GHz from a 50 ohm source, so noise
at other source impedances is not modelled.

Away from 2.4 GHz the model's S21 is flatter than the transistors'. It reads up to 1.0 dB low below
2.4 GHz and up to 2.3 dB high at 4 GHz (table in section Linearity), so it should not be used for
the band edges. DC levels are not modelled and the model's pins sit at 0 V, so it stands for the IP
behind the same external DC block. `make model` compiles it with OpenVAF to `build/model/lna.osdi`,
and ngspice loads it with `pre_osdi build/model/lna.osdi` in the `.control` section. The model bench
writes its parameters for each corner as one `.param` line into
`build/signoff/tcoil_lna/spec/model/CORNER/lna_model.param`.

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
