"""Writes small tap-ring layouts for tests/test_ring_ties.tcl into the folder given.

Each case is one top cell of sky130 layers: a p tap ring on the substrate and an n tap ring in
an n-well, each with li1 and licon on the ring and an mcon up to a met1 pad that carries a label.
"""

import os
import sys

import klayout.db as db

TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET2 = (69, 20)
VIA = (68, 44)
NWELL = (64, 20)


def box(left, bottom, right, top):
    return db.Box(int(left * 1000), int(bottom * 1000), int(right * 1000), int(top * 1000))


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("case")

    def shape(self, layer, shape):
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.Text(text, db.Trans(int(x * 1000), int(y * 1000))))

    # a square ring of tap and li with one licon at its left side, and its pad
    def ring(self, x, y, size=6.0, well=False, via=True, net=None, pad=True):
        outer = db.Region(box(x, y, x + size, y + size))
        inner = db.Region(box(x + 0.6, y + 0.6, x + size - 0.6, y + size - 0.6))
        frame = outer - inner
        for polygon in frame.each():
            self.shape(TAP, polygon)
            self.shape(LI, polygon)
        if well:
            self.shape(NWELL, box(x - 1, y - 1, x + size + 1, y + size + 1))
        middle = y + size / 2
        self.shape(LICON, box(x + 0.215, middle - 0.085, x + 0.385, middle + 0.085))
        if pad:
            self.shape(MET1, box(x - 0.2, middle - 0.8, x + 0.8, middle + 0.8))
            if via:
                self.shape(MCON, box(x + 0.215, middle + 0.3, x + 0.385, middle + 0.47))
            if net:
                self.label(MET1_LABEL, net, x + 0.3, middle - 0.5)

    def write(self, path):
        self.layout.write(path)


def good(case):
    case.ring(0, 0, net="vss")
    case.ring(10, 0, well=True, net="vdd")


def missing_via(case):
    case.ring(0, 0, net="vss", via=False)
    case.ring(10, 0, well=True, net="vdd")
    # a second p ring elsewhere keeps vss named, as the supply's own ring would
    case.ring(20, 0, net="vss")


def wrong_p(case):
    case.ring(0, 0, net="vdd")
    case.ring(10, 0, well=True, net="vdd")
    case.ring(20, 0, net="vss")


def wrong_n(case):
    case.ring(0, 0, net="vss")
    case.ring(10, 0, well=True, net="vss")
    case.ring(20, 0, well=True, net="vdd")


def swapped(case):
    case.ring(0, 0, net="vdd")
    case.ring(10, 0, well=True, net="vss")


# two n rings in one well: the well joins them, the trace must not
def shared_well(case):
    case.ring(0, 0, net="vss")
    case.shape(NWELL, box(9, -1, 27, 7))
    case.ring(10, 0, net="vdd")
    case.ring(20, 0, net="vdd", via=False)


# a ring tied through a strap of met2 to a labelled pad elsewhere
def strapped(case):
    case.ring(0, 0, pad=True)
    case.shape(VIA, box(0.17, 3.17, 0.43, 3.43))
    case.shape(MET2, box(0.0, 3.0, 20.6, 3.6))
    case.shape(MET1, box(19.8, 2.8, 20.8, 3.8))
    case.shape(VIA, box(20.17, 3.17, 20.43, 3.43))
    case.label(MET1_LABEL, "vss", 20.3, 3.3)
    case.ring(30, 0, well=True, net="vdd")


# the same strap with its far via left out
def strap_open(case):
    strapped(case)
    vias = case.cell.shapes(case.layout.layer(*VIA))
    far = [shape for shape in vias.each() if shape.box.left > 10000]
    vias.erase(far[0])
    case.shape(MET1, box(40, 0, 41, 1))
    case.label(MET1_LABEL, "vss", 40.5, 0.5)


def tail_well(case):
    case.ring(0, 0, net="vss")
    case.ring(10, 0, well=True, net="tail")
    case.ring(20, 0, well=True, net="vdd")


def no_vdd(case):
    case.ring(0, 0, net="vss")


def no_rings(case):
    case.shape(MET1, box(0, 0, 1, 1))
    case.label(MET1_LABEL, "vss", 0.5, 0.5)
    case.shape(MET1, box(3, 0, 4, 1))
    case.label(MET1_LABEL, "vdd", 3.5, 0.5)


CASES = [good, missing_via, wrong_p, wrong_n, swapped, shared_well, strapped, strap_open, tail_well,
         no_vdd, no_rings]


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for build in CASES:
        case = Case()
        build(case)
        case.write(os.path.join(folder, build.__name__ + ".gds"))
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    layout.write(os.path.join(folder, "two_tops.gds"))
    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("not a layout\n")


if __name__ == "__main__":
    main(sys.argv[1])
