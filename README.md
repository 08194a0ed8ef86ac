# tcoil_lna

tcoil_lna is a 1 to 4 GHz low-noise amplifier for IHP SG13G2 with its own ESD protection at the
input pad. The pad diodes sit at the centre tap of a bridged T-coil, which turns their capacitance
into part of a 50 ohm artificial line, and the amplifier's matched input terminates that line. A
cascoded common-source stage with resistive shunt feedback gives the input match and the gain, and
an AC-coupled source follower drives the 50 ohm load. A constant-g_m beta multiplier biases both
stages, and an RC-triggered clamp carries the pad current between the rails when the chip is
unpowered.

```
            L1           L2                        VBP VBC
 RFIN o---+--^^^^--+ CT --^^^^--+------+ IN          |   |
  (pad)   |        |            |      |      +------+---+------+
          |   D_up (hv pmos) to VDD    +------| lna_amp: M1, M2  |--+ OUT
          |   D_dn (hv nmos) to VSS    |      | PMOS load, R_D,  |  |
          |                            |      | R_F, R_G2        |  |
          +-----------| C_B |----------+      +------------------+  |
                                                                    |
  rail_clamp (VDD to VSS)       sf_buffer: C_I, M5, tail M6, C_O ---+--o RFOUT
  decap (VDD to VSS)            bias_cgm -> VBP VBC VBSF VBN
```

| block | file | what it holds |
|---|---|---|
| tcoil_lna | `spice/tcoil_lna.spice` | the top (RFIN RFOUT VDD VSS) |
| tcoil | `spice/tcoil.spice` | lumped coil model with Q = 10 at 2.4 GHz, sized from its parameter cd |
| lna_core | `spice/lna_core.spice` | esd_diodes, rail_clamp, lna_amp and C_B; the block that will be drawn |
| esd_diodes | `spice/esd_diodes.spice` | 50 sg13_hv_pmos and 50 sg13_hv_nmos gated diodes at CT |
| rail_clamp | `spice/rail_clamp.spice` | 1 us RC trigger, tapered inverters, 5 mm sg13_hv_nmos clamp |
| lna_amp | `spice/lna_amp.spice` | M1 (13 RF cells), cascode M2, PMOS load, R_D, R_F, R_G2 |
| sf_buffer | `spice/sf_buffer.spice` | C_I, R_G, follower M5, tail M6, C_O |
| bias_cgm | `spice/bias_cgm.spice` | beta multiplier (K = 4), start-up, four filtered bias lines |
| decap | `spice/decap.spice` | 44 pF of cap_cmim with series damping |

## Results

All figures are from the schematic (wire loads as cparasitic, junction areas from the kit), in the
`signoff run signoff/tcoil_lna.toml` of 2026-12-22 on this tree. The corners are tt (1.2 V, 27 C),
ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), with the passives at
wcs for ss and bcs for ff.

| row | limit | tt | worst | status |
|---|---|---|---|---|
| function_tt: transient gain at 2.4 GHz | >= 9 dB | 10.68 dB | | met |
| function: the same at every corner | >= 9 dB | 10.68 dB | 7.96 dB (ss_cold) | missed |
| s21: least S21, 1 to 4 GHz | >= 9 dB | 6.68 dB | 3.20 dB (ss_cold) | missed |
| s11: largest S11, 1 to 4 GHz | <= -9 dB | -3.65 dB | -3.21 dB (ss_cold) | missed |
| stability: least Rollett K, 0.1 to 10 GHz | > 1 | 7.26 | 7.26 (tt) | met |
| nf: noise figure at 2.4 GHz | <= 4.5 dB | 4.17 dB | 5.30 dB (ss_hot) | missed |
| startup: bias start-up after the supply ramp or a forced stop | <= 10 us | 0.10 us | 1.02 us (ss_cold) | met |
| power at tt | <= 14 mW | 12.08 mW | | met |
| esd: largest V_GS of M1 under +/-0.3 A | <= 2.5 V | 4.43 V | 4.75 V (ss_hot) | missed |
| yield: 28 of 30 samples at 1.08 V | >= 0.933 | 0 | 0 | missed |
| iip3 (model) | >= -12 dBm | | | not built |
| model_s21 | <= 0.5 dB | | | not built |
| coil_match: coil and C_D into 50 ohm | <= -30 dB | -43.6 dB | -41.0 dB (ss_hot) | met |

What is missed, and why, is in `signoff/pending`, which CI prints. The design notes
(`doc/design_notes.md`) follow each failure to its cause, and the review table
(`doc/design_review.rst`) names the run behind each finding. The datasheet is `doc/datasheet.md`.

## Running it

The machine needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages
in `requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of
SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means every failure is on the pending list.

```
make sim     # the typical-corner benches: cd, sp, noise, esd, tran
make test    # what CI runs: the pytest suite, then signoff run on signoff/tcoil_lna.toml
```

`make diode`, `make amp` and `make rppd_noise` run the block benches at every corner and record them in
`doc/records/`; `make tables` rebuilds the g_m/I_D tables; `make plots` redraws the datasheet's
plots from the last sign-off run; `make cases` rebuilds the ngspice outputs that the measurement
tests read. `.ci/run` installs what CI needs and runs `make test`.

## Layout of the tree

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file |
| `benches/` | ngspice decks, one a bench |
| `tcoil_lna/` | Python: S-parameter, noise-figure and pulse measurements, post-processing, g_m/I_D tables and sizing, plots |
| `tests/` | pytest suite, its inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `doc/` | datasheet, design notes, review table, block-bench records and plots |
