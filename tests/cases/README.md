# Test inputs

The ngspice outputs here (`*.s2p`, `pad_noise.txt`, `pulse_*.txt`) are made by `generate.sh` from
the decks beside them, which also writes the broken copies (`truncated.s2p`, `garbled.s2p`,
`pulse_nan.txt`, `pulse_truncated.txt`, and `pulse_m1_only.txt`, which lacks MP's nodes) that the
tests must refuse. `noise_parts.txt` was written by hand in the form of ngspice's `print all` of a
noise plot, with round numbers whose shares are easy to check.

| input | known answer |
|---|---|
| `pad6db.s2p` | matched 6 dB pi pad: S21 = S12 = 0.5, S11 = S22 = 0, Rollett K = 2.125, mu = 1/(S12 S21) = 4 |
| `fet.s2p` | an intrinsic FET (C_gs 0.5 pF, C_gd 50 fF, g_m 50 mS, 200 ohm in, 500 ohm out): from its Y-matrix in closed form, mu is least at 10 GHz (0.4432, K 0.1898) and crosses 1 near 1.28 GHz, so mu over 0.1 to 1 GHz is 1.0445 |
| `amp.s2p`, `amp_swapped.s2p` | an amplifier with 14.1 dB forward gain, and the same one measured from its output |
| `pad_noise.txt` | the 6 dB pad at 290 K between noiseless 50 ohm terminations: NF = 6.02 dB |
| `pulse_pos.txt`, `pulse_neg.txt` | M1's V_GS peaks at +2.1 V and -1.3 V. MP's V_GS, V(VDD) - V(gp), peaks at +1.2 V and +1.6 V, and its V_GD, V(gp) - V(OUT), at +1.4 V and -1.5 V. M1 in the positive pulse binds at 2.1 V |
| `pulse_mp_pos.txt`, `pulse_mp_neg.txt` | M1's V_GS peaks at +1.9 V and -1.7 V, MP's V_GS at -0.3 V and +2.4 V, and its V_GD at +2.2 V and -2.1 V. MP's V_GS in the negative pulse binds at 2.4 V |
| `merge_esd.spice` | written by hand in the form of Magic's netlist: three parallel hv NMOS fingers become one instance with m=3, the reversed finger and the single hv PMOS stay alone, and the lv fingers and resistors are left as they are (seven instances out of nine) |
