#!/usr/bin/env python3
"""Draws decap from the SG13G2 PCells and writes build/gds/decap.gds."""
from pathlib import Path

from draw import box, label, layout, mim, resistor, stack, tap, write

OUTPUT = Path("build/gds/decap.gds")

# spice/decap.spice: four branches, each an rppd in series with two cmim halves
BRANCHES = 4
# MIM.g caps one cmim at 5625 um2, so each 86 x 86 um capacitor is two halves of 43 x 86 um.
HALF_W, HALF_L = 43.0, 86.0
R_DAMP = (20.0, 1.5)

RAIL = 20.0
MARGIN = 2.0
COLUMN_GAP = 3.0
HALF_GAP = 2.0
# MIM to the VSS rail, clear of the rail's TopMetal1 (TM1.b and MIM.e)
CAP_CLEARANCE = 3.0


def branch(top, x, y):
    """One column from the VSS rail's top edge at y: the two halves with their Metal5 bottom plates
    joined down into the rail, their top plates bridged on TopMetal1, and the rppd above them. Returns
    the resistor's top head."""
    lower = y + CAP_CLEARANCE
    upper = lower + HALF_L + HALF_GAP
    mim(top, x, lower, HALF_W, HALF_L)
    mim(top, x, upper, HALF_W, HALF_L)
    box(top, "m5", x - 0.6, y - 1.0, x + HALF_W + 0.6, lower)
    box(top, "m5", x - 0.6, lower + HALF_L, x + HALF_W + 0.6, upper)
    box(top, "tm1", x + 5.0, lower + HALF_L - 1.0, x + HALF_W - 5.0, upper + 1.0)

    # top plate up to the rppd's bottom head
    w, l = R_DAMP
    centre = x + HALF_W / 2
    cap_top = upper + HALF_L
    pad = stack(top, "m1", "tm1", (centre - w / 2, cap_top + 3.0, centre + w / 2, cap_top + 7.0))
    box(top, "tm1", pad[0], cap_top - 2.0, pad[2], pad[3])
    bottom, head = resistor(top, centre - w / 2, pad[3] + 0.6, w, l)
    box(top, "m1", bottom[0], pad[1], bottom[2], bottom[3])
    return head


def build():
    top = layout.create_cell("decap")
    width = 2 * MARGIN + BRANCHES * HALF_W + (BRANCHES - 1) * COLUMN_GAP

    # VSS rail with the substrate tie under it
    vss = stack(top, "m1", "tm2", (0, 0, width, RAIL))
    tap(top, "p", 1.0, 1.0, width - 1.0, 2.0)

    heads = [branch(top, MARGIN + k * (HALF_W + COLUMN_GAP), RAIL) for k in range(BRANCHES)]

    # VDD rail over the rppd heads
    rail_bottom = heads[0][3] + 2.0
    vdd = stack(top, "m1", "tm2", (0, rail_bottom, width, rail_bottom + RAIL))
    for head in heads:
        box(top, "m1", head[0], head[1], head[2], rail_bottom + 1.0)

    label(top, "VDD", "tm2", (width / 2 - 10.0, vdd[1], width / 2 + 10.0, vdd[3]))
    label(top, "VSS", "tm2", (width / 2 - 10.0, vss[1], width / 2 + 10.0, vss[3]))
    return top


if __name__ == "__main__":
    write(build(), OUTPUT)
