# tcoil_lna

tcoil_lna is a 1 to 4 GHz low-noise amplifier for IHP SG13G2 with its own ESD protection at the
input pad. The pad diodes sit at the centre tap of a bridged T-coil, which turns their capacitance
into part of a 50 ohm artificial line, and the amplifier's matched input terminates that line. A
cascoded common-source stage with resistive shunt feedback, in its current-reuse form (an NMOS and a
PMOS both driven from IN and carrying one current), gives the input match and the gain, and an
AC-coupled source follower in an isolated p-well drives the 50 ohm load. A constant-g_m beta multiplier biases both
stages, and an RC-triggered clamp carries the pad current between the rails when the chip is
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
  decap (VDD to VSS)            bias_cgm -> VBP VBC VBSF VBN
```
lna_core (the pad diodes, the rail clamp, the amplifier and C_B) is drawn and extracted; the coil,
the follower, the bias and the decap are still schematics.

| block | file | what it holds |
|---|---|---|
| tcoil_lna | `spice/tcoil_lna.spice` | the top (RFIN RFOUT VDD VSS) |
| tcoil | `spice/tcoil.spice` | lumped coil model with Q = 10 at 2.4 GHz, sized from its parameter cd |
| lna_core | `spice/lna_core.spice`, `layout/lna_core.py` | esd_diodes, rail_clamp, lna_amp and C_B; drawn from the kit's PCells |
| esd_diodes | `spice/esd_diodes.spice` | D_up 2.7 mm of sg13_hv_pmos and D_dn 1.1 mm of sg13_hv_nmos, gated diodes in 50 um fingers |
| rail_clamp | `spice/rail_clamp.spice` | 1 us RC trigger, three hv inverters with held nodes, 120 pF gate coupling, 40 mm sg13_hv_nmos clamp |
| lna_amp | `spice/lna_amp.spice` | M1 (20 RF cells, 240 um), cascode M2 (6 cells), MP (6 RF cells of sg13_lv_pmos, 120 um) driven through C_C (3.7 pF) and biased through R_B, R_F, R_PU |
| sf_buffer | `spice/sf_buffer.spice` | C_I, R_G, follower M5 (9 RF cells) in an isolbox with its body and n-well at its source, tail M6, C_O |
| bias_cgm | `spice/bias_cgm.spice` | cascoded beta multiplier built from M1's cell, start-up, four filtered bias lines (VBP from one MP finger, VBSF from one M5 finger in its own isolbox) |
| decap | `spice/decap.spice` | 44 pF of cap_cmim with series damping |

## Results

Every row below is from `signoff run signoff/tcoil_lna.toml` of 2026-12-23 on this tree, with
lna_core simulated from its extracted layout (Magic's capacitance-only extraction, the ESD devices'
parallel fingers merged into the kit's m) and the coil, follower, bias and decap from their
schematics. In that run the tran bench stopped at ss_cold, where its release run's operating point
did not converge. The bench now runs the release first with a softer hold, and the function, startup
and power rows come from `signoff sim signoff/tcoil_lna.toml tran` on the same extracted core
(2026-12-23). The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and
ff_cold (1.32 V, -40 C), with the passives at wcs for ss and bcs for ff.

| row | limit | tt | worst | status |
|---|---|---|---|---|
| function_tt: transient gain at 2.4 GHz | >= 9 dB | 15.03 dB | | met |
| function: the same at every corner | >= 9 dB | 15.03 dB | 13.47 dB (ss_hot) | met |
| s21: least S21, 1 to 4 GHz | >= 9 dB | 12.37 dB | 10.52 dB (ss_hot) | met |
| s11: largest S11, 1 to 4 GHz | <= -9 dB | -14.23 dB | -10.59 dB (ss_hot) | met |
| stability: least Rollett K, 0.1 to 10 GHz | > 1 | 3.19 | 3.09 (ff_cold) | met |
| stability_mu (own row): least Edwards-Sinsky mu, 0.1 to 10 GHz | > 1 | 1.089 | 1.062 (ff_cold) | met |
| nf: noise figure at 2.4 GHz | <= 4.5 dB | 2.71 dB | 3.63 dB (ss_hot) | met |
| startup: bias start-up after the supply ramp or a forced stop | <= 10 us | 0.06 us | 1.37 us (ss_cold) | met |
| power at tt | <= 14 mW | 13.86 mW | | met |
| esd: largest V_GS of M1, or V_GS and V_GD of MP, under +/-0.3 A | <= 2.5 V | 2.14 V | 2.28 V (ss_cold) | met |
| yield: 28 of 30 samples at 1.08 V | >= 0.933 | 1 | 1 | met |
| coil_match (own row): lossless coil and C_D into 50 ohm | <= -30 dB | -152.6 dB | -151.7 dB (ss_cold) | met |
| iip3: IIP3 at 2.4 GHz (model) | >= -12 dBm | -10.20 dBm | -11.62 dBm (ss_cold) | met |
| model_s21: model against transistors, S21 at 2.4 GHz | <= 0.5 dB | 0 dB | 0.002 dB (ss_cold) | met |

Every sp run, the 120 yield samples included, found its operating point without ngspice's transient
fallback. The stretch rows are printed and gate nothing: S11 reaches -12 dB at tt and ff_cold only,
and NF is under 3.5 dB everywhere but ss_hot. The schematic gave S21 9.78 dB, S11 -11.04 dB and NF
3.95 dB at ss_hot (`signoff sim --schematic`), so the extracted core is slightly better: its OUT
carries less wiring than the schematic's estimates.

The amplifier is the current-reuse stage: M1 and MP carry the same 6.1 mA at tt, so the stage has
g_m1 + g_mP (56.5 + 28.9 mS) at one current. At 4 GHz and ss_hot the input network gives +0.19 dB,
the stage 14.74 dB and the follower -5.04 dB on the schematic. Two project items stay open in
`signoff/pending`. (g_m1 + g_mP)*R_F moves -14.8 % at ss_hot and +11.8 % at ff_cold, because VBP is
a plain MP finger and the stage's current follows the supply. OUT's window is short of +/-0.15 V at
tt, ss_hot and ff_cold, because at 1.08 V the stack leaves only 0.30 V for both sides.

The Verilog-A model (`model/lna.va`) is fitted at each corner by the model bench
(`tcoil_lna/model_bench.py`, a command bench of the sign-off) to the transistors of the same corner.
Y11 and Y22 of the IP at 2.4 GHz give R_in, C_in, R_out and C_out, and the transconductance and an
all-pass delay are chosen so that the model's S21 equals the transistors'. The noise figure gives
one input-referred noise source, and a two-tone run at 2.4 and 2.5 GHz with -40 dBm a tone gives the
cubic term g3. The model alone then runs 100 ns two-tone records at six levels, and its intercept is
the iip3 figure. The transistors' own two-tone figure is within 0.07 dB of the model's at every
corner. The planted fault that cuts the follower's tail to 22 of 90 fingers is caught by the iip3
row, and the one that reverses the coil's coupling by coil_match.

The drawn core is judged on its own by `signoff run signoff/lna_core.toml` (SIGNOFF PASS on
2026-12-23): DRC with zero errors, LVS matched, and the esd row of the core alone on Magic's
extraction. The layout fault that leaves the clamp's gate open is caught by LVS.

| protection figure at 0.3 A | tt | worst | source |
|---|---|---|---|
| largest input-device voltage, positive pulse (IP, esd row) | 2.14 V (M1) | 2.28 V (M1, ss_cold) | extracted core |
| the same, negative pulse | -1.63 V (M1) | -1.69 V (M1, ss_hot) | extracted core |
| MP's V_GS and V_GD | 1.42 V and -1.38 V (negative pulse) | 1.49 V and -1.45 V (ss_hot) | extracted core |
| metal of the positive pulse path, computed from the drawing | 0.102 V | | `make layout` |
| V_GS with that metal drop added | 2.24 V | 2.38 V (ss_cold) | extracted core and `make layout` |
| D_up and D_dn forward drop | 1.20 V and 1.65 V | 1.24 V (ss_cold) and 1.74 V (ss_hot) | schematic, `make diode` |
| rail peak and settled value across the clamp | 0.96 and 0.88 V | 1.06 and 0.97 V (ss_cold) | schematic, `make diode` |

C_D at the centre tap is 1.329 pF at tt on the extracted core (bench cd), within 0.01 % of the value
the coil and C_B are sized for. The core measures 1071 x 451 um (0.48 mm2), most of it the
clamp and its MIM.

What is missed, and why, is in `signoff/pending`, which CI prints. The design notes
(`doc/design_notes.md`) follow each failure to its cause, and the review table
(`doc/design_review.rst`) names the run behind each finding. The datasheet is `doc/datasheet.md`.

## Running it

The machine needs ngspice 45, OpenVAF (for the model), the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout's Python module, Magic and Netgen (which `signoff` calls for LVS and extraction), Python 3.11 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of
SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failure is on the pending
list.

```
make sim     # installs the Python packages, draws and extracts lna_core, then runs cd, sp, noise, esd and tran at tt
make test    # what CI runs: the extraction and the model, the pytest suite, then signoff run on both configurations
make layout  # redraws build/gds/lna_core.gds and prints the 0.3 A path's metal resistance
make model   # compiles model/lna.va with OpenVAF to build/model/lna.osdi
```

On a fresh clone, `make sim` takes about four minutes before its first bench, most of it in
Magic's extraction. The packages, the drawing and the extraction are rebuilt only when their
sources change. A bench that crashes or lacks a netlist makes the target fail, while a row that
misses its limit is printed and the target goes on.

`signoff/lna_core.toml` judges the drawn core alone (DRC, LVS, extraction, its esd row and the
clamp-gate layout fault), and `signoff/tcoil_lna.toml` judges the whole IP with the extracted core,
the model and the two circuit faults (the reversed coil coupling and the follower's cut tail).
`make diode`, `make amp` and `make rppd_noise` run the block benches at every corner and record them
in `doc/records/`, as do `make crossings` (the block benches at the crossings of the supply,
temperature and passive ranges) and `make compression` (gain against input power at 2.4 GHz). These
records are of the schematic. `make layout_png` redraws `doc/lna_core.png`, `make tables` rebuilds
the g_m/I_D tables, `make plots` redraws the datasheet's plots from the last sign-off run, and
`make cases` rebuilds the ngspice outputs that the measurement tests read. `.ci/run` installs what
CI needs and runs `make test`.

## Layout of the tree

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file |
| `layout/` | the script that draws lna_core, and the one that renders it |
| `model/` | the Verilog-A model of the IP for OpenVAF |
| `benches/` | ngspice decks, one a bench |
| `tcoil_lna/` | Python: S-parameter, noise-figure, pulse and two-tone measurements, post-processing, the model's fit and bench, g_m/I_D tables and sizing, plots |
| `tests/` | pytest suite, its inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits copies and the pending list |
| `crossings/` | a configuration with the crossing corners, for `make crossings` |
| `doc/` | datasheet, design notes, review table, block-bench records, plots and the picture of the core |
