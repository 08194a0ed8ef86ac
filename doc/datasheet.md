# tcoil_lna datasheet

tcoil_lna is a 1 to 4 GHz low-noise amplifier for IHP SG13G2, built as hard IP for the input pad of
a wideband receiver. It takes a 50 ohm source at its pad, drives a 50 ohm load and carries its own
ESD protection. The pad diodes sit at the centre tap of a bridged T-coil, which turns their
capacitance into part of a 50 ohm artificial line instead of a load on the input, and the
amplifier's matched input terminates that line. The amplifier is a cascoded common-source stage
with resistive shunt feedback in its current-reuse form, in which an NMOS and a PMOS are both driven
from IN and carry one current. An AC-coupled source follower drives RFOUT. A constant-g_m beta
multiplier biases both stages from the supply alone, its enable EN takes the IP down to leakage
between receive slots, and an RC-triggered clamp carries the pad current from VDD to VSS while the
chip is unpowered.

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
                        EN o----- bias_cgm ------------+--------- VBSF, VBN --> sf_buffer --o RFOUT
                                  decap, VDD to VSS
```

In lna_amp, M1 (20 RF cells of sg13_lv_nmos, 240 um) and its cascode M2 (6 cells) pull OUT down,
and MP (6 RF cells of sg13_lv_pmos, 120 um, common source from VDD) pulls it up. MP's gate, the net
mp_gate of lna_core, follows IN through C_C (a 50 x 50 um cap_cmim of 3.7 pF with its bottom plate
on the gate) and takes its DC level from VBP through R_B (10 kohm). The stage therefore works with
g_m1 + g_mP at the current of M1 alone. R_F (about 560 ohm) from OUT to IN sets the input resistance
and the gain. R_PU (about 8 kohm) into IN drives a small current through R_F, so OUT sits a little
under IN, which is M1's V_GS. This gives OUT more room to swing up at 1.08 V. R_PU's top end is the
line VPU from bias_cgm, which is VDD while EN is high and is joined to a midpoint near 0.4 VDD while
EN is low, a level it reaches some hundreds of microseconds after EN falls (section Enable).

The follower sf_buffer takes OUT through C_I (3.7 pF). Its M5 (9 RF cells) sits in the kit's
isolbox with its body and the box's n-well tied to its source, so it has no body effect, and its
tail M6 has 90 fingers (about 4.9 mA at tt). R_D (about 140 ohm) in series with M5's gates damps
the follower, which the ground return otherwise drives into K under 1 above the band. C_O couples
the source to RFOUT, and two sg13_hv gated diodes on the pad side of C_O carry a pad pulse into the
rails. bias_cgm makes VBP
from one MP finger as a diode at I_ref, VBC from a replica of one M2 finger, VBSF from one M5 finger
in its own isolbox at I_ref/2, and VBN from one M6 finger at I_ref/2. Each line has its own RC
filter. It also makes VPU from a thick-oxide switch to VDD and, while EN is low, from a thin-oxide
diode stack through a thick-oxide pass gate.

Every block but the coil is drawn and simulated from its extraction: lna_core (the two diodes,
C_B, the rail clamp and the amplifier), sf_buffer, bias_cgm and the decap (four branches of 11 pF,
each damped by 23 ohm). Each is clean in DRC, and lna_core and the decap match in LVS. The LVS of
sf_buffer and bias_cgm cannot run in signoff because of their isolboxes, and a check of our own
stands in (section Area and layout). The coil is a lumped model with a Q of 10 at 2.4 GHz, sized
for the C_D of the drawn diodes (1.329 pF at tt).

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | input | pad, at the DC level of M1's gate (0.64 V at tt, 0.69 V at ss_cold) while on and, while off, falling towards a park near 0.4 VDD, which it reaches some hundreds of microseconds after EN falls (section Enable), so the source must be AC-coupled |
| RFOUT | output | pad, AC-coupled on chip through C_O (10 pF at bcs), for a 50 ohm load, with gated diodes to VDD and VSS on the pad side |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | reference of every figure below, returned to the board ground through at most 0.3 nH and 0.1 ohm (Operating conditions) |
| EN | input | enable, high for on, a CMOS level on the IP's own supply from the radio's control logic (not a pad); with EN low the IP draws its off current |

The DC levels are those of the centre tap in the testbench cd of the sign-off run (extracted IP),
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
| ground return | at most 0.3 nH and 0.1 ohm from VSS to the board ground, where the source, the load and the supply return: the return of every testbench of the IP, and the largest with which K over 1 was shown. K over 1 was not shown with more, and a single 1 nH wire makes the IP unstable: K falls to -0.05 at ff_cold (section Enable) |
| supply ramp | 10 us or slower, as in the start-up testbench tran: the rail clamp's RC trigger (1 us, with its gate coupled to the rail) can turn on during a faster ramp and then draws a large current from the supply. No testbench of the project ramps faster |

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
2026-12-24, made by `make signoff`, unless it names another run. That run simulated all four blocks
from their extracted layouts (Magic's capacitance-only extraction, with the hv devices' parallel
fingers merged into the kit's m and each isolbox added at its drawn size), with VSS on its bond
wires in every testbench. It met every row but the two RFOUT rows at ss_hot, where ngspice stopped
the esd_out testbench (section Protection), and those two are listed in `signoff/pending`.

The limits are the specification's, except those of mu, of the coil's match and of the enable,
which are rows of the project's own. The worst value is the worst of the four corners.

| figure | limit | tt | worst | source | status |
|---|---|---|---|---|---|
| transient gain of a -30 dBm 2.4 GHz tone after a supply ramp, tt | >= 9 dB | 13.18 dB | | extracted | met |
| the same at every corner | >= 9 dB | 13.18 dB | 11.83 dB (ss_hot) | extracted | met |
| least S21, 1 to 4 GHz | >= 9 dB | 11.75 dB | 9.56 dB (ss_hot) | extracted | met |
| largest S11, 1 to 4 GHz | <= -9 dB | -16.31 dB | -9.67 dB (ss_hot) | extracted | met |
| largest S11, 1 to 4 GHz (stretch) | <= -12 dB | -16.31 dB | -9.67 dB (ss_hot) | extracted | missed at ss_hot and ss_cold (-10.62 dB) |
| least Rollett K, 0.1 to 10 GHz | > 1 | 1.538 | 1.218 (ff_cold) | extracted | met |
| least Edwards-Sinsky mu, 0.1 to 10 GHz | > 1 | 1.088 | 1.061 (ff_cold) | extracted | met |
| noise figure at 2.4 GHz, 290 K source | <= 4.5 dB | 2.99 dB | 3.99 dB (ss_hot) | extracted | met |
| noise figure at 2.4 GHz (stretch) | <= 3.5 dB | 2.99 dB | 3.99 dB (ss_hot) | extracted | missed at ss_hot only |
| start-up: the later of the bias reference and the whole IP settling, after the supply ramp | <= 10 us | 0.45 us | 2.18 us (ss_cold) | extracted | met |
| supply power, tt | <= 14 mW | 13.79 mW | | extracted | met |
| largest V_GS of M1, or V_GS and V_GD of MP, under +/-0.3 A into the pad, unpowered | <= 2.5 V | 2.14 V | 2.29 V (ss_cold) | extracted | met |
| samples of 30 with S21 >= 9 dB and S11 <= -9 dB at 2.4 GHz, 1.08 V | >= 28 | 30 | 30 at every corner | extracted | met |
| lossless coil and the measured C_D into 50 ohm, 1 to 4 GHz | <= -30 dB | -152.5 dB | -151.8 dB (ss_cold) | extracted | met |
| IIP3 at 2.4 GHz | >= -12 dBm | -8.11 dBm | -9.89 dBm (ss_cold) | model fitted to the extracted IP | met |
| \|S21 of the model - S21 of the transistors\| at 2.4 GHz | <= 0.5 dB | 0.000 dB | 0.004 dB (ss_hot) | model and extracted IP | met |
| supply current 6 us after EN falls, before VPU has settled to the park (own row) | <= 1 uA | 0.230 uA | 0.406 uA (ss_hot) | extracted | met |
| turn-on after EN rises, after a 6 us and a 100 ns low, each before VPU has settled to the park (own row) | <= 1 us | 0.413 us | 0.515 us (ss_cold) | extracted | met |
| largest thin-oxide \|V_GS\| or \|V_GD\| through the EN sequence, 0 dBm at RFIN in both states (own row) | <= 1.32 V | 1.252 V | 1.306 V (ff_cold) | extracted | met |
| largest \|V_GS\| or \|V_GD\| of M5 and M6 under +/-0.3 A into RFOUT, unpowered (own row) | <= 2.5 V | 2.03 V | 2.23 V (ss_cold) | extracted | not measured at ss_hot, pending |
| largest voltage across C_O in the same pulses (own row) | <= 15 V | 7.22 V | 7.36 V (ss_cold) | extracted | not measured at ss_hot, pending |

Every row of the specification is met on the extracted IP. The two stretch rows are printed by
sign-off and gate nothing. The yield row's samples combine the process corner with a fixed-seed
mismatch draw at 1.08 V, with the bias drawn, and its figure is the count that passes at 2.4 GHz.
The iip3 and model_s21 rows come from the model bench of the same run, which fits the Verilog-A
model to the transistors at each corner (section Linearity).

The off current and the turn-on are read 6 us after EN falls. VPU, IN and RFIN reach the park only
some hundreds of microseconds after EN falls, because the external DC block (100 pF in the
testbenches) discharges through R_PU into the stack's midpoint, which is held from about 1 Mohm (a
time constant near 100 us), and the off current still rises while they settle. Neither figure was
read in the settled off state, so they stand for an off time of about 6 us (section Enable).

The tran bench takes its references from a run in which the supply is steady and the bias is
released from a forced stop, and it reads the power and the tone only once the IP's supply current
is within 3 % and OUT within 10 mV of them. The start-up figure is the latest of the reference
settling within 5 % after the ramp, the reference settling after its release from the forced stop,
and the whole IP settling. At ss_cold these are 0.17, 2.18 and 0.64 us, and at tt 0, 0.13 and
0.45 us. The release with EN high has no kick from ENB, so only the start-up devices act, and it
took 0.63 us at ss_cold before the enable was added.

Sign-off also plants three circuit faults and expects a row to catch each. A coil with its coupling
reversed gives -2.98 to -2.10 dB in the coil_match row, against -30 dB. A follower tail cut to 22
of its 90 fingers, redrawn and extracted in the fault's copy, drops the model's IIP3 to -12.43,
-12.92, -14.48 and -11.91 dBm (tt, ss_hot, ss_cold, ff_cold), so the iip3 row catches it at three
corners but not at ff_cold, where the lower gain of this revision leaves the follower's distortion
under the row (listed in `signoff/pending`). The start-up's cut-off switch driven from EN instead of
ENB, redrawn and extracted the same way, reads 123.5 to 381.9 uA in the i_off row (section Enable).
All three are from the fault runs of the same sign-off run.

The same runs give these figures by corner.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| least S21, 1 to 4 GHz | 11.75 dB | 9.56 dB | 10.26 dB | 12.75 dB |
| S21 at 2.4 GHz | 13.25 dB | 11.92 dB | 12.50 dB | 13.72 dB |
| largest S11, 1 to 4 GHz | -16.31 dB | -9.67 dB | -10.62 dB | -14.41 dB |
| S11 at 2.4 GHz | -18.66 dB | -13.87 dB | -15.10 dB | -16.04 dB |
| noise figure at 2.4 GHz | 2.99 dB | 3.99 dB | 2.77 dB | 2.24 dB |
| least K and mu, 0.1 to 10 GHz | 1.538 and 1.088 | 1.566 and 1.124 | 1.577 and 1.123 | 1.218 and 1.061 |
| largest V_GS of M1 at 0.3 A | 2.14 V | 2.19 V | 2.29 V | 2.08 V |
| transient gain at 2.4 GHz | 13.18 dB | 11.83 dB | 12.40 dB | 13.67 dB |
| start-up, reference after the ramp, after a forced stop, and whole IP | 0, 0.14 and 0.45 us | 0.30, 0.29 and 0.71 us | 0.18, 2.18 and 0.65 us | 0, 0.07 and 0.24 us |
| supply power once settled | 13.79 mW | 9.98 mW | 8.33 mW | 18.00 mW |
| C_D at the centre tap (testbench cd) | 1.309 pF | 1.371 pF | 1.341 pF | 1.261 pF |
| supply current 6 us after EN falls | 0.230 uA | 0.406 uA | 0.084 uA | 0.292 uA |
| turn-on after EN rises, after the long and the 100 ns low | 0.413 and 0.385 us | 0.495 and 0.439 us | 0.515 and 0.471 us | 0.361 and 0.347 us |

The power limit is stated at tt alone, and ff_cold draws 18.00 mW at 1.32 V. The transient gain lies
0.05 to 0.10 dB under S21 at 2.4 GHz at every corner.

The ground return costs gain in the middle of the band and adds it at the top. Against the run
before VSS had its bond wires (ideal VSS, no R_D, no RFOUT diodes, the same date), S21 at 2.4 GHz is
1.4 to 1.9 dB lower, the least S21 at ss_hot fell from 10.02 to 9.56 dB, S11 at ss_hot went from
-9.99 to -9.67 dB, NF at ss_hot rose from 3.63 to 3.99 dB (about 0.35 dB of it R_D's own noise) and
IIP3 rose by 1.7 to 2.6 dB. K had fallen to 0.28 at ff_cold near 6.6 GHz before R_D was added
(design notes, section K fell under 1 with VSS on its bond wires). A single 1 nH ground wire is
recorded by `make crossings` (section Enable gives its date).

The amplifier's block bench (`make amp` of 2026-12-24, run before the VPU line, R_D and the ground
return, which it does not model) gives its operating point on the schematic,
with lna_amp, the follower and the bias driven from 50 ohm without the coil. The room for OUT is
how far it can move before M2 (down) or MP (up) reaches its V_DSsat, and M1's margin is its V_DS
over its V_DSsat.

| figure (schematic) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| I_ref | 111.5 uA | 98.2 uA | 83.2 uA | 125.3 uA |
| stage current | 6.08 mA | 4.64 mA | 3.90 mA | 7.47 mA |
| follower current | 4.86 mA | 4.14 mA | 3.40 mA | 5.54 mA |
| g_m1 and g_mP | 56.5 and 28.9 mS | 44.0 and 22.0 mS | 45.5 and 23.9 mS | 68.3 and 37.5 mS |
| R_F | 552 ohm | 608 ohm | 600 ohm | 498 ohm |
| (g_m1 + g_mP)*R_F | 47.2 | 40.2 | 41.6 | 52.7 |
| OUT at DC | 0.605 V | 0.621 V | 0.660 V | 0.590 V |
| room for OUT, down and up | 0.102 and 0.253 V | 0.167 and 0.120 V | 0.257 and 0.156 V | 0.076 and 0.402 V |
| M1's margin | 42 mV | 11 mV | 36 mV | 42 mV |
| C_in, and Z_in at 4 GHz | 442 fF, 41.7 - j28.1 ohm | 449 fF, 44.0 - j39.2 ohm | 452 fF, 43.4 - j36.4 ohm | 463 fF, 37.0 - j21.1 ohm |
| S11 of the amplifier alone at 4 GHz | -10.31 dB | -8.20 dB | -8.65 dB | -11.15 dB |
| C at OUT (1 GHz) | 489 fF | 472 fF | 467 fF | 492 fF |
| supply impedance at 1 and 4 GHz | 4.92 and 4.64 ohm | 4.95 and 5.13 ohm | 4.88 and 5.07 ohm | 4.95 and 4.19 ohm |
| current in the start-up devices once running | 0.014 nA | 0.0005 nA | under 1e-11 nA | 1.09 nA |

Because VBP comes from a plain MP finger, the stage's current follows the supply (5.31, 6.08 and
6.68 mA at 1.08, 1.2 and 1.32 V at tt, `make amp`).

Two of the project's own targets are not met, and both are listed in `signoff/pending`:

- (g_m1 + g_mP)*R_F should stay within 10 % of its value at tt. It is 14.8 % low at ss_hot and
  11.8 % high at ff_cold, and at tt it moves from 42.9 to 50.1 between 1.08 and 1.32 V.
- OUT should have 0.15 V of room each way. It has 0.102 V down at tt, 0.120 V up at ss_hot and
  0.076 V down at ff_cold. At 1.08 V and ss_hot the stack leaves too little for both sides and
  M1's margin together (design notes, section OUT's window is short of +/-0.15 V). The iip3 row,
  which the window serves, is met.

![S21, S11 and S22 at the four corners, extracted IP](sparameters.png)

S21, S11 and S22 from 0.1 to 10 GHz, from the testbench sp of the sign-off run (extracted IP). The
band is shaded, and the limits are drawn across it. S21 peaks at 14.7 to 15.8 dB near 0.7 to
0.8 GHz and falls across the band, so every corner has its least in-band value at 4 GHz. S11 stays
under -9 dB in the band and climbs to about -6.6 to -7.6 dB above it. S22 has no limit and lies
between -5.8 and -16.4 dB in the band, highest at ff_cold.

![Noise figure over the band at the four corners, extracted IP](noise.png)

The noise figure from 1 to 4 GHz is from the testbench noise of the sign-off run (extracted IP),
and its point at 2.4 GHz is the nf row's figure. The source resistor is noiseless in the testbench,
and the noise figure refers the input noise to a 50 ohm source at 290 K, so the coil's loss, the
diodes and every device of the IP are in it. The noise figure rises with frequency at every corner,
at tt from 2.63 dB at 1 GHz to 3.87 dB at 4 GHz and at ss_hot from 3.46 dB to 5.15 dB (the nf row
holds 4.5 dB at 2.4 GHz only). At 2.4 GHz and ss_hot the largest single contributors in the bench's
list of device noise are R_F and R_D, followed by the coil's two series resistors and MP's cells.
The shares by device were not summed for this run.

## Enable

EN high turns the IP on, and EN low takes it down to leakage between receive slots. Inside bias_cgm
an inverter makes ENB. With EN low the reference's NMOS gate line is held at VSS and its PMOS gate
line at VDD, the start-up devices are cut from VDD, VBP is pulled to VDD (MP off), VBC and VBN to
VSS (M2 and M6 off), and VBSF to VDD with its replica's resistor cut from VSS. Each switch sits on
the generator's side of its line's RC filter. The coil, the diodes, the clamp and the decap are
passive and unchanged. When EN rises, a 1.9 pF capacitor from ENB to the PMOS gate line pulls that
line about 0.5 V down, so every mirror leg of the reference conducts at once, and the lines, IN and
the two coupling nodes follow.

While EN is low, no current flows through the stage, and R_PU holds IN, OUT (through R_F) and RFIN
(through the coil) at VPU. A thick-oxide pass gate then joins VPU to the midpoint of a diode-connected
thin-oxide stack (a 0.15 x 8 um PMOS over a 0.15 x 16 um NMOS), which sits near 0.4 VDD and draws
0.15 uA at tt and 0.34 uA at ff_cold. VPU, and IN, OUT and RFIN with it, come down from VDD to that
park only some hundreds of microseconds after EN falls, because the external DC block discharges
through R_PU into the midpoint, which is held from about 1 Mohm. The input is then unterminated, so
a tone at the pad swings IN by about the source's open-circuit voltage, and the park leaves room for that swing on both sides:
IN must stay under 1.32 V for M1, and OUT must stay high enough that MP's gate, which sits at VDD
and follows IN through C_C, keeps within 1.32 V of it. With EN high a thick-oxide PMOS of 80 um
holds VPU at VDD, with 26 mV of drop at ss_hot. M5's gate sits at VDD while off. RFOUT stays at VSS
through the load. On a 100 ns low, IN moves only a little and comes back faster.

The enable bench of the sign-off run drives EN through 100 ohm with 100 ps edges, with the IP behind
the bond wires and decap, the external 100 pF DC block, and 50 ohm at source and load. It starts on,
takes the on-state supply current and the on-state levels of OUT, MP's gate, M5's gate and VBC from
0.5 to 0.9 us, holds EN low from 1.1 to 7.1 us, and adds a 100 ns low at 8.7 us. A 0 dBm 2.4 GHz
tone from the 50 ohm source (632 mV open-circuit) lasts 30 ns up to EN's rise at 7.1 us, as a
transmitter in the same slot would leak it, and 10 ns in the on state at the record's end. The rows
i_off, t_on and overdrive are the project's own, and i_off comes from a shorter bench (off) that
holds EN low for 6 us at 10 ns steps.

| figure (extracted IP) | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| supply current, on | | 11.52 mA | 9.25 mA | 7.72 mA | 13.66 mA |
| supply current 6 us after EN falls (i_off, bench off) | <= 1 uA | 0.230 uA | 0.406 uA | 0.084 uA | 0.292 uA |
| turn-on after the 6 us low | | 0.413 us | 0.495 us | 0.515 us | 0.361 us |
| turn-on after the 100 ns low | | 0.385 us | 0.439 us | 0.471 us | 0.347 us |
| t_on, the later of the two | <= 1 us | 0.413 us | 0.495 us | 0.515 us | 0.361 us |
| gain 1 us after EN rises, against the on-state window | within 0.5 dB | 0.0005 dB | 0.0006 dB | 0.0003 dB | 0.0003 dB |
| largest thin-oxide \|V_GS\| or \|V_GD\|, EN low, through the 6 us low and its burst (overdrive) | <= 1.32 V | 1.252 V (M1) | 1.269 V (M1) | 1.287 V (M1) | 1.306 V (stack NMOS) |
| the same, EN high (overdrive) | <= 1.32 V | 1.231 V (MP) | 1.277 V (MP) | 1.285 V (MP) | 1.168 V (MP) |
| largest thick-oxide \|V_GS\| or \|V_GD\| of the parking | | 1.204 V | 1.085 V | 1.085 V | 1.325 V |
| on-chip supply, largest, EN high | | 1.215 V | 1.092 V | 1.091 V | 1.337 V |

The largest voltage while off is M1's gate under the tone, except at ff_cold, where the stack's
NMOS reads 1.306 V as EN falls and the pass gate dumps VPU's charge onto the stack's midpoint. While
on it is MP's gate to drain under the 0 dBm tone, which drives the stage hard into compression. M2,
which read 1.3201 V at ff_cold with IN and OUT parked at VDD, now reads at most 0.99 V. The parking's
switches see the whole rail and the on-chip supply rises above 1.32 V under the on-state tone, so
they are thick-oxide devices. Note that the enable's inverter and line switches, which are thin-oxide
devices from rail to rail, see that same supply, 1.337 V at ff_cold, and the bench does not read
them.

The links of the turn-on, each timed from EN's rise after the 6 us low and its 0 dBm burst, are:

| link | settled when | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| the reference | V(ns), I_ref times R_S, within 1 % | 0.097 us | 0.112 us | 0.114 us | 0.082 us |
| the lines | VBC, VBN, VBP and VBSF within 10 mV | 0.319 us | 0.386 us | 0.383 us | 0.308 us |
| IN's return | within 10 mV | 0.347 us | 0.419 us | 0.419 us | 0.284 us |
| MP's gate | within 10 mV | 0.409 us | 0.495 us | 0.491 us | 0.329 us |
| M5's gate | within 10 mV | 0.396 us | 0.411 us | 0.421 us | 0.361 us |

The links overlap in time. VBP and VBSF settle with the coupling nodes behind them, because C_C and
C_I recharge through their filter resistors. The plan's budget of 0.3 us for the reference, 0.1 us
for the lines, 0.1 us for IN and 0.3 us for the coupling nodes adds to 0.8 us. The whole chain takes
0.52 us at ss_cold.

`make crossings` of 2026-12-24 ran the same bench on the extracted IP at the crossings of the
ranges. The off current reads 0.084 uA at ss_cold, 0.401 uA at ss_hot_bcs, 0.314 uA at ff_cold_wcs
and 5.66 uA at ff_hot_low (fast devices at 85 C and 1.08 V), where it is over the 1 uA that i_off
holds at the four corners. Which devices leak there was not run apart. t_on reads 0.328 to
0.554 us (ff_cold_wcs) and the largest thin-oxide voltage 1.231 to 1.310 V (ff_cold_wcs) at the
crossings. The same target runs the sp and noise testbenches with a single 1 nH wire from VSS to the
board in place of 0.3 nH: K falls to -0.05 at ff_cold and 0.37 at ss_hot (mu 0.30 and 0.56), and
S11 reaches -7.76 dB at ss_hot (listed in `signoff/pending`). VSS must therefore return to the
board ground through at most 0.3 nH and 0.1 ohm, the largest return with which K over 1 was shown:
K over 1 was not shown with more, and a single 1 nH wire makes the IP unstable.

i_off is the mean supply current over the last 0.5 us of a 6 us low in the off bench. Both i_off
and t_on are therefore read before VPU has settled to the park, while the off current still rises,
and no testbench holds EN low long enough to reach the settled off state. t_on runs from
EN's 50 % point until the supply current is within 3 % of its on-state value and the four nodes are
within 10 mV of theirs. The gain is read in a 5 ns window 1 us after EN rises and in the same window
of the on-state part. The planted start-up fault, which drives the start-up's cut-off switch from EN,
makes the start-up conduct from VDD into the held reference all through the low, and reads
123.5 uA (ss_hot) to 381.9 uA (ff_cold) in i_off, so the row catches it at every corner (fault run
of the same sign-off).

The tone lasts 30 ns in the bench. A transmit slot of milliseconds lets the rectified current at IN
charge the external DC block through R_PU and the stack, whose midpoint is held from about 1 Mohm,
and this longer case was not simulated.

![Supply current through the EN sequence at the four corners, RFOUT in the two gain windows at tt, and IN under the 0 dBm bursts at ff_cold, extracted IP](enable.png)

The supply current falls from the on-state value to under 0.1 mA within about 0.1 us of EN falling
and settles near its off value. After EN rises it returns within the t_on above, and the two gain
windows at tt lie on top of each other. Under the 0 dBm tone IN swings between about 0.2 and
1.24 V while off and less while on, where the stage's own input terminates the line.

## Absolute maximum ratings

| quantity | rating | shown by |
|---|---|---|
| supply VDD to VSS | 1.32 V at the pins | the corners' range; the on-chip supply rises to 1.337 V under a 0 dBm on-state tone at ff_cold |
| available power at RFIN, EN low | 0 dBm at 2.4 GHz for the 30 ns simulated, at the end of a 6 us low, before VPU has settled to the park: thin-oxide devices at most 1.306 V | enable bench, every corner |
| available power at RFIN, EN high | 0 dBm at 2.4 GHz: thin-oxide devices at most 1.285 V | enable bench, every corner |
| pulse into RFIN, unpowered | +/-0.3 A, 100 ns, 2 ns rise: M1 and MP at most 2.29 V | esd bench, every corner |
| pulse into RFOUT, unpowered | +/-0.3 A, 100 ns, 2 ns rise: M5 and M6 at most 2.23 V, C_O at most 7.36 V | esd_out bench at tt, ss_cold and ff_cold; at ss_hot the negative pulse did not finish |
| temperature | -40 to 85 C | the corners |

The thin-oxide limit is 1.32 V, and the 2.5 V of the pulse rows is the specification's. C_O's
figure is held against the minimum MIM breakdown of 15 V in the SG13G2 Process Specification,
section 2.12 MIM Capacitor. Nothing above these was simulated.

## Linearity

IIP3 is judged on the Verilog-A model. At each corner the model bench first runs the transistors
(the extracted IP) in a two-tone transient at 2.4 and 2.5 GHz, -40 dBm
a tone, and sets the model's cubic term g3 from the larger of the two IM3 products. The model alone
then runs 100 ns records at six levels from -45 to -20 dBm a tone, and its IIP3 is where lines of
slope 1 and 3 through the three lowest levels (-45 to -35 dBm) cross. From -30 dBm on the model's
fundamental compresses (at tt by 0.16 dB at -30 dBm, 0.54 dB at -25 dBm and 1.86 dB at -20 dBm,
against its gain at -45 dBm), so those levels are drawn but left out of the intercept. The figures
below are from the model bench run alone at the four corners, `signoff sim signoff/tcoil_lna.toml
model` of 2026-12-25 on this tree (extracted IP, VSS on its bond wires), whose iip3 and model_s21
figures equal those of the sign-off run in the Performance table.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IIP3, model (iip3 row) | -8.11 dBm | -9.26 dBm | -9.89 dBm | -7.22 dBm |
| IIP3, transistors at -40 dBm a tone | -8.09 dBm | -9.24 dBm | -9.87 dBm | -7.20 dBm |
| S21 at 2.4 GHz, transistors | 13.25 dB | 11.92 dB | 12.50 dB | 13.72 dB |
| largest \|S21 of the model - S21 of the transistors\|, 1 to 4 GHz | 1.84 dB | 1.98 dB | 1.99 dB | 1.68 dB |
| NF at 2.4 GHz, transistors | 2.99 dB | 3.99 dB | 2.77 dB | 2.24 dB |
| compression of the model's fundamental at -25 dBm | 0.54 dB | 0.71 dB | 0.83 dB | 0.44 dB |

The model's S21 and NF at 2.4 GHz agree with the transistors' within 0.004 dB at every corner. At
every corner the IM3 phase against its fundamentals lies 163 to 176 degrees away from in-phase, so
the cubic term compresses (g3 has the opposite sign to g1). The least margin to the row is 2.11 dB,
at ss_cold.

![Two-tone output and IM3 power against input power, model and transistors, tt](linearity.png)

Output power per tone of the fundamental and of IM3 against input power per tone at tt, from the
model bench run of 2026-12-25 above. Circles and squares are the model's six levels, and the
diamond and triangle are the transistors' run at -40 dBm, which lands within 0.2 dB of the model's
points. The dotted lines of slope 1 and 3 through the three lowest levels cross at the IIP3 of
-8.11 dBm, and the dashed line marks the -12 dBm limit. From -25 dBm on the fundamental falls
visibly under its line.

The transistors' own compression comes from `make compression` of 2026-12-25 on the extracted IP
with VSS on its bond wires, a 2.4 GHz tone stepped from -40 to 0 dBm in 2.5 dB steps.

| figure (extracted IP) | tt | ss_cold |
|---|---|---|
| small-signal transient gain | 13.24 dB | 12.49 dB |
| gain lost at -30 dBm | 0.05 dB | 0.08 dB |
| input 1 dB compression point | -17.8 dBm | -19.7 dBm |
| OUT's swing at -20 dBm, amplitude | 0.24 V | 0.23 V |

The usual 9.6 dB between the two intercepts of a cubic puts IIP3 near -8.2 and -10.1 dBm, close to
the model's -8.11 and -9.89 dBm.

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
| V_GS of M1, positive pulse | 2.14 V | 2.29 V (ss_cold) | extracted IP, testbench esd of the IP run |
| V_GS of M1, negative pulse | -1.63 V | -1.69 V (ss_hot) | extracted IP, testbench esd of the IP run |
| V_GS of MP, positive and negative pulse | -1.12 V and 1.39 V | -1.18 V (ss_cold) and 1.48 V (ss_hot) | extracted IP, testbench esd of the IP run |
| V_GD of MP, positive and negative pulse | -0.68 V and -1.35 V | -0.74 V (ff_cold) and -1.44 V (ss_hot) | extracted IP, testbench esd of the IP run |
| V_GS of M1, positive pulse, core alone | 2.14 V | 2.27 V (ss_cold) | Magic's extraction as it is, `signoff run signoff/lna_core.toml` of 2026-12-24 |
| metal drop of the positive path, from the drawn widths and lengths | 0.102 V | | `make layout` |
| metal drop of the negative path | 0.002 V | | `make layout` |
| V_GS of M1, positive pulse, with that metal drop added | 2.24 V | 2.39 V (ss_cold) | extracted IP and `make layout` |
| D_up and D_dn forward drop | 1.20 V and 1.65 V | 1.24 V (ss_cold) and 1.74 V (ss_hot) | schematic, `make diode` of 2026-12-22 |
| VDD across the clamp, peak and settled | 0.96 V and 0.88 V | 1.06 V and 0.97 V (ss_cold) | schematic, `make diode` of 2026-12-22 |

The extraction is capacitance only, so the simulated V_GS leaves out the metal of the pulse path,
and the layout script computes that drop from the drawing instead. Added to the worst corner it
still leaves 0.11 V to the limit. The diode record dates from before the current-reuse stage, while
the diodes and the clamp have kept their sizes since. Note that the Metal1 strip of each diode
finger carries more than the 10 mA/um that the drawn wiring is held to (design notes, section Diode
finger strips above the density budget).

VSS returns to the board through its bond wires in the testbench, and every voltage is read against
the IP's own VSS.

![V_GS of M1 under the +0.3 A and -0.3 A pulses, extracted IP](esd.png)

V_GS of M1 under the positive (solid) and negative (dashed) pulse at the four corners, from the
testbench esd of the sign-off run (extracted IP), with the 2.5 V limit dotted on both sides.
V_GS jumps by 0.12 to 0.16 V at each edge of the pulse and is flat in between, at 1.94 to 2.13 V for
the positive pulse and -1.42 to -1.57 V for the negative one. Each record ends at 112 ns, 3 ns
after the falling edge, where V_GS has decayed to 0.74 to 1.04 V and -0.42 to -0.53 V. Later
points hold no peak and cost most of the run (design notes, section The esd bench spent its time
after the pulse).

RFOUT is a pad too, and C_O sits in series with it, so a pulse into RFOUT would charge C_O towards
kilovolts before any junction conducted. Two sg13_hv gated diodes on the pad side of C_O carry it:
D_up of 200 um (p+ drain at RFOUT in an n-well at VDD) into the rail and the clamp, and D_dn of
100 um (n+ drain at RFOUT in the p-substrate) from VSS, each in 50 um fingers, about 150 fF at the
port with their wiring. They cost 0.08 dB of the follower's gain. The testbench esd_out drives
+0.3 A and then -0.3 A (100 ns, 2 ns rise) into RFOUT of the unpowered IP, with RFIN in 50 ohm.

| figure at 0.3 A into RFOUT (extracted IP) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| largest \|V_GS\| or \|V_GD\| of M5 and M6 (limit 2.5 V) | 2.03 V | 2.09 V (positive pulse only) | 2.23 V | 1.98 V |
| largest voltage across C_O (limit 15 V) | 7.22 V | 4.41 V (positive pulse only) | 7.36 V | 6.69 V |

The worst device is M6, gate to drain, at the positive pulse's rising edge, because C_O lifts M5's
source before D_up takes the current. C_O's largest voltage comes in the negative pulse. The 15 V
limit is the minimum MIM breakdown in the SG13G2 Process Specification, section 2.12 MIM Capacitor,
which gives no lower rated voltage. At ss_hot ngspice stops the negative pulse about 28 ns in with
"timestep too small" at RFIN, whatever solver settings and RFIN terminations were tried (design
notes), so both rows read no value there and stand in `signoff/pending`. The 0.3 A path through
sf_buffer's 10 um rails is not held to the 10 mA/um that lna_core's pulse wiring keeps, and the wire
from the RFOUT pad to the block is not drawn.

## Area and layout

| block | size | area | MIM | verdict of its own configuration |
|---|---|---|---|---|
| lna_core | 1071 x 451 um | 0.483 mm2 | 0.149 mm2 | SIGNOFF PASS |
| sf_buffer | 262 x 113 um | 0.030 mm2 | 0.010 mm2 | SIGNOFF OPEN (LVS, tool row) |
| bias_cgm | 219 x 88 um | 0.019 mm2 | 0.007 mm2 | SIGNOFF OPEN (LVS, tool row) |
| decap | 185 x 229 um | 0.042 mm2 | 0.030 mm2 | SIGNOFF PASS |
| all four | | 0.574 mm2 | 0.195 mm2 | |

Sizes and areas are from the blocks' own sign-off runs of 2026-12-24 (`make signoff`), and the MIM
from the drawn capacitors. The coil is not drawn, so the IP's own area is larger by the coil's. The
IP's MIM is over the kit's recommended 0.175 mm2 for a whole chip (MIM.gR, design notes, section
MIMs over the kit's largest single area), most of it in the clamp's coupling and holding
capacitors. Each block also has a row of the project's own in its configuration, met at every
corner on its extraction:

| block | row | limit | tt | worst |
|---|---|---|---|---|
| lna_core | esd of the core alone, through the coil model | <= 2.5 V | 2.14 V | 2.27 V (ss_cold) |
| sf_buffer | gain into 50 ohm at 2.4 GHz, driven by lna_amp | >= -5.5 dB | -4.77 dB | -5.28 dB (ss_hot) |
| bias_cgm | supply current of the reference and its line generators, less the pull-up current that passes its VPU switch | 0.35 to 0.7 mA | 0.584 mA | 0.426 mA (ss_cold), 0.664 mA (ff_cold) |
| decap | largest supply impedance behind the bond wire, 0.1 to 10 GHz | <= 10 ohm | 6.57 ohm | 7.01 ohm (ff_cold) |

![lna_core as drawn](lna_core.png)

The VDD rail (top) and the VSS rail (bottom) run the length of the core in TopMetal2. The
amplifier sits at the lower left with C_C beside it, then come D_up above D_dn, the clamp's three
rows of sg13_hv_nmos in the middle and the clamp's RC trigger and inverters at the right. The
hatched rows above and below the rails are the clamp's coupling and holding capacitors. The same
sign-off run of the core catches its planted layout fault, which leaves the clamp's gate open, in
LVS.

![sf_buffer as drawn](sf_buffer.png)

In sf_buffer M5's nine RF cells stand in one row inside one isolbox (68.5 x 9.5 um), with p-taps
between the cells. Their source bar crosses the box's ring into the S bus, so the ring, the taps and
the bodies all sit on the source. M6's 90 fingers hang below the bus on the VSS rail, C_I (left)
has its bottom plate on M5's gate and R_G between shorted dummies, and C_O (right) is two halves of
43 x 86 um with their bottom plates on the source, which is driven from about 30 ohm where RFOUT
sees 50 ohm. R_D (2 x 0.8 um of rppd) stands between R_G's tap and the gate wire, and RFOUT's two
pad diodes sit right of C_O between the rails, D_up under the VDD rail in its n-ring and D_dn on the
VSS rail in its p-ring.

![bias_cgm as drawn](bias_cgm.png)

In bias_cgm the PMOS mirror is the long middle row, ABBAABBA between the two halves of each line
generator's PMOS source and a dummy at each end, with the VBP replica (one MP finger) at its end. The
K = 4 pair is one common-centroid row under it (a dummy, the VBP branch's NMOS, B B A B B, a dummy)
with its cascodes and the VBC replica above. The VBSF replica stands in its own isolbox at the right,
beside R_SF, and R_S and R_C have dummies too. The four filter capacitors of
36 x 36 um sit along the top with the ports on their top plates, VBP's and VBSF's behind resistors a
quarter as long as the others. The enable's PMOS switches and the inverter's PMOS sit at the right end
of the mirror row, its NMOS switches and the inverter's NMOS on the VSS rail beside the VBN replica,
the start-up's cut-off PMOS in a well of its own beside the start-up devices, and the kick capacitor
(36 x 36 um, vp to ENB) at the lower right. Above the kick capacitor the VPU generator holds the
thick-oxide on-switch and pass PMOS in one n-well, the stack's PMOS beside them, the pass NMOS and
the stack's NMOS under the top rail, and C_PU (20 x 20 um) in the top right corner with the VPU
pin on its top plate. EN, ENB and a branch of vp run in Metal4 under the filter
band.

![decap as drawn](decap.png)

The decap's four branches stand side by side between the VDD rail (top) and the VSS rail (bottom),
each two cmim halves of 43 x 86 um under its 23 ohm rppd, so that the bond wire sees the four
damping resistors in parallel.

signoff cannot compare a schematic that holds an isolbox, so the LVS items of sf_buffer and bias_cgm
stand in `signoff/pending` as tool rows. In their place `make extract` runs Magic's LVS of the
schematic without the box, which must match the layout, and `layout/isolbox.py` checks in the GDS
that each box is drawn at its schematic size with its n-well ring and every p-tap on the well's net
and the right number of gate fingers inside. The netlist the IP simulates is Magic's with each box
added at its drawn size.

## Simulating the IP

The transistor netlist is the top `spice/tcoil_lna.spice` (subcircuit tcoil_lna with the pins RFIN,
RFOUT, VDD, VSS and EN), the coil model `spice/tcoil.spice` included beside it, and the cells lna_core,
sf_buffer, bias_cgm and decap. Each cell's schematic is `spice/CELL.spice`, and lna_core's schematic
includes esd_diodes, rail_clamp and lna_amp. The extracted netlists, which the figures above use, are
written by `make extract`: `build/merged/lna_core.spice`, `build/isolbox/sf_buffer.spice`,
`build/isolbox/bias_cgm.spice` and `build/extracted/decap.spice`. The coil takes the C_D it is sized for
as its parameter cd, which the top reads from `spice/tcoil_cd.spice` (1329f), and its Q at 2.4 GHz
as q.

The testbenches under `benches/` share one fixture, which we recommend for any simulation of the
IP. VSS returns to the board ground, node 0, through 0.3 nH and 0.1 ohm, the largest return with
which K over 1 was shown (Operating conditions), as in every testbench of the IP:

```
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdd_ip 0.2
lgnd vss_ip gnd_bond 0.3n
rgnd gnd_bond 0 0.1
xdut rfin rfout vdd_ip vss_ip vdd_ip tcoil_lna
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

Away from 2.4 GHz the model's S21 is flatter than the transistors'. It reads up to 2.0 dB low at
1 GHz and up to 1.2 dB high at 4 GHz (the model bench run of section Linearity, 1.7 to 2.0 dB low
and 0.4 to 1.2 dB high over the four corners), so it should not be used for the band edges. DC
levels are not modelled and the model's pins sit at 0 V, so it stands for the IP behind the same
external DC block. `make model` compiles it with OpenVAF to `build/model/lna.osdi`,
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
