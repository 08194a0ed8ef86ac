# tcoil_lna

tcoil_lna is a 1 to 4 GHz low-noise amplifier for IHP SG13G2 with its own ESD protection at the
input pad. The pad diodes sit at the centre tap of a bridged T-coil, which turns their capacitance
into part of a 50 ohm artificial line, and the amplifier's matched input terminates that line. A
cascoded common-source stage with resistive shunt feedback, in its current-reuse form (an NMOS and a
PMOS both driven from IN and carrying one current), gives the input match and the gain, and an
AC-coupled source follower in an isolated p-well drives the 50 ohm load. A constant-g_m beta multiplier biases both
stages, its enable EN takes the whole IP down to leakage between receive slots, and an RC-triggered clamp carries the pad current between the rails when the chip is
unpowered.

```
            L1           L2                        VBP VBC
 RFIN o---+--^^^^--+ CT --^^^^--+------+ IN          |   |
  (pad)   |        |            |      |      +------+---+-------+
          |   D_up (hv pmos) to VDD    +------| lna_amp: M1, M2, |--+ OUT
          |   D_dn (hv nmos) to VSS    |      | MP via C_C, R_B, |  |
          |                            |      | R_F, R_PU        |  |
          +-----------| C_B |----------+      +------------------+  |
                                                                    |
  rail_clamp (VDD to VSS)       sf_buffer: C_I, R_D, M5 (isolbox), M6, C_O, diodes --o RFOUT
  decap (VDD to VSS)   EN o---- bias_cgm -> VBP VBC VBSF VBN VPU
```
Every block but the coil is drawn and extracted: lna_core (the pad diodes, the rail clamp, the
amplifier and C_B), the follower sf_buffer, the bias bias_cgm and the decap. The coil is a lumped
model outside the drawn cells.

| block | file | what it holds |
|---|---|---|
| tcoil_lna | `spice/tcoil_lna.spice` | the top (RFIN RFOUT VDD VSS EN), with the estimated wires between the blocks |
| tcoil | `spice/tcoil.spice` | lumped coil model with Q = 10 at 2.4 GHz, sized from its parameter cd |
| lna_core | `spice/lna_core.spice`, `layout/lna_core.py` | esd_diodes, rail_clamp, lna_amp and C_B |
| esd_diodes | `spice/esd_diodes.spice` | D_up 2.7 mm of sg13_hv_pmos and D_dn 1.1 mm of sg13_hv_nmos, gated diodes in 50 um fingers |
| rail_clamp | `spice/rail_clamp.spice` | 1 us RC trigger, three hv inverters with held nodes, 120 pF gate coupling, 40 mm sg13_hv_nmos clamp |
| lna_amp | `spice/lna_amp.spice` | M1 (20 RF cells, 240 um), cascode M2 (6 cells), MP (6 RF cells of sg13_lv_pmos, 120 um) driven through C_C (3.7 pF) and biased through R_B, R_F, R_PU from the VPU line |
| sf_buffer | `spice/sf_buffer.spice`, `layout/sf_buffer.py` | C_I, R_G, R_D in series with the gates, follower M5 (9 RF cells) in one isolbox with its body and n-well at its source, tail M6, C_O in two halves, gated pad diodes at RFOUT |
| bias_cgm | `spice/bias_cgm.spice`, `layout/bias_cgm.py` | cascoded beta multiplier built from M1's cell, start-up, four filtered bias lines (VBP from one MP finger, VBSF from one M5 finger in its own isolbox), VPU (VDD when on, joined to a diode stack's midpoint near 0.4 VDD when off), the enable's inverter, line switches, start-up cut-off and restart kick |
| decap | `spice/decap.spice`, `layout/decap.py` | four branches of 11 pF of cap_cmim, each damped by 23 ohm of rppd |

## Results

Every figure below is from one whole run, `signoff run signoff/tcoil_lna.toml` of 2026-12-24 on this
tree, made by `make signoff` beside the four block configurations. All four blocks were simulated
from their extracted layouts (Magic's capacitance-only extraction; in lna_core the ESD devices'
parallel fingers are merged into the kit's m, and the follower's and the bias's isolboxes are added
to Magic's netlist at their drawn size), and every bench of the IP returns VSS through 0.3 nH and
0.1 ohm of bond wire to the board ground, where the source, the load and the supply return. The
corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V,
-40 C), with the passives at wcs for ss and bcs for ff. The run ended SIGNOFF FAIL only because the
two RFOUT rows are not measured at ss_hot (below), which `signoff/pending` now lists, and all three
circuit faults were caught.

| row | limit | tt | worst | status |
|---|---|---|---|---|
| function_tt: transient gain at 2.4 GHz | >= 9 dB | 13.18 dB | | met |
| function: the same at every corner | >= 9 dB | 13.18 dB | 11.83 dB (ss_hot) | met |
| s21: least S21, 1 to 4 GHz | >= 9 dB | 11.75 dB | 9.56 dB (ss_hot) | met |
| s11: largest S11, 1 to 4 GHz | <= -9 dB | -16.31 dB | -9.67 dB (ss_hot) | met |
| stability: least Rollett K, 0.1 to 10 GHz | > 1 | 1.538 | 1.218 (ff_cold) | met |
| stability_mu (own row): least Edwards-Sinsky mu, 0.1 to 10 GHz | > 1 | 1.088 | 1.061 (ff_cold) | met |
| nf: noise figure at 2.4 GHz | <= 4.5 dB | 2.99 dB | 3.99 dB (ss_hot) | met |
| startup: bias start-up and the IP's settling after the supply ramp | <= 10 us | 0.45 us | 2.18 us (ss_cold) | met |
| power at tt | <= 14 mW | 13.79 mW | | met |
| esd: largest V_GS of M1, or V_GS and V_GD of MP, under +/-0.3 A | <= 2.5 V | 2.14 V | 2.29 V (ss_cold) | met |
| yield: 28 of 30 samples at 1.08 V | >= 0.933 | 1 | 1 | met |
| coil_match (own row): lossless coil and C_D into 50 ohm | <= -30 dB | -152.5 dB | -151.8 dB (ss_cold) | met |
| iip3: IIP3 at 2.4 GHz (model) | >= -12 dBm | -8.11 dBm | -9.89 dBm (ss_cold) | met |
| model_s21: model against transistors, S21 at 2.4 GHz | <= 0.5 dB | 0 dB | 0.004 dB (ss_hot) | met |
| i_off (own row): supply current 6 us after EN falls, before VPU has settled to the park | <= 1 uA | 0.230 uA | 0.406 uA (ss_hot) | met |
| t_on (own row): turn-on after EN rises, after a 6 us and a 100 ns low, before VPU has settled to the park | <= 1 us | 0.413 us | 0.515 us (ss_cold) | met |
| overdrive (own row): largest thin-oxide \|V_GS\| or \|V_GD\| through the EN sequence with 0 dBm at 2.4 GHz | <= 1.32 V | 1.252 V | 1.306 V (ff_cold) | met |
| esd_out (own row): largest \|V_GS\| or \|V_GD\| of M5 and M6 under +/-0.3 A into RFOUT | <= 2.5 V | 2.03 V | 2.23 V (ss_cold) | not measured at ss_hot, pending |
| esd_out_co (own row): largest voltage across C_O in the same pulses | <= 15 V | 7.22 V | 7.36 V (ss_cold) | not measured at ss_hot, pending |

The stretch rows are printed and gate nothing: S11 reaches -12 dB at tt and ff_cold only, and NF is
under 3.5 dB everywhere but ss_hot. i_off and t_on are read 6 us after EN falls, before VPU has
settled to the park, which takes some hundreds of microseconds (the external DC block discharges
through R_PU into the stack's midpoint, held from about 1 Mohm), and the off current still rises
while it settles. At ss_hot ngspice stops the esd_out bench about 28 ns into the negative pulse
with "timestep too small" at RFIN, whatever the solver settings or the termination of RFIN tried
(design notes), so both RFOUT rows read no value there; the positive pulse at ss_hot
reads 2.09 V on M6 and 4.41 V across C_O. The 15 V of esd_out_co is the minimum MIM breakdown in
the SG13G2 Process Specification, section 2.12 MIM Capacitor. The enable bench puts 0 dBm at
2.4 GHz on RFIN for 30 ns at the end of the 6 us low and for 10 ns in the on state; the largest
thin-oxide voltage is the parking stack's NMOS at ff_cold as EN falls (1.306 V), and M1 reaches
1.287 V at ss_cold while off. The parking's switches are thick-oxide devices and read at most
1.325 V, because the on-chip supply itself peaks at 1.337 V under the on-state tone at ff_cold.
The fault that cuts the follower's tail to 22 of 90 fingers, redrawn and extracted in its copy,
reads -12.43, -12.92, -14.48 and -11.91 dBm in iip3 (tt, ss_hot, ss_cold, ff_cold), so it is caught
at three corners but not at ff_cold, which `signoff/pending` lists. The one that reverses the
coil's coupling reads -2.10 to -2.98 dB in coil_match, and the one that drives the start-up's
cut-off switch from EN, redrawn and extracted in its copy, reads 123.5 to 381.9 uA in i_off, which
now comes from the short bench off.

Returning VSS through its bond wires first took K to 0.28 at ff_cold near 6.6 GHz, because the
output current comes back through the VSS wire and D_dn couples that bounce into the input. R_D in
series with M5's gates damps the follower and brings K back to 1.22. Against the run before these
changes (ideal VSS, no R_D, no RFOUT diodes), S21 at ss_hot went from 10.02 to 9.56 dB, S11 from
-9.99 to -9.67 dB, NF from 3.63 to 3.99 dB (R_D alone about 0.35 dB), and S21 at 2.4 GHz fell by
1.4 to 1.9 dB while IIP3 rose by 1.7 to 2.6 dB (datasheet, section Performance).

Each drawn block has its own configuration, which includes the locked `signoff/blocks.limits.toml`
(or `lna_core.limits.toml`) and holds one row of the project's own on that block alone. These runs
were made by the same `make signoff`.

| configuration | DRC | LVS | row, limit | tt | worst | verdict |
|---|---|---|---|---|---|---|
| `signoff/lna_core.toml` | 0 errors | match | esd of the core alone, <= 2.5 V | 2.14 V | 2.27 V (ss_cold) | SIGNOFF PASS, layout fault caught by LVS |
| `signoff/sf_buffer.toml` | 0 errors | open, tool row | gain into 50 ohm at 2.4 GHz, >= -5.5 dB | -4.77 dB | -5.28 dB (ss_hot) | SIGNOFF OPEN |
| `signoff/bias_cgm.toml` | 0 errors | open, tool row | bias supply current, 0.35 to 0.7 mA | 0.584 mA | 0.426 and 0.664 mA (ss_cold, ff_cold) | SIGNOFF OPEN |
| `signoff/decap.toml` | 0 errors | match | supply impedance behind the bond wire, 0.1 to 10 GHz, <= 10 ohm | 6.57 ohm | 7.01 ohm (ff_cold) | SIGNOFF PASS |

signoff cannot compare a schematic that holds an isolbox: it hands such a cell to the kit's KLayout
deck and then knows no isolbox device. The LVS items of sf_buffer and bias_cgm therefore stand in
`signoff/pending` as tool rows. In their place Magic's LVS of the schematic without the box must
match, and `layout/isolbox.py` checks in the GDS that each box is drawn at its schematic size with
its ring and p-taps on the well's net and the right fingers inside (`make extract` runs both).

| protection figure at 0.3 A | tt | worst | source |
|---|---|---|---|
| largest input-device voltage, positive pulse into RFIN (esd row) | 2.14 V (M1) | 2.29 V (M1, ss_cold) | extracted IP |
| the same, negative pulse | -1.63 V (M1) | -1.69 V (M1, ss_hot) | extracted IP |
| MP's V_GS and V_GD | 1.39 V and -1.35 V (negative pulse) | 1.48 V and -1.44 V (ss_hot) | extracted IP |
| metal of the positive pulse path, computed from the drawing | 0.102 V | | `make layout` |
| V_GS with that metal drop added | 2.24 V | 2.39 V (ss_cold) | extracted IP and `make layout` |
| M5's and M6's largest voltage, pulses into RFOUT (esd_out row) | 2.03 V (M6) | 2.23 V (M6, ss_cold) | extracted IP, ss_hot not measured |
| voltage across C_O, pulses into RFOUT (esd_out_co row) | 7.22 V | 7.36 V (ss_cold) | extracted IP, ss_hot not measured |

C_D at the centre tap reads 1.309 pF at tt (bench cd), 1.5 % under the 1.329 pF that the coil and
C_B are sized for; the coil_match row checks a lossless coil sized for the C_D of each run. The four
drawn blocks cover 0.574 mm2: lna_core 1071 x 451 um, sf_buffer 262 x 113 um, bias_cgm 219 x 88 um
and decap 185 x 229 um.

Beside the two tool rows and the two RFOUT rows, five project items stay open in
`signoff/pending`. The follower-tail fault is not caught at ff_cold. With a single 1 nH ground wire
instead of 0.3 nH (`make crossings`), K falls to -0.05 at ff_cold and S11 to -7.76 dB at ss_hot, so
VSS must return to the board ground through at most 0.3 nH and 0.1 ohm, the largest return with
which K over 1 was shown: K over 1 was not shown with more, and a single 1 nH wire makes the IP
unstable. (g_m1 + g_mP)*R_F moves -14.8 % at ss_hot and +11.8 % at ff_cold, because VBP is a plain
MP finger and the stage's current follows the supply. OUT's window is short of +/-0.15 V at tt,
ss_hot and ff_cold, because at 1.08 V the stack leaves only 0.30 V for both sides. At the crossing
ff_hot_low, which the i_off row does not cover, the IP draws 5.66 uA 6 us after EN falls
(`make crossings` of 2026-12-24).

The Verilog-A model (`model/lna.va`) is fitted at each corner by the model bench
(`tcoil_lna/model_bench.py`, a command bench of the sign-off) to the transistors of the same corner.
Y11 and Y22 of the IP at 2.4 GHz give R_in, C_in, R_out and C_out, and the transconductance and an
all-pass delay are chosen so that the model's S21 equals the transistors'. The noise figure gives
one input-referred noise source, and a two-tone run at 2.4 and 2.5 GHz with -40 dBm a tone gives the
cubic term g3. The model alone then runs 100 ns two-tone records at six levels, and its intercept is
the iip3 figure. The transistors' own two-tone figure is within 0.03 dB of the model's at every
corner.

What is missed, and why, is in `signoff/pending`, which CI prints. The design notes
(`doc/design_notes.md`) follow each failure to its cause, and the review table
(`doc/design_review.rst`) names the run behind each finding. The datasheet is `doc/datasheet.md`.

## Running it

The machine needs ngspice 45, OpenVAF (for the model), the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout's Python module, Magic and Netgen (which `signoff` calls for LVS and extraction), Python 3.11
with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Only a last
line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failure is on the
pending list.

```
make sim     # draws and extracts every block, then runs cd, sp, noise, esd and tran at tt side by side
make test    # what CI runs: the extractions and the model, the pytest suite, then the five sign-off runs
make layout  # redraws build/gds/lna_core.gds and prints the 0.3 A path's metal resistance
make model   # compiles model/lna.va with OpenVAF to build/model/lna.osdi
```

On a fresh clone of commit 2c2cda8 with an empty HOME on the 8-core machine, `make sim` installed
the packages, drew and extracted the four blocks in about 5 minutes, and exited 0 after 12.2 minutes
(730 s, 2026-12-24) with every typical-corner figure printed, while two ngspice runs of other benches
shared the machine. After the extractions, `signoff sim` spends about 3 minutes extracting lna_core
again to check the netlist it is given before the five benches run side by side.

`make test` and `make signoff` run the five configurations side by side, each in its own
`build/signoff/NAME` and with its log in `build/logs/`, and print each log as its run ends. The IP
takes all the cores and the blocks one or two each. `make signoff` of 2026-12-24 took 41 minutes on
the 8-core machine, over the 30 minutes CI aims at: the IP's rows 30.5 minutes, the longest being the
enable bench with its 0 dBm bursts, and its three faults 10.4 minutes after them. The start-up
fault now reruns only the short off bench (about 5 minutes at four corners) instead of the enable
bench. `.ci/run` on a clean clone of commit 1339c70 beside ../shared with an empty HOME
exited 0 after 43.2 minutes (2589 s, 2026-12-24) on the 8-core machine, with `make crossings`
running beside it for its first 22 minutes: 88 tests passed, the IP ended SIGNOFF OPEN (its rows
30.1 minutes, its three faults 8.8 minutes, all caught), lna_core and decap SIGNOFF PASS, sf_buffer
and bias_cgm SIGNOFF OPEN on their LVS tool rows. Its figures equal those of the results table.

The packages, the drawings and the extractions are rebuilt only when their sources change. A bench
that crashes or lacks a netlist makes a target fail, while a row that misses its limit is printed
and the target goes on. `make diode`, `make amp` and `make rppd_noise` run the block benches at
every corner and record them in `doc/records/`, as do `make crossings` (the block benches at the
crossings of the supply, temperature and passive ranges) and `make compression` (gain against input
power at 2.4 GHz at tt and ss_cold). `make layout_png` redraws the pictures of the four blocks,
`make tables` rebuilds the g_m/I_D tables, `make plots` redraws the datasheet's plots from the last
sign-off run, and `make cases` rebuilds the ngspice outputs that the measurement tests read.
`.ci/run` installs what CI needs and runs `make test`.

## Layout of the tree

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file |
| `layout/` | one script a drawn block, the drawing helpers they share (`draw.py`), the ESD merge, the isolbox netlist and check, and the renderer |
| `model/` | the Verilog-A model of the IP for OpenVAF |
| `benches/` | ngspice decks, one a bench |
| `tcoil_lna/` | Python: S-parameter, noise-figure, pulse and two-tone measurements, post-processing, the model's fit and bench, g_m/I_D tables and sizing, plots |
| `tests/` | pytest suite, its inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the five configurations, the locked limits copies and the pending list |
| `crossings/` | a configuration with the crossing corners, for `make crossings` |
| `doc/` | datasheet, design notes, review table, block-bench records, plots and the pictures of the blocks |
