# tcoil_lna datasheet (first cut, schematic)

tcoil_lna amplifies 1 to 4 GHz signals from a 50 ohm pad into a 50 ohm load, with the pad's ESD
diodes hidden in a bridged T-coil. This sheet describes the first cut: every figure comes from the
schematic in the `signoff run signoff/tcoil_lna.toml` of 2026-12-22, and the rows that the cut still
misses are marked so. Nothing here is drawn or extracted yet.

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | input | pad; sits at M1's gate voltage (about 0.55 V), so it needs an external DC block (the benches use 100 pF) |
| RFOUT | output | 50 ohm load, AC-coupled on chip through C_O (10 pF at bcs) |
| VDD | supply | 1.08 to 1.32 V, fed through a bond wire (the benches use 1 nH and 0.2 ohm) |
| VSS | ground | reference |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| source and load | 50 ohm |
| input pad capacitance (estimate) | 40 fF |

## Performance by corner

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| transient gain at 2.4 GHz, -30 dBm (dB) | 10.68 | 9.05 | 7.96 | 11.30 | >= 9 |
| least S21, 1 to 4 GHz (dB) | 6.68 | 4.66 | 3.20 | 7.67 | >= 9 |
| largest S11, 1 to 4 GHz (dB) | -3.65 | -3.24 | -3.21 | -4.02 | <= -9 |
| least Rollett K, 0.1 to 10 GHz | 7.26 | 7.53 | 8.88 | 7.93 | > 1 |
| noise figure at 2.4 GHz (dB) | 4.17 | 5.30 | 4.45 | 3.25 | <= 4.5 |
| bias start-up (us) | 0.10 | 0.29 | 1.02 | 0.03 | <= 10 |
| largest V_GS of M1, +/-0.3 A pulse, unpowered (V) | 4.43 | 4.75 | 4.60 | 4.09 | <= 2.5 |
| coil and C_D into 50 ohm, largest S11 (dB) | -43.6 | -41.0 | -42.6 | -42.0 | <= -30 |

The supply power at tt is 12.08 mW (limit 14 mW). At 1.08 V none of the 30 mismatch samples at any
corner meets S21 >= 9 dB and S11 <= -9 dB at 2.4 GHz, because the nominal design misses S11 there
already. IIP3 and the model's agreement with the transistors come with the Verilog-A model, which is
not built yet.

The two plots are drawn by `make plots` from that run's folders.

![S-parameters at the four corners](sparameters.png)

The gain peaks near 13 dB below 1 GHz and falls above 2 GHz, because OUT carries about 300 fF
against an effective resistance near 100 ohm. S11 is set by the input. Seen from the port at 1 GHz
it is about 103 ohm in parallel with 0.83 pF at tt (134 ohm and 0.87 pF at ss_cold), because M1's
gate loads the end of the line with far more than the coil was sized for and the resistive part of
the amplifier's input stays above 50 ohm.

![Gate voltage of M1 under the pad pulses](esd.png)

Under the +0.3 A pulse the centre tap rises to the forward drop of D_up plus the rail voltage across
the clamp; under the -0.3 A pulse it falls to the forward drop of D_dn. Both drops are set by the
kit model's body resistance in each hv device, which the design notes explain.

## Bias

| line | source | value at tt |
|---|---|---|
| I_ref | beta multiplier, K = 4, R_S = 1.3 kohm rppd | 102 uA (62 uA at ss_cold) |
| VBP | PMOS load replica at 37.5 uA a finger | load carries 2.9 mA |
| VBC | M2 replica at 50 uA a finger over 0.3 V | M1's V_DS is 0.26 V (0.18 V at ss_cold) |
| VBSF | M5 finger replica over 0.3 V | 0.93 V |
| VBN | tail mirror diode | M6 carries 4.9 mA |

Every line passes an RC filter with a corner near 4 MHz. The start-up device is an sg13_hv_nmos that
leaks about 0.1 pA once the loop runs.

## Block benches

The diode, amplifier and rppd noise block benches are recorded in `records/` (`make diode`,
`make amp`, `make rppd_noise`). An rppd of 810 ohm (at tt) makes 0.9999 of 4kT/R of noise at
every corner. At tt the pad diodes drop 3.12 V (D_up) and 4.23 V (D_dn) at 0.3 A, and
the clamp alone settles at 1.28 V at 0.3 A. The amplifier with the follower as its load holds OUT at
0.65 V, with 0.17 V of headroom to the cascode and 0.31 V to the PMOS load.
