# ============================================================================
# guard_rings.py       every MOS device inside a tap ring of its type
# ============================================================================

import os
import sys
import traceback

# ----------------------------------------------------------------------------
# Layers (sky130, GDS layer and datatype)
# ----------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)

# GDS HEADER record: length 6, type 0x00, data type 0x02
GDS_HEADER = b"\x00\x06\x00\x02"

SHOWN       = 3
GROUP_REACH = 1.0

UNGUARDED  = "unguarded"
WRONG_TYPE = "in a ring of the wrong type"
OUTSIDE    = "in an n+ ring outside their nwell"


class CannotRun(Exception):
    pass


class Finding(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_layout(db, path, top_name):
    if not os.path.isfile(path):
        raise CannotRun("no layout file {}".format(path))

    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise CannotRun("{} is not a GDS stream".format(path))

    # KLayout guesses the format from the content, so the header test above
    # keeps a text file from being read as CIF or DXF.
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CannotRun("cannot read {}: {}".format(path, str(error).strip()))

    if top_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(sorted(cell.name for cell in tops)) or "none"
            raise CannotRun("{} has {} top cells ({}), name one".format(
                path, len(tops), names))
        return layout, tops[0]

    if not layout.has_cell(top_name):
        raise CannotRun("no cell {} in {}".format(top_name, path))
    return layout, layout.cell(top_name)


def flat_region(db, layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# ----------------------------------------------------------------------------
# Rings and holes
# ----------------------------------------------------------------------------

def rings_of(db, taps, kind):
    rings = []
    for polygon in taps.each():
        if polygon.holes() == 0:
            continue
        holes = []
        for number in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(number)))
            holes.append(db.Region(hole))
        rings.append({
            "kind": kind,
            "polygon": polygon,
            "holes": holes,
            "devices": [],
        })
    return rings


# The innermost ring around a device is the one that must be of its type, so
# an nfet in an n+ ring fails even when a p+ ring encloses both.
def innermost_ring(db, gate, rings):
    gate_region = db.Region(gate)
    best = None
    for ring in rings:
        for hole in ring["holes"]:
            if gate_region.inside(hole).is_empty():
                continue
            area = hole.area()
            if best is None or area < best[0]:
                best = (area, ring)
    return None if best is None else best[1]


def ring_in_own_well(db, gate, ring, wells):
    for well in wells.each():
        well_region = db.Region(well)
        if db.Region(gate).inside(well_region).is_empty():
            continue
        return not db.Region(ring["polygon"]).inside(well_region).is_empty()
    return False


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def microns(value, dbu):
    return "{:.3f}".format(value * dbu)


def point(box, dbu):
    center = box.center()
    return "({}, {})".format(microns(center.x, dbu), microns(center.y, dbu))


def span(box, dbu):
    return "({}, {}) to ({}, {}) um".format(
        microns(box.left, dbu), microns(box.bottom, dbu),
        microns(box.right, dbu), microns(box.top, dbu))


def plural(count, word):
    return "{} {}{}".format(count, word, "" if count == 1 else "s")


def type_counts(devices):
    counts = []
    for device_type in ("nfet", "pfet"):
        count = sum(1 for device in devices if device["type"] == device_type)
        if count:
            counts.append("{} {}".format(count, device_type))
    return ", ".join(counts) or "empty"


def describe(label, kind, box, holes, devices, dbu):
    note = ""
    for problem in (UNGUARDED, WRONG_TYPE, OUTSIDE):
        count = sum(1 for device in devices if device["problem"] == problem)
        if count:
            note += ", {} {}".format(count, problem)
    return "{:<5} {:<3} {:<44} {:<8} {:<11} ({}{})".format(
        label, kind, span(box, dbu), holes,
        plural(len(devices), "device"), type_counts(devices), note)


def check(db, path, top_name):
    layout, top = read_layout(db, path, top_name)
    dbu = layout.dbu

    nwell = flat_region(db, layout, top, NWELL)
    diff  = flat_region(db, layout, top, DIFF)
    tap   = flat_region(db, layout, top, TAP)
    poly  = flat_region(db, layout, top, POLY)
    nsdm  = flat_region(db, layout, top, NSDM)
    psdm  = flat_region(db, layout, top, PSDM)

    gates = (poly & diff).merged()
    if gates.is_empty():
        raise Finding("no MOS device (poly over diff) in {}".format(top.name))

    rings = rings_of(db, (tap & psdm).merged(), "p+") \
        + rings_of(db, (tap & nsdm).merged(), "n+")
    rings.sort(key=lambda ring: (ring["polygon"].bbox().bottom,
                                 ring["polygon"].bbox().left))

    # devices
    pfet_gates = gates.interacting(nwell)
    pfet_keys = set(str(gate) for gate in pfet_gates.each())
    devices = []
    for gate in gates.each():
        device_type = "pfet" if str(gate) in pfet_keys else "nfet"
        wanted = "n+" if device_type == "pfet" else "p+"
        ring = innermost_ring(db, gate, rings)
        if ring is None:
            problem = UNGUARDED
        elif ring["kind"] != wanted:
            problem = WRONG_TYPE
        elif device_type == "pfet" and not ring_in_own_well(db, gate, ring, nwell):
            problem = OUTSIDE
        else:
            problem = None
        device = {"gate": gate, "type": device_type, "problem": problem}
        if ring is not None:
            ring["devices"].append(device)
        devices.append(device)

    lines = ["guard-rings: {} in {}".format(top.name, path)]
    for ring in rings:
        lines.append(describe("ring", ring["kind"], ring["polygon"].bbox(),
                              plural(len(ring["holes"]), "hole"),
                              ring["devices"], dbu))

    # unguarded groups
    # Unit devices in a row seldom share diffusion, so diffs closer than
    # twice GROUP_REACH are taken as one group.
    unguarded = [device for device in devices if device["problem"] == UNGUARDED]
    reach = int(round(GROUP_REACH / dbu))
    for cluster in diff.sized(reach).merged().each():
        cluster_region = db.Region(cluster)
        members = [device for device in unguarded
                   if not db.Region(device["gate"]).inside(cluster_region).is_empty()]
        if members:
            box = db.Box()
            for device in members:
                box += device["gate"].bbox()
            lines.append(describe("group", "--", box, "", members, dbu))

    failed = [device for device in devices if device["problem"]]
    failed.sort(key=lambda device: (device["gate"].bbox().center().y,
                                    device["gate"].bbox().center().x))
    if not failed:
        guarding = sum(1 for ring in rings if ring["devices"])
        lines.append("guard-rings: PASS ({} in {})".format(
            plural(len(devices), "device"), plural(guarding, "ring")))
        return lines, True

    kinds = []
    for problem in (UNGUARDED, WRONG_TYPE, OUTSIDE):
        count = sum(1 for device in failed if device["problem"] == problem)
        if count:
            kinds.append("{} {}".format(count, problem))
    where = ", ".join(point(device["gate"].bbox(), dbu) for device in failed[:SHOWN])
    more = ", ..." if len(failed) > SHOWN else ""
    lines.append("guard-rings: FAIL: {} of {} not guarded by a ring of their type "
                 "({}), first at {}{} um".format(
                     len(failed), plural(len(devices), "device"),
                     ", ".join(kinds), where, more))
    return lines, False


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: guard_rings.py LAYOUT.gds [TOPCELL]")
        print("guard-rings: FAIL: wrong arguments")
        return 2

    try:
        import klayout.db as db
    except ImportError as error:
        print("guard-rings: FAIL: {} has no klayout module ({})".format(
            sys.executable, error))
        return 2

    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None
    try:
        lines, passed = check(db, path, top_name)
    except CannotRun as error:
        print("guard-rings: FAIL: {}".format(error))
        return 2
    except Finding as error:
        print("guard-rings: FAIL: {}".format(error))
        return 1
    except Exception as error:
        traceback.print_exc()
        print("guard-rings: FAIL: check stopped on {}: {}".format(path, error))
        return 2

    for line in lines:
        print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
