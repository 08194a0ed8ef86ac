"""Sizes of lna_amp and its bias from the g_m/I_D tables, checked against the amplifier's budget."""
import math
import pathlib

import numpy as np

TABLES = pathlib.Path(__file__).parent / "tables"

# operating point at tt
VDD = 1.2
R_SOURCE = 50.0
V_X = 0.28
V_OUT = 0.58

# budget
GM1_RANGE = (50e-3, 60e-3)
GM_ID1_RANGE = (8.0, 9.5)
GMP_MAX = 15e-3
C_IN_MAX = 500e-15
C_OUT_MAX = 220e-15
POWER_MAX = 14e-3
FOLLOWER_CURRENT = 4.4e-3
BIAS_CURRENT = 0.9e-3

# beta multiplier: unit of two 2 um fingers, K = 4, rppd R_S
UNIT_WIDTH = 4e-6
K = 4
R_S = 900.0
# The table solution leaves out the body effect of the K device, whose source sits at I_ref*R_S,
# and reads about 30 % high. The sizes below use the amp bench's reference at tt.
I_REF_BENCH = 112e-6

# M1, M2 and the PMOS load in units of the tables
M1_CELLS, M1_CELL_WIDTH = 20, 12e-6
M2_WIDTH = 120e-6
LOAD_FINGERS, BLEED_FINGERS, VBP_FINGERS, PMOS_FINGER = 60, 40, 3, 4e-6
R_D = 260.0
R_PU = 4000.0

# follower gate through C_I, M2 and the wire (schematic, amp bench at tt)
C_OUT_OTHER = 20e-15 + 60e-15

# rppd at tt: sheet and end resistance
RPPD_SHEET = 258.0
RPPD_END = 70e-6


def table(name):
    return np.genfromtxt(TABLES / f"{name}.csv", delimiter=",", names=True, skip_header=1)


def lookup(data, column, key, value):
    order = np.argsort(data[key])
    return float(np.interp(value, data[key][order], data[column][order]))


def rppd_length(resistance, width):
    return (resistance - RPPD_END / width) * width / RPPD_SHEET


def reference_density(nmos):
    """Current density of the unit device where V_GS(J) - V_GS(J/K) = J*W*R_S."""
    low, high = 1.0, 80.0
    for _ in range(60):
        density = 0.5 * (low + high)
        step = lookup(nmos, "vgs_v", "id_ua_um", density) - lookup(nmos, "vgs_v", "id_ua_um", density / K)
        if step > density * 1e-6 * UNIT_WIDTH * 1e6 * R_S:
            low = density
        else:
            high = density
    return density


def main():
    nmos, pmos = table("nmos_l013"), table("pmos_l050")
    misses = []

    # reference
    table_density = reference_density(nmos)
    i_ref = I_REF_BENCH
    density = i_ref * 1e6 / (UNIT_WIDTH * 1e6)
    gm_unit = lookup(nmos, "gm_us_um", "id_ua_um", density) * UNIT_WIDTH * 1e6 * 1e-6
    print(f"reference: R_S = {R_S:.0f} ohm, I_ref = {i_ref * 1e6:.0f} uA at {density:.1f} uA/um "
          f"(table solution {table_density * UNIT_WIDTH * 1e6:.0f} uA), g_m*R_S = {gm_unit * R_S:.2f} "
          f"(square law {2 * (1 - 1 / math.sqrt(K)):.2f})")

    # PMOS load and bleed, mirrored from I_ref on the VBP diode
    finger_current = i_ref / VBP_FINGERS
    load_density = finger_current / PMOS_FINGER
    i_load = LOAD_FINGERS * finger_current
    i_bleed = BLEED_FINGERS * finger_current
    gm_p = lookup(pmos, "gm_id_per_v", "id_ua_um", load_density) * i_load
    r_p = 1 / (lookup(pmos, "gds_us_um", "id_ua_um", load_density) * LOAD_FINGERS * PMOS_FINGER)
    vdsat_p = lookup(pmos, "vdsat_v", "id_ua_um", load_density)
    c_p = LOAD_FINGERS * PMOS_FINGER * 1e6 * lookup(pmos, "cdd_ff_um", "id_ua_um", load_density) * 1e-15
    print(f"load: {LOAD_FINGERS} x {PMOS_FINGER * 1e6:.0f} um at l = 0.5 um, {i_load * 1e3:.2f} mA, "
          f"g_mP = {gm_p * 1e3:.1f} mS, r_o = {r_p:.0f} ohm, V_DSsat = {vdsat_p:.2f} V, {c_p * 1e15:.0f} fF on OUT")
    print(f"bleed into the cascode node: {BLEED_FINGERS} fingers, {i_bleed * 1e3:.2f} mA")
    if gm_p > GMP_MAX:
        misses.append(f"g_mP = {gm_p * 1e3:.1f} mS, over {GMP_MAX * 1e3:.0f} mS")

    # M1 carries the load, the bleed, R_D and the pull-up
    i_rd = (VDD - V_OUT) / R_D
    width1 = M1_CELLS * M1_CELL_WIDTH * 1e6
    v_in = V_OUT + 0.06
    i_pu = (VDD - v_in) / R_PU
    i_d1 = i_load + i_bleed + i_rd + i_pu
    density1 = i_d1 * 1e6 / width1
    gm1 = lookup(nmos, "gm_us_um", "id_ua_um", density1) * width1 * 1e-6
    vgs1 = lookup(nmos, "vgs_v", "id_ua_um", density1)
    vdsat1 = lookup(nmos, "vdsat_v", "id_ua_um", density1)
    c_in = width1 * (lookup(nmos, "cgg_ff_um", "id_ua_um", density1)
                     + lookup(nmos, "cgd_ff_um", "id_ua_um", density1)) * 1e-15
    print(f"M1: {M1_CELLS} cells of {M1_CELL_WIDTH * 1e6:.0f} um ({width1:.0f} um) at {i_d1 * 1e3:.2f} mA "
          f"(R_D {i_rd * 1e3:.2f} mA, pull-up {i_pu * 1e6:.0f} uA): g_m1 = {gm1 * 1e3:.1f} mS, "
          f"g_m/I_D = {gm1 / i_d1:.1f}, V_GS1 = {vgs1:.3f} V, C_in = {c_in * 1e15:.0f} fF")
    print(f"M1 density {density1:.1f} uA/um against the unit's {density:.1f} uA/um")
    if not GM1_RANGE[0] <= gm1 <= GM1_RANGE[1]:
        misses.append(f"g_m1 = {gm1 * 1e3:.1f} mS, outside {GM1_RANGE[0] * 1e3:.0f} to {GM1_RANGE[1] * 1e3:.0f} mS")
    if not GM_ID1_RANGE[0] <= gm1 / i_d1 <= GM_ID1_RANGE[1]:
        misses.append(f"M1 at g_m/I_D = {gm1 / i_d1:.1f}")
    if c_in > C_IN_MAX:
        misses.append(f"C_in = {c_in * 1e15:.0f} fF, over {C_IN_MAX * 1e15:.0f} fF")

    # M2 and the stack at tt
    density2 = (i_load + i_rd + i_pu) * 1e6 / (M2_WIDTH * 1e6)
    vdsat2 = lookup(nmos, "vdsat_v", "id_ua_um", density2)
    c_m2 = M2_WIDTH * 1e6 * lookup(nmos, "cdd_ff_um", "id_ua_um", density2) * 1e-15
    print(f"M2: {M2_WIDTH * 1e6:.0f} um at {density2:.0f} uA/um, V_DSsat = {vdsat2:.2f} V, {c_m2 * 1e15:.0f} fF on OUT")
    print(f"stack at tt: M1 margin {V_X - vdsat1:.2f} V, OUT down {V_OUT - V_X - vdsat2:.2f} V, "
          f"OUT up {VDD - V_OUT - vdsat_p:.2f} V")

    # match and gain
    r_load = 1 / (1 / R_D + 1 / r_p)
    r_in_target = 45.0
    r_f = r_in_target * (1 + gm1 * r_load) - r_load
    r_in = (r_f + r_load) / (1 + gm1 * r_load)
    gain = (1 - gm1 * r_f) * r_load / (r_f + r_load) * R_SOURCE / (R_SOURCE + r_in) * 2
    print(f"R_L = {r_load:.0f} ohm, R_F = {r_f:.0f} ohm for R_in = {r_in:.0f} ohm at low frequency, "
          f"gain to OUT over the available source voltage {20 * math.log10(abs(gain)):.1f} dB")

    c_out = c_p + c_m2 + C_OUT_OTHER
    factor = r_f / (r_f + r_load) - 1 / (1 + gm1 * r_load)
    c_out_flat = R_SOURCE * c_in / factor / r_load
    print(f"C_OUT = {c_out * 1e15:.0f} fF; the input stays resistive to first order at {c_out_flat * 1e15:.0f} fF")
    if c_out > C_OUT_MAX:
        misses.append(f"C_OUT = {c_out * 1e15:.0f} fF, over {C_OUT_MAX * 1e15:.0f} fF")

    power = VDD * (i_d1 + FOLLOWER_CURRENT + BIAS_CURRENT)
    print(f"power at tt: {power * 1e3:.1f} mW")
    if power > POWER_MAX:
        misses.append(f"power {power * 1e3:.1f} mW, over {POWER_MAX * 1e3:.0f} mW")

    for name, value, width in [("R_D", R_D, 6e-6), ("R_F", r_f, 2e-6), ("R_PU", R_PU, 0.5e-6), ("R_S", R_S, 1e-6)]:
        print(f"{name}: rppd w = {width * 1e6:g} um, l = {rppd_length(value, width) * 1e6:.2f} um")

    print("cannot meet:" if misses else "all targets met")
    for miss in misses:
        print(f"  {miss}")


if __name__ == "__main__":
    main()
