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
  rail_clamp (VDD to VSS)       sf_buffer: C_I, M5 (isolbox), M6, C_O --o RFOUT
  decap (VDD to VSS)   EN o---- bias_cgm -> VBP VBC VBSF VBN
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
| lna_amp | `spice/lna_amp.spice` | M1 (20 RF cells, 240 um), cascode M2 (6 cells), MP (6 RF cells of sg13_lv_pmos, 120 um) driven through C_C (3.7 pF) and biased through R_B, R_F, R_PU |
| sf_buffer | `spice/sf_buffer.spice`, `layout/sf_buffer.py` | C_I, R_G, follower M5 (9 RF cells) in one isolbox with its body and n-well at its source, tail M6, C_O in two halves |
| bias_cgm | `spice/bias_cgm.spice`, `layout/bias_cgm.py` | cascoded beta multiplier built from M1's cell, start-up, four filtered bias lines (VBP from one MP finger, VBSF from one M5 finger in its own isolbox), the enable's inverter, line switches, start-up cut-off and restart kick |
| decap | `spice/decap.spice`, `layout/decap.py` | four branches of 11 pF of cap_cmim, each damped by 23 ohm of rppd |

## Results

Every figure below is from one whole run, `signoff run signoff/tcoil_lna.toml` of 2026-12-24 on this
tree, made by `make signoff` beside the four block configurations; the clean-clone CI run of the same day
(section Running it) gave the same figures to the last digit. All four blocks were simulated
from their extracted layouts (Magic's capacitance-only extraction; in lna_core the ESD devices'
parallel fingers are merged into the kit's m, and the follower's and the bias's isolboxes are added
to Magic's netlist at their drawn size). The run ended SIGNOFF PASS with every row met and all three
circuit faults caught. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V,
-40 C) and ff_cold (1.32 V, -40 C), with the passives at wcs for ss and bcs for ff.

| row | limit | tt | worst | status |
|---|---|---|---|---|
| function_tt: transient gain at 2.4 GHz | >= 9 dB | 14.83 dB | | met |
| function: the same at every corner | >= 9 dB | 14.83 dB | 13.21 dB (ss_hot) | met |
| s21: least S21, 1 to 4 GHz | >= 9 dB | 12.01 dB | 10.02 dB (ss_hot) | met |
| s11: largest S11, 1 to 4 GHz | <= -9 dB | -13.85 dB | -9.99 dB (ss_hot) | met |
| stability: least Rollett K, 0.1 to 10 GHz | > 1 | 3.23 | 3.12 (ff_cold) | met |
| stability_mu (own row): least Edwards-Sinsky mu, 0.1 to 10 GHz | > 1 | 1.088 | 1.062 (ff_cold) | met |
| nf: noise figure at 2.4 GHz | <= 4.5 dB | 2.71 dB | 3.63 dB (ss_hot) | met |
| startup: bias start-up and the IP's settling after the supply ramp | <= 10 us | 0.45 us | 2.18 us (ss_cold) | met |
| power at tt | <= 14 mW | 13.81 mW | | met |
| esd: largest V_GS of M1, or V_GS and V_GD of MP, under +/-0.3 A | <= 2.5 V | 2.14 V | 2.28 V (ss_cold) | met |
| yield: 28 of 30 samples at 1.08 V | >= 0.933 | 1 | 1 | met |
| coil_match (own row): lossless coil and C_D into 50 ohm | <= -30 dB | -152.0 dB | -151.7 dB (ss_cold) | met |
| iip3: IIP3 at 2.4 GHz (model) | >= -12 dBm | -10.28 dBm | -11.65 dBm (ss_cold) | met |
| model_s21: model against transistors, S21 at 2.4 GHz | <= 0.5 dB | 0 dB | 0.003 dB (ss_cold) | met |
| i_off (own row): supply current with EN low | <= 1 uA | 0.238 uA | 0.467 uA (ss_hot) | met |
| t_on (own row): turn-on after EN rises, after a 6 us and a 100 ns low | <= 1 us | 0.379 us | 0.466 us (ss_cold) | met |

The stretch rows are printed and gate nothing: S11 reaches -12 dB at tt and ff_cold only, and NF is
under 3.5 dB everywhere but ss_hot. The startup figure is the later of the reference's start-up and
the time at which the IP's supply current is within 3 % and OUT within 10 mV of their settled values
(ss_cold: the reference 2.18 us after its release from a forced stop, the whole IP 0.64 us after
the supply reaches 90 %). The power and the tone are read after that. The enable bench holds EN low
for 6 us and for 100 ns; the IP draws at most 0.467 uA when off and is back within 0.466 us, with
the gain 1 us after EN within 0.005 dB of the on-state gain. Drawing the follower and the bias took S21 at ss_hot from
10.52 to 10.02 dB and S11 from -10.59 to -9.93 dB, because OUT and the follower's gate now carry their
drawn wiring and the estimated wire between the blocks. The fault that cuts the follower's tail to 22 of 90
fingers, redrawn and extracted in its copy, drops the model's IIP3 to -14.07 to -16.16 dBm, the
one that reverses the coil's coupling reads -1.95 to -2.87 dB in coil_match, and the one that drives
the start-up's cut-off switch from EN, redrawn and extracted in its copy, reads 123.6 to 381.8 uA in
i_off.

Each drawn block has its own configuration, which includes the locked `signoff/blocks.limits.toml`
(or `lna_core.limits.toml`) and holds one row of the project's own on that block alone. These runs
were made by the same `make signoff`.

| configuration | DRC | LVS | row, limit | tt | worst | verdict |
|---|---|---|---|---|---|---|
| `signoff/lna_core.toml` | 0 errors | match | esd of the core alone, <= 2.5 V | 2.13 V | 2.27 V (ss_cold) | SIGNOFF PASS, layout fault caught by LVS |
| `signoff/sf_buffer.toml` | 0 errors | open, tool row | gain into 50 ohm at 2.4 GHz, >= -5.5 dB | -4.63 dB | -5.11 dB (ss_hot) | SIGNOFF OPEN |
| `signoff/bias_cgm.toml` | 0 errors | open, tool row | bias supply current, 0.35 to 0.7 mA | 0.584 mA | 0.426 and 0.664 mA (ss_cold, ff_cold) | SIGNOFF OPEN |
| `signoff/decap.toml` | 0 errors | match | supply impedance behind the bond wire, 0.1 to 10 GHz, <= 10 ohm | 6.57 ohm | 7.01 ohm (ff_cold) | SIGNOFF PASS |

signoff cannot compare a schematic that holds an isolbox: it hands such a cell to the kit's KLayout
deck and then knows no isolbox device. The LVS items of sf_buffer and bias_cgm therefore stand in
`signoff/pending` as tool rows. In their place Magic's LVS of the schematic without the box must
match, and `layout/isolbox.py` checks in the GDS that each box is drawn at its schematic size with
its ring and p-taps on the well's net and the right fingers inside (`make extract` runs both).

| protection figure at 0.3 A | tt | worst | source |
|---|---|---|---|
| largest input-device voltage, positive pulse (IP, esd row) | 2.15 V (M1) | 2.29 V (M1, ss_cold) | extracted IP |
| the same, negative pulse | -1.63 V (M1) | -1.68 V (M1, ss_hot) | extracted IP |
| MP's V_GS and V_GD | 1.42 V and -1.38 V (negative pulse) | 1.50 V and -1.45 V (ss_hot) | extracted IP |
| metal of the positive pulse path, computed from the drawing | 0.102 V | | `make layout` |
| V_GS with that metal drop added | 2.25 V | 2.39 V (ss_cold) | extracted IP and `make layout` |

C_D at the centre tap is 1.329 pF at tt (bench cd), within 0.01 % of the value the coil and C_B are
sized for. The four drawn blocks cover 0.571 mm2: lna_core 1071 x 451 um, sf_buffer 235 x 113 um,
bias_cgm 219 x 88 um and decap 185 x 229 um.

Three project items stay open in `signoff/pending`, beside the two tool rows. M2's gate to drain
reaches 1.3201 V at ff_cold in the enable bench, 0.1 mV over 1.32 V, because VBC dips under VSS as
EN rises while OUT sits at VDD. At the crossing ff_hot_low (`make crossings`), which the i_off row
does not cover, the IP draws 5.64 uA with EN low. (g_m1 + g_mP)*R_F moves -14.8 % at ss_hot and +11.8 % at ff_cold, because VBP is a
plain MP finger and the stage's current follows the supply. OUT's window is short of +/-0.15 V at
tt, ss_hot and ff_cold, because at 1.08 V the stack leaves only 0.30 V for both sides.

The Verilog-A model (`model/lna.va`) is fitted at each corner by the model bench
(`tcoil_lna/model_bench.py`, a command bench of the sign-off) to the transistors of the same corner.
Y11 and Y22 of the IP at 2.4 GHz give R_in, C_in, R_out and C_out, and the transconductance and an
all-pass delay are chosen so that the model's S21 equals the transistors'. The noise figure gives
one input-referred noise source, and a two-tone run at 2.4 and 2.5 GHz with -40 dBm a tone gives the
cubic term g3. The model alone then runs 100 ns two-tone records at six levels, and its intercept is
the iip3 figure. The transistors' own two-tone figure is within 0.07 dB of the model's at every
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

On a fresh clone of this tree on the 8-core machine, `make sim` printed every typical-corner figure
10 minutes after it started (2026-12-24, with a two-core compression run beside it). About 6 of those
minutes go to drawing and extracting the four blocks, and the rest to the five benches, which
`signoff sim` runs side by side after one extraction of its own.

`make test` and `make signoff` run the five configurations side by side, each in its own
`build/signoff/NAME` and with its log in `build/logs/`, and print each log as its run ends. The IP
takes all the cores and the blocks one or two each. A whole
`.ci/run` on a clean clone of this tree with an empty HOME took 36 minutes on the 8-core machine
with nothing else running (2026-12-24, with the enable), over the 30 minutes CI aims at: the IP's
rows took 20 minutes and its three faults 13 minutes after them, the longest being the start-up
fault, which redraws and extracts bias_cgm and runs the enable bench at every corner. Its figures
equal those of the results table. Before the enable the same run took 27 minutes.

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
