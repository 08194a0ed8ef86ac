"""Drawing helpers shared by the layout scripts: boxes, via stacks, taps and rings, rows of MOS
fingers and the kit's PCells, all in one klayout.db Layout that the calling script writes."""
import os
import shutil
import sys
import tempfile
from pathlib import Path

if not os.environ.get("PDK_ROOT"):
    sys.exit("layout: PDK_ROOT is not set. Point it at the folder that holds ihp-sg13g2.")
KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
if not KLAYOUT.is_dir():
    sys.exit(f"layout: {KLAYOUT} does not exist. PDK_ROOT must hold ihp-sg13g2.")
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes its modules to fixed names in the temporary folder as it loads and
# deletes them after, so two drawings that start together break each other. Each process loads it
# from a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pycells_")
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev
shutil.rmtree(tempfile.tempdir)
tempfile.tempdir = None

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
# Wide stacks get their vias at a coarser pitch, which keeps the flat GDS small for DRC and Magic.
WIDE = 4.0
SPARSE = {"v1": 0.61, "v2": 0.61, "v3": 0.61, "v4": 0.61, "tv1": 0.84, "tv2": 1.06}


layout = db.Layout()
layout.dbu = 0.001
VIA_CELLS = {}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def array(cell, layer, area, size, space, margin):
    """Squares of size in area, shrunk by margin, centred on the grid, as one array instance."""
    x1, y1, x2, y2 = area
    columns = int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6)
    rows = int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {layer} in {area}")
    pitch = snap(size + space)
    left = snap((x1 + x2 - columns * pitch + space) / 2)
    bottom = snap((y1 + y2 - rows * pitch + space) / 2)
    key = (layer, size)
    if key not in VIA_CELLS:
        VIA_CELLS[key] = layout.create_cell(f"{layer}_{round(size * 1000)}")
        box(VIA_CELLS[key], layer, 0, 0, size, size)
    cell.insert(db.DCellInstArray(VIA_CELLS[key].cell_index(), db.DTrans(left, bottom),
                                  db.DVector(pitch, 0), db.DVector(0, pitch), columns, rows))


def stack(cell, bottom, top, area):
    """Metal from bottom to top over area, with vias filling it at every level."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    wide = min(area[2] - area[0], area[3] - area[1]) > WIDE
    for metal in levels:
        box(cell, metal, *area)
    for metal in levels[:-1]:
        via = VIA_OF[metal]
        size, space, below, above = VIAS[via]
        if wide:
            space = SPARSE[via]
        # half a space at the edge lets two stacks abut without their vias crowding
        array(cell, via, area, size, space, max(below, above, space / 2 + GRID))
    return area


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


def pcell(cell, name, x, y, rotation=db.DTrans.R0, **params):
    """Place one kit PCell with its origin at (x, y); returns the placed cell."""
    values = {key: (f"{value}u" if key in ("w", "l") else str(value)) for key, value in params.items()}
    device = layout.create_cell(name, "SG13_dev", values)
    if device is None:
        raise RuntimeError(f"PCell {name} {values} was not made")
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(rotation, snap(x), snap(y))))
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

    def __init__(self, name, model, devices, length, up="drain", gate="bar", taps=None, outer=None, bar=0.8, gap=None):
        cell = self.cell = layout.create_cell(name)
        hv, pmos = model.endswith("HV"), model.startswith("pmos")
        if gap is None:
            gap = 0.6 if taps else (0.9 if hv else 0.5)
        tap_width = 0.5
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
        self.bar = bar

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


def column(parent, rows, x, y, joins):
    """Rows stacked upwards, every second one mirrored, each pair sharing the bars that face each other.
    joins[k] is the height of the band between row k and row k + 1, both bars included."""
    placed = [rows[0].place(parent, x, y)]
    for k, row in enumerate(rows[1:]):
        below = placed[-1]
        if below.mirror:
            y = below.y + 2.2 + joins[k]
        else:
            y = below.y + below.row.height + row.height + 0.6 + joins[k]
        placed.append(row.place(parent, x, y, mirror=not below.mirror))
    return placed


def shared(lower, upper):
    """The band between two rows of a column, from the lower row's bar to the upper row's."""
    facing = "down_bar" if lower.mirror else "up_bar"
    a, b = getattr(lower, facing), getattr(upper, facing)
    return (min(a[0], b[0]), a[1], max(a[2], b[2]), b[3])



def label(cell, net, metal, area, pin=True):
    x1, y1, x2, y2 = area
    layer = LAYERS[metal][0]
    if pin:
        cell.shapes(layout.layer(layer, 2)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    cell.shapes(layout.layer(layer, 25)).insert(db.DText(net, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))


def grow(area, dx, dy=None):
    dy = dx if dy is None else dy
    return (area[0] - dx, area[1] - dy, area[2] + dx, area[3] + dy)


def middle(area):
    return ((area[0] + area[2]) / 2, (area[1] + area[3]) / 2)


def resistor(cell, x, y, w, l):
    """One rppd with its body from (x, y) upwards; returns its two Metal1 heads, bottom then top."""
    pcell(cell, "rppd", x, y, w=w, l=l)
    return (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)


def dummies(cell, x, y, w, l, gap):
    """Shorted rppd dummies on either side of a resistor at (x, y), tied to the substrate."""
    for side in (-1, 1):
        dx = x + side * (w + gap)
        bottom, top = resistor(cell, dx, y, w, l)
        edge = dx - 1.2 if side < 0 else dx + w + 0.7
        box(cell, "m1", edge, bottom[1], edge + 0.5, top[3])
        box(cell, "m1", min(edge, bottom[0]), bottom[1], max(edge + 0.5, bottom[2]), bottom[3])
        box(cell, "m1", min(edge, top[0]), top[1], max(edge + 0.5, top[2]), top[3])
        tap(cell, "p", edge - 0.25, top[3] + 0.6, edge + 0.75, top[3] + 1.6)
        box(cell, "m1", edge, top[1], edge + 0.5, top[3] + 1.0)


def via_pad(cell, bottom, top, x, y, size=0.8):
    return stack(cell, bottom, top, (x - size / 2, y - size / 2, x + size / 2, y + size / 2))



def mim(cell, x, y, w, l):
    """One cmim at (x, y); returns its MIM box and its top plate."""
    device = pcell(cell, "cmim", x, y, w=w, l=l)
    plate = shapes_of(device, "tm1")[0]
    return (x, y, x + w, y + l), (x + plate[0], y + plate[1], x + plate[2], y + plate[3])


def write(cell, output):
    """Writes the layout to output and says the top cell's size."""
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    size = cell.dbbox()
    print(f"wrote {output}, {size.width():.2f} x {size.height():.2f} um")
