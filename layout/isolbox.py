#!/usr/bin/env python3
"""Netlists for blocks with isolboxes, which Magic does not extract: Magic's netlist of the schematic
without its boxes (split, then signoff extract), with each box added as drawn once the GDS shows it
tied and filled as the schematic says (join)."""
import re
import sys
from pathlib import Path

import klayout.db as db

FOLDER = Path("build/isolbox")
TOLERANCE = 0.01

# GDS layers that carry a well's net from the ring up to a label
DRAWN = {"activ": 1, "poly": 5, "cont": 6, "m1": 8, "psd": 14, "v1": 19, "m2": 10, "v2": 29, "m3": 30, "nwell": 31,
         "nbulay": 32, "v3": 49, "m4": 50, "v4": 66, "m5": 67, "tv1": 125, "tm1": 126, "tv2": 133, "tm2": 134}
STACK = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1", "tv2", "tm2"]
RECOGNITION = (99, 31)
LABEL = 25


def instances(text):
    """(line, nodes, {parameter: value}) of each isolbox instance in a SPICE text."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        plain = [word for word in words if "=" not in word]
        if words and words[0][0] in "xX" and plain[-1].lower() == "isolbox":
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            found.append((line, plain[1:-1], values))
    return found


def microns(value):
    number = re.fullmatch(r"([\d.e+-]+)(u?)", value)
    if not number:
        sys.exit(f"isolbox: cannot read the size '{value}'")
    return float(number[1]) * (1 if number[2] else 1e6)


def split(name):
    text = Path(f"spice/{name}.spice").read_text()
    boxes = {line for line, *_ in instances(text)}
    if not boxes:
        sys.exit(f"isolbox: spice/{name}.spice holds no isolbox")
    (FOLDER / "schematic").mkdir(parents=True, exist_ok=True)
    # signoff extract copies whatever netlist the configuration names, so a stale one must not outlive a new GDS
    (FOLDER / f"{name}.spice").unlink(missing_ok=True)
    kept = [line for line in text.replace("\n+", " ").splitlines() if line not in boxes]
    (FOLDER / "schematic" / f"{name}.spice").write_text("\n".join(kept) + "\n")
    (FOLDER / f"{name}.toml").write_text(
        'include = "signoff/blocks.limits.toml"\n\n[library]\n'
        f'cells = ["{name}"]\nschematic = "{FOLDER}/schematic/{{cell}}.spice"\nlayout = "build/gds/{{cell}}.gds"\n')
    print(f"wrote {FOLDER}/schematic/{name}.spice and {FOLDER}/{name}.toml")


def drawn(name, wanted):
    """(l, w, p-taps, gate fingers) of each box in the GDS, l and w in um, once its n-well ring and its
    p-taps are found on the net of its isosub and NWell nodes."""
    layout = db.Layout()
    layout.read(f"build/gds/{name}.gds")
    top = layout.cell(name)
    top.flatten(-1, True)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {key: netlist.make_layer(layout.layer(number, 0), key) for key, number in DRAWN.items()}
    activ, nwell, psd = layers["activ"], layers["nwell"], layers["psd"]
    ntap = (activ & nwell) - psd
    ptap = (activ & psd) - nwell
    netlist.register(ntap, "ntap")
    netlist.register(ptap, "ptap")
    for region in [*layers.values(), ntap, ptap]:
        netlist.connect(region)
    netlist.connect(nwell, ntap)
    for tie in (ntap, ptap):
        netlist.connect(tie, layers["cont"])
    netlist.connect(layers["cont"], layers["m1"])
    for lower, upper in zip(STACK, STACK[1:]):
        netlist.connect(layers[lower], layers[upper])
    for metal in STACK[::2]:
        texts = netlist.make_text_layer(layout.layer(DRAWN[metal], LABEL), f"{metal}_label")
        netlist.connect(layers[metal], texts)
    netlist.extract_netlist()

    def net_at(region, point):
        net = netlist.probe_net(region, point)
        return {part.strip().lower() for part in net.name.split(",")} if net and net.name else set()

    recognition = db.Region(top.begin_shapes_rec(layout.layer(*RECOGNITION)))
    nbulay = db.Region(top.begin_shapes_rec(layout.layer(DRAWN["nbulay"], 0)))
    wells = db.Region(top.begin_shapes_rec(layout.layer(DRAWN["nwell"], 0)))
    outlines = (nbulay + recognition.interacting(nbulay)).merged()
    gates = db.Region(top.begin_shapes_rec(layout.layer(DRAWN["poly"], 0))) & db.Region(top.begin_shapes_rec(layout.layer(DRAWN["activ"], 0)))
    taps = db.Region(top.begin_shapes_rec(layout.layer(DRAWN["activ"], 0))) & db.Region(top.begin_shapes_rec(layout.layer(DRAWN["psd"], 0)))
    if outlines.count() != len(wanted):
        sys.exit(f"isolbox: {outlines.count()} boxes drawn in {name}, {len(wanted)} in its schematic")

    found, dbu = [], layout.dbu
    for outline, (line, nodes, _) in zip(sorted(outlines.each(), key=lambda p: p.area()), wanted):
        edge = outline.bbox()
        inside = (nbulay & db.Region(outline) & wells.holes()) - wells
        well_net = {nodes[0].lower(), nodes[1].lower()}
        if len(well_net) != 1:
            sys.exit(f"isolbox: '{line}' puts its p-well and n-well on two nets; this check only knows them tied")
        ring = net_at(nwell, db.DPoint(edge.left * dbu + 0.3, edge.center().y * dbu))
        if not ring & well_net:
            sys.exit(f"isolbox: the n-well ring at {edge.left * dbu:g}, {edge.bottom * dbu:g} is on {ring or 'an unlabelled net'}, not on {nodes[1]}")
        inner_taps = list((taps & inside).each())
        for tap in inner_taps:
            centre = tap.bbox().center()
            if not net_at(ptap, db.DPoint(centre.x * dbu, centre.y * dbu)) & well_net:
                sys.exit(f"isolbox: the p-tap at {centre.x * dbu:g}, {centre.y * dbu:g} is not on {nodes[0]}")
        if not inner_taps:
            sys.exit(f"isolbox: the box at {edge.left * dbu:g}, {edge.bottom * dbu:g} holds no p-tap")
        found.append((edge.width() * dbu, edge.height() * dbu, len(inner_taps), (gates & inside).count()))
    return found


def join(name):
    schematic = Path(f"spice/{name}.spice").read_text()
    wanted = sorted(instances(schematic), key=lambda box: microns(box[2]["w"]) * microns(box[2]["l"]))
    boxes = drawn(name, wanted)

    # fingers whose body is the box's net, from the schematic
    inside = 0
    for line in schematic.replace("\n+", " ").splitlines():
        words = line.split()
        plain = [word for word in words if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if len(plain) == 6 and plain[-1].lower().startswith("sg13_") and any(plain[4].lower() == box[1][0].lower() for box in wanted):
            inside += int(values.get("ng", 1))
    if sum(box[3] for box in boxes) != inside:
        sys.exit(f"isolbox: {sum(box[3] for box in boxes)} gate fingers drawn inside the boxes, {inside} in the schematic")

    lines = []
    for (length, width, taps, fingers), (line, nodes, values) in zip(boxes, wanted):
        for drawn_size, key in ((length, "l"), (width, "w")):
            if abs(drawn_size - microns(values[key])) > TOLERANCE * microns(values[key]):
                sys.exit(f"isolbox: the box is drawn {length:g} x {width:g} um (l x w), and '{line}' gives {key}={values[key]}")
        lines.append(f"{line.split()[0]} {' '.join(nodes)} isolbox w={width:g}u l={length:g}u")
        print(f"isolbox: {length:g} x {width:g} um, {fingers} fingers and {taps} p-taps inside, ring and taps on {nodes[0]}")

    magic = (FOLDER / "magic" / f"{name}.spice").read_text().splitlines()
    end = next(k for k, line in enumerate(magic) if line.lower().startswith(".ends"))
    text = [f"* {name}: Magic's extraction with the isolboxes as drawn", *magic[1:end], *lines, *magic[end:]]
    (FOLDER / f"{name}.spice").write_text("\n".join(text) + "\n")
    print(f"wrote {FOLDER}/{name}.spice")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("split", "join"):
        sys.exit("usage: isolbox.py split|join NAME")
    {"split": split, "join": join}[sys.argv[1]](sys.argv[2])
