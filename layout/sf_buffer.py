#!/usr/bin/env python3
"""Draws sf_buffer from the SG13G2 PCells and writes build/gds/sf_buffer.gds."""
from pathlib import Path

from draw import box, dummies, grow, label, layout, mim, pcell, resistor, ring, Row, stack, write

OUTPUT = Path("build/gds/sf_buffer.gds")

# follower M5: RF cells of w um in ng fingers, in one isolbox
M5_CELLS, M5_W, M5_NG = 9, 20, 10
LV_L = 0.13
# tail M6: one device of w um in ng fingers
M6_W, M6_NG, M6_L = 360, 90, 0.5

# rppd and cmim as w, l
R_G = (0.5, 22)
R_D = (2, 0.8)
C_I = (50, 50)
# The kit's MIM.g caps one cmim at 5625 um2, so C_O (86 x 86 um) is two halves of 43 x 86 um.
C_O_HALF = (43, 86)
C_O_COUNT = 2

# pad diodes at OUT, devices of w um in ng fingers of 50 um (spice/sf_buffer.spice)
HV_W, HV_NG = 100, 2
NMOS_HV_L, PMOS_HV_L = 0.45, 0.4
UP_COUNT, DN_COUNT = 2, 1

# isolbox: ring width of the PCell and the room between its inner edge and the row
WELL = 1.05
MARGIN = 1.0

RAIL = 10.0
# 5 mA over a 1 um bar is 5 mA/um, under the 10 mA/um budget
BAR = 1.0
STRAP = 4.0


def straps(top, bar, y, count):
    """Metal1 to Metal3 straps from a bar to a rail edge at y, spread along the bar."""
    stack(top, "m1", "m3", bar)
    pitch = (bar[2] - bar[0] - STRAP) / (count - 1)
    for k in range(count):
        x = bar[0] + k * pitch
        box(top, "m3", x, min(bar[1], y), x + STRAP, max(bar[3], y))


def diodes(top, x, vss_top, vdd_bottom):
    """D_up hangs mirrored from the VDD rail with its sources and ring under it, D_dn stands on the VSS
    rail beside it, and their drain bars face each other at mid-height on the OUT bus."""
    bar = 2.0
    edge = 3.1
    up_row = Row("d_up", "pmosHV", [(HV_W, HV_NG)] * UP_COUNT, PMOS_HV_L, gate="tied", taps="n", bar=bar)
    dn_row = Row("d_dn", "nmosHV", [(HV_W, HV_NG)] * DN_COUNT, NMOS_HV_L, gate="tied", taps="p", bar=bar)

    up = up_row.place(top, x + 0.7 + edge, vdd_bottom - 0.5, mirror=True)
    well = (up.extent[0] - edge, up.extent[1] - 1.8, up.extent[2] + edge, up.extent[3] + 1.8)
    ring(top, "n", *well)
    box(top, "nwell", *grow(well, 0.7))
    stack(top, "m1", "m3", up.down_bar)
    stack(top, "m1", "m3", (well[0] + 0.02, well[3] - 0.78, well[2] - 0.02, well[3] - 0.02))

    dn = dn_row.place(top, well[2] + 0.7 + 2.0 + edge, vss_top + 0.5)
    outer = (dn.extent[0] - edge, dn.extent[1] - 1.8, dn.extent[2] + edge, dn.extent[3] + 1.8)
    ring(top, "p", *outer)
    stack(top, "m1", "m3", dn.down_bar)
    stack(top, "m1", "m3", (outer[0] + 0.02, outer[1] + 0.02, outer[2] - 0.02, outer[1] + 0.78))

    # OUT bus over both drain bars
    stack(top, "m1", "m3", up.up_bar)
    stack(top, "m1", "m3", dn.up_bar)
    bus = stack(top, "m3", "tm1", (up.up_bar[0], up.up_bar[1], dn.up_bar[2], dn.up_bar[3]))
    return bus, outer[2]


def build():
    top = layout.create_cell("sf_buffer")
    y0 = RAIL + 3.0

    # left column: R_G low, C_I above the g wire
    rg_w, rg_l = R_G
    ci_w, ci_l = C_I
    ci_x = 3.0
    rg_x = ci_x + ci_w - 6.0
    rg_y = y0 + 1.0
    vbsf_head, g_head = resistor(top, rg_x, rg_y, rg_w, rg_l)
    dummies(top, rg_x, rg_y, rg_w, rg_l, 1.5)

    # M5 row in its isolbox over M6, both centred in one column
    m5_row = Row("m5", "nmos", [(M5_W, M5_NG)] * M5_CELLS, LV_L, gate="bar", taps="p", bar=BAR)
    m6_row = Row("m6", "nmos", [(M6_W, M6_NG)], M6_L, gate="bar", outer="p", bar=BAR)
    x_dev = ci_x + ci_w + 6.0
    inner = (m5_row.right - m5_row.left + 2 * MARGIN, m5_row.extent[3] - m5_row.extent[1] + 2 * MARGIN)
    size = [round(side + 2 * WELL, 2) for side in inner]
    column = max(size[0], m6_row.right)
    box_x = x_dev + (column - size[0]) / 2 + WELL
    # R_G and its dummies' taps stay under the g wire, which runs level with M5's gate bar
    box_y = rg_y + rg_l + 4.0 + m5_row.extent[1] - MARGIN
    pcell(top, "isolbox", box_x, box_y, l=size[0], w=size[1], cont_ring="O")
    m5 = m5_row.place(top, box_x + MARGIN - m5_row.left, box_y + MARGIN - m5_row.extent[1])
    ring_bottom = box_y - WELL

    # M6 below the box, its drains on the S bus
    m6 = m6_row.place(top, x_dev + (column - m6_row.right) / 2, ring_bottom - 0.5 - BAR - m6_row.extent[3])
    bus = (min(m6.up_bar[0], box_x - WELL), m6.up_bar[1], x_dev + column + 2.0, m6.up_bar[3] + BAR)
    stack(top, "m1", "m3", bus)

    # M5's sources down across the ring to the bus, which also ties the ring and taps to S
    source = m5.down_bar
    for k in range(5):
        x = source[0] + k * (source[2] - source[0] - 2.0) / 4
        box(top, "m1", x, bus[3] - 0.5, x + 2.0, source[3])

    # rails, VDD to M5's drains and VSS to M6's sources
    co_w, co_l = C_O_HALF
    co_x = bus[2] + 3.0
    pitch = co_w + 1.6
    vdd_y = y0 + co_l + 1.2 + 3.0
    out_bus, diodes_right = diodes(top, co_x + C_O_COUNT * pitch, RAIL, vdd_y)
    width = diodes_right + 2.0
    stack(top, "m3", "tm2", (0, 0, width, RAIL))
    vdd = stack(top, "m3", "tm2", (0, vdd_y, width, vdd_y + RAIL))
    straps(top, m5.up_bar, vdd_y + 1.0, 5)
    ground = (m6.extent[0] + 0.02, m6.extent[1] + 0.02, m6.extent[2] - 0.02, m6.down_bar[3])
    straps(top, ground, RAIL - 1.0, 6)

    # gi wire from C_I's bottom plate and R_G to R_D, g wire from R_D to M5's gates
    gate = m5.gate_bar
    tab_x = ci_x + 30.0
    rd_w, rd_l = R_D
    rd_x = rg_x + 6.0
    rd_y = gate[1] - 0.28 - 2.0 - rd_l - 0.43
    rd_bottom, rd_head = resistor(top, rd_x, rd_y, rd_w, rd_l)
    g_wire = box(top, "m2", tab_x, gate[1] - 0.28, rd_x + rd_w - 0.2, gate[3] + 0.28)
    box(top, "m1", rd_head[0] - 0.2, rd_head[1], rd_head[2] + 0.2, g_wire[3])
    stack(top, "m1", "m2", (rd_head[0] - 0.2, g_wire[1], rd_head[2] + 0.2, g_wire[3]))
    jog = rd_x + rd_w + 1.2
    box(top, "m1", rd_bottom[0] - 0.2, rd_bottom[1], jog + 1.0, rd_bottom[3])
    box(top, "m1", jog, rd_bottom[1], jog + 1.0, gate[3] + 0.28)
    gate_wire = box(top, "m2", jog, gate[1] - 0.28, box_x - WELL - 0.5, gate[3] + 0.28)
    stack(top, "m1", "m2", (jog, gate_wire[1], jog + 1.0, gate_wire[3]))
    box(top, "m2", box_x - WELL - 1.0, gate[1], gate[0] + 0.5, gate[3])
    box(top, "m1", g_head[0] - 0.2, g_head[1], g_head[2] + 0.2, g_wire[3])
    stack(top, "m1", "m2", (g_head[0] - 0.2, g_wire[1], g_head[2] + 0.2, g_wire[3]))
    ci_y = g_wire[3] + 2.6
    _, ci_plate = mim(top, ci_x, ci_y, ci_w, ci_l)
    box(top, "m5", tab_x, g_wire[1], tab_x + 3.0, ci_y)
    stack(top, "m2", "m5", (tab_x, g_wire[1], tab_x + 3.0, g_wire[3]))

    # VBSF from R_G's far end
    box(top, "m1", vbsf_head[0] - 0.2, vbsf_head[1] - 1.2, vbsf_head[2] + 0.2, vbsf_head[3])
    pad = stack(top, "m1", "m2", (vbsf_head[0] - 0.2, vbsf_head[1] - 1.2, vbsf_head[2] + 0.2, vbsf_head[1] - 0.4))
    vbsf = box(top, "m2", 0.5, pad[1], pad[2], pad[3])

    # VBN from M6's gate bar, left into the gap beside the box
    vbn = box(top, "m2", x_dev - 3.0, m6.gate_bar[1], m6.gate_bar[0] + 0.5, m6.gate_bar[3])

    # C_O halves, bottom plates joined on S, top plates joined on OUT
    # The bottom plates' substrate capacitance goes on S, which M5 drives from about 1/g_m5 (30 ohm),
    # rather than on OUT, which sees the 50 ohm load.
    co_y = y0 + 0.6
    plates = [mim(top, co_x + k * pitch, co_y, co_w, co_l)[1] for k in range(C_O_COUNT)]
    # TM1.b asks 1.64 um between the top plates, so the halves stand apart and their bottom plates are bridged.
    for k in range(1, C_O_COUNT):
        box(top, "m5", co_x + k * pitch - 1.0, co_y - 0.6, co_x + k * pitch - 0.5, co_y + co_l + 0.6)
    stack(top, "m3", "m5", (bus[2] - 2.0, bus[1], bus[2], bus[3]))
    box(top, "m5", bus[2] - 2.0, bus[1], co_x, bus[3])
    out = box(top, "tm1", plates[0][0], co_y + co_l / 2 - 5.0, out_bus[0] + 1.0, co_y + co_l / 2 + 5.0)

    # ports
    label(top, "VSS", "tm2", (0, 0, 10.0, RAIL))
    label(top, "VDD", "tm2", (0, vdd[1], 10.0, vdd[3]))
    label(top, "IN", "tm1", ci_plate)
    label(top, "OUT", "tm1", out)
    label(top, "VBSF", "m2", vbsf)
    label(top, "VBN", "m2", vbn)
    label(top, "gi", "m2", g_wire, pin=False)
    label(top, "g", "m2", gate_wire, pin=False)
    label(top, "s", "m3", bus, pin=False)
    return top


if __name__ == "__main__":
    write(build(), OUTPUT)
