"""First-cut sizes of lna_amp from the g_m/I_D tables, checked against the amplifier's budget."""
import pathlib

import numpy as np

TABLES = pathlib.Path(__file__).parent / "tables"

# budget
VDD = 1.2
R_SOURCE = 50.0
GM1_PLAN = 70e-3
ID1_PLAN = 5e-3
V_OUT = 0.66
C_OUT_MAX = 220e-15
C_IN_MAX = 330e-15
C_OUT_FIXED = 20e-15 + 120e-15  # wire, and the follower's gate through C_I

# units shared with bias_cgm
FINGER = 2e-6
CELL_FINGERS = 20
M2_FINGER_CURRENT = 50e-6
LOAD_FINGER_CURRENT = 37.5e-6

# choices
M1_CELLS = 13
LOAD_CURRENT = 3e-3
M2_CELLS = 4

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


def main():
    nmos, pmos = table("nmos_l013"), table("pmos_l013")
    misses = []

    # M1 as budgeted
    gm_id = GM1_PLAN / ID1_PLAN
    # gate load: C_gg plus C_gd once more, for the cascode's Miller gain near 1
    width = ID1_PLAN * 1e6 / lookup(nmos, "id_ua_um", "gm_id_per_v", gm_id)
    c_in = width * (lookup(nmos, "cgg_ff_um", "gm_id_per_v", gm_id)
                    + lookup(nmos, "cgd_ff_um", "gm_id_per_v", gm_id)) * 1e-15
    print(f"M1 at g_m1 = {GM1_PLAN * 1e3:.0f} mS and {ID1_PLAN * 1e3:.0f} mA: g_m/I_D = {gm_id:.1f}, "
          f"W = {width:.0f} um, C_in = {c_in * 1e15:.0f} fF")
    if c_in > C_IN_MAX:
        misses.append(f"g_m1 = {GM1_PLAN * 1e3:.0f} mS needs C_in = {c_in * 1e15:.0f} fF, "
                      f"over {C_IN_MAX * 1e15:.0f} fF")

    # M1 as built
    width1 = M1_CELLS * CELL_FINGERS * FINGER * 1e6
    density = ID1_PLAN * 1e6 / width1
    gm1 = lookup(nmos, "gm_us_um", "id_ua_um", density) * width1 * 1e-6
    vgs1 = lookup(nmos, "vgs_v", "id_ua_um", density)
    c_in1 = width1 * (lookup(nmos, "cgg_ff_um", "id_ua_um", density)
                      + lookup(nmos, "cgd_ff_um", "id_ua_um", density)) * 1e-15
    print(f"M1: {M1_CELLS} cells of {CELL_FINGERS} x {FINGER * 1e6:.0f} um ({width1:.0f} um) at "
          f"{ID1_PLAN * 1e3:.0f} mA: g_m1 = {gm1 * 1e3:.1f} mS, V_GS1 = {vgs1:.3f} V, C_in = {c_in1 * 1e15:.0f} fF")
    if c_in1 > C_IN_MAX:
        misses.append(f"M1 loads IN with {c_in1 * 1e15:.0f} fF, over {C_IN_MAX * 1e15:.0f} fF")

    # M2 cascode
    fingers2 = M2_CELLS * CELL_FINGERS
    density2 = ID1_PLAN / fingers2 / FINGER
    c_m2 = fingers2 * FINGER * 1e6 * lookup(nmos, "cdd_ff_um", "id_ua_um", density2) * 1e-15
    print(f"M2: {fingers2} fingers at {ID1_PLAN / fingers2 * 1e6:.0f} uA (replica {M2_FINGER_CURRENT * 1e6:.0f} uA), "
          f"{c_m2 * 1e15:.0f} fF on OUT")

    # load and R_D
    fingers_p = int(round(LOAD_CURRENT / LOAD_FINGER_CURRENT))
    load_density = LOAD_FINGER_CURRENT / FINGER
    gm_id_p = lookup(pmos, "gm_id_per_v", "id_ua_um", load_density)
    gm_p = gm_id_p * LOAD_CURRENT
    vdsat_p = lookup(pmos, "vdsat_v", "id_ua_um", load_density)
    c_p = fingers_p * FINGER * 1e6 * lookup(pmos, "cdd_ff_um", "id_ua_um", load_density) * 1e-15
    r_d = (VDD - V_OUT) / (ID1_PLAN - LOAD_CURRENT)
    print(f"load: {fingers_p} fingers ({LOAD_CURRENT * 1e3:.1f} mA), g_m/I_D = {gm_id_p:.1f}, "
          f"g_mP = {gm_p * 1e3:.1f} mS, V_DSsat = {vdsat_p:.2f} V, {c_p * 1e15:.0f} fF on OUT")
    print(f"R_D = {r_d:.0f} ohm for {(ID1_PLAN - LOAD_CURRENT) * 1e3:.1f} mA")
    if gm_p > 0.2 * gm1:
        misses.append(f"g_mP = {gm_p * 1e3:.1f} mS, over 0.2 g_m1 = {0.2 * gm1 * 1e3:.1f} mS")

    c_out = c_m2 + c_p + C_OUT_FIXED
    print(f"C_OUT = {c_out * 1e15:.0f} fF")
    if c_out > C_OUT_MAX:
        misses.append(f"C_OUT = {c_out * 1e15:.0f} fF, over {C_OUT_MAX * 1e15:.0f} fF")

    # feedback for a 50 ohm input
    r_load = r_d
    r_f = R_SOURCE * (1 + gm1 * r_load) - r_load
    gain = 1 - r_f / R_SOURCE
    r_g2 = r_f / (V_OUT / vgs1 - 1)
    print(f"R_F = {r_f:.0f} ohm for a 50 ohm input, A_v = {gain:.1f}, R_G2 = {r_g2:.0f} ohm for V_OUT = {V_OUT} V")
    for name, value, width_r in [("R_D", r_d, 8e-6), ("R_F", r_f, 2e-6), ("R_G2", r_g2, 0.5e-6)]:
        print(f"{name}: rppd w = {width_r * 1e6:g} um, l = {rppd_length(value, width_r) * 1e6:.2f} um")

    print("cannot meet:" if misses else "all targets met")
    for miss in misses:
        print(f"  {miss}")


if __name__ == "__main__":
    main()
