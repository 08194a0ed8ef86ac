#!/usr/bin/env python3
"""Draws lna_core from the SG13G2 PCells and writes build/gds/lna_core.gds."""
from pathlib import Path

from draw import box, column, dummies, grow, label, layout, METALS, middle, mim, resistor, ring, Row, shared, stack, via_pad, write

OUTPUT = Path("build/gds/lna_core.gds")

# hv devices of the protection: w um in ng fingers of 50 um
HV_W, HV_NG = 100, 2
NMOS_HV_L, PMOS_HV_L = 0.45, 0.4

# pad diodes (spice/esd_diodes.spice)
UP_COUNT, DN_COUNT = 27, 11

# rail clamp (spice/rail_clamp.spice)
CLAMP_COUNT, CLAMP_ROWS = 400, 3
INVERTERS = [(1, [2]), (10, [1]), (4, [50, 50])]  # nmos devices, pmos devices in each row
TRIGGER_R = (0.5, 385, 5)  # w, l, segments
HOLD1_R, HOLD2_R, GATE_R = (1, 38), (2, 7.5), (2, 7.5)
SMALL_C = 58
LARGE_C, HOLD2_COUNT, COUPLE_COUNT = 100, 6, 8
# The kit's MIM.g caps one cmim at 5625 um2, so each 100 x 100 um capacitor is two halves of
# 50 x 100 um, in the schematic as here.
HALF_W = LARGE_C / 2

# amplifier (spice/lna_amp.spice): RF cells of w um in ng fingers, rppd and cmim as w, l
M1_CELLS, M1_W, M1_NG = 20, 12, 6
M2_CELLS, M2_W, M2_NG = 6, 20, 10
MP_CELLS, MP_W, MP_NG = 6, 20, 10
LV_L = 0.13
R_F = (2, 4.0)
R_B = (0.5, 19.4)
C_C = (50, 50)
# rppd from IN to VSS, VDD or the VPU line as (net, w, l), None when the stage has none
R_PULL = ("VPU", 0.5, 15.4)

# C_B (spice/lna_core.spice), PAD on the top plate
CB_SIDE = 9.42

# 0.3 A wiring: widths of the buses
RAIL = 24.0
CT_BUS = 20.0
CLAMP_RAIL = 16.0
TRUNK = 20.0
STRAP = 20.0

# ohm per square, the kit's typical metal figures
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018, "tm2": 0.011}
PULSE = 0.3
DENSITY_BUDGET = 10.0  # mA/um in any one layer
PATHS = {"positive": [], "negative": []}


def wire(pulse, name, bottom, top, length, width, through=1.0, spread=0.0):
    """One piece of a pulse path, its layers in parallel. through is the share of the pulse that crosses
    its whole length, spread the share that enters or leaves it evenly along its length. The layers
    share the current as their sheet conductances, so the thickest carries the most."""
    layers = METALS[METALS.index(bottom):METALS.index(top) + 1]
    conductance = sum(1 / SHEET[layer] for layer in layers)
    ohms = abs(length) / width / conductance
    worst = max(layers, key=lambda layer: 1 / SHEET[layer])
    PATHS[pulse].append({"name": name, "layers": f"{layers[0]}-{layers[-1]}".upper(), "width": width, "length": abs(length),
                         "peak": through + spread, "drop": through + spread / 2, "ohms": ohms,
                         "worst": worst.upper(), "share": 1 / SHEET[worst] / conductance})


def report():
    worst_density = 0.0
    for pulse, pieces in PATHS.items():
        print(f"{pulse} pulse path, {PULSE} A")
        print(f"  {'piece':44s} {'layers':7s} {'width':>8s} {'length':>8s} {'peak':>7s} {'density':>22s} {'R':>9s} {'drop':>8s}")
        total = 0.0
        for piece in pieces:
            current = 1000 * PULSE * piece["peak"]
            density = current * piece["share"] / piece["width"]
            worst_density = max(worst_density, density)
            drop = 1000 * PULSE * piece["drop"] * piece["ohms"]
            total += drop
            print(f"  {piece['name']:44s} {piece['layers']:7s} {piece['width']:6.1f}um {piece['length']:6.1f}um"
                  f" {current:5.0f}mA {density:5.1f} mA/um in {piece['worst']:4s} {1000 * piece['ohms']:6.1f}mohm {drop:6.1f}mV")
        print(f"  total drop {total:.1f} mV")
    verdict = "within" if worst_density <= DENSITY_BUDGET else "OVER"
    print(f"worst current density {worst_density:.1f} mA/um, {verdict} the {DENSITY_BUDGET:.0f} mA/um budget")


def riser(cell, area, vdd_bottom, width=2.0):
    """A Metal3 strap from a Metal1 bar up into the VDD rail."""
    x, _ = middle(area)
    half = min(width, area[2] - area[0]) / 2
    stack(cell, "m1", "m3", (x - half, area[1], x + half, area[3]))
    box(cell, "m3", x - half, area[1], x + half, vdd_bottom + 1.0)


def vdd_strips(cell, bar, vdd_bottom):
    """Metal3 to TopMetal2 strips from a bar already stacked to Metal3 up into the VDD rail. Each stays
    under the 30 um slit width, and they stand 5 um apart because TM2.bR asks that of wide TopMetal2
    running side by side over 50 um."""
    count = int((bar[2] - bar[0] + 5.0) // (STRAP + 5.0)) + 1
    pitch = (bar[2] - bar[0] + 5.0) / count
    return [stack(cell, "m3", "tm2", (bar[0] + k * pitch, bar[1], bar[0] + (k + 1) * pitch - 5.0, vdd_bottom))
            for k in range(count)]


def ground(cell, area, rail_top):
    """A Metal3 strap from a Metal1 bar down into the VSS rail."""
    stack(cell, "m1", "m3", area)
    box(cell, "m3", area[0], rail_top - 1.0, area[2], area[3])


def amp(top, x, rail_top):
    """M1's cells in a row on the VSS rail, M2 on their drains and MP mirrored onto M2's drains, so that
    OUT runs between the NMOS stack and MP and MP's sources and well face the VDD strips. C_B, R_F and
    the pull resistor stand on the left between the IN hub and the OUT wire, C_C and R_B above them."""
    bar = 0.8
    m1_row = Row("m1", "nmos", [(M1_W, M1_NG)] * M1_CELLS, LV_L, gate="bar", outer="p", gap=1.3, bar=bar)
    m2_row = Row("m2", "nmos", [(M2_W, M2_NG)] * M2_CELLS, LV_L, gate="bar", bar=bar)
    mp_row = Row("mp", "pmos", [(MP_W, MP_NG)] * MP_CELLS, LV_L, gate="bar", outer="n", bar=bar)
    cc_w, cc_l = C_C

    # columns of the left part
    cursor = x + 1.0
    if R_PULL:
        pull_x = cursor
        cursor += R_PULL[1] + 3.0
    cc_x = cursor
    cb_x = cursor
    cursor += CB_SIDE + 2.6
    island_x = cursor + 1.5
    cursor += 5.0
    rf_w, rf_l = R_F
    rf_x = cursor + rf_w + 2.7
    jog_x = rf_x + 2 * rf_w + 3.7
    xm = jog_x + 3.0
    tab_x = cc_x + cc_w - 4.0
    rb_x = cc_x + cc_w + 2.1
    if not (cc_x + 0.5 < island_x - 1.5 and island_x + 1.5 < tab_x and jog_x + 2.0 < tab_x):
        raise ValueError("C_C is too narrow for the IN island and the gp tab")

    # NMOS stack and MP
    m1 = m1_row.place(top, xm, rail_top + 3.0)
    ground(top, (m1.extent[0] + 0.02, m1.extent[1] + 0.02, m1.extent[2] - 0.02, m1.down_bar[3]), rail_top)
    width = max(m2_row.right, mp_row.right)
    stack_x = max(xm + (m1_row.right - width) / 2, rb_x + R_B[0] + 3.0)
    m2 = m2_row.place(top, stack_x, m1.up_bar[3] + bar + 1.1)
    mp = mp_row.place(top, stack_x, m2.y + m2_row.height + mp_row.height + 0.6 + 2 * bar, mirror=True)
    stack(top, "m1", "m3", (min(m1.up_bar[0], m2.down_bar[0]), m1.up_bar[1], max(m1.up_bar[2], m2.down_bar[2]), m2.down_bar[3]))
    out = stack(top, "m1", "m2", shared(m2, mp))

    # The cells' own pSD would leave notches under 0.31 um (pSD.b) between them, so one pSD covers the row.
    box(top, "psd", mp.active[0] - 0.18, mp.active[1] - 0.3, mp.active[2] + 0.18, mp.active[3] + 0.3)
    supply = stack(top, "m1", "m3", (mp.extent[0] + 0.02, mp.down_bar[1], mp.extent[2] - 0.02, mp.extent[3] - 0.02))

    # IN hub and OUT wire
    gate = m1.gate_bar
    box(top, "m2", x + 1.0, gate[1], gate[0] + 0.5, gate[3])
    hub = box(top, "m2", x + 1.0, gate[1] - 0.4, xm - 0.5, gate[3])
    box(top, "m2", jog_x, out[1], out[0] + 0.5, out[3])

    # gp wire from MP's gate bar to C_C's tab
    gp = mp.gate_bar
    box(top, "m2", tab_x, gp[1], gp[0] + 0.5, gp[3])
    gp_wire = box(top, "m2", tab_x, gp[1], stack_x - 0.5, gp[1] + 1.0)

    # R_F and dummies
    rf_y = hub[3] + 2.0
    bottom, head = resistor(top, rf_x, rf_y, *R_F)
    dummies(top, rf_x, rf_y, *R_F, 1.5)
    box(top, "m1", bottom[0], hub[1], bottom[2], bottom[3])
    stack(top, "m1", "m2", (bottom[0], hub[1], bottom[2], hub[3]))
    head = stack(top, "m1", "m2", (head[0], head[1], head[2], head[3] + 0.5))
    box(top, "m2", head[0], head[1], jog_x + 1.0, head[3])
    box(top, "m2", jog_x, min(head[1], out[1]), jog_x + 1.0, max(head[3], out[3]))

    # pull resistor
    feeds = []
    vpu = None
    if R_PULL:
        net, w, l = R_PULL
        bottom, end = resistor(top, pull_x, hub[3] + 2.0, w, l)
        box(top, "m1", bottom[0] - 0.2, hub[1], bottom[2] + 0.2, bottom[3])
        stack(top, "m1", "m2", (bottom[0] - 0.2, hub[1], bottom[2] + 0.2, hub[3]))
        box(top, "m1", end[0] - 0.2, end[1], end[2] + 0.2, end[3] + 1.5)
        if net == "VSS":
            ground(top, (end[0] - 0.2, end[1], end[2] + 0.2, end[3] + 1.5), rail_top)
        elif net == "VDD":
            feeds.append((end[0] - 0.2, end[3] + 0.3, end[2] + 0.2, end[3] + 1.5))
        elif net == "VPU":
            vpu = stack(top, "m1", "m2", (end[0] - 0.2, end[3] + 0.3, end[2] + 0.2, end[3] + 1.5))
        else:
            raise ValueError(f"R_PULL goes to VSS, VDD or VPU, not {net}")

    # C_B, bottom plate down to the hub
    cb_y = hub[3] + 4.0
    _, plate = mim(top, cb_x, cb_y, CB_SIDE, CB_SIDE)
    box(top, "m5", cb_x + 1.0, hub[1], cb_x + 3.0, cb_y)
    stack(top, "m2", "m5", (cb_x + 1.0, hub[1], cb_x + 3.0, hub[3] + 1.0))

    # C_C, top plate down to the hub, bottom plate down to the gp wire
    cc_y = max(cb_y + CB_SIDE, head[3], gp_wire[3]) + 3.0
    mim(top, cc_x, cc_y, cc_w, cc_l)
    stack(top, "m2", "tm1", (island_x - 1.5, hub[1], island_x + 1.5, hub[1] + 3.0))
    box(top, "tm1", island_x - 1.5, hub[1], island_x + 1.5, cc_y + 2.0)
    stack(top, "m2", "m5", (tab_x, gp_wire[1], tab_x + 3.0, gp_wire[3]))
    box(top, "m5", tab_x, gp_wire[1], tab_x + 3.0, cc_y)

    # R_B beside C_C, VBP at its top
    rb_w, rb_l = R_B
    bottom, head = resistor(top, rb_x, gp_wire[3] + 1.5, rb_w, rb_l)
    box(top, "m1", bottom[0] - 0.2, gp_wire[1], bottom[2] + 0.2, bottom[3])
    stack(top, "m1", "m2", (bottom[0] - 0.2, gp_wire[1], bottom[2] + 0.2, gp_wire[3]))
    box(top, "m1", head[0] - 0.2, head[1], head[2] + 0.2, head[3] + 1.0)
    vbp = stack(top, "m1", "m2", (head[0] - 0.2, head[3] + 0.2, head[2] + 0.2, head[3] + 1.0))

    right = max(m1.extent[2], mp.extent[2] + 1.0)
    return {"in": hub, "out": out, "vbp": vbp, "vbc": m2.gate_bar, "gp": gp_wire, "pad": plate, "supply": supply,
            "vdd": feeds, "vpu": vpu, "right": right}


def diodes(top, x, rail_top):
    """D_dn on the VSS rail, the CT bus above it, D_up mirrored above the bus with its sources under VDD."""
    bar = 2.0
    dn_row = Row("d_dn", "nmosHV", [(HV_W, HV_NG)] * DN_COUNT, NMOS_HV_L, gate="tied", taps="p", bar=bar)
    up_row = Row("d_up", "pmosHV", [(HV_W, HV_NG)] * UP_COUNT, PMOS_HV_L, gate="tied", taps="n", bar=bar)
    edge = 2.3 + 0.8

    dn = dn_row.place(top, x + edge, rail_top + 0.5)
    outer = (dn.extent[0] - edge, dn.extent[1] - 1.8, dn.extent[2] + edge, dn.extent[3] + 1.8)
    ring(top, "p", *outer)
    ground(top, (outer[0] + 0.02, outer[1] + 0.02, outer[2] - 0.02, outer[1] + 0.78), rail_top)
    stack(top, "m1", "m3", dn.down_bar)

    y_up = dn.up_bar[1] + CT_BUS + 0.3 + up_row.height
    up = up_row.place(top, x + edge, y_up, mirror=True)
    well = (up.extent[0] - edge, up.extent[1] - 1.8, up.extent[2] + edge, up.extent[3] + 1.8)
    ring(top, "n", *well)
    box(top, "nwell", *grow(well, 0.7))
    stack(top, "m1", "m3", up.down_bar)
    stack(top, "m1", "m3", (well[0] + 0.02, well[3] - 0.78, well[2] - 0.02, well[3] - 0.02))

    # CT bus over both drain bars
    stack(top, "m1", "m3", dn.up_bar)
    stack(top, "m1", "m3", up.up_bar)
    ct = (min(dn.up_bar[0], up.up_bar[0]), dn.up_bar[1], max(dn.up_bar[2], up.up_bar[2]), up.up_bar[3])
    stack(top, "m3", "tm2", ct)
    return {"ct": ct, "vdd_bar": up.down_bar, "right": well[2] + 0.7, "dn": dn, "up": up}


def clamp(top, x, rail_top):
    """The clamp in rows of fingers between the VSS rail, a VDD rail, a VSS rail and the VDD rail on top.
    The middle VDD rail reaches its trunk on the left, the middle VSS rail its trunk on the right, and
    the gate strap stands between the rows and the VSS trunk."""
    bar = 2.0
    counts = [CLAMP_COUNT // CLAMP_ROWS + (k < CLAMP_COUNT % CLAMP_ROWS) for k in range(CLAMP_ROWS)]
    cells = {}
    for count in counts:
        if count not in cells:
            cells[count] = Row(f"clamp_{count}", "nmosHV", [(HV_W, HV_NG)] * count, NMOS_HV_L, gate="bar", taps="p", bar=bar)
    left = x + TRUNK + 3.0
    placed = column(top, [cells[count] for count in counts], left, rail_top + 0.5, [CLAMP_RAIL] * (CLAMP_ROWS - 1))
    right = max(p.extent[2] for p in placed)

    for p in placed:
        stack(top, "m1", "m3", p.up_bar)
        stack(top, "m1", "m3", p.down_bar)
    rails = [shared(a, b) for a, b in zip(placed, placed[1:])]
    vdd_rails = [r for r, p in zip(rails, placed) if not p.mirror]
    vss_rails = [r for r, p in zip(rails, placed) if p.mirror]
    for area in rails:
        stack(top, "m3", "tm2", area)

    strap_x = right + 2.0
    vss_trunk = (strap_x + 4.0, 0.0, strap_x + 4.0 + TRUNK, max(a[3] for a in vss_rails))
    vdd_trunk = (x, min(a[1] for a in vdd_rails), x + TRUNK)
    for area in vdd_rails:
        stack(top, "m3", "tm2", (x + TRUNK, area[1], area[0], area[3]))
    for area in vss_rails:
        stack(top, "m3", "tm2", (area[2], area[1], vss_trunk[0], area[3]))

    # gate strap
    gates = [p.gate_bar for p in placed]
    for g in gates:
        box(top, "m2", g[2] - 0.5, g[1], strap_x + 1.0, g[3])
    strap = (strap_x, min(g[1] for g in gates), strap_x + 1.0, max(g[3] for g in gates))
    return {"placed": placed, "vdd_rails": vdd_rails, "vss_rails": vss_rails, "vdd_trunk": vdd_trunk, "vss_trunk": vss_trunk,
            "strap": strap, "right": vss_trunk[2], "top": placed[-1].up_bar[3]}


def inverter(top, k, x, rail_top, n_count, p_counts):
    """An nmos row on the VSS rail and pmos rows above it: the first mirrored onto the nmos drains, a
    second one on the first one's sources. The output strap is on the left, the input strap on the
    right."""
    bar = 0.8 if len(p_counts) == 1 else 2.0
    rows = [Row(f"inv{k}_n", "nmosHV", [(HV_W, HV_NG)] * n_count, NMOS_HV_L, gate="bar", taps="p", bar=bar)]
    rows += [Row(f"inv{k}_p{j}", "pmosHV", [(HV_W, HV_NG)] * count, PMOS_HV_L, gate="bar", taps="n", bar=bar)
             for j, count in enumerate(p_counts)]
    placed = column(top, rows, x, rail_top + 2.0, [2 * bar + 1.2, bar])
    n, p = placed[0], placed[1]
    ground(top, n.down_bar, rail_top)
    outs = [shared(n, p)]
    stack(top, "m1", "m2", outs[0])
    if len(placed) > 2:
        outs.append(placed[2].up_bar)
        stack(top, "m1", "m2", outs[1])
        box(top, "nwell", p.extent[0] - 1.0, p.active[1] - 1.0, p.extent[2] + 1.0, placed[2].active[3] + 1.0)
    right = max(q.extent[2] for q in placed)

    # output strap
    output = box(top, "m2", x - 2.0, outs[0][1], x - 1.0, outs[-1][3])
    for area in outs:
        box(top, "m2", x - 2.0, area[1], area[0] + 0.5, area[3])

    # input strap
    strap_x = right + 1.5
    pads = []
    for q in placed:
        g = q.gate_bar
        box(top, "m2", g[2] - 0.5, g[1], strap_x + 0.8, g[3])
        pads.append(via_pad(top, "m2", "m3", strap_x + 0.4, middle(g)[1]))
    strap = box(top, "m3", strap_x, min(pad[1] for pad in pads), strap_x + 0.8, max(pad[3] for pad in pads))

    # sources up to VDD
    if len(placed) > 2:
        # the shared source bar leaves on the right, under the input strap
        vdd = shared(p, placed[2])
        feed_x = strap_x + 3.0
        box(top, "m1", vdd[2] - 0.5, vdd[1], feed_x + 1.0, vdd[3])
        feeds = [(feed_x - 1.0, vdd[1], feed_x + 1.0, vdd[3])]
        right_edge = feed_x + 1.0
    else:
        feeds = [p.down_bar]
        right_edge = strap[2]
    return {"output": output, "outs": outs, "strap": strap, "pads": pads, "feeds": feeds, "right": right_edge}


def trigger(top, x, rail_top):
    """rgate, then the inverters from the clamp outwards (last stage first) with rhold2 and rhold1
    between them, then the rppd chain of the trigger. Every stage's output runs left on Metal2 to
    the next stage's input strap."""
    rgate_x = x + 2.0
    rgate_y = rail_top + 70.0
    rgate = resistor(top, rgate_x, rgate_y, *GATE_R)
    cursor = rgate_x + GATE_R[0] + 4.0

    stages = {}
    for k in (3, 2, 1):
        n_count, p_counts = INVERTERS[k - 1]
        stages[k] = inverter(top, k, cursor, rail_top, n_count, p_counts)
        cursor = stages[k]["right"] + (12.0 if k > 1 else 3.0)

    # rgate ends
    box(top, "m1", rgate[0][0], rail_top + 2.0, rgate[0][2], rgate[0][3])
    ground(top, (rgate[0][0], rail_top + 2.0, rgate[0][2], rail_top + 3.5), rail_top)
    link = (rgate[1][0], rgate[1][1], stages[3]["output"][0] + 0.5, rgate[1][3] + 0.7)
    box(top, "m1", rgate[1][0], rgate[1][1], rgate[1][2], link[3])
    stack(top, "m1", "m2", (rgate[1][0], rgate[1][3] - 0.1, rgate[1][2], link[3]))
    box(top, "m2", rgate[1][0], rgate[1][3] - 0.1, link[2], link[3])

    # stage1 and stage2 wires
    wires = {}
    for k, target in ((2, 3), (1, 2)):
        out = stages[k]["outs"][0]
        strap = stages[target]["strap"]
        y = middle(out)[1]
        wires[k] = box(top, "m2", strap[0], y - 0.4, stages[k]["output"][2], y + 0.4)
        via_pad(top, "m2", "m3", middle(strap)[0], y)
    feeds = []
    for k in (3, 2, 1):
        feeds += stages[k]["feeds"]

    # rhold2 over the stage2 wire
    hold2_x = stages[2]["output"][0] - 5.0
    stage2 = wires[2]
    bottom, head = resistor(top, hold2_x, stage2[3] + 2.0, *HOLD2_R)
    box(top, "m1", bottom[0], stage2[1], bottom[2], bottom[3])
    stack(top, "m1", "m2", (bottom[0], stage2[1], bottom[2], stage2[3]))
    box(top, "m1", head[0], head[1], head[2], head[3] + 1.5)
    feeds.append((head[0], head[3] + 0.2, head[2], head[3] + 1.5))

    # rhold1 under the stage1 wire
    hold1_x = stages[1]["output"][0] - 5.0
    stage1 = wires[1]
    bottom, head = resistor(top, hold1_x, stage1[1] - 2.0 - HOLD1_R[1], *HOLD1_R)
    box(top, "m1", head[0], head[1], head[2], stage1[3])
    stack(top, "m1", "m2", (head[0], stage1[1], head[2], stage1[3]))
    box(top, "m1", bottom[0], rail_top + 2.0, bottom[2], bottom[3])
    ground(top, (bottom[0], rail_top + 2.0, bottom[2], rail_top + 3.5), rail_top)

    # trigger chain, sense end first
    w, l, segments = TRIGGER_R
    length = l / segments
    pitch = w + 1.8
    sense = stages[1]["strap"]
    x0, y0 = cursor + 2.0, rail_top + 6.0
    heads = [resistor(top, x0 + i * pitch, y0, w, length) for i in range(segments)]
    for i in range(segments - 1):
        a, b = heads[i][(i + 1) % 2], heads[i + 1][(i + 1) % 2]
        box(top, "m1", a[0], a[1], b[2], b[3])
    first = heads[0][0]
    box(top, "m1", first[0], y0 - 2.5, first[2], first[3])
    pad = via_pad(top, "m1", "m3", x0 + w / 2, y0 - 2.1)
    box(top, "m3", sense[0], pad[1], pad[2], pad[3])
    box(top, "m3", sense[0], pad[1], sense[2], sense[3])
    last = heads[-1][1] if segments % 2 else heads[-1][0]
    box(top, "m1", last[0], last[1], last[2], last[3] + 1.5)
    feeds.append((last[0], last[3] + 0.2, last[2] + 0.3, last[3] + 1.5))
    return {"stages": stages, "feeds": feeds, "right": x0 + segments * pitch,
            "output": stages[3]["output"]}


def caps_above(top, x_gate, x_stage1, rail_top):
    """Above the VDD rail: the coupling halves with their top plates on the rail and their bottom plates
    joined into one gate plate, and hold1 beside them. Each bottom plate comes down to Metal2 at the
    net's riser."""
    y = rail_top + 6.0
    pitch = HALF_W + 1.2
    count = 2 * COUPLE_COUNT
    hx = x_stage1 - SMALL_C + 6.0

    # The gate riser lands beside one half's plate tab, and as many halves as fit go right of it.
    after = int((hx - 3.6 - (x_gate + 2.5)) // pitch)
    x0 = x_gate - (count - 1 - after) * pitch - HALF_W + 2.5
    for i in range(count):
        cx = x0 + i * pitch
        mim(top, cx, y, HALF_W, LARGE_C)
        box(top, "tm1", cx + 15.0, rail_top - 2.0, cx + HALF_W - 15.0, y + 2.0)
    gate = (x_gate - 1.5, rail_top + 1.5, x_gate + 1.5, y - 0.6)
    box(top, "m5", *gate)
    stack(top, "m2", "m5", (gate[0], gate[1], gate[2], gate[1] + 3.0))

    if hx < x0 + count * pitch + 3.0:
        raise ValueError("hold1 overlaps the coupling capacitors")
    mim(top, hx, y, SMALL_C, SMALL_C)
    box(top, "tm1", hx + 15.0, rail_top - 2.0, hx + 35.0, y + 2.0)
    stage1 = (x_stage1 - 1.5, rail_top + 1.5, x_stage1 + 1.5, y - 0.6)
    box(top, "m5", *stage1)
    stack(top, "m2", "m5", (stage1[0], stage1[1], stage1[2], stage1[1] + 3.0))
    return {"gate": gate, "stage1": stage1}


def caps_below(top, x_stage2, x_sense, rail_bottom):
    """Below the VSS rail: the hold2 halves and the trigger capacitor, their bottom plates tied up
    into the rail. The hold2 top plates are joined by a TopMetal1 band. Each top plate net reaches
    Metal2 on an island between the capacitors and the rail."""
    y_top = rail_bottom - 7.0
    pitch = HALF_W + 1.2
    count = 2 * HOLD2_COUNT
    x0 = x_stage2 - (count - 1) * pitch - HALF_W + 2.5
    y = y_top - LARGE_C
    for i in range(count):
        cx = x0 + i * pitch
        mim(top, cx, y, HALF_W, LARGE_C)
        if i < count - 1:
            box(top, "m5", cx + 10.0, y_top, cx + 30.0, rail_bottom + 1.0)
    box(top, "tm1", x0 + 1.0, y + 45.0, x0 + (count - 1) * pitch + HALF_W - 1.0, y + 55.0)

    def island(x):
        """TopMetal1 tab from the plate below up to a pad, and the pad's via stack down to Metal2."""
        pad = (x - 1.5, y_top + 1.5, x + 1.5, y_top + 4.5)
        stack(top, "m2", "tm1", pad)
        box(top, "tm1", x - 1.5, y_top - 3.0, x + 1.5, pad[3])
        return pad

    stage2 = island(x_stage2)
    sx = x_sense - SMALL_C + 6.0
    if sx < x0 + count * pitch + 3.0:
        raise ValueError("the trigger capacitor overlaps hold2")
    mim(top, sx, y_top - SMALL_C, SMALL_C, SMALL_C)
    box(top, "m5", sx + 20.0, y_top, sx + 40.0, rail_bottom + 1.0)
    sense = island(x_sense)
    return {"stage2": stage2, "sense": sense}


def build():
    top = layout.create_cell("lna_core")
    rail_top = RAIL

    a = amp(top, 0, rail_top)
    d = diodes(top, a["right"] + 6.0, rail_top)
    c = clamp(top, d["right"] + 6.0, rail_top)
    t = trigger(top, c["right"] + 1.0, rail_top)
    vdd_bottom = c["top"] + 1.0
    width = t["right"] + 4.0
    stack(top, "m3", "tm2", (0, 0, width, rail_top))
    vdd = stack(top, "m3", "tm2", (0, vdd_bottom, width, vdd_bottom + RAIL))

    # clamp into both rails
    stack(top, "m3", "tm2", (c["placed"][-1].up_bar[0], c["placed"][-1].up_bar[1], c["placed"][-1].up_bar[2], vdd_bottom))
    vdd_trunk = (*c["vdd_trunk"], vdd_bottom)
    stack(top, "m3", "tm2", vdd_trunk)
    vss_trunk = (c["vss_trunk"][0], rail_top, c["vss_trunk"][2], c["vss_trunk"][3])
    stack(top, "m3", "tm2", vss_trunk)

    # D_up's and MP's sources up to the VDD rail
    bar = d["vdd_bar"]
    strips = vdd_strips(top, bar, vdd_bottom)
    vdd_strips(top, a["supply"], vdd_bottom)

    # small supplies
    for area in a["vdd"] + t["feeds"]:
        riser(top, area, vdd_bottom)

    # last stage to the clamp's gate strap
    output = t["output"]
    box(top, "m2", c["strap"][0], output[1], output[0] + 0.5, output[1] + 1.0)

    # capacitor banks and their risers
    stages = t["stages"]
    x_gate = middle(c["strap"])[0]
    x_stage1 = middle(stages[2]["strap"])[0]
    above = caps_above(top, x_gate, x_stage1, vdd_bottom + RAIL)
    box(top, "m2", c["strap"][0], c["strap"][1], c["strap"][2], above["gate"][1] + 2.0)
    pad = stages[2]["pads"][-1]
    box(top, "m2", x_stage1 - 0.5, pad[1], x_stage1 + 0.5, above["stage1"][1] + 2.0)
    x_stage2 = middle(stages[3]["strap"])[0]
    x_sense = middle(stages[1]["strap"])[0]
    below = caps_below(top, x_stage2, x_sense, 0.0)
    for k, island in ((3, below["stage2"]), (1, below["sense"])):
        pad = stages[k]["pads"][0]
        box(top, "m2", middle(pad)[0] - 0.5, island[1] + 1.0, middle(pad)[0] + 0.5, pad[3])

    # ports
    ct = d["ct"]
    label(top, "CT", "tm2", (ct[0], ct[1], ct[0] + 10.0, ct[3]))
    dn = d["dn"]
    port = middle(dn.extent)[0]
    label(top, "VSS", "tm2", (port - 10.0, 0, port + 10.0, rail_top))
    label(top, "VDD", "tm2", (middle(bar)[0] - 10.0, vdd[1], middle(bar)[0] + 10.0, vdd[3]))
    label(top, "PAD", "tm1", a["pad"])
    label(top, "IN", "m2", a["in"])
    label(top, "OUT", "m2", a["out"])
    label(top, "VBP", "m2", a["vbp"])
    label(top, "VBC", "m2", a["vbc"])
    if a["vpu"]:
        label(top, "VPU", "m2", a["vpu"])
    label(top, "xamp.gp", "m2", a["gp"], pin=False)

    paths(a, d, c, vdd_bottom, vdd_trunk, vss_trunk, strips, port)
    return top


def paths(a, d, c, vdd_bottom, vdd_trunk, vss_trunk, strips, port):
    """The pieces of both pulse paths, measured on what build() drew."""
    up, dn, ct = d["up"], d["dn"], d["ct"]
    rows = len(c["placed"])
    per_row = 1 / rows
    height = ct[3] - ct[1]

    # +0.3 A: CT, D_up, VDD rail, clamp, VSS rail to the VSS port
    wire("positive", "CT bus along D_up, fed at its left end", "m3", "tm2", up.extent[2] - ct[0], height, through=0, spread=1)
    strip_width = sum(s[2] - s[0] for s in strips)
    wire("positive", "D_up strips up to the VDD rail", "m3", "tm2", vdd_bottom + RAIL / 2 - middle(up.down_bar)[1], strip_width)
    wire("positive", "VDD rail, D_up to the VDD trunk", "m3", "tm2", middle(vdd_trunk)[0] - middle(up.extent)[0], RAIL)
    wire("positive", "VDD trunk down to the clamp's VDD rail", "m3", "tm2", vdd_bottom - middle(c["vdd_rails"][0])[1],
         TRUNK, through=per_row * 2)
    top_row = c["placed"][-1]
    wire("positive", "VDD rail along the clamp's top row", "m3", "tm2", top_row.extent[2] - vdd_trunk[2], RAIL,
         through=0, spread=per_row)
    rail = c["vdd_rails"][0]
    wire("positive", "clamp VDD rail between rows 1 and 2", "m3", "tm2", rail[2] - vdd_trunk[2], rail[3] - rail[1],
         through=0, spread=2 * per_row)
    rail = c["vss_rails"][0]
    wire("positive", "clamp VSS rail between rows 2 and 3", "m3", "tm2", vss_trunk[0] - rail[0], rail[3] - rail[1],
         through=0, spread=2 * per_row)
    wire("positive", "VSS trunk down to the VSS rail", "m3", "tm2", middle(rail)[1] - RAIL / 2, TRUNK, through=2 * per_row)
    first = c["placed"][0]
    wire("positive", "VSS rail under the clamp to its left end", "m3", "tm2", middle(vss_trunk)[0] - first.extent[0], RAIL,
         through=2 * per_row, spread=per_row)
    wire("positive", "VSS rail, the clamp to the VSS port", "m3", "tm2", first.extent[0] - port, RAIL)

    # -0.3 A: the VSS port, D_dn, CT
    wire("negative", "VSS rail, the VSS port along D_dn", "m3", "tm2", (dn.extent[2] - dn.extent[0]) / 2, RAIL,
         through=0, spread=0.5)
    wire("negative", "CT bus along D_dn, fed at its left end", "m3", "tm2", dn.extent[2] - ct[0], height, through=0, spread=1)


if __name__ == "__main__":
    write(build(), OUTPUT)
    report()
