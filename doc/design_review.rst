Design review
=============

The architecture was reviewed five times. The first round came before any circuit was designed: the
reviewers had only the specification and the architecture, worked concrete cases through them by hand
and with small calculations, and ran no circuit simulation. Two more cases (P1 and P2) came later from
a reading of the architecture. The second round came after the first cut had run every row at every
corner. Its findings (F1 and F2 from building the first cut, S1 to S5 from one reviewer who read the
revised plan with the first cut's records) changed the plan, and the second cut is built to it. The
third round came after the second cut's drawn core missed s21, s11, nf, function and yield at
ss_hot: one reviewer read the specification and the plan revised for the current-reuse stage, and
the current design is built to it. The fourth round read the plan for the enable and every block
drawn, and the fifth read the drawn IP with its enable before tape-out. The last column names the run that shows each case, with its figure where the run has been made, and says
whether the figure comes from the schematic or the extracted core.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - One wide sg13_hv gated diode at 0.3 A: the kit's junction model turns linear above IMAX (about
       2 mA a device, then about 13 ohm), so a single stripe drops 2 to 3 V and V(CT) passes 2.5 V.
     - serious
     - Each diode is at least 50 separate short devices.
     - Row esd at every corner; ``make diode`` records each diode's forward voltage at 0.3 A.
       First cut: 4.09 to 4.75 V, missed at every corner; D_up drops 3.12 V and D_dn 4.23 V at 0.3 A (tt). The case was wrong in its cause: the 13 ohm a device above IMAX is not what limits the diode. The kit's hv junction sits behind a body network set by total width and finger width, so splitting one diode into many devices does not help (case F1).
   * - R2
     - The rail clamp with its gate at a 0.9 V rail conducts only a few uA/um at ss_cold, so 0.3 A
       needs 40 to 150 mm of width; the old budget also counted L1 and summed to exactly 2.5 V.
     - serious
     - V_rail budget 1.3 V at 0.3 A (width near 5 mm, gate near 10 pF, tapered driver); D_up 1.05 V;
       L1 out of the sum, V(CT) at most 2.35 V.
     - Row esd at ss_cold; ``make diode`` records the clamp's V_rail at 0.3 A. First cut: the clamp alone settles at 1.28 V (tt), 1.41 V (ss_hot) and 1.33 V (ss_cold) at 0.3 A, over the 1.3 V budget at the slow corners; inside the IP the rail peaks near 1.9 V during the edge.
   * - R3
     - The S11 budget left out the capacitance on OUT. With about 220 fF there, Z_in at 4 GHz is near
       55 + j49 ohm and S11 reaches -7.6 to -8.7 dB at ss_hot.
     - serious
     - S11 budgeted from Z_in(f); g_m1 near 70 mS, R_L 180 to 200 ohm, C_OUT at most 220 fF, C_in at
       most 330 fF.
     - Row s11 at every corner; the ``amp`` bench prints lna_amp's S11 at 4 GHz and C_OUT. First cut: S11 of the whole IP -3.2 to -4.0 dB, missed; lna_amp alone -3.5 dB at 4 GHz with 223 fF on OUT and 815 fF at IN (tt). C_OUT holds near its budget, C_in cannot. The 70 mS of the fix was wrong: at the g_m/I_D it implied, M1 puts about 770 fF on IN (case F2).
   * - R4
     - With OUT at V_GS1 (0.55 V at ss_cold and 1.08 V) the output can swing only 0.13 V up and
       0.17 V down, short of the 0.24 V that IIP3 = -12 dBm needs.
     - serious
     - R_G2 from IN to VSS lifts OUT near 0.6 V; PMOS load at g_m/I_D near 8; OUT must swing
       0.25 V each way at ss_cold; the model's two-tone test at -40 dBm a tone.
     - The ``amp`` bench prints OUT's level and both headrooms at ss_cold and 1.08 V. First cut at ss_cold and 1.08 V: OUT at 0.73 V with 0.25 V to the cascode and 0.15 V to the load, so the upward swing is short; at tt 0.17 V and 0.31 V.
       Second cut: ``make compression`` (schematic, 2026-12-23) puts the input 1 dB point at
       -16.0 dBm at tt and -17.3 dBm at ss_cold, so the -40 dBm tones of the model's fit sit 23 to 24 dB
       under it. Row iip3 on the model fitted to the extracted core (model bench, sign-off run of
       2026-12-23): -6.76 dBm at tt, -7.31 dBm at ss_hot, -7.81 dBm at ss_cold and -6.86 dBm at
       ff_cold, met, within 0.03 dB of the transistors' own two-tone figure at each corner. Row
       model_s21: 0.05 dB at tt, 0.24 dB at ss_hot, 0.23 dB at ss_cold and 0.16 dB at ff_cold, met.
       The follower-tail fault moves the model's IIP3 to -12.00 dBm at ss_cold and is not caught by
       the row (design notes, section Follower-tail fault stays above the iip3 row).
   * - R5
     - The row s11 cannot catch a reversed coil coupling: the whole IP still passes with the wrong
       sign, though the coil alone reaches only about -22 dB.
     - serious
     - Bench ``cd`` prints the coil's own match into an ideal 50 ohm, held at -30 dB by the project's
       row coil_match; the planted fault reverses the sign.
     - Row coil_match and the fault coil_sign. First cut: coil_match -41.0 to -43.6 dB, met at every corner; the reversed sign reads -20.3 dB at tt and the fault is caught.
   * - R6
     - R_D's current was left out of M1's bias, the match and the power: 1.75 mA more in M1 moves R_in
       to 40 ohm at tt and 35 ohm at ff_cold.
     - moderate
     - I_D1 = I_P + I_RD, only I_P mirrored, R_in checked at 1.08 V and 1.32 V.
     - Row s11 at ss_cold and ff_cold; row power at tt. First cut: lna_amp draws 4.68 mA at tt and 3.43 mA at ss_cold; power 12.08 mW at tt, met. S11 is missed for the reason of case F2 of the second round.
   * - R7
     - The NF budget undercounted R_F (noise gain near 1.46) and a PMOS load at 40 % of g_m1: 3.8 to
       4.5 dB at ss_hot.
     - moderate
     - Budget as added noise factor, g_m1 near 70 mS, g_mP at most 0.2 g_m1.
     - Row nf at ss_hot; the noise bench names its five largest contributors. First cut: 4.17 dB at tt, 5.30 dB at ss_hot, missed there. At tt M1 makes 37 % of the output noise, the PMOS load 31 %, M5 9 %, R_F 8 % and M2 6 %; the load's share is the largest miss against this budget.
   * - P1
     - Beyond IMAX each device is a fixed resistance whatever its width, so splitting the diode cuts
       the simulated drop without any wider junction; well, contact and rail resistance were not in
       the budget, and 1 ohm of them would put V_GS at 2.65 V in silicon.
     - serious
     - A minimum junction width a diode from its pulse current density, and estimated well, contact
       and rail resistance in the esd simulation.
     - Row esd at every corner, with the estimated resistances in place. Partly wrong: the kit's model does not let the row pass, because each hv device has a body resistance of about 5 mohm.m over its width (case F1 of the second round). The rest held. The diodes are at least 60 um each (5 mA/um for 100 ns), and estimated well, contact, rail and return resistances (0.05 to 0.1 ohm) are in the esd run, where they added 0.03 V at tt in the first cut. In the second cut they gave way to the drawn core, whose 0.3 A path resistance is computed from its drawn widths (case F1).
   * - P2
     - A 10 us supply ramp kicks the bias loop through the mirror's gate capacitance, so a dead start-up
       device passes the startup row; with a slow ramp the loop can stay off.
     - serious
     - Bench ``tran`` also releases the bias from a forced zero-current state with the supply steady,
       and prints the worse of the two start-up times.
     - Row startup at every corner. Held: with the start-up device removed in a scratch run, the release case never starts at ss_cold, while the ramp still starts the loop. The tran bench now prints the worse of the two times; 0.03 to 1.02 us, met at every corner.

Second round
------------

Each figure below names its run. "Schematic" runs are ``signoff sim signoff/tcoil_lna.toml BENCH``
or the make targets of 2026-12-23 on the second cut; "extracted" runs are the sign-off runs on the
drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The kit's sg13_hv junctions sit behind a body network (rjund = 5000 l/w, rbulk = 0.002 ng/w), so
       the first cut's 50 + 50 short diodes (252 fF) put 4.1 to 4.8 V on M1's gate, and splitting a
       diode into more devices does not lower its drop.
     - serious
     - Diodes in 50 um fingers sized by total width (D_up 2.7 mm, D_dn 1.1 mm), the width moved into a
       40 mm clamp, C_D 1.388 pF at tt on the schematic and 1.329 pF on the extracted core, and the coil
       sized from the extracted value.
     - Row esd at every corner and ``make diode``. Schematic: 2.226 V (tt), 2.286 V (ss_hot), 2.365 V
       (ss_cold), 2.150 V (ff_cold), met. D_up drops 1.20 to 1.24 V and D_dn 1.53 to 1.74 V at 0.3 A.
       Extracted core in the IP (sign-off run of 2026-12-23): 2.15 V (tt), 2.19 V (ss_hot), 2.29 V (ss_cold), 2.07 V (ff_cold), and -1.56 to -1.69 V, met. The core alone (``signoff run signoff/lna_core.toml``): 2.13 to 2.27 V. Extraction is capacitance only; the drawn metal of the positive path adds 0.102 V by the layout script's sum, which puts the worst corner at 2.39 V.
   * - F2
     - At g_m/I_D 13 an sg13_lv RF cell carries about 11 fF of gate per mS, so a 70 mS M1 put about
       770 fF on IN and S11 stayed near -3 to -4 dB.
     - serious
     - M1 at g_m/I_D 8 to 9 in 20 RF cells of 12 um (57.6 mS at tt), C_in budgeted against C_OUT's
       inductive share, R_F and R_L re-solved for the match.
     - Row s11 at every corner and the ``amp`` bench. Schematic: C_in 200 fF at tt, 251 fF at ss_hot;
       S11 of the whole IP -8.39 dB (tt), -6.28 dB (ss_hot), -6.62 dB (ss_cold), -11.11 dB (ff_cold),
       missed except at ff_cold after five recorded attempts. Extracted core: -8.05 dB (tt), -5.87 dB (ss_hot), -6.26 dB (ss_cold), -11.05 dB (ff_cold).
   * - S1
     - With no DC current in R_F, OUT sits at V_GS1 near the top of its window and has about 0.06 V of
       room upwards at ss_cold and 1.08 V, so the -30 dBm tone clips and IIP3 falls.
     - serious
     - R_PU (about 4 kohm) from VDD into IN sets OUT about 60 mV under V_GS1, and a bleed PMOS into the
       cascode node lets M1 run at 6 mA while OUT carries less.
     - ``make amp`` at ss_cold and 1.08 V: OUT 0.652 V with 0.242 V to the cascode and 0.204 V to the
       load, both over 0.16 V. ``make compression``: input 1 dB point -16.0 dBm at tt and -17.3 dBm at
       ss_cold (schematic). The window is not centred at every corner: at tt OUT has 0.069 V to the
       cascode, at ff_cold 0.043 V, and at the ff, 85 C, 1.08 V crossing M2 leaves saturation
       (-0.020 V, ``make crossings``).
   * - S2
     - The coil's loss with 2 pF of diodes multiplied the amplifier's excess noise, R_F's noise gain was
       dropped, and a few RF cells left 10 ohm of gate resistance: 4.0 dB at tt and 4.7 dB at ss_hot.
     - serious
     - C_D near 1.4 pF (coil loss 0.38 dB), M1 in 20 RF cells, g_mP 12.4 mS at tt.
     - Row nf at ss_hot. Schematic: 4.43 dB at tt, 5.65 dB at ss_hot, missed after five recorded
       attempts. The five largest contributors at ss_hot are M1 (36.6 % of the output noise), the PMOS
       load (17.1 %), R_F (14.3 %), the bleed PMOS (7.6 %) and M5 (6.4 %). Extracted core: 4.08 dB at tt and 5.32 dB at ss_hot. The extracted netlist keeps each finger of M1, the load and the bleed apart, so its ranking names R_F first (15.4 % at ss_hot), then M5 (6.7 %), the coil (4.7 %), R_D (4.4 %) and M6 (4.1 %), with M1's share spread over 120 fingers.
   * - S3
     - At ss_hot the falling loop gain with C_OUT near 270 fF raises R_in to 117 - j26 ohm at 4 GHz, and
       the planned R_L ignored the PMOS's g_ds at l = 0.13 um.
     - serious
     - S11 budgeted from Z_in(f), PMOS load at l = 0.5 um, R_D 260 ohm in parallel.
     - Row s11 at ss_hot and the ``amp`` bench. Schematic: C_OUT 208 fF at tt and 254 fF at ss_hot;
       S11 of lna_amp alone at 4 GHz -7.05 dB at tt and -4.91 dB at ss_hot. The whole IP misses the
       row at ss_hot (-6.28 dB). The plan's own sweep had marked this case at risk.
   * - S4
     - With the Q = 10 loss a correct coil into 50 ohm reaches only -29 dB at 1.5 pF, and a 10 % drift of
       C_D reaches -22 dB, so coil_match failed on a correct coil.
     - serious
     - coil_match checks a lossless copy of the coil (q = 0) sized for the C_D measured in the same run;
       the lossy match and the drift are printed beside it.
     - Row coil_match and the coil-sign fault. Schematic: -152 dB at every corner, lossy match -29.3 to
       -29.5 dB, C_D drift -2.5 to +4.1 % at the crossings; the reversed sign reads about -2 dB and the
       fault is caught. Extracted core, with the coil re-sized for the extracted C_D of 1.329 pF: -151.8 to -152.2 dB at the four corners, lossy match -29.5 to -29.8 dB, drift -4.1 to +4.9 %; the reversed sign reads -1.9 to -2.9 dB and the fault is caught.
   * - S5
     - The esd budget added settled drops while the row reads the peak: the first cut's rail peaked 0.6
       to 0.9 V over its settled value while the clamp turned on.
     - serious
     - Gate coupling (8 x 100 x 100 um MIM from VDD to the clamp's gate), held chain nodes so that the
       last 10 mm PMOS is already on, and the budget on the peak.
     - Row esd at ss_hot and ``make diode``. Schematic at ss_hot: the rail peaks at 1.009 V against
       0.943 V settled (0.066 V of overshoot); at ss_cold 1.065 V against 0.973 V, whose settled value
       is over the 0.95 V budget while the sum stays under 2.35 V.

Third round
-----------

Schematic figures are from ``signoff sim signoff/tcoil_lna.toml BENCH --schematic`` or the make
targets of 2026-12-23 on the current-reuse stage; extracted figures are from the sign-off run of
2026-12-23 on the redrawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - A pull-up into IN lowers OUT, so it cannot open the window below OUT, where the sweep's point had
       54 mV (tt) and 25 mV (ff_cold) before M2 left saturation; IIP3 then sits near -12 dBm.
     - serious
     - OUT set by the DC current at IN in either direction, with +/-0.15 V of window at every corner
       and ff_hot_low; the follower given the current its swing needs at ss_cold.
     - ``make amp`` (schematic): with an 8 kohm pull-up OUT has 0.102 V down and 0.253 V up at tt,
       0.167 and 0.120 V at ss_hot, 0.257 and 0.156 V at ss_cold, 0.076 and 0.402 V at ff_cold. The
       window needed moves with the supply while OUT sits at V_GS1, so no fixed current centres it,
       and at ss_hot the stack leaves 0.30 V for both sides; the +/-0.15 V target is missed and listed
       (out_window). A two-tone run by section put the follower's IM3 on a par with the stage's at
       ss_cold. Row iip3, extracted: -11.62 dBm at ss_cold (worst) to -9.65 dBm, met, short of the
       -10 dBm budget (design notes, section IIP3 at ss_cold). ``make
       compression`` (every block extracted, 2026-12-24): 1 dB compression at -19.9 dBm in at tt and
       -21.7 dBm at ss_cold, where OUT swings 0.26 V at -20 dBm in; at the -30 dBm of the function rows
       the gain is down 0.09 and 0.12 dB.
   * - T2
     - MP's source is VDD and the follower's load current returns through VDD, so the supply
       impedance (6 to 7 ohm) degenerates MP and feeds OUT back into the stage.
     - moderate
     - The amp bench carries the bond wire and decap and prints the supply impedance; the decap's
       damping is a design figure of the stage. A 1 nF decap was refused for its MIM area.
     - ``make amp`` (schematic): 4.7 to 5.2 ohm at 1 and 4 GHz at every corner and supply. Row s21 at
       ss_hot: 9.78 dB on the schematic, 10.52 dB extracted, met.
   * - T3
     - The S21 budget counted input-network gain that a matched input cannot give; the plain follower
       loses 5.45 dB at ss_hot, so the stage needs about 15.5 dB at 4 GHz.
     - serious
     - Input network budgeted at 0 +/- 0.5 dB and the follower at -5.5 dB.
     - Section gains at 4 GHz at ss_hot (schematic, a probe of V(IN), V(OUT) and V(RFOUT)): input
       network +0.19 dB, stage 14.74 dB, follower -5.04 dB, S21 9.89 dB; at tt -0.83, 16.97 and
       -4.54 dB. Row s21, extracted: 10.52 dB at ss_hot, met.
   * - T4
     - The coil and diodes lose 0.52 dB at 1.33 pF and count 1.23 times at 85 C, so the flipped
       follower's 0.3 dB would break the nf budget.
     - serious
     - Loss term corrected; the flipped follower only if the plain one's NF at ss_hot is 3.8 dB or
       less.
     - Row nf at ss_hot: 3.94 dB on the schematic, over 3.8 dB, so the plain follower was kept, and
       S21 is met with it. The five largest contributors at ss_hot (schematic): MP 38.7 %, M1 27.0 %,
       R_F 14.2 %, the coil 7.9 %, M5 4.1 %. Extracted: 3.63 dB at ss_hot, met; its ranking is per
       finger and names R_F (15.9 %), the coil (8.7 %), M5 (4.2 %) and M6 (2.1 %).
   * - T5
     - rppd is 10 % off at the passive corners, so a constant-g_m reference cannot hold g_m within
       +/-10 %, and g_mP is a PMOS that the NMOS reference does not set.
     - serious (project item)
     - The item becomes (g_m1 + g_mP)*R_F within +/-10 % of tt at every corner and supply.
     - ``make amp`` (schematic): 47.16 at tt, 40.16 at ss_hot (-14.8 %), 41.64 at ss_cold, 52.72 at
       ff_cold (+11.8 %); at tt 42.92 at 1.08 V and 50.14 at 1.32 V. Missed and listed
       (gm_tracking): VBP is a plain MP finger at I_ref, so the stage's current follows the supply.

Fourth round
------------

U1 to U3 were taken up with the enable, and their figures are from the enable's sign-off run
(``make signoff`` of 2026-12-24 with EN, every block extracted). U4 and U5 give the figures of the
run before the enable.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - At ss_cold after a long low, the reference's restart (1.37 us after a forced stop), the lines'
       filters, IN's return through R_F and the external DC block, and MP's gate through R_B and C_C
       come one after another, so the turn-on is a sum and cannot close in 1 us.
     - serious
     - t_on is budgeted as a sum of links, each shown on the enable bench; R_B may come down to about
       10 kohm.
     - Row t_on (enable bench), met at every corner: 0.379 us (tt), 0.435 us (ss_hot), 0.466 us (ss_cold), 0.340 us (ff_cold), each the later of the
       6 us and the 100 ns low. The bench prints each link from EN's rise
       at ss_cold: the reference 0.030 us, the lines 0.317 us, IN 0.241 us, MP's gate 0.321 us and M5's gate
       0.325 us, all within 0.47 us. A kick capacitor from ENB to the PMOS gate line restarts the reference,
       R_B is 10 kohm and the VBP and VBSF filter resistors a quarter of the others; with R_B at
       31 kohm the schematic read 1.025 us (design notes, section Turn-on missed 1 us at ss_cold).
   * - U2
     - With references from the record's end, an IP that never turns on is "settled" from EN's edge,
       so t_on reads zero; the dead start-up passes.
     - serious
     - The on-state references come from a settled on-state part of the same deck, an IP still moving
       over the last 0.2 us of a stretch reads the whole stretch, and the start-up fault is aimed at
       i_off.
     - Row i_off, met at every corner: 0.238 uA (tt), 0.467 uA (ss_hot), 0.133 uA (ss_cold), 0.146 uA (ff_cold). Fault startup_cut (the start-up's cut-off switch on EN,
       redrawn and extracted in its copy): caught by i_off at every corner, 123.6 uA (ss_hot) to 381.8 uA (ff_cold).
   * - U3
     - Parked at the rails, OUT at VDD and M5's gate at 0 V leave C_I holding VDD, and the turn-on step
       through C_I drives M5's gate to about -0.95 V, 1.8 to 2.3 V gate to drain on thin oxide.
     - moderate
     - VBSF is pulled to VDD with its replica's resistor cut from VSS, so M5's gate sits at VDD with
       OUT and C_I holds no charge while off; the bench prints the largest \|V_GS\| and \|V_GD\| of M1, MP, M2, M5
       and M6 through the sequence.
     - Enable bench: M5 at most 0.78 V (tt). The largest of all is M2's gate to drain while off, VBC at
       VSS and OUT at VDD: 1.2004 V (tt), 1.0802 V (ss_hot), 1.0808 V (ss_cold) and 1.3201 V (ff_cold),
       0.1 mV over 1.32 V as VBC dips under VSS at EN's rise. That 0.1 mV is listed in
       ``signoff/pending`` (enable_oxide).
   * - U4
     - Once sf_buffer has its layout key, the IP simulates its extraction and the schematic is only
       LVS's reference, so the follower-tail patch to the schematic moves nothing and its entry fails.
     - serious
     - The patch cuts M6 to 22 of 90 fingers in ``layout/sf_buffer.py``, and in the schematic so that
       the redrawn block still matches; the entry's build redraws sf_buffer and makes its netlist in
       the fault's copy.
     - Fault follower_tail of ``signoff run signoff/tcoil_lna.toml``: caught by iip3 at every corner,
       -14.08 to -16.17 dBm (ss_cold) against -11.68 dBm unfaulted at ss_cold. The start-up fault
       comes with the enable and is listed as not built.
   * - U5
     - lna_core's DRC, extraction, LVS and layout fault ran ahead of the IP, the drawn blocks nearly
       doubled the IP's sg13_lv fingers, and the IP's esd deck at ff_cold took 24 minutes alone,
       most of it on the smooth tail after the pulse.
     - serious
     - The five configurations run side by side, the IP on all the cores; each esd record ends 3 ns
       after the falling edge and saves only the nodes it reads; the tran bench and the transistors'
       two-tone record use KLU.
     - ``make signoff``: all five runs done in 17.4 minutes on the 8-core machine (IP 17.4, lna_core
       12.4, the three other blocks 2.1 or less). The IP's esd bench takes 2 to 4 minutes a corner with
       the same figures, 2.075 V at ff_cold against 2.083 V. ``.ci/run`` on a clean clone with an
       empty HOME: 27 minutes in all, the IP's run ending 22 minutes after the extractions.

Fifth round
-----------

One reviewer read the drawn IP with its enable (netlists, benches, records and documents) as at a
review before tape-out, by reading and arithmetic alone, and stopped at four serious faults. V1, V2
and V4 are taken up here, and V3 (the stage's current from one minimum finger) is left to the next
change. The figures are from ``make signoff`` of 2026-12-24 with VSS on its bond wires and every block
extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - ff_cold, 1.32 V, EN low: R_PU holds IN, and through the coil the pad, at VDD, and the input is
       unterminated, so 0 dBm of transmitter leakage lifts M1's V_GS towards 1.9 V. The enable bench
       had no tone while off.
     - serious
     - R_PU's top end moves to a line VPU, which a thick-oxide switch holds at VDD with EN high and a
       thick-oxide pass gate joins to a thin-oxide diode stack near 0.4 VDD with EN low, so IN and OUT
       park there. The enable bench adds 0 dBm at 2.4 GHz for 30 ns at the end of the 6 us low and
       for 10 ns in the on state, and prints each device's largest \|V_GS\| and \|V_GD\| in each state.
     - Row overdrive of the enable bench (thin-oxide devices, both states): 1.252 V (tt), 1.277 V
       (ss_hot), 1.287 V (ss_cold, M1 while off) and 1.306 V (ff_cold, the stack's NMOS as EN falls),
       met at every corner, where the plain parking had put 1.83 V on M1 (schematic, ff_cold). M2, 1.3201 V
       before, reads at most 0.99 V. The thick-oxide switches read up to 1.325 V, as the on-chip supply
       peaks at 1.337 V under the on-state tone. i_off 0.084 to 0.406 uA (bench off), t_on 0.361 to
       0.515 us. The 30 ns tone does not show a transmit slot of milliseconds, which was not simulated.
   * - V2
     - VSS was the ideal node 0 in every bench while VDD had its bond wire, so the path from the
       output current through the shared ground to the input, and its effect on K and mu, was never
       simulated.
     - serious
     - Every IP bench returns VSS through 0.3 nH and 0.1 ohm to the board ground. K fell to 0.28 at
       ff_cold near 6.6 GHz, because the output current returns through the VSS wire and D_dn
       couples that bounce into CT. R_D (about 140 ohm of rppd) in series with M5's gates damps the
       follower. A single 1 nH ground wire is a crossing of ``make crossings``.
     - Every row of ``signoff run signoff/tcoil_lna.toml`` re-run with the ground return: K 1.218 and mu
       1.061 at ff_cold, S21 9.56 dB and S11 -9.67 dB at ss_hot (10.02 and -9.99 dB before), NF 3.99 dB
       at ss_hot (3.63 dB before, about 0.35 dB of it R_D), esd 2.29 V, iip3 -9.89 dBm, all met. The
       follower-tail fault now reads -11.91 dBm at ff_cold and is caught at three corners only
       (listed). The 1 nH crossing: ``make crossings`` of 2026-12-24, K -0.05 (ff_cold) and 0.37 (ss_hot), mu 0.30 and 0.56, S11 -7.76 dB at ss_hot, so a single wire
       fails and is listed.
   * - V4
     - RFOUT is a pad behind C_O (10 pF) with no path for a pulse, so 0.3 A for 100 ns would charge
       C_O towards 3 kV.
     - serious
     - sg13_hv gated diodes on the pad side of C_O, 200 um to VDD and 100 um from VSS (about 150 fF
       with wiring), drawn in sf_buffer. Rows esd_out (M5's and M6's \|V_GS\| and \|V_GD\| <= 2.5 V)
       and esd_out_co (the voltage across C_O <= 15 V, the minimum MIM breakdown in the SG13G2 Process
       Specification, section 2.12 MIM Capacitor) from a bench of +/-0.3 A, 100 ns into RFOUT of the
       unpowered IP.
     - esd_out: 2.03 V (tt), 2.23 V (ss_cold), 1.98 V (ff_cold), on M6; esd_out_co: 7.22, 7.36 and
       6.69 V; without the diodes 6.17 V and 2731 V at tt. At ss_hot ngspice stops the negative pulse
       with "timestep too small" at RFIN, so both rows stand in ``signoff/pending`` (positive pulse
       2.09 V and 4.41 V). The follower's gain row: -5.28 dB at ss_hot with the diodes and R_D
       (-5.10 dB before).
