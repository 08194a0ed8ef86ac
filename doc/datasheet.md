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
and the gain. R_PU (about 8 kohm) from VDD into IN drives a small current through R_F, so OUT sits a
little under IN, which is M1's V_GS. This gives OUT more room to swing up at 1.08 V.

The follower sf_buffer takes OUT through C_I (3.7 pF). Its M5 (9 RF cells) sits in the kit's
isolbox with its body and the box's n-well tied to its source, so it has no body effect, and its
tail M6 has 90 fingers (about 4.9 mA at tt). C_O couples the source to RFOUT. bias_cgm makes VBP
from one MP finger as a diode at I_ref, VBC from a replica of one M2 finger, VBSF from one M5 finger
in its own isolbox at I_ref/2, and VBN from one M6 finger at I_ref/2. Each line has its own RC
filter.

Every block but the coil is drawn and simulated from its extraction: lna_core (the two diodes,
C_B, the rail clamp and the amplifier), sf_buffer, bias_cgm and the decap (four branches of 11 pF,
each damped by 23 ohm). Each is clean in DRC, and lna_core and the decap match in LVS. The LVS of
sf_buffer and bias_cgm cannot run in signoff because of their isolboxes, and a check of our own
stands in (section Area and layout). The coil is a lumped model with a Q of 10 at 2.4 GHz, sized
for the C_D of the drawn diodes (1.329 pF at tt).

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | input | pad, at the DC level of M1's gate (0.64 V at tt, 0.69 V at ss_cold), so the source must be AC-coupled |
| RFOUT | output | AC-coupled on chip through C_O (10 pF at bcs), for a 50 ohm load |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | reference of every figure below |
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
fingers merged into the kit's m and each isolbox added at its drawn size) and ended SIGNOFF PASS.
The run before the enable (the same date, R_B at 31 kohm) read the same rows within 0.07 dB, 0.01 dB
of NF and 0.03 dBm of IIP3, and its start-up figure was 2.78 us at ss_cold.

The limits are the specification's, except those of mu, of the coil's match and of the enable,
which are rows of the project's own. The worst value is the worst of the four corners.

| figure | limit | tt | worst | source | status |
|---|---|---|---|---|---|
| transient gain of a -30 dBm 2.4 GHz tone after a supply ramp, tt | >= 9 dB | 14.83 dB | | extracted | met |
| the same at every corner | >= 9 dB | 14.83 dB | 13.21 dB (ss_hot) | extracted | met |
| least S21, 1 to 4 GHz | >= 9 dB | 12.01 dB | 10.02 dB (ss_hot) | extracted | met |
| largest S11, 1 to 4 GHz | <= -9 dB | -13.85 dB | -9.99 dB (ss_hot) | extracted | met |
| largest S11, 1 to 4 GHz (stretch) | <= -12 dB | -13.85 dB | -9.99 dB (ss_hot) | extracted | missed at ss_hot and ss_cold (-10.70 dB) |
| least Rollett K, 0.1 to 10 GHz | > 1 | 3.23 | 3.12 (ff_cold) | extracted | met |
| least Edwards-Sinsky mu, 0.1 to 10 GHz | > 1 | 1.088 | 1.062 (ff_cold) | extracted | met |
| noise figure at 2.4 GHz, 290 K source | <= 4.5 dB | 2.71 dB | 3.63 dB (ss_hot) | extracted | met |
| noise figure at 2.4 GHz (stretch) | <= 3.5 dB | 2.71 dB | 3.63 dB (ss_hot) | extracted | missed at ss_hot only |
| start-up: the later of the bias reference and the whole IP settling, after the supply ramp | <= 10 us | 0.45 us | 2.18 us (ss_cold) | extracted | met |
| supply power, tt | <= 14 mW | 13.81 mW | | extracted | met |
| largest V_GS of M1, or V_GS and V_GD of MP, under +/-0.3 A into the pad, unpowered | <= 2.5 V | 2.14 V | 2.28 V (ss_cold) | extracted | met |
| samples of 30 with S21 >= 9 dB and S11 <= -9 dB at 2.4 GHz, 1.08 V | >= 28 | 30 | 30 at every corner | extracted | met |
| lossless coil and the measured C_D into 50 ohm, 1 to 4 GHz | <= -30 dB | -152.0 dB | -151.7 dB (ss_cold) | extracted | met |
| IIP3 at 2.4 GHz | >= -12 dBm | -10.28 dBm | -11.65 dBm (ss_cold) | model fitted to the extracted IP | met |
| \|S21 of the model - S21 of the transistors\| at 2.4 GHz | <= 0.5 dB | 0.000 dB | 0.003 dB (ss_cold) | model and extracted IP | met |
| supply current with EN low (own row) | <= 1 uA | 0.238 uA | 0.467 uA (ss_hot) | extracted | met |
| turn-on after EN rises, after a 6 us and a 100 ns low (own row) | <= 1 us | 0.379 us | 0.466 us (ss_cold) | extracted | met |

Every row of the specification is met on the extracted IP. The two stretch rows are printed by
sign-off and gate nothing. The yield row's samples combine the process corner with a fixed-seed
mismatch draw at 1.08 V, with the bias drawn, and its figure is the count that passes at 2.4 GHz.
The last two rows come from the model bench of the same run, which fits the Verilog-A model to the
transistors at each corner (section Linearity).

The tran bench takes its references from a run in which the supply is steady and the bias is
released from a forced stop, and it reads the power and the tone only once the IP's supply current
is within 3 % and OUT within 10 mV of them. The start-up figure is the latest of the reference
settling within 5 % after the ramp, the reference settling after its release from the forced stop,
and the whole IP settling. At ss_cold these are 0.17, 2.18 and 0.64 us, and at tt 0, 0.13 and
0.45 us. The release with EN high has no kick from ENB, so only the start-up devices act, and it
took 0.63 us at ss_cold before the enable was added.

Sign-off also plants three circuit faults and expects a row to catch each. A coil with its coupling
reversed gives -2.87 to -1.95 dB in the coil_match row, against -30 dB. A follower tail cut to 22
of its 90 fingers, redrawn and extracted in the fault's copy, drops the model's IIP3 to between
-14.07 dBm and -16.16 dBm (ss_cold), so the iip3 row catches it at every corner. The start-up's
cut-off switch driven from EN instead of ENB, redrawn and extracted the same way, reads 123.6 to
381.8 uA in the i_off row (section Enable). All three are from the fault runs of the same sign-off
run.

The same runs give these figures by corner.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| least S21, 1 to 4 GHz | 12.01 dB | 10.02 dB | 10.71 dB | 13.11 dB |
| S21 at 2.4 GHz | 14.94 dB | 13.33 dB | 14.06 dB | 15.57 dB |
| largest S11, 1 to 4 GHz | -13.85 dB | -9.99 dB | -10.70 dB | -16.73 dB |
| S11 at 2.4 GHz | -22.60 dB | -12.62 dB | -14.42 dB | -24.45 dB |
| noise figure at 2.4 GHz | 2.71 dB | 3.63 dB | 2.49 dB | 2.01 dB |
| least K and mu, 0.1 to 10 GHz | 3.23 and 1.088 | 3.43 and 1.124 | 3.41 and 1.123 | 3.12 and 1.061 |
| largest V_GS of M1 at 0.3 A | 2.14 V | 2.19 V | 2.28 V | 2.08 V |
| transient gain at 2.4 GHz | 14.83 dB | 13.21 dB | 13.92 dB | 15.48 dB |
| start-up, reference after the ramp, after a forced stop, and whole IP | 0, 0.13 and 0.45 us | 0.29, 0.29 and 0.71 us | 0.17, 2.18 and 0.64 us | 0, 0.07 and 0.23 us |
| supply power once settled | 13.81 mW | 9.99 mW | 8.34 mW | 18.02 mW |
| C_D at the centre tap (testbench cd) | 1.329 pF | 1.395 pF | 1.365 pF | 1.274 pF |
| supply current with EN low | 0.238 uA | 0.467 uA | 0.133 uA | 0.146 uA |
| turn-on after EN rises, after the long and the 100 ns low | 0.334 and 0.379 us | 0.390 and 0.435 us | 0.416 and 0.466 us | 0.287 and 0.340 us |

The power limit is stated at tt alone, and ff_cold draws 18.02 mW at 1.32 V. The transient gain lies
0.09 to 0.15 dB under S21 at 2.4 GHz at every corner.

The amplifier's block bench (`make amp` of 2026-12-24) gives its operating point on the schematic,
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
band is shaded, and the limits are drawn across it. S21 peaks at 15.0 to 16.2 dB between 1.2 and
1.5 GHz and falls toward 4 GHz, where every corner has its least in-band value. S11 has its in-band
minimum between 1.0 and 2.7 GHz (-32 dB near 1.2 GHz at tt) and rises toward 4 GHz, where every
corner has its largest in-band value. Above the band it climbs to about -4.4 dB. S22 has
no limit and lies between -5.3 and -10.0 dB in the band, highest at ff_cold.

![Noise figure over the band at the four corners, extracted IP](noise.png)

The noise figure from 1 to 4 GHz is from the testbench noise of the sign-off run (extracted IP),
and its point at 2.4 GHz is the nf row's figure. The source resistor is noiseless in the testbench,
and the noise figure refers the input noise to a 50 ohm source at 290 K, so the coil's loss, the
diodes and every device of the IP are in it. The noise figure rises with frequency at every corner,
at tt from 2.45 dB at 1 GHz to 3.18 dB at 4 GHz and at ss_hot from 3.25 dB to 4.20 dB. At 2.4 GHz
and tt, MP gives 36 % of the output noise, M1 25 %, R_F 20 %, the coil's loss 11 % and the
follower's M5 and M6 together 5 % (at ss_hot 39, 27, 16, 9 and 6 %). These shares come from the
bench's list of device noise, summed over each transistor's extracted fingers, in the sign-off run
before the enable (R_B at 31 kohm), and were not summed again for this run.

## Enable

EN high turns the IP on, and EN low takes it down to leakage between receive slots. Inside bias_cgm
an inverter makes ENB. With EN low the reference's NMOS gate line is held at VSS and its PMOS gate
line at VDD, the start-up devices are cut from VDD, VBP is pulled to VDD (MP off), VBC and VBN to
VSS (M2 and M6 off), and VBSF to VDD with its replica's resistor cut from VSS. Each switch sits on
the generator's side of its line's RC filter. The coil, the diodes, the clamp and the decap are
passive and unchanged. When EN rises, a 1.9 pF capacitor from ENB to the PMOS gate line pulls that
line about 0.5 V down, so every mirror leg of the reference conducts at once, and the lines, IN and
the two coupling nodes follow.

While EN is low, no current flows through the stage, so IN, OUT and RFIN rise to VDD through R_PU
and R_F, and the external DC block charges to VDD through R_PU with a time constant of about 1 us.
M5's gate sits at VDD with OUT, so C_I holds no charge, where it holds 0.3 to 0.4 V when on. RFOUT stays at VSS through the load.
The input is then no longer matched and the protection is unchanged. On a 100 ns low, IN moves only
a little and comes back faster.

The enable bench of the sign-off run drives EN through 100 ohm with 100 ps edges, with the IP behind
the bond wire and decap, the external 100 pF DC block, and 50 ohm at source and load. It starts on,
takes the on-state supply current and the on-state levels of OUT, MP's gate, M5's gate and VBC from
0.5 to 0.9 us, holds EN low from 1.1 to 7.1 us, and adds a 100 ns low at 8.7 us. The rows i_off and
t_on are the project's own.

| figure (extracted IP) | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| supply current, on | | 11.53 mA | 9.27 mA | 7.73 mA | 13.68 mA |
| supply current with EN low (i_off) | <= 1 uA | 0.238 uA | 0.467 uA | 0.133 uA | 0.146 uA |
| turn-on after the 6 us low | | 0.334 us | 0.390 us | 0.416 us | 0.287 us |
| turn-on after the 100 ns low | | 0.379 us | 0.435 us | 0.466 us | 0.340 us |
| t_on, the later of the two | <= 1 us | 0.379 us | 0.435 us | 0.466 us | 0.340 us |
| gain 1 us after EN rises, against the on-state window | within 0.5 dB | 0.005 dB | 0.001 dB | 0.001 dB | 0.002 dB |
| largest \|V_GS\| or \|V_GD\| of M1, MP, M2, M5 and M6 | | 1.2004 V (M2) | 1.0802 V (M2) | 1.0808 V (M2) | 1.3201 V (M2) |

The links of the turn-on, each timed from EN's rise after the 6 us low, are:

| link | settled when | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| the reference | V(ns), I_ref times R_S, within 1 % | 0.036 us | 0.029 us | 0.030 us | 0.032 us |
| the lines | VBC, VBN, VBP and VBSF within 10 mV | 0.277 us | 0.330 us | 0.317 us | 0.234 us |
| IN's return | within 10 mV | 0.133 us | 0.224 us | 0.241 us | 0.228 us |
| MP's gate | within 10 mV | 0.086 us | 0.313 us | 0.321 us | 0.271 us |
| M5's gate | within 10 mV | 0.334 us | 0.302 us | 0.325 us | 0.287 us |

The links overlap in time. VBP and VBSF settle with the coupling nodes behind them, because C_C and
C_I recharge through their filter resistors. The plan's budget of 0.3 us for the reference, 0.1 us
for the lines, 0.1 us for IN and 0.3 us for the coupling nodes adds to 0.8 us. The whole chain takes
0.47 us at ss_cold.

`make crossings` of 2026-12-24 ran the same bench on the extracted IP at the crossings of the
ranges. The off current reads 0.133 uA at ss_cold, 0.401 uA at ss_hot_bcs, 0.275 uA at ff_cold_wcs
and 5.64 uA at ff_hot_low (fast devices at 85 C and 1.08 V), where it is over the 1 uA that i_off
holds at the four corners. Which devices leak there was not run apart. t_on reads 0.310 to
0.509 us (ff_cold_wcs) at the crossings.

The largest gate voltage is M2's gate to drain while off, with VBC at VSS and OUT at VDD, so it is
the supply itself. At ff_cold it reads 1.3201 V, 0.1 mV over 1.32 V, while OUT peaks at 1.3195 V,
so VBC then sits at least 0.6 mV under VSS. This is listed in `signoff/pending`. M5 sees at most
0.78 V, against about 2 V if its gate were parked at VSS.

i_off is the mean supply current over the last 0.5 us of the 6 us low. The external DC block's
recharge through R_PU is still in it, falling by about 20 % over that window at tt, so the figure
reads a little high. t_on runs from EN's 50 % point until the supply current is within 3 % of its
on-state value and the four nodes are within 10 mV of theirs. The gain is read in a 5 ns window 1 us
after EN rises and in the same window of the on-state part. The planted start-up fault, which drives
the start-up's cut-off switch from EN, makes the start-up conduct from VDD into the held reference
all through the low, and reads 123.6 uA (ss_hot) to 381.8 uA (ff_cold) in i_off, so the row catches it at
every corner (fault run of the same sign-off).

![Supply current through the EN sequence at the four corners, and RFOUT in the two gain windows at tt, extracted IP](enable.png)

The supply current falls from the on-state value to under 0.1 mA within about 0.1 us of EN falling,
and then with the DC block's recharge. After EN rises it returns within the t_on above, and the two
gain windows at tt lie on top of each other.

## Linearity

IIP3 is judged on the Verilog-A model. At each corner the model bench first runs the transistors
(the extracted IP) in a two-tone transient at 2.4 and 2.5 GHz, -40 dBm
a tone, and sets the model's cubic term g3 from the larger of the two IM3 products. The model alone
then runs 100 ns records at six levels from -45 to -20 dBm a tone, and its IIP3 is where lines of
slope 1 and 3 through the three lowest levels (-45 to -35 dBm) cross. Above -30 dBm the model's
fundamental compresses (at tt by 0.9 dB at -25 dBm and 3.3 dB at -20 dBm), so those levels are
drawn but left out of the intercept. The figures below are from the model bench of the sign-off run.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| IIP3, model (iip3 row) | -10.31 dBm | -10.96 dBm | -11.68 dBm | -9.81 dBm |
| IIP3, transistors at -40 dBm a tone | -10.26 dBm | -10.96 dBm | -11.68 dBm | -9.75 dBm |
| S21 at 2.4 GHz, transistors and model | 14.95 dB | 13.34 dB | 14.07 dB | 15.58 dB |
| largest S21 difference, 1 to 4 GHz | 1.80 dB | 2.19 dB | 2.24 dB | 1.21 dB |
| NF at 2.4 GHz, transistors and model | 2.70 dB | 3.62 dB | 2.48 dB | 2.00 dB |
| compression of the model's fundamental at -25 dBm | 0.92 dB | 1.08 dB | 1.28 dB | 0.81 dB |

The model's S21 and NF at 2.4 GHz agree with the transistors' within 0.003 dB at every corner. At
every corner the IM3 phase against its fundamentals lies 170 to 180 degrees away from in-phase, so
the cubic term compresses (g3 has the opposite sign to g1). The margin to the row is 0.32 dB at
ss_cold, where the follower adds about as much IM3 as the stage and the top of OUT's window is
close (design notes, section IIP3 at ss_cold is set by the follower and the top of OUT's window).

![Two-tone output and IM3 power against input power, model and transistors, tt](linearity.png)

Output power per tone of the fundamental and of IM3 against input power per tone at tt, from the
model bench of the sign-off run. Circles and squares are the model's six levels, and the diamond
and triangle are the transistors' run at -40 dBm, which lands on the model's points. The dotted
lines of slope 1 and 3 through the three lowest levels cross at the IIP3 of -10.31 dBm, and the
dashed line marks the -12 dBm limit. From -25 dBm on the fundamental falls under its line.

The transistors' own compression comes from `make compression` of 2026-12-24 on the extracted IP,
a 2.4 GHz tone stepped from -40 to 0 dBm in 2.5 dB steps.

| figure (extracted IP) | tt | ss_cold |
|---|---|---|
| small-signal transient gain | 14.93 dB | 14.05 dB |
| gain lost at -30 dBm | 0.09 dB | 0.12 dB |
| input 1 dB compression point | -19.9 dBm | -21.7 dBm |
| OUT's swing at -20 dBm, amplitude | 0.27 V | 0.26 V |

The usual 9.6 dB between the two intercepts of a cubic puts IIP3 near -10.3 and -12.1 dBm, close to
the model's -10.31 and -11.68 dBm.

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
| V_GS of M1, positive pulse | 2.15 V | 2.29 V (ss_cold) | extracted IP, testbench esd of the IP run |
| V_GS of M1, negative pulse | -1.63 V | -1.68 V (ss_hot) | extracted IP, testbench esd of the IP run |
| V_GS of MP, positive and negative pulse | -1.16 V and 1.42 V | -1.20 V (ss_cold) and 1.50 V (ss_hot) | extracted IP, testbench esd of the IP run |
| V_GD of MP, positive and negative pulse | 0.47 V and -1.38 V | 0.54 V (ss_cold) and -1.45 V (ss_hot) | extracted IP, testbench esd of the IP run |
| V_GS of M1, positive pulse, core alone | 2.13 V | 2.27 V (ss_cold) | Magic's extraction as it is, `signoff run signoff/lna_core.toml` of 2026-12-24 |
| metal drop of the positive path, from the drawn widths and lengths | 0.102 V | | `make layout` |
| metal drop of the negative path | 0.002 V | | `make layout` |
| V_GS of M1, positive pulse, with that metal drop added | 2.25 V | 2.39 V (ss_cold) | extracted IP and `make layout` |
| D_up and D_dn forward drop | 1.20 V and 1.65 V | 1.24 V (ss_cold) and 1.74 V (ss_hot) | schematic, `make diode` of 2026-12-22 |
| VDD across the clamp, peak and settled | 0.96 V and 0.88 V | 1.06 V and 0.97 V (ss_cold) | schematic, `make diode` of 2026-12-22 |

The extraction is capacitance only, so the simulated V_GS leaves out the metal of the pulse path,
and the layout script computes that drop from the drawing instead. Added to the worst corner it
still leaves 0.11 V to the limit. The diode record dates from before the current-reuse stage, while
the diodes and the clamp have kept their sizes since. Note that the Metal1 strip of each diode
finger carries more than the 10 mA/um that the drawn wiring is held to (design notes, section Diode
finger strips above the density budget).

![V_GS of M1 under the +0.3 A and -0.3 A pulses, extracted IP](esd.png)

V_GS of M1 under the positive (solid) and negative (dashed) pulse at the four corners, from the
testbench esd of the sign-off run (extracted IP), with the 2.5 V limit dotted on both sides.
V_GS jumps by 0.12 to 0.16 V at each edge of the pulse and is flat in between, at 1.94 to 2.13 V for
the positive pulse and -1.42 to -1.57 V for the negative one. Each record ends at 112 ns, 3 ns
after the falling edge, where V_GS has decayed to 0.74 to 1.04 V and -0.42 to -0.53 V. Later
points hold no peak and cost most of the run (design notes, section The esd bench spent its time
after the pulse).

## Area and layout

| block | size | area | MIM | verdict of its own configuration |
|---|---|---|---|---|
| lna_core | 1071 x 451 um | 0.483 mm2 | 0.149 mm2 | SIGNOFF PASS |
| sf_buffer | 235 x 113 um | 0.027 mm2 | 0.010 mm2 | SIGNOFF OPEN (LVS, tool row) |
| bias_cgm | 219 x 88 um | 0.019 mm2 | 0.007 mm2 | SIGNOFF OPEN (LVS, tool row) |
| decap | 185 x 229 um | 0.042 mm2 | 0.030 mm2 | SIGNOFF PASS |
| all four | | 0.571 mm2 | 0.195 mm2 | |

Sizes and areas are from the blocks' own sign-off runs of 2026-12-24 (`make signoff`), and the MIM
from the drawn capacitors. The coil is not drawn, so the IP's own area is larger by the coil's. The
IP's MIM is over the kit's recommended 0.175 mm2 for a whole chip (MIM.gR, design notes, section
MIMs over the kit's largest single area), most of it in the clamp's coupling and holding
capacitors. Each block also has a row of the project's own in its configuration, met at every
corner on its extraction:

| block | row | limit | tt | worst |
|---|---|---|---|---|
| lna_core | esd of the core alone, through the coil model | <= 2.5 V | 2.13 V | 2.27 V (ss_cold) |
| sf_buffer | gain into 50 ohm at 2.4 GHz, driven by lna_amp | >= -5.5 dB | -4.63 dB | -5.11 dB (ss_hot) |
| bias_cgm | supply current of the reference and its line generators | 0.35 to 0.7 mA | 0.584 mA | 0.426 mA (ss_cold), 0.664 mA (ff_cold) |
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
sees 50 ohm.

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
(36 x 36 um, vp to ENB) at the lower right. EN, ENB and a branch of vp run in Metal4 under the filter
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
IP:

```
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdd_ip 0.2
xdut rfin rfout vdd_ip 0 vdd_ip tcoil_lna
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
