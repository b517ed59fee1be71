# ============================================================================
# guard_rings_cases.py synthetic sky130 layouts for the guard-ring check
# ============================================================================

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and sizes (nm)
# ----------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)

WIDTH      = 650
LENGTH     = 150
PITCH      = 1500
DIFF_LONG  = 1000
ENDCAP     = 130
IMPLANT    = 125
TAP_WIDTH  = 290
CLEARANCE  = 600
WELL_GROW  = 180
GAP        = 300
ROW_STEP   = 5000


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {layer: self.layout.layer(*layer)
                       for layer in (NWELL, DIFF, TAP, POLY, NSDM, PSDM)}
        self.devices = {}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layers[layer]).insert(db.Box(x1, y1, x2, y2))

    # one finger: diff crossed by a poly stripe
    def device(self, name, implant):
        cell = self.layout.create_cell(name)
        middle = DIFF_LONG // 2
        self.box(cell, DIFF, 0, 0, DIFF_LONG, WIDTH)
        self.box(cell, POLY, middle - LENGTH // 2, -ENDCAP,
                 middle + LENGTH // 2, WIDTH + ENDCAP)
        self.box(cell, implant, -IMPLANT, -IMPLANT,
                 DIFF_LONG + IMPLANT, WIDTH + IMPLANT)
        return cell

    # a row of fingers, returned as the clear box a ring must leave around it
    def row(self, flavour, count, y):
        if flavour not in self.devices:
            implant = NSDM if flavour == "nfet" else PSDM
            self.devices[flavour] = self.device(flavour, implant)
        cell = self.devices[flavour]
        for index in range(count):
            self.top.insert(db.CellInstArray(
                cell.cell_index(), db.Trans(db.Vector(index * PITCH, y))))
        return (-CLEARANCE, y - CLEARANCE,
                (count - 1) * PITCH + DIFF_LONG + CLEARANCE, y + WIDTH + CLEARANCE)

    # A p+ ring is tap under psdm and an n+ ring tap under nsdm. A gap cuts
    # the tap of the top side only, so the implant stays whole over it.
    def ring(self, kind, hole, rungs=(), gap=False):
        x1, y1, x2, y2 = hole
        implant = PSDM if kind == "p+" else NSDM
        w = TAP_WIDTH
        strips = [(x1 - w, y1 - w, x2 + w, y1),
                  (x1 - w, y1, x1, y2),
                  (x2, y1, x2 + w, y2)]
        strips += [(x1, y, x2, y + w) for y in rungs]
        for strip in strips + [(x1 - w, y2, x2 + w, y2 + w)]:
            left, bottom, right, top = strip
            self.box(self.top, implant, left - IMPLANT, bottom - IMPLANT,
                     right + IMPLANT, top + IMPLANT)
        if gap:
            middle = (x1 + x2) // 2
            strips += [(x1 - w, y2, middle - GAP // 2, y2 + w),
                       (middle + GAP // 2, y2, x2 + w, y2 + w)]
        else:
            strips.append((x1 - w, y2, x2 + w, y2 + w))
        for strip in strips:
            self.box(self.top, TAP, *strip)

    def well(self, hole, grow):
        x1, y1, x2, y2 = hole
        self.box(self.top, NWELL, x1 - grow, y1 - grow, x2 + grow, y2 + grow)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.top.name + ".gds"))


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

def nfet_group(case, count, y, kind="p+", gap=False):
    hole = case.row("nfet", count, y)
    if kind is not None:
        case.ring(kind, hole, gap=gap)


def pfet_group(case, count, y, kind="n+", ring_in_well=True):
    hole = case.row("pfet", count, y)
    if kind is not None:
        case.ring(kind, hole)
    if ring_in_well:
        case.well(hole, TAP_WIDTH + WELL_GROW)
    else:
        case.well(hole, -CLEARANCE + WELL_GROW)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def good():
    case = Case("good")
    nfet_group(case, 4, 0)
    pfet_group(case, 4, ROW_STEP)
    return case


def gap():
    case = Case("gap")
    nfet_group(case, 4, 0, gap=True)
    pfet_group(case, 4, ROW_STEP)
    return case


def nfet_nplus():
    case = Case("nfet_nplus")
    nfet_group(case, 4, 0, kind="n+")
    pfet_group(case, 4, ROW_STEP)
    return case


def pfet_pplus():
    case = Case("pfet_pplus")
    nfet_group(case, 4, 0)
    pfet_group(case, 4, ROW_STEP, kind="p+")
    return case


def well_short():
    case = Case("well_short")
    nfet_group(case, 4, 0)
    pfet_group(case, 4, ROW_STEP, ring_in_well=False)
    return case


def unguarded_six():
    case = Case("unguarded_six")
    nfet_group(case, 6, 0, kind=None)
    nfet_group(case, 2, ROW_STEP)
    return case


def unguarded_two():
    case = Case("unguarded_two")
    nfet_group(case, 6, 0)
    nfet_group(case, 2, ROW_STEP, kind=None)
    return case


# two rows, one ring, a rung between them
def rungs():
    case = Case("rungs")
    low = case.row("nfet", 4, 0)
    high = case.row("nfet", 4, WIDTH + 2 * CLEARANCE + TAP_WIDTH)
    case.ring("p+", (low[0], low[1], high[2], high[3]), rungs=(low[3],))
    return case


def no_device():
    case = Case("no_device")
    hole = (0, 0, 4000, 2000)
    case.ring("p+", hole)
    case.box(case.top, DIFF, 1000, 500, 3000, 1500)
    return case


CASES = (good, gap, nfet_nplus, pfet_pplus, well_short,
         unguarded_six, unguarded_two, rungs, no_device)


def main(arguments):
    if len(arguments) != 1:
        print("usage: guard_rings_cases.py FOLDER")
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for make in CASES:
        make().write(folder)

    # not layouts: a text file and a stream cut in half
    with open(os.path.join(folder, "garbled.gds"), "w") as text:
        text.write("HEADER 600\nBGNLIB\nthis is not a GDS stream\n")
    with open(os.path.join(folder, "good.gds"), "rb") as stream:
        data = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(data[:len(data) // 2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
