#!/usr/bin/env python3
"""Draws lna_core from the SG13G2 PCells and writes build/gds/lna_core.gds."""
import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

OUTPUT = Path("build/gds/lna_core.gds")

# pad diodes (spice/esd_diodes.spice): devices of w um with ng fingers
UP_COUNT, UP_W, UP_NG, UP_L = 28, 100, 2, 0.4
DN_COUNT, DN_W, DN_NG, DN_L = 10, 100, 2, 0.45

# rail clamp (spice/rail_clamp.spice)
CLAMP_W, CLAMP_NG, CLAMP_L = 5000, 500, 0.45
CLAMP_SEGMENT_NG = 20
CLAMP_ROWS = 5
TRIGGER_R_W, TRIGGER_R_L, TRIGGER_R_SEGMENTS = 0.5, 385, 7
TRIGGER_C_SIDE = 58
INVERTERS = [  # (nmos w, ng), (pmos w, ng), hv lengths as the clamp and D_up
    ((4, 1), (20, 2)),
    ((80, 8), (20, 2)),
    ((100, 10), (400, 40)),
]

# amplifier (spice/lna_amp.spice)
M1_CELLS, M1_W, M1_NG = 13, 40, 20
M2_CELLS, M2_W, M2_NG = 4, 40, 20
LV_L = 0.13
LOAD_W, LOAD_NG, LOAD_L = 160, 80, 0.13
R_D = (8, 9)
R_F = (2, 6)
R_G2 = (0.5, 8)

# C_B (spice/lna_core.spice), PAD on the top plate
CB_SIDE = 9.53

# 0.3 A wiring: width of every bus layer
CT_BUS = 10.0
RAIL = 20.0
TRUNK = 20.0
CLAMP_RAIL = 10.0
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "substrate": (40, 0), "tgo": (44, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# via: (size, space, enclosure below, enclosure above)
VIAS = {
    "v1": (0.19, 0.29, 0.05, 0.05), "v2": (0.19, 0.29, 0.05, 0.05), "v3": (0.19, 0.29, 0.05, 0.05),
    "v4": (0.19, 0.29, 0.05, 0.05), "tv1": (0.42, 0.42, 0.10, 0.42), "tv2": (0.9, 1.06, 0.5, 0.5),
}
VIA_OF = dict(zip(METALS, ["v1", "v2", "v3", "v4", "tv1", "tv2"]))

# ohm per square, the kit's typical metal figures
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018, "tm2": 0.011}
PULSE = 0.3
PATHS = {"positive": [], "negative": []}

layout = db.Layout()
layout.dbu = 0.001
PCELLS = db.Library.library_by_name("SG13_dev")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def array(cell, layer, area, size, space, margin):
    """Squares of size in area, shrunk by margin, centred on the grid."""
    x1, y1, x2, y2 = area
    columns = int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6)
    rows = int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {layer} in {area}")
    pitch = size + space
    left = snap((x1 + x2 - columns * pitch + space) / 2)
    bottom = snap((y1 + y2 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)


def stack(cell, bottom, top, area):
    """Metal from bottom to top over area, with vias filling it at every level."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        box(cell, metal, *area)
    for metal in levels[:-1]:
        via = VIA_OF[metal]
        size, space, below, above = VIAS[via]
        # half a space at the edge lets two stacks abut without their vias crowding
        array(cell, via, area, size, space, max(below, above, space / 2 + GRID))


def contacts(cell, area):
    array(cell, "cont", area, 0.16, 0.2, 0.0)


def tap(cell, kind, x1, y1, x2, y2):
    """A substrate (p) or well (n) tie strip: Activ, contacts and Metal1."""
    box(cell, "activ", x1, y1, x2, y2)
    if kind == "p":
        box(cell, "psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        box(cell, "substrate", x1, y1, x2, y2)
    contacts(cell, (x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07))
    box(cell, "m1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


def ring(cell, kind, x1, y1, x2, y2, width=0.8):
    """A tie ring whose outer edge is the box given."""
    tap(cell, kind, x1, y1, x2, y1 + width)
    tap(cell, kind, x1, y2 - width, x2, y2)
    box(cell, "activ", x1, y1, x1 + width, y2)
    box(cell, "activ", x2 - width, y1, x2, y2)
    if kind == "p":
        box(cell, "psd", x1 - 0.1, y1 - 0.1, x1 + width + 0.1, y2 + 0.1)
        box(cell, "psd", x2 - width - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        box(cell, "substrate", x1, y1, x1 + width, y2)
        box(cell, "substrate", x2 - width, y1, x2, y2)
    for x in (x1, x2 - width):
        contacts(cell, (x + 0.07, y1 + width + 0.2, x + width - 0.07, y2 - width - 0.2))
        box(cell, "m1", x + 0.02, y1 + 0.02, x + width - 0.02, y2 - 0.02)


def pcell(cell, name, x, y, **params):
    """Place one kit PCell with its origin at (x, y); returns the placed cell."""
    values = {key: (f"{value}u" if key in ("w", "l") else str(value)) for key, value in params.items()}
    device = layout.create_cell(name, "SG13_dev", values)
    if device is None:
        raise RuntimeError(f"PCell {name} {values} was not made")
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(snap(x), snap(y))))
    return device


def shapes_of(device, layer):
    region = db.Region(device.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu)
                  for b in (p.bbox() for p in region.merged().each()))


class Row:
    """MOS devices side by side with vertical fingers, drawn in a cell of their own. One terminal's strips
    go up to a bar above the active, the other's down to a bar below it. The gates meet in a poly bar
    below the active and either reach an M2 bar through contacts beside the up strips (gate "bar") or
    are contacted to the down strips (gate "tied", for gated diodes)."""

    def __init__(self, name, model, devices, length, up="drain", gate="bar", taps=None, outer=None, bar=0.8):
        cell = self.cell = layout.create_cell(name)
        hv, pmos = model.endswith("HV"), model.startswith("pmos")
        gap, tap_width = (0.6 if taps else (0.9 if hv else 0.5)), 0.5
        h = self.height = devices[0][0] / devices[0][1]
        ups, downs, gates = [], [], []
        cursor = 0.0
        if taps:
            tap(cell, taps, 0, 0, tap_width, h)
            downs.append((0.02, 0, tap_width - 0.02, h))
            cursor = tap_width + gap
        for w, ng in devices:
            device = pcell(cell, model, cursor, 0, w=w, l=length, ng=ng)
            active = shapes_of(device, "activ")[0]
            strips = [(cursor + s[0], s[1], cursor + s[2], s[3]) for s in shapes_of(device, "m1") if s[3] - s[1] > h - 0.01]
            first = 1 if up == "drain" else 0
            ups += strips[first::2]
            downs += strips[1 - first::2]
            gates.append((cursor + active[0] - 0.01, cursor + active[2] + 0.01))
            cursor += active[2] + gap
            if taps:
                tap(cell, taps, cursor, 0, cursor + tap_width, h)
                downs.append((cursor + 0.02, 0, cursor + tap_width - 0.02, h))
                cursor += tap_width + gap
        self.left, self.right = 0.0, cursor - gap

        for s in ups:
            box(cell, "m1", s[0], h - 0.1, s[2], h + 0.6)
        reach = max(0.0, 0.6 - (ups[-1][2] - ups[0][0]) / 2)
        self.up_bar = box(cell, "m1", ups[0][0] - reach, h + 0.3, ups[-1][2] + reach, h + 0.3 + bar)

        for g in gates:
            box(cell, "poly", g[0], -0.75, g[1], -0.18)
        pads = ups if gate == "bar" else [s for s in downs if any(g[0] < s[0] and s[2] < g[1] for g in gates)]
        for s in pads:
            centre = (s[0] + s[2]) / 2
            box(cell, "cont", centre - 0.08, -0.635, centre + 0.08, -0.475)
            box(cell, "m1", centre - 0.145, -0.73, centre + 0.145, -0.38)
            if gate == "bar":
                box(cell, "v1", centre - 0.095, -0.65, centre + 0.095, -0.46)
        self.gate_bar = None
        if gate == "bar":
            self.gate_bar = box(cell, "m2", ups[0][0] - 0.065, -0.80, ups[-1][2] + 0.065, -0.36)

        for s in downs:
            box(cell, "m1", s[0], -1.3, s[2], 0.1)
        self.down_bar = box(cell, "m1", downs[0][0], -1.1 - bar, downs[-1][2], -1.1)
        bottom = -1.1 - bar
        if outer:
            tap(cell, outer, self.left, bottom - 1.0, self.right, bottom - 0.3)
            box(cell, "m1", self.left + 0.02, bottom - 0.5, self.right - 0.02, bottom + 0.1)
            bottom -= 1.0
        self.extent = (self.left, bottom, self.right, h + 0.3 + bar)

        if hv:
            box(cell, "tgo", self.left - 0.7, -0.7, self.right + 0.7, h + 0.7)
        if pmos:
            box(cell, "nwell", self.left - 1.0, bottom - 0.7 if outer else -1.0, self.right + 1.0, h + 1.0)

    def place(self, parent, x, y, mirror=False):
        parent.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, snap(x), snap(y))))
        return Placed(self, x, y, mirror)


class Placed:
    def __init__(self, row, x, y, mirror):
        self.x, self.y, self.mirror, self.row = snap(x), snap(y), mirror, row
        for key in ("up_bar", "down_bar", "gate_bar", "extent"):
            setattr(self, key, self.at(getattr(row, key)))
        self.active = self.at((row.left, 0, row.right, row.height))

    def at(self, area):
        if area is None:
            return None
        x1, y1, x2, y2 = area
        if self.mirror:
            y1, y2 = -y2, -y1
        return (x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y)


def wire(pulse, name, bottom, top, length, width, share=1.0, spread=False):
    """One piece of a pulse path: its layers in parallel, share of the pulse and whether the current
    leaves it evenly along its length (then the far end sees half of its resistance)."""
    layers = METALS[METALS.index(bottom):METALS.index(top) + 1]
    sheet = 1 / sum(1 / SHEET[layer] for layer in layers)
    ohms = sheet * abs(length) / width * (0.5 if spread else 1.0)
    PATHS[pulse].append((name, len(layers) * width, share, ohms))


def report():
    for pulse, pieces in PATHS.items():
        print(f"{pulse} pulse path, {PULSE} A")
        for name, width, share, ohms in pieces:
            print(f"  {name:36s} {width:6.1f} um  {1000 * PULSE * share / width:5.1f} mA/um  {1000 * ohms:6.1f} mohm"
                  f"  {1000 * PULSE * share * ohms:5.1f} mV")
        print(f"  total drop {1000 * PULSE * sum(share * ohms for _, _, share, ohms in pieces):.1f} mV")


def label(cell, net, metal, area):
    x1, y1, x2, y2 = area
    layer = LAYERS[metal][0]
    cell.shapes(layout.layer(layer, 2)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    cell.shapes(layout.layer(layer, 25)).insert(db.DText(net, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))


def grow(area, dx, dy=None):
    dy = dx if dy is None else dy
    return (area[0] - dx, area[1] - dy, area[2] + dx, area[3] + dy)


def rail(cell, area, bottom="m3", top="tm2"):
    stack(cell, bottom, top, area)
    return area


def resistor(cell, x, y, w, l, across=False):
    """One rppd with its body from (x, y); returns its two Metal1 heads, bottom then top, or right then
    left when it lies across."""
    if not across:
        pcell(cell, "rppd", x, y, w=w, l=l)
        return (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)
    device = layout.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.R90, snap(x + l), snap(y))))
    return (x + l + 0.13, y + 0.02, x + l + 0.43, y + w - 0.02), (x - 0.43, y + 0.02, x - 0.13, y + w - 0.02)


def dummies(cell, x, y, w, l, gap, left=True, right=True):
    """Shorted rppd dummies on either side of a resistor at (x, y), tied to the substrate."""
    for side in ([-1] if left else []) + ([1] if right else []):
        dx = x + side * (w + gap)
        bottom, top = resistor(cell, dx, y, w, l)
        edge = dx - 1.2 if side < 0 else dx + w + 0.7
        box(cell, "m1", edge, bottom[1], edge + 0.5, top[3])
        box(cell, "m1", min(edge, bottom[0]), bottom[1], max(edge + 0.5, bottom[2]), bottom[3])
        box(cell, "m1", min(edge, top[0]), top[1], max(edge + 0.5, top[2]), top[3])
        tap(cell, "p", edge - 0.25, top[3] + 0.6, edge + 0.75, top[3] + 1.6)
        box(cell, "m1", edge, top[1], edge + 0.5, top[3] + 1.0)


def via_pad(cell, bottom, top, x, y, size=0.8):
    area = (x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    stack(cell, bottom, top, area)
    return area


def diodes(top, x, rail_top):
    """D_dn on the VSS rail, the CT bus above it, D_up mirrored above the bus with its sources under VDD."""
    bar = 2.0
    dn_row = Row("d_dn", "nmosHV", [(DN_W, DN_NG)] * DN_COUNT, DN_L, gate="tied", taps="p", bar=bar)
    up_row = Row("d_up", "pmosHV", [(UP_W, UP_NG)] * UP_COUNT, UP_L, gate="tied", taps="n", bar=bar)
    edge = 2.3 + 0.8

    y_dn = rail_top + 0.5
    dn = dn_row.place(top, x + edge, y_dn)
    outer = (dn.extent[0] - edge, dn.extent[1] - 1.8, dn.extent[2] + edge, dn.extent[3] + 1.8)
    ring(top, "p", *outer)
    stack(top, "m1", "m3", dn.down_bar)
    stack(top, "m1", "m3", (outer[0] + 0.02, outer[1] + 0.02, outer[2] - 0.02, outer[1] + 0.78))

    y_up = outer[3] + 1.5 + 0.7 + 0.8 + 1.0 + 2.3 + up_row.height
    up = up_row.place(top, x + edge, y_up, mirror=True)
    well = (up.extent[0] - edge, up.extent[1] - 1.8, up.extent[2] + edge, up.extent[3] + 1.8)
    ring(top, "n", *well)
    box(top, "nwell", *grow(well, 0.7))
    stack(top, "m1", "m3", up.down_bar)
    stack(top, "m1", "m3", (well[0] + 0.02, well[3] - 0.78, well[2] - 0.02, well[3] - 0.02))

    stack(top, "m1", "m2", dn.up_bar)
    stack(top, "m1", "m2", up.up_bar)
    ct = (min(dn.up_bar[0], up.up_bar[0]), dn.up_bar[1], max(dn.up_bar[2], up.up_bar[2]), up.up_bar[3])
    stack(top, "m2", "tm2", ct)
    height = ct[3] - ct[1]
    wire("positive", "CT bus along D_up", "m2", "tm2", up.up_bar[2] - up.up_bar[0], height, spread=True)
    wire("negative", "CT bus along D_dn", "m2", "tm2", dn.up_bar[2] - dn.up_bar[0], height, spread=True)
    return {"ct": ct, "vdd_bar": up.down_bar, "right": well[2] + 0.7, "top": well[3], "dn": dn, "up": up}



def clamp(top, x, rail_top):
    """Rows of clamp segments between alternating VDD and VSS rails. The VDD trunk is on the left, the
    gate strap and the VSS trunk on the right."""
    bar, segments = 2.0, CLAMP_NG // CLAMP_SEGMENT_NG
    finger = CLAMP_W / CLAMP_NG
    counts = [segments // CLAMP_ROWS + (k < segments % CLAMP_ROWS) for k in range(CLAMP_ROWS)]
    rows, placed = {}, []
    left = x + TRUNK + 2.0
    y = rail_top + 0.5
    for k, count in enumerate(counts):
        if count not in rows:
            rows[count] = Row(f"clamp_{count}", "nmosHV", [(finger * CLAMP_SEGMENT_NG, CLAMP_SEGMENT_NG)] * count,
                              CLAMP_L, gate="bar", taps="p", bar=bar)
        row = rows[count]
        if k % 2:
            y += 2 * row.height + CLAMP_RAIL + 0.6
        elif k:
            y += CLAMP_RAIL + 2.2
        placed.append(row.place(top, left, y, mirror=bool(k % 2)))
        if k % 2:
            y = placed[-1].y
        else:
            y = placed[-1].y
    right = max(p.extent[2] for p in placed)
    strap = (right + 2.0, 0, right + 3.0, 0)
    vss_trunk = (strap[2] + 2.0, rail_top, strap[2] + 2.0 + TRUNK)

    # rails between the rows, and the outer bars
    vdd_rails, vss_rails = [], []
    stack(top, "m1", "m3", placed[0].down_bar)
    for k, p in enumerate(placed):
        nxt = placed[k + 1] if k + 1 < len(placed) else None
        if k % 2 == 0:
            upper = nxt.up_bar if nxt else (p.up_bar[0], p.up_bar[1], p.up_bar[2], p.up_bar[1] + CLAMP_RAIL)
            area = (min(p.up_bar[0], upper[0]), p.up_bar[1], max(p.up_bar[2], upper[2]), upper[3])
            vdd_rails.append(area)
            stack(top, "m1", "tm2", area)
        elif nxt is None:
            area = (p.down_bar[0], p.down_bar[1], p.down_bar[2], p.down_bar[1] + CLAMP_RAIL)
            vss_rails.append(area)
            stack(top, "m1", "tm2", area)
        else:
            area = (min(p.down_bar[0], nxt.down_bar[0]), p.down_bar[1], max(p.down_bar[2], nxt.down_bar[2]), nxt.down_bar[3])
            vss_rails.append(area)
            stack(top, "m1", "tm2", area)
    for area in vdd_rails:
        stack(top, "m3", "tm2", (x + TRUNK, area[1], area[0], area[3]))
    for area in vss_rails:
        stack(top, "m3", "tm2", (area[2], area[1], vss_trunk[0], area[3]))

    # gate strap
    gates = [p.gate_bar for p in placed]
    strap = (strap[0], min(g[1] for g in gates), strap[2], max(g[3] for g in gates))
    box(top, "m2", *strap)
    for g in gates:
        box(top, "m2", g[2] - 0.5, g[1], strap[2], g[3])
    vss_top = max([a[3] for a in vss_rails], default=rail_top)

    # each rail feeds the rows on either side of it, the current leaving along its length
    for name, rails in (("VDD", vdd_rails), ("VSS", [(left, 0, right, rail_top)] + vss_rails)):
        for area in rails:
            served = sum(1 for p in placed if p.extent[1] < area[3] + 1 and p.extent[3] > area[1] - 1)
            wire("positive", f"clamp {name} rail at y = {area[1]:.0f} um", "m3" if area[1] == 0 else "m1", "tm2",
                 area[2] - area[0], area[3] - area[1], served / CLAMP_ROWS, spread=True)
    top_edge = max(max(p.extent[3] for p in placed), max(a[3] for a in vdd_rails + vss_rails))
    return {"placed": placed, "vdd_rails": vdd_rails, "vdd_trunk_x": (x, x + TRUNK), "vss_trunk": (vss_trunk[0], rail_top, vss_trunk[2], vss_top),
            "strap": strap, "right": vss_trunk[2], "top": top_edge, "left": left}



def inverter(top, k, x, rail_top, sizes):
    """An nmos row on the VSS rail and a pmos row mirrored above it; the drains meet in the middle.
    The input strap (Metal3) is on the right."""
    (wn, ngn), (wp, ngp) = sizes
    nrow = Row(f"inv{k}_n", "nmosHV", [(wn, ngn)], CLAMP_L, gate="bar", taps="p")
    prow = Row(f"inv{k}_p", "pmosHV", [(wp, ngp)], UP_L, gate="bar", taps="n")
    n = nrow.place(top, x, rail_top + 2.0)
    p = prow.place(top, x, n.y + nrow.height + prow.height + 4.2, mirror=True)
    stack(top, "m1", "m3", n.down_bar)
    box(top, "m3", n.down_bar[0], rail_top - 0.5, n.down_bar[2], n.down_bar[3])
    stack(top, "m1", "m3", p.down_bar)
    out = (min(n.up_bar[0], p.up_bar[0]), n.up_bar[1], max(n.up_bar[2], p.up_bar[2]), p.up_bar[3])
    stack(top, "m1", "m2", out)
    right = max(n.extent[2], p.extent[2])
    strap_x = right + 1.5
    pads = []
    for g in (n.gate_bar, p.gate_bar):
        centre = (g[1] + g[3]) / 2
        box(top, "m2", g[2] - 0.2, g[1], strap_x + 0.8, g[3])
        pads.append(via_pad(top, "m2", "m3", strap_x + 0.4, centre))
    strap = box(top, "m3", strap_x, pads[0][1], strap_x + 0.8, pads[1][3])
    return {"out": out, "strap": strap, "vdd": p.down_bar, "right": strap[2], "top": p.extent[3], "left": x}


def trigger(top, x, rail_top, clamp_strap):
    """Inverters from the clamp outwards (last stage first), the rppd chain on their right, the
    capacitor above them."""
    stages, cursor = [], x
    for k, sizes in reversed(list(enumerate(INVERTERS, 1))):
        stages.append(inverter(top, k, cursor, rail_top, sizes))
        cursor = stages[-1]["right"] + 3.0
    stages.reverse()

    # each stage's output to the next one's input strap
    for stage, target in zip(stages, [s["strap"] for s in stages[1:]]):
        out = stage["out"]
        y = (out[1] + out[3]) / 2
        box(top, "m2", target[0], y - 0.4, out[0] + 0.5, y + 0.4)
        via_pad(top, "m2", "m3", (target[0] + target[2]) / 2, y)

    # last stage to the clamp's gate strap, under the VSS trunk
    last = stages[-1]["out"]
    box(top, "m2", clamp_strap[0], last[1], last[0] + 0.5, last[3])

    # capacitor above the inverters; its top plate reaches sense beyond its bottom plate
    sense = stages[0]["strap"]
    side = TRIGGER_C_SIDE
    cx, cy = x + 1.0, max(s["top"] for s in stages) + 3.0
    pcell(top, "cmim", cx, cy, w=side, l=side)
    box(top, "m5", cx, rail_top - 1.0, cx + 5.0, cy)
    hub = max(sense[2] + 1.0, cx + side + 2.6)
    tab = box(top, "tm1", cx + side - 2.0, cy + 1.0, hub + 1.5, cy + 4.0)
    stack(top, "m3", "tm1", (hub - 1.5, tab[1], hub + 1.5, tab[3]))
    box(top, "m3", sense[0], sense[3] - 0.8, hub + 0.4, sense[3])
    box(top, "m3", hub - 0.4, sense[3] - 0.8, hub + 0.4, tab[1] + 0.5)

    # rppd chain: sense at the first segment's bottom, VDD at the last one's top
    length = TRIGGER_R_L / TRIGGER_R_SEGMENTS
    w, pitch = TRIGGER_R_W, TRIGGER_R_W + 1.8
    x0, y0 = hub + 3.5, rail_top + 4.0
    heads = [resistor(top, x0 + i * pitch, y0, w, length) for i in range(TRIGGER_R_SEGMENTS)]
    for i in range(TRIGGER_R_SEGMENTS - 1):
        a, b = heads[i][(i + 1) % 2], heads[i + 1][(i + 1) % 2]
        box(top, "m1", a[0], a[1], b[2], b[3])
    bottom = heads[0][0]
    box(top, "m1", bottom[0], y0 - 1.7, bottom[2], bottom[3])
    pad = via_pad(top, "m1", "m3", x0 + w / 2, y0 - 1.3)
    box(top, "m3", sense[0], pad[1], pad[2], pad[3])
    last = heads[-1][1] if TRIGGER_R_SEGMENTS % 2 else heads[-1][0]
    box(top, "m1", last[0], last[1], last[2], last[3] + 1.2)
    vdd_pad = via_pad(top, "m1", "m3", (last[0] + last[2]) / 2, last[3] + 0.8)

    return {"vdd": [s["vdd"] for s in stages] + [vdd_pad], "right": x0 + TRIGGER_R_SEGMENTS * pitch,
            "top": max(cy + side + 0.6, vdd_pad[3]), "left": x}



def amp(top, x, rail_top):
    """M1's cells in a row on the VSS rail, M2 above their drains, the PMOS load mirrored above M2.
    R_G2, R_F and C_B sit on the left around the IN spine, R_D on the right of the load."""
    zone = 24.0
    m1_row = Row("m1", "nmos", [(M1_W, M1_NG)] * M1_CELLS, LV_L, gate="bar", outer="p")
    m2_row = Row("m2", "nmos", [(M2_W, M2_NG)] * M2_CELLS, LV_L, gate="bar")
    load_row = Row("load", "pmos", [(LOAD_W, LOAD_NG)], LOAD_L, gate="bar", outer="n")
    xm = x + zone
    m1 = m1_row.place(top, xm, rail_top + 3.0)
    ground = (m1.extent[0] + 0.02, m1.extent[1] + 0.02, m1.extent[2] - 0.02, m1.down_bar[3])
    stack(top, "m1", "m3", ground)
    box(top, "m3", ground[0], rail_top - 0.5, ground[2], ground[3])
    m2 = m2_row.place(top, xm + 1.0, m1.y + m1_row.height + 2.2)
    load = load_row.place(top, xm + 1.0, m2.y + m2_row.height + load_row.height + 4.2, mirror=True)
    out = (min(m2.up_bar[0], load.up_bar[0]), m2.up_bar[1], max(m2.up_bar[2], load.up_bar[2]), load.up_bar[3])
    stack(top, "m1", "m2", out)
    supply = (load.extent[0] + 0.02, load.down_bar[1], load.extent[2] - 0.02, load.extent[3] - 0.02)
    stack(top, "m1", "m3", supply)

    # IN: the M1 gate bar, R_F, R_G2 and C_B meet on an M2 hub and an M3 spine
    spine_x = xm - 3.8
    gate = m1.gate_bar
    hub = box(top, "m2", x + 6.0, gate[1], gate[0] + 0.5, gate[1] + 1.0)
    via_pad(top, "m2", "m3", spine_x + 0.4, (hub[1] + hub[3]) / 2)
    right, left = resistor(top, x + 1.0, rail_top + 1.0, R_G2[0], R_G2[1], across=True)
    box(top, "m1", left[0], rail_top - 1.0, left[2], left[3])
    via_pad(top, "m1", "m3", (left[0] + left[2]) / 2, rail_top - 0.5)
    box(top, "m1", right[0], right[1], spine_x + 0.8, right[3])
    g2 = via_pad(top, "m1", "m3", spine_x + 0.4, (right[1] + right[3]) / 2)

    rf_x, rf_y = x + 7.5, rail_top + 4.0
    bottom, head = resistor(top, rf_x, rf_y, R_F[0], R_F[1])
    dummies(top, rf_x, rf_y, R_F[0], R_F[1], 1.5)
    box(top, "m1", bottom[0], hub[1] + 0.1, bottom[2], bottom[3])
    stack(top, "m1", "m2", (bottom[0], hub[1] + 0.1, bottom[2], hub[3] - 0.1))
    box(top, "m1", head[0], head[1], head[2], head[3] + 1.0)
    pad = stack(top, "m1", "m2", (head[0], head[3] + 0.1, head[2], head[3] + 0.9)) or (head[0], head[3] + 0.1, head[2], head[3] + 0.9)
    box(top, "m2", pad[0], pad[1], out[0] + 0.5, pad[3])

    side = CB_SIDE
    cb_x, cb_y = x + 1.0, pad[3] + 3.0
    pcell(top, "cmim", cb_x, cb_y, w=side, l=side)
    plate = (cb_x + 0.355, cb_y + 0.355, cb_x + side - 0.355, cb_y + side - 0.355)
    box(top, "m5", cb_x + side, cb_y + 1.0, spine_x + 0.8, cb_y + 3.0)
    stack(top, "m3", "m5", (spine_x, cb_y + 1.0, spine_x + 0.8, cb_y + 3.0))
    spine = box(top, "m3", spine_x, g2[1], spine_x + 0.8, cb_y + 3.0)

    # R_D between the load's drains and VDD, with its dummies
    rd_x = max(m2.extent[2], load.extent[2]) + R_D[0] + 4.0
    rd_y = (out[1] + out[3]) / 2 + 0.3
    bottom, head = resistor(top, rd_x, rd_y, R_D[0], R_D[1])
    dummies(top, rd_x, rd_y, R_D[0], R_D[1], 1.5)
    box(top, "m1", bottom[0], bottom[1] - 1.0, bottom[2], bottom[3])
    drain = (bottom[0], bottom[1] - 1.0, bottom[2], bottom[1] - 0.1)
    stack(top, "m1", "m2", drain)
    box(top, "m2", out[2] - 0.5, drain[1], drain[2], drain[3])
    box(top, "m1", head[0], head[1], head[2], head[3] + 1.5)
    feed = (head[0], head[3] + 0.2, head[2], head[3] + 1.5)
    stack(top, "m1", "m3", feed)
    return {"in": hub, "out": out, "vbp": load.gate_bar, "vbc": m2.gate_bar, "pad": plate,
            "vdd": [supply, feed], "right": max(m1.extent[2], rd_x + 2 * R_D[0] + 4.0),
            "top": max(load.extent[3], head[3] + 1.5, cb_y + side + 0.6)}


def build():
    top = layout.create_cell("lna_core")
    a = amp(top, 0, RAIL)
    d = diodes(top, a["right"] + 4.0, RAIL)
    label(top, "CT", "tm2", d["ct"])
    c = clamp(top, d["right"] + 3.0, RAIL)
    t = trigger(top, c["right"] + 3.0, RAIL, c["strap"])
    vdd_bottom = max(a["top"], d["top"], c["top"], t["top"]) + 3.0
    height = vdd_bottom + RAIL
    vss = rail(top, (0, 0, t["right"], RAIL))
    vdd = rail(top, (0, vdd_bottom, t["right"], height))
    diode_middle = (d["vdd_bar"][0] + d["vdd_bar"][2]) / 2
    clamp_middle = (c["left"] + c["strap"][0]) / 2
    port = (vss[0] + vss[2]) / 2
    trunk = c["vdd_trunk_x"]
    wire("positive", "VDD rail, D_up to the clamp trunk", "m3", "tm2", (trunk[0] + trunk[1]) / 2 - diode_middle, RAIL)
    lowest = min(a[1] for a in c["vdd_rails"])
    wire("positive", "clamp VDD trunk", "m3", "tm2", vdd_bottom - lowest, TRUNK)
    wire("positive", "VSS trunk and rail to the VSS port", "m3", "tm2", clamp_middle - port, RAIL)
    wire("negative", "VSS rail, the VSS port to D_dn", "m3", "tm2", port - (d["dn"].extent[0] + d["dn"].extent[2]) / 2, RAIL)
    for area in t["vdd"] + a["vdd"]:
        middle = (area[0] + area[2]) / 2
        half = min(4.0, (area[2] - area[0]) / 2)
        box(top, "m3", middle - half, area[1], middle + half, vdd_bottom + 0.5)
    rail(top, (c["vdd_trunk_x"][0], min(a[1] for a in c["vdd_rails"]), c["vdd_trunk_x"][1], vdd_bottom))
    rail(top, c["vss_trunk"])

    # D_up's sources up to the VDD rail, in strips narrow enough to need no slits
    bar = d["vdd_bar"]
    count = int((bar[2] - bar[0]) // 22.0) + 1
    pitch = (bar[2] - bar[0] + 2.0) / count
    for k in range(count):
        rail(top, (bar[0] + k * pitch, bar[1], bar[0] + (k + 1) * pitch - 2.0, vdd_bottom))

    # ports
    label(top, "PAD", "tm1", a["pad"])
    label(top, "IN", "m2", a["in"])
    label(top, "OUT", "m2", a["out"])
    label(top, "VBP", "m2", a["vbp"])
    label(top, "VBC", "m2", a["vbc"])
    label(top, "VDD", "tm2", vdd)
    label(top, "VSS", "tm2", vss)
    return top


if __name__ == "__main__":
    build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"wrote {OUTPUT}")
    report()
