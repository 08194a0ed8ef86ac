#!/usr/bin/env python3
"""Draws bias_cgm from the SG13G2 PCells and writes build/gds/bias_cgm.gds."""
from pathlib import Path

from draw import box, dummies, grow, label, layout, middle, mim, pcell, resistor, Row, shapes_of, stack, tap, write

OUTPUT = Path("build/gds/bias_cgm.gds")

# devices (spice/bias_cgm.spice): w um in ng fingers, l um
LV_L = 0.13
UNIT = (4, 2)               # M1's cell finger for finger
MIRROR_L = 1.0
MIRROR_UNIT = (16, 4)       # mp3 and mp4 in four units each
LINE_HALVES = {"bn": (16, 4), "sf": (16, 4), "bc": (44, 11)}
STARTUP = (1, 1, 1.0)
R_S = (1, 3.22)
R_C = (1, 5.93)
R_SF = (1, 26.6)
# VBP's and VBSF's are a quarter of the others, because C_C and C_I recharge through them at turn-on
R_FILTER = {"VBP": (0.5, 9.5), "VBC": (0.5, 38), "VBSF": (0.5, 9.5), "VBN": (0.5, 38)}
C_FILTER = 36
C_BP = 20
ISOLATION = 1.0             # from the isolbox's inner edge to the replica's cell

# enable, every device l = LV_L in one finger, w um
INVERTER = {"pmos": 4, "nmos": 2}
SWITCH = 1                  # each line's switch
STARTUP_CUT = 2             # PMOS between the start-up drains (su) and VDD
REPLICA_CUT = 4             # NMOS between R_SF (rsf) and VSS
C_KICK = 36
STARTUP_CUT_GATE = "enb"

# VPU, R_PU's supply: w um in ng fingers, l um
PULL_UP_ON = (80, 8)
PASS = (10, 2)              # xpass_n and xpass_p
HV_N_L, HV_P_L = 0.45, 0.4
PARK_W = 0.15
PARK_P, PARK_N = 8, 16      # l of the diode stack's devices
C_PU = 20

# wiring
GAP = 0.6
SLOT = 1.32 + GAP           # pitch of the NMOS units
TRACK, PITCH = 0.5, 0.9     # Metal2 tracks
RISER = 0.6                 # Metal3 risers
NMOS_PITCH = 3.0            # EN's NMOS on the VSS rail
RAIL = 2.4
# band between the VDD rail and the filters, for the lines' Metal4
GENERATOR_ROOM = 8.0
# beside the start-up devices, for their cut-off
STARTUP_ROOM = 10.0

CELLS = {}


def unit(model, w, ng, l, up="drain", gate="bar", dummy=False, taps=None):
    """One MOS device in a cell of its own, made once for each kind. A dummy has its gate tied to its
    source strips and its drain strips joined to them over the top of the active."""
    key = (model, w, ng, l, up, gate, dummy, taps)
    if key not in CELLS:
        name = f"{model}_{w}_{ng}_{round(l * 1000)}" + (f"_{up}" if up != "drain" else "") \
            + ("_dummy" if dummy else "_tied" if gate == "tied" else "") + (f"_{taps}tap" if taps else "")
        row = Row(name, model, [(w, ng)], l, up=up, gate="tied" if dummy else gate, taps=taps)
        if dummy:
            box(row.cell, "m1", row.left + 0.07, row.height - 0.1, row.right - 0.07, row.height + 0.3 + row.bar)
        CELLS[key] = row
    return CELLS[key]


def line_up(parent, rows, x, y, mirror=False):
    placed = []
    for row in rows:
        placed.append(row.place(parent, x, y, mirror=mirror))
        x += row.right - row.left + GAP
    return placed


class Tracks:
    """Horizontal Metal2 tracks, one a net, each drawn over every x that reaches it."""
    layer, riser_via = "m2", ("m2", "m3")

    def __init__(self, nets, bottom):
        self.y = {net: bottom + k * PITCH for k, net in enumerate(nets)}
        self.xs = {net: [] for net in nets}
        self.top = bottom + (len(nets) - 1) * PITCH + TRACK

    def stub(self, cell, net, x, edge):
        """Metal1 from a bar's edge to the net's track, with a via stack on the track."""
        y = self.y[net]
        box(cell, "m1", x - 0.25, min(edge, y), x + 0.25, max(edge, y + TRACK))
        stack(cell, "m1", self.layer, (x - 0.25, y, x + 0.25, y + TRACK))
        self.xs[net].append(x)

    def riser(self, cell, net, x):
        y = self.y[net]
        stack(cell, *self.riser_via, (x - RISER / 2, y, x + RISER / 2, y + TRACK))
        self.xs[net].append(x)

    def draw(self, cell):
        for net, xs in self.xs.items():
            if xs:
                box(cell, self.layer, min(xs) - 0.3, self.y[net], max(xs) + 0.3, self.y[net] + TRACK)


class Wires(Tracks):
    """Horizontal Metal4 wires under the filter band, one a net, free to cross every lower layer."""
    layer, riser_via = "m4", ("m3", "m4")

    def __init__(self, rows):
        self.y = dict(rows)
        self.xs = {net: [] for net in rows}


def riser(cell, x, y1, y2):
    return box(cell, "m3", x - RISER / 2, y1, x + RISER / 2, y2)


def pad(cell, bottom, top, x, y, size=0.6):
    return stack(cell, bottom, top, (x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def gate_riser(cell, x, bar):
    """A Metal2 gate line's end taken up to a Metal3 riser at x."""
    stack(cell, "m2", "m3", (x - RISER / 2, bar[1] - 0.06, x + RISER / 2, bar[3] + 0.06))


def head_via(cell, head):
    """A via on a resistor's top head; returns it."""
    box(cell, "m1", head[0], head[1], head[2], head[1] + 0.6)
    x = middle(head)[0]
    return stack(cell, "m1", "m2", (x - 0.25, head[1] + 0.05, x + 0.25, head[1] + 0.55))


def to_vss(cell, bottom, head):
    """A resistor's bottom head down into the VSS rail and a via on its top head; returns the via."""
    box(cell, "m1", bottom[0], RAIL - 0.5, bottom[2], bottom[3])
    return head_via(cell, head)


def gate_to(cell, wires, net, placed, x):
    """A gate bar's Metal2 out to a riser at x and up or down to the net's wire."""
    bar = placed.gate_bar
    gate = box(cell, "m2", min(bar[0], x - RISER / 2), bar[1], max(bar[2], x + RISER / 2), bar[3])
    gate_riser(cell, x, gate)
    y = wires.y[net]
    riser(cell, x, min(gate[1] - 0.06, y), max(gate[3] + 0.06, y + TRACK))
    wires.riser(cell, net, x)


def thin(cell, model, x, y, l):
    """One PARK_W device from the kit's PCell with its origin at (x, y), and a contact under the
    middle of its gate up to Metal2. Returns its two Metal1 strips, left first, and the gate's via."""
    device = pcell(cell, model, x, y, w=PARK_W, l=l, ng=1)
    left, right = [(x + s[0], y + s[1], x + s[2], y + s[3]) for s in shapes_of(device, "m1")]
    gate = shapes_of(device, "poly")[0]
    centre = x + (gate[0] + gate[2]) / 2
    box(cell, "poly", centre - 0.2, y - 0.75, centre + 0.2, y + gate[1] + 0.05)
    box(cell, "cont", centre - 0.08, y - 0.635, centre + 0.08, y - 0.475)
    box(cell, "m1", centre - 0.145, y - 0.73, centre + 0.145, y - 0.38)
    box(cell, "v1", centre - 0.095, y - 0.65, centre + 0.095, y - 0.46)
    return left, right, box(cell, "m2", centre - 0.25, y - 0.8, centre + 0.25, y - 0.36)


def diode(cell, model, x, y, l):
    """thin() with its gate tied to its left strip. Returns the left strip's Metal2 pad under the
    device's left end, and the right strip."""
    left, right, gate = thin(cell, model, x, y, l)
    box(cell, "m1", left[0] - 0.07, y - 0.86, left[2] + 0.07, left[3])
    link = stack(cell, "m1", "m2", (x - 0.1, y - 0.86, x + 0.4, y - 0.36))
    box(cell, "m2", link[0], gate[1], gate[2], gate[3])
    return link, right


def build():
    top = layout.create_cell("bias_cgm")
    nmos = unit("nmos", *UNIT, LV_L)
    nmos_dummy = unit("nmos", *UNIT, LV_L, dummy=True)
    mirror = unit("pmos", *MIRROR_UNIT, MIRROR_L)
    pmos_dummy = unit("pmos", 8, 2, MIRROR_L, dummy=True)
    halves = {net: unit("pmos", w, ng, MIRROR_L) for net, (w, ng) in LINE_HALVES.items()}

    # PMOS row: mp3 (A) and mp4 (B) in common centroid, each line's source in halves on both sides
    sides = ["bn", "sf", "bc"]
    pmos_nets = ["dummy"] + sides + list("ABBAABBA") + sides[::-1] + ["dummy"]
    pmos_rows = [pmos_dummy if n == "dummy" else mirror if n in "AB" else halves[n] for n in pmos_nets]
    mirror_offset = sum(r.right - r.left + GAP for r in pmos_rows[:4])
    mirror_width = 8 * mirror.right + 7 * GAP

    # x plan: the VBP capacitor and replica on the left, the pair centred under mp3 and mp4
    x_spine = 3.0
    x_bp_cap = x_spine + 2.5
    x_bp = x_bp_cap + C_BP + 3.0
    x_pmos = x_bp + 2.5
    x_n = x_pmos + mirror_offset + mirror_width / 2 - 4 * SLOT + GAP / 2
    x_vn = x_n - 1.2
    x_rs = x_vn - 6.0
    x_bc = x_n + 7 * SLOT + 0.66
    x_startup = x_n + 8 * SLOT + 1.05

    # y plan, from the VSS rail up to the VDD rail
    ns_y = RAIL + 0.6
    n1_y = ns_y + TRACK + 2.3
    d2_y = n1_y + 3.5
    n2_y = d2_y + TRACK + 2.3
    lower = Tracks(["bp", "bc", "vn", "vp"], n2_y + 3.5)
    upper = Tracks(["vn", "vp", "bc", "sf", "bn", "bp"], lower.top + 0.8)
    p_y = upper.top + 5.5
    vdd_y = p_y + 2.3

    # K = 4 pair: dummy, mn_bp (P), B B A B B, dummy, where A is mn1 and the B are mn2's units
    pair_nets = ["dummy", "P", "B", "B", "A", "B", "B", "dummy"]
    n1 = line_up(top, [nmos_dummy if n == "dummy" else nmos for n in pair_nets], x_n, n1_y)

    # cascodes over P, B and A, the VBC replica (one M2 finger) beside them
    cascodes = {1: "bp", 3: "vp", 4: "vn"}
    n2 = {slot: nmos.place(top, x_n + slot * SLOT, n2_y) for slot in cascodes}
    n2[6] = unit("nmos", 2, 1, LV_L).place(top, x_n + 6 * SLOT, n2_y)

    # pair sources: mn2's on the ns track, the others straight down into VSS
    for placed, net in zip(n1, pair_nets):
        x = middle(placed.down_bar)[0]
        if net == "B":
            box(top, "m1", x - 0.25, ns_y, x + 0.25, placed.down_bar[1])
            stack(top, "m1", "m2", (x - 0.25, ns_y, x + 0.25, ns_y + TRACK))
        else:
            box(top, "m1", x - 0.25, RAIL - 0.5, x + 0.25, placed.down_bar[1] + 0.1)
    ns = box(top, "m2", x_rs - 0.5, ns_y, middle(n1[6].down_bar)[0] + 0.3, ns_y + TRACK)

    # pair gates (vn)
    gate = box(top, "m2", x_vn - RISER / 2, n1[1].gate_bar[1], n1[6].gate_bar[2], n1[1].gate_bar[3])
    gate_riser(top, x_vn, gate)

    # pair drains: d1 and dbp straight up into their cascodes, d2 on a track
    for slot in (1, 3, 4):
        x = middle(n1[slot].up_bar)[0]
        box(top, "m1", x - 0.25, n1[slot].up_bar[3] - 0.1, x + 0.25, n2[slot].down_bar[1] + 0.1)
    d2 = Tracks(["d2"], d2_y)
    for slot in (2, 3, 5, 6):
        d2.stub(top, "d2", middle(n1[slot].up_bar)[0], n1[slot].up_bar[3] - 0.1)
    d2.draw(top)

    # cascode gates (bc), with the replica's
    gate = box(top, "m2", n2[1].gate_bar[0], n2[1].gate_bar[1], x_bc + RISER / 2, n2[1].gate_bar[3])
    gate_riser(top, x_bc, gate)
    riser(top, x_bc, gate[1] - 0.06, lower.y["bc"] + TRACK)
    for slot, net in list(cascodes.items()) + [(6, "bc")]:
        lower.stub(top, net, middle(n2[slot].up_bar)[0], n2[slot].up_bar[3] - 0.1)

    # start-up devices: sources on vn and bc, gates on vp, drains on su
    startup = unit("nmos", *STARTUP, up="source")
    ms1 = startup.place(top, x_startup, n2_y + 1.0)
    ms2 = startup.place(top, x_startup + 2.8, n2_y + 1.0)
    lower.stub(top, "vn", ms1.up_bar[0] + 0.6, ms1.up_bar[3] - 0.1)
    lower.stub(top, "bc", ms2.up_bar[0] + 0.6, ms2.up_bar[3] - 0.1)
    gate = box(top, "m2", ms1.gate_bar[0], ms1.gate_bar[1], ms2.gate_bar[2] + 3.4, ms1.gate_bar[3])
    x_vp = gate[2] - RISER / 2
    gate_riser(top, x_vp, gate)
    vp_bottom = gate[1] - 0.06

    # enable wires: EN, enb, and vp out to the kick capacitor
    enable = Wires({"EN": n2_y + 0.8, "enb": n2_y + 0.8 + PITCH, "vp": n2_y + 0.8 + 3 * PITCH})
    enable.riser(top, "vp", x_vp)

    # start-up cut-off in its own n-well, drain on su, source and tap on VDD
    ms_cut = unit("pmos", STARTUP_CUT, 1, LV_L, up="source").place(top, x_vp + 1.8, n2_y + 1.0)
    box(top, "m1", ms1.down_bar[0], ms1.down_bar[1], ms_cut.down_bar[2], ms1.down_bar[3])
    source = ms_cut.up_bar
    x_vdd = middle(source)[0]
    pad(top, "m1", "m3", x_vdd, middle(source)[1], 0.8)
    tap(top, "n", source[0], source[3] + 0.3, source[2], source[3] + 1.1)
    box(top, "m1", source[0], source[1], source[2], source[3] + 0.5)
    box(top, "nwell", source[0] - 0.6, ms_cut.extent[1] + 0.8, ms_cut.extent[2] + 1.0, source[3] + 1.6)
    # Both EN and enb pass over the cut-off's gate riser, so its gate can take either.
    x_cut_gate = ms_cut.extent[2] + 1.0
    for net in ("EN", "enb"):
        enable.xs[net].append(x_cut_gate)
    gate_to(top, enable, STARTUP_CUT_GATE, ms_cut, x_cut_gate)

    # R_S from ns to VSS
    y = RAIL + 0.9
    bottom, head = resistor(top, x_rs, y, *R_S)
    dummies(top, x_rs, y, *R_S, 1.2)
    via = to_vss(top, bottom, head)
    box(top, "m2", via[0], ns[1], via[2], via[3])

    # R_C from the VBC replica's source (nc) to VSS
    x_rc = x_vp + STARTUP_ROOM
    bottom, head = resistor(top, x_rc, y, *R_C)
    dummies(top, x_rc, y, *R_C, 1.2)
    via = to_vss(top, bottom, head)
    source = n2[6].down_bar
    nc = box(top, "m1", source[0], source[1], source[0] + 0.5, source[3])
    stack(top, "m1", "m2", (nc[0], nc[1] + 0.15, nc[2], nc[3] - 0.15))
    box(top, "m2", nc[0], nc[1] + 0.15, via[2], nc[3] - 0.15)
    box(top, "m2", via[0], nc[1] + 0.15, via[2], via[3])

    # VBN replica, one M6 finger as a diode, its source on the VSS rail
    replica = unit("nmos", 4, 1, 0.5, up="source", gate="tied").place(top, x_rc + R_C[0] + 5.5, RAIL + 5.1, mirror=True)
    x_bn = middle(replica.down_bar)[0] + 1.2
    box(top, "m1", replica.up_bar[0], RAIL - 0.5, replica.up_bar[2], replica.up_bar[3])
    bn = box(top, "m1", replica.down_bar[0], replica.down_bar[1], x_bn + 0.4, replica.down_bar[3])
    bn_bottom = middle(bn)[1]
    pad(top, "m1", "m3", x_bn, bn_bottom, 0.8)

    # PMOS row under the VDD rail, sources up into it, drains down to the upper tracks
    prow = line_up(top, pmos_rows, x_pmos, p_y, mirror=True)
    first = prow[0]
    for placed, net in zip(prow, pmos_nets):
        if net != "dummy":
            upper.stub(top, {"A": "vn", "B": "vp"}.get(net, net), middle(placed.up_bar)[0], placed.up_bar[1] + 0.1)
    gates = [p.gate_bar for p, net in zip(prow, pmos_nets) if net != "dummy"]
    p_gate = box(top, "m2", gates[0][0], gates[0][1], max(gates[-1][2], x_vp + RISER / 2), gates[0][3])
    gate_riser(top, x_vp, p_gate)

    # EN's PMOS beyond the row's dummy: the inverter's and the switches of bp, sf and vp
    switches = ["enb", "bp", "sf", "vp"]
    sizes = [INVERTER["pmos"]] + [SWITCH] * 3
    placed = line_up(top, [unit("pmos", w, 1, LV_L) for w in sizes], prow[-1].extent[2] + 2 * GAP, p_y, mirror=True)
    for device, net in zip(placed, switches):
        x = middle(device.up_bar)[0]
        if net == "enb":
            enable.stub(top, "enb", x, device.up_bar[1] + 0.1)
        else:
            upper.stub(top, net, x, device.up_bar[1] + 0.1)
    x_en = placed[-1].extent[2] + 1.0
    bar = placed[0].gate_bar
    gate = box(top, "m2", bar[0], bar[1], x_en + RISER / 2, bar[3])
    gate_riser(top, x_en, gate)
    riser(top, x_en, enable.y["EN"], gate[3] + 0.06)
    enable.riser(top, "EN", x_en)
    prow += placed
    last = prow[-1]

    # one pSD over the row, as in lna_core
    box(top, "psd", first.active[0] - 0.18, first.active[1] - 0.3, last.active[2] + 0.18, first.active[3] + 0.3)
    for placed in prow:
        bar = placed.down_bar
        box(top, "m1", bar[0], bar[1], bar[2], vdd_y + 0.5)

    # VBP replica, one MP finger as a diode beside the row
    replica = unit("pmos", 2, 1, LV_L, up="source", gate="tied").place(top, x_pmos - 2.2, vdd_y - 3.5)
    box(top, "m1", replica.up_bar[0], replica.up_bar[1], replica.up_bar[2], vdd_y + 0.5)
    bp = box(top, "m1", x_bp - 0.4, replica.down_bar[1], replica.down_bar[2], replica.down_bar[3])
    pad(top, "m1", "m3", x_bp, middle(bp)[1], 0.8)

    # n-well over the row and the VDD rail's tap
    well_right = x_en + 1.0
    box(top, "nwell", x_bp - 1.2, first.extent[1] - 0.9, well_right, vdd_y + RAIL + 0.8)
    tap(top, "n", x_bp - 0.6, vdd_y + 0.3, well_right - 0.6, vdd_y + RAIL - 0.3)

    # risers through the tracks: vn to the pair's gates, vp to the row's and the start-up gates
    for tracks in (lower, upper):
        tracks.riser(top, "vn", x_vn)
        tracks.riser(top, "vp", x_vp)
        tracks.riser(top, "bc", x_bc)
    lower.riser(top, "bp", x_bp)
    upper.riser(top, "bp", x_bp)
    upper.riser(top, "bn", x_bn)
    riser(top, x_vn, n1[1].gate_bar[1] - 0.06, upper.y["vn"] + TRACK)
    riser(top, x_vp, vp_bottom, p_gate[3] + 0.06)
    riser(top, x_vdd, middle(ms_cut.up_bar)[1] - 0.4, vdd_y + RAIL)
    pad(top, "m2", "m3", x_vdd, vdd_y + RAIL / 2, 0.8)

    # EN's NMOS on the VSS rail beyond the VBN replica: the inverter's and the switches of vn, bc and bn
    # A drain's stub must keep clear of the row's stubs that come down to other tracks.
    gates = {"enb": "EN", "vn": "enb", "bc": "enb", "bn": "enb"}
    taken = [(x, net) for net, xs in upper.xs.items() for x in xs]
    x = x_bn + 2.0
    for net, gate_net in gates.items():
        device = unit("nmos", INVERTER["nmos"] if net == "enb" else SWITCH, 1, LV_L)
        while any(abs(x + middle(device.up_bar)[0] - other) < 1.0 and net != owner for other, owner in taken):
            x += 0.5
        device = device.place(top, x, n1_y)
        source = middle(device.down_bar)[0]
        box(top, "m1", source - 0.25, RAIL - 0.5, source + 0.25, device.down_bar[1] + 0.1)
        drain = middle(device.up_bar)[0]
        (enable if net == "enb" else upper).stub(top, net, drain, device.up_bar[3] - 0.1)
        gate_to(top, enable, gate_net, device, device.extent[2] + 1.0)
        x += NMOS_PITCH

    # VBSF replica, one M5 finger as a diode in its own isolated p-well, its taps on the source bar
    replica = unit("nmos", 2, 1, LV_L, taps="p").place(top, well_right + 4.0, RAIL + 5.0)
    x_sf = middle(replica.gate_bar)[0]
    drain = replica.up_bar
    box(top, "m2", replica.gate_bar[0], replica.gate_bar[1], replica.gate_bar[2], drain[3])
    pad(top, "m1", "m3", x_sf, middle(drain)[1])
    upper.riser(top, "sf", x_sf)
    lower.draw(top)
    upper.draw(top)

    # The box's origin is the inner corner of its n-well ring, whose outer edge is 1.05 um further out.
    inner = grow(replica.extent, ISOLATION)
    isolbox = (round(inner[2] - inner[0] + 2.1, 2), round(inner[3] - inner[1] + 2.1, 2))
    pcell(top, "isolbox", inner[0], inner[1], l=isolbox[0], w=isolbox[1], cont_ring="O")
    source = replica.down_bar
    box(top, "m1", source[0], inner[1] - 0.68, source[2], source[3])
    nsf = pad(top, "m1", "m2", middle(source)[0], middle(source)[1])
    label(top, "nsf", "m2", nsf, pin=False)

    # R_SF from nsf to rsf, over its cut-off to VSS
    x_rsf = inner[2] + 7.0
    y_rsf = n1_y + REPLICA_CUT + 2.0
    bottom, head = resistor(top, x_rsf, y_rsf, *R_SF)
    dummies(top, x_rsf, y_rsf, *R_SF, 1.2)
    via = head_via(top, head)
    x_nsf = inner[2] + 2.0
    box(top, "m2", nsf[0], nsf[1], x_nsf + 0.25, nsf[3])
    box(top, "m2", x_nsf - 0.25, nsf[1], x_nsf + 0.25, via[3])
    box(top, "m2", x_nsf - 0.25, via[1], via[2], via[3])

    sf_cut = unit("nmos", REPLICA_CUT, 1, LV_L)
    sf_cut = sf_cut.place(top, middle(bottom)[0] - middle(sf_cut.up_bar)[0], n1_y)
    source = middle(sf_cut.down_bar)[0]
    box(top, "m1", source - 0.25, RAIL - 0.5, source + 0.25, sf_cut.down_bar[1] + 0.1)
    box(top, "m1", bottom[0], sf_cut.up_bar[3] - 0.1, bottom[2], bottom[3])
    gate_to(top, enable, "EN", sf_cut, x_rsf + R_SF[0] + 1.4)

    # kick capacitor, vp on its top plate and enb on its bottom plate
    x_kick = x_rsf + R_SF[0] + 9.0
    y_kick = RAIL + 1.6
    _, plate = mim(top, x_kick, y_kick, C_KICK, C_KICK)
    y = enable.y["enb"]
    box(top, "m5", x_kick - 2.0, y - 0.15, x_kick, y + TRACK + 0.15)
    enable.xs["enb"].append(x_kick - 1.5)
    stack(top, "m4", "m5", (x_kick - 1.9, y - 0.15, x_kick - 1.1, y + TRACK + 0.15))
    y = enable.y["vp"] + TRACK / 2
    x = x_kick - 4.0
    enable.xs["vp"].append(x)
    link = pad(top, "m4", "tm1", x, y, 1.8)
    box(top, "tm1", link[0], link[1], plate[0] + 2.0, link[3])

    # filters and their capacitors, VBP VBC VBSF VBN from the left, each filter left of its capacitor
    band_y = vdd_y + RAIL + 1.2
    filter_y = band_y + GENERATOR_ROOM
    cap_y = filter_y + max(3.0, max(l for _, l in R_FILTER.values()) - C_FILTER + 1.0)
    x_caps = [x_bp_cap + 4.0 + k * (C_FILTER + 6.0) for k in range(4)]
    lines = {"VBP": (x_bp, middle(bp)[1]), "VBC": (x_bc, lower.y["bc"]), "VBSF": (x_sf, middle(drain)[1]), "VBN": (x_bn, bn_bottom)}
    plates = {}
    for k, ((port, (x_line, y_line)), x_cap) in enumerate(zip(lines.items(), x_caps)):
        x_filter = x_cap - 3.5
        y = band_y + 0.6 + 1.2 * k
        riser(top, x_line, y_line, y + 0.3)
        pad(top, "m3", "m4", x_line, y)
        box(top, "m4", min(x_line, x_filter) - 0.3, y - 0.3, max(x_line, x_filter) + 0.3, y + 0.3)
        pad(top, "m1", "m4", x_filter + R_FILTER[port][0] / 2, y)
        bottom, head = resistor(top, x_filter, filter_y, *R_FILTER[port])
        box(top, "m1", bottom[0], y, bottom[2], bottom[3])
        _, plates[port] = mim(top, x_cap, cap_y, C_FILTER, C_FILTER)
        link = pad(top, "m1", "tm1", *middle(head), 1.8)
        box(top, "tm1", link[0], link[1], plates[port][0] + 2.0, link[3])

    # VBP's capacitor on VDD, the others on VSS through a rail above them
    right = max(x_caps[-1] + C_FILTER + 3.0, x_kick + C_KICK + 3.0)
    top_rail = box(top, "m5", 0, cap_y + C_FILTER + 2.2, right, cap_y + C_FILTER + 5.2)
    for x_cap in x_caps[1:]:
        box(top, "m5", x_cap + 4.0, cap_y + C_FILTER, x_cap + C_FILTER - 4.0, top_rail[1] + 0.5)
    x_tab = x_caps[0] + 2.0
    box(top, "m5", x_tab, vdd_y + 0.2, x_tab + 4.0, cap_y)
    stack(top, "m2", "m5", (x_tab, vdd_y + 0.2, x_tab + 4.0, vdd_y + RAIL - 0.2))

    # C_L of the VBP replica, on VDD
    bp_cap_y = RAIL + 3.0
    _, plate = mim(top, x_bp_cap, bp_cap_y, C_BP, C_BP)
    x_tab = x_bp_cap + 12.0
    box(top, "m5", x_tab, bp_cap_y + C_BP, x_tab + 4.0, vdd_y + RAIL - 0.2)
    stack(top, "m2", "m5", (x_tab, vdd_y + 0.2, x_tab + 4.0, vdd_y + RAIL - 0.2))
    riser(top, x_bp, bp_cap_y + C_BP / 2, middle(bp)[1])
    link = pad(top, "m3", "tm1", x_bp, bp_cap_y + C_BP / 2, 1.8)
    box(top, "tm1", plate[2] - 2.0, link[1], link[2], link[3])

    # VPU generator around the kick capacitor: the PMOS in one n-well over it, the NMOS beside C_PU
    x_pu_right = x_kick + C_KICK
    x_pu_cap = x_pu_right - C_PU
    y_pu_cap = cap_y + C_FILTER - C_PU
    _, pu_plate = mim(top, x_pu_cap, y_pu_cap, C_PU, C_PU)
    box(top, "m5", x_pu_cap + 4.0, y_pu_cap + C_PU, x_pu_right - 4.0, top_rail[1] + 0.5)

    # VDD from the rail's end on Metal4 to the PMOS well's tap
    x_en_pu, x_enb_pu = x_kick - 4.2, x_kick - 2.8
    x_well = x_kick - 2.0
    y_tap = y_kick + C_KICK + 3.0
    stack(top, "m2", "m4", (well_right - 3.0, vdd_y, well_right, vdd_y + RAIL))
    x_feed = x_well + 1.6
    box(top, "m4", well_right - 3.0, vdd_y, x_feed + 0.8, vdd_y + RAIL)
    box(top, "m4", x_feed - 0.8, vdd_y, x_feed + 0.8, y_tap + 1.0)
    stack(top, "m1", "m4", (x_feed - 0.8, y_tap, x_feed + 0.8, y_tap + 1.0))

    # xpu_on, sources down to the tap, gate on enb
    pull_up = unit("pmosHV", *PULL_UP_ON, HV_P_L).place(top, x_well + 1.2, y_tap + 3.5)
    box(top, "m1", pull_up.down_bar[0], y_tap + 0.5, pull_up.down_bar[2], pull_up.down_bar[3])
    gate_to(top, enable, "enb", pull_up, x_enb_pu)

    # xpass_p beside it, tops level, gate on EN
    # Its shorter fingers put its gate bar above xpu_on's, so EN's Metal2 can cross xpu_on to its riser.
    pass_p = unit("pmosHV", *PASS, HV_P_L)
    pass_p = pass_p.place(top, pull_up.extent[2] + 0.9, pull_up.y + pull_up.row.height - pass_p.height)
    gate_to(top, enable, "EN", pass_p, x_en_pu)

    # the stack's PMOS beside xpass_p, clear of the thick oxide, mid on xpass_p's sources, VDD to the tap
    sources = pass_p.down_bar
    x_park = pass_p.extent[2] + 1.35
    mid_p, supply = diode(top, "pmos", x_park, sources[1] + 0.86, PARK_P)
    box(top, "m1", sources[2] - 0.1, mid_p[1], mid_p[0] + 0.1, mid_p[3])
    box(top, "m1", supply[0] - 0.07, y_tap + 0.5, supply[2] + 0.07, supply[3])
    tap(top, "n", x_well + 0.6, y_tap, supply[2] + 0.07, y_tap + 1.0)
    box(top, "nwell", x_well, y_tap - 0.6, supply[2] + 1.0, pull_up.extent[3] + 1.0)

    # both drains to C_PU's plate on a Metal2 track
    y_vpu = pull_up.extent[3] + 0.9
    for bar in (pull_up.up_bar, pass_p.up_bar):
        x = middle(bar)[0]
        box(top, "m1", x - 0.25, bar[1], x + 0.25, y_vpu + TRACK)
        stack(top, "m1", "m2", (x - 0.25, y_vpu, x + 0.25, y_vpu + TRACK))
    link = pad(top, "m1", "tm1", x_pu_cap + 4.0, y_vpu + TRACK / 2, 1.8)
    box(top, "m2", middle(pull_up.up_bar)[0] - 0.25, y_vpu, link[2], y_vpu + TRACK)
    box(top, "tm1", link[0], link[1], link[2], pu_plate[1] + 2.0)

    # the stack's NMOS under the top rail, VSS at its right end
    y_substrate = top_rail[1] - 1.8
    x_park = x_pu_cap - 3.0 - (PARK_N + 0.74)
    mid_n, ground = diode(top, "nmos", x_park, y_substrate - 2.4, PARK_N)
    tap(top, "p", x_park, y_substrate, ground[2] + 1.0, y_substrate + 1.0)
    box(top, "m1", ground[0] - 0.07, ground[1], ground[2] + 0.07, y_substrate + 0.1)
    stack(top, "m1", "m5", (ground[2] - 1.0, y_substrate, ground[2] + 1.0, top_rail[1] + 0.5))

    # xpass_n below it, sources over xpass_p's, drain on a Top Metal 1 link to C_PU's plate
    x_mid = middle(sources)[0]
    pass_n = unit("nmosHV", *PASS, HV_N_L)
    pass_n = pass_n.place(top, x_mid - middle(pass_n.down_bar)[0], mid_n[1] - 9.0)
    drain = pass_n.up_bar
    link = pad(top, "m1", "tm1", x_pu_cap - 3.0, middle(drain)[1], 1.8)
    box(top, "m1", drain[2] - 0.1, drain[1], link[0] + 0.1, drain[3])
    box(top, "tm1", link[0], link[1], pu_plate[0] + 2.0, link[3])

    # enb on from xpu_on's gate to xpass_n's
    gate = box(top, "m2", x_enb_pu - RISER / 2, pass_n.gate_bar[1], pass_n.gate_bar[2], pass_n.gate_bar[3])
    gate_riser(top, x_enb_pu, gate)
    riser(top, x_enb_pu, pull_up.gate_bar[1], gate[3] + 0.06)

    # mid on one riser through both pass devices' sources up to the stack's NMOS
    for bar in (sources, pass_n.down_bar):
        pad(top, "m1", "m3", x_mid, middle(bar)[1])
    mid = box(top, "m2", mid_n[0], mid_n[1], x_mid + 0.3, mid_n[3])
    label(top, "mid", "m2", mid, pin=False)
    pad(top, "m2", "m3", x_mid, middle(mid_n)[1])
    riser(top, x_mid, middle(sources)[1], middle(mid_n)[1] + 0.3)
    enable.draw(top)

    # rails, and the VSS spine on the left edge up to the capacitors' rail
    stack(top, "m1", "m2", (x_spine + 1.0, vdd_y, well_right, vdd_y + RAIL))
    stack(top, "m1", "m2", (0, 0, right, RAIL))
    tap(top, "p", 0.5, 0.4, right - 0.5, RAIL - 0.4)
    stack(top, "m2", "m3", (0, 0, x_spine, RAIL))
    stack(top, "m3", "m5", (0, 0, x_spine, top_rail[3]))

    # ports
    for port, plate in plates.items():
        label(top, port, "tm1", plate)
    label(top, "VDD", "m2", (x_vdd - 5.0, vdd_y, x_vdd + 5.0, vdd_y + RAIL))
    label(top, "VSS", "m2", (right / 2 - 5.0, 0, right / 2 + 5.0, RAIL))
    label(top, "VPU", "tm1", pu_plate)
    label(top, "EN", "m4", (x_bn - 3.0, enable.y["EN"], x_bn + 3.0, enable.y["EN"] + TRACK))
    label(top, "enb", "m4", (x_bn - 3.0, enable.y["enb"], x_bn + 3.0, enable.y["enb"] + TRACK), pin=False)
    return top, isolbox


if __name__ == "__main__":
    top, isolbox = build()
    write(top, OUTPUT)
    print(f"isolbox l = {isolbox[0]} um, w = {isolbox[1]} um")
