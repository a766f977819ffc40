"""Traces every tap ring of a drawn cell to its supply on metal.

usage: ring_ties.py GDS [--well NET ...]

A p tap (tap outside nwell) must sit on the net labelled vss, an n tap on vdd or on a net
named by --well. Only li1, the metals and their contacts conduct here: the substrate and the
wells are left out, since LVS merges taps through them and would hide a missing via.
Prints rings and untied_rings as figures, and a line for each untied ring.
"""

import os
import sys

import klayout.db as db

CONDUCTORS = [
    ("li1", (67, 20), (67, 5)),
    ("met1", (68, 20), (68, 5)),
    ("met2", (69, 20), (69, 5)),
    ("met3", (70, 20), (70, 5)),
    ("met4", (71, 20), (71, 5)),
]
CONTACTS = [
    ("mcon", (67, 44), "li1", "met1"),
    ("via", (68, 44), "met1", "met2"),
    ("via2", (69, 44), "met2", "met3"),
]
TAP = (65, 44)
LICON = (66, 44)
NWELL = (64, 20)
CAPM = (89, 44)
VIA3 = (70, 44)


def fail(message):
    print(f"ring_ties: {message}", file=sys.stderr)
    sys.exit(1)


def trace(path, wells):
    if not os.path.isfile(path):
        fail(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path} is not a readable layout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells")
    top = tops[0]
    top.flatten(True)

    def index(pair):
        return layout.find_layer(*pair)

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def region(pair, name):
        found = index(pair)
        if found is None:
            return extractor.make_layer(name)
        return extractor.make_layer(found, name)

    layers = {}
    for name, drawing, label in CONDUCTORS:
        layers[name] = region(drawing, name)
        extractor.connect(layers[name])
        if index(label) is not None:
            text = extractor.make_text_layer(index(label), name + "_label")
            extractor.connect(layers[name], text)
    for name, cut, lower, upper in CONTACTS:
        layers[name] = region(cut, name)
        extractor.connect(layers[name])
        extractor.connect(layers[lower], layers[name])
        extractor.connect(layers[name], layers[upper])

    # via3 lands on the mim top plate where capm lies under it, on met3 elsewhere
    capm = region(CAPM, "capm")
    via3 = region(VIA3, "via3")
    via3_metal = extractor.make_layer("via3_metal")
    via3_metal.insert(via3 - capm)
    via3_plate = extractor.make_layer("via3_plate")
    via3_plate.insert(via3 & capm)
    for layer in (capm, via3_metal, via3_plate):
        extractor.connect(layer)
    extractor.connect(layers["met3"], via3_metal)
    extractor.connect(via3_metal, layers["met4"])
    extractor.connect(capm, via3_plate)
    extractor.connect(via3_plate, layers["met4"])

    nwell = region(NWELL, "nwell")
    tap = region(TAP, "tap")
    ptap = extractor.make_layer("ptap")
    ptap.insert(tap - nwell)
    ntap = extractor.make_layer("ntap")
    ntap.insert(tap & nwell)
    licon = region(LICON, "licon")
    for layer in (ptap, ntap, licon):
        extractor.connect(layer)
    extractor.connect(ptap, licon)
    extractor.connect(ntap, licon)
    extractor.connect(licon, layers["li1"])

    extractor.extract_netlist()
    netlist = extractor.netlist()
    circuits = list(netlist.each_circuit_top_down())
    if not circuits:
        fail(f"{path} gave no circuit")
    circuit = circuits[0]

    names = set()
    rings = []
    for net in circuit.each_net():
        name = net.name or ""
        names.add(name)
        for kind, layer in (("p", ptap), ("n", ntap)):
            shapes = extractor.shapes_of_net(net, layer, True)
            for polygon in shapes.merged().each():
                rings.append((kind, name, polygon.bbox()))
    for supply in ("vss", "vdd"):
        if supply not in names:
            fail(f"no net is labelled {supply} in {path}")
    for well in wells:
        if well not in names:
            fail(f"no net is labelled {well} in {path}")
    if not rings:
        fail(f"no tap ring in {path}")

    untied = []
    for kind, name, box in rings:
        allowed = {"vss"} if kind == "p" else {"vdd", *wells}
        if name not in allowed:
            untied.append((kind, name, box))
    return rings, untied


def main(arguments):
    wells = []
    paths = []
    position = 0
    while position < len(arguments):
        argument = arguments[position]
        if argument == "--well":
            if position + 1 >= len(arguments):
                fail("--well needs a net")
            wells.append(arguments[position + 1])
            position += 2
            continue
        paths.append(argument)
        position += 1
    if len(paths) != 1:
        fail("usage: ring_ties.py GDS [--well NET ...]")

    rings, untied = trace(paths[0], wells)
    unit = 0.001
    for kind, name, box in untied:
        where = (f"{box.left * unit:.2f} {box.bottom * unit:.2f} "
                 f"{box.right * unit:.2f} {box.top * unit:.2f}")
        net = name or "an unnamed net"
        print(f"untied: {kind} tap ring at {where} um is on {net}")
    print(f"rings = {len(rings)}")
    print(f"untied_rings = {len(untied)}")


if __name__ == "__main__":
    main(sys.argv[1:])
