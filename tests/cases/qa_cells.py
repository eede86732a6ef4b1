import dataclasses

import klayout.db as db

from rota import arrays

LAYERS = {**arrays.LAYERS, "Metal1.text": (8, 25), "ThickGateOx": (44, 0)}

FINGER = 2.0
GATE = 0.6
SOURCE = 0.64
DRAIN = 1.18
CONT = 0.16
CONT_PITCH = 0.36
CONT_SPACE = 0.2
CONT_ACTIV = 0.07
RING = 0.6
INNER_GAP = 0.8
RING_GAP = 1.5
WELL_OVER = 0.62
SD_OVER = 0.1
GRID = 0.005
# square tap Activ just over the kit's minimum Activ area of 0.122 um2
TAP = 0.36

NETS = {"ptap": "iovss", "ntap": "iovdd"}
ARRAYS = {"nmos": (10.0, 10.0), "pmos": (10.0, 30.0)}
SOURCES = {"nmos": "iovss", "pmos": "iovdd"}
GATES = {"nmos": "ntie", "pmos": "ptie"}


# One output stage of two fingers per array, each array inside two rings.
# The defaults draw the clean stage, and each case changes one field.
@dataclasses.dataclass(frozen=True)
class Case:
    nmos_rings: tuple = ("ptap", "ntap")
    pmos_rings: tuple = ("ntap", "ptap")
    # ring ("nmos" or "pmos", 0 inner or 1 outer) and the width of a cut through its top side
    gap: tuple = ()
    # label on one array's gate bar, or None to join that bar to its source strip
    gate_labels: tuple = (("nmos", "ntie"), ("pmos", "ptie"))
    pad_label: bool = True
    gates: bool = True
    # ring and the contact-free length, edge to edge, in the middle of its top side
    bare: tuple = ()
    # ring and the length of a Metal1 cut over the middle of its top side, or
    # with island True two cuts that leave that length of strap as an island
    strap_cut: tuple = ()
    island: bool = False
    # array, "ptap" or "ntap", and whether the tap's Metal1 meets the gate bar
    # or stops one grid step short of it
    body_tap: tuple = ()
    # diffusion with no gate above the NMOS gate bar, "short" with one contact
    # on the bar and one on the right source strip, "diode" with both on the
    # bar, or "butted" as the diode with an uncontacted ptap butted to its left end
    gateless: str = ""


def dbu(value):
    return round(value * 1000)


def box(cell, layout, name, x0, y0, x1, y1):
    index = layout.layer(*LAYERS[name])
    cell.shapes(index).insert(db.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))


def label(cell, layout, text, x, y):
    cell.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(db.Text(text, dbu(x), dbu(y)))


def contact(cell, layout, x, y):
    box(cell, layout, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


# FINGERS

def fingers(cell, layout, kind, case):
    x0, y0 = ARRAYS[kind]
    strips = [SOURCE, DRAIN, SOURCE]
    width = sum(strips) + 2 * GATE
    box(cell, layout, "Activ", x0, y0, x0 + width, y0 + FINGER)
    box(cell, layout, "ThickGateOx", x0 - 0.5, y0 - 0.5, x0 + width + 0.5, y0 + FINGER + 0.5)
    if kind == "pmos":
        box(cell, layout, "pSD", x0 - SD_OVER, y0 - SD_OVER, x0 + width + SD_OVER, y0 + FINGER + SD_OVER)

    edge = x0
    centres, gates = [], []
    for index, strip in enumerate(strips):
        centres.append(edge + strip / 2)
        edge += strip
        if index < 2:
            gates.append(edge + GATE / 2)
            edge += GATE

    for index, centre in enumerate(centres):
        net = "pad" if index == 1 else SOURCES[kind]
        contact(cell, layout, centre, y0 + FINGER / 2)
        box(cell, layout, "Metal1", centre - 0.13, y0 + 0.1, centre + 0.13, y0 + FINGER - 0.1)
        if net != "pad" or case.pad_label:
            label(cell, layout, net, centre, y0 + FINGER / 2)

    if not case.gates:
        return
    head = y0 + FINGER + 0.6
    for gate in gates:
        box(cell, layout, "GatPoly", gate - GATE / 2, y0 - 0.18, gate + GATE / 2, head + 0.15)
        contact(cell, layout, gate, head)
    box(cell, layout, "Metal1", gates[0] - 0.13, head - 0.13, gates[-1] + 0.13, head + 0.13)
    gate_label = dict(case.gate_labels).get(kind, GATES[kind])
    if gate_label is None:
        box(cell, layout, "Metal1", centres[0] - 0.13, y0 + FINGER - 0.1, centres[0] + 0.13, head + 0.13)
        box(cell, layout, "Metal1", centres[0] - 0.13, head - 0.13, gates[0], head + 0.13)
    else:
        label(cell, layout, gate_label, gates[0], head)

    if case.body_tap and case.body_tap[0] == kind:
        body_tap(cell, layout, x0, y0, head, *case.body_tap[1:])
    if case.gateless and kind == "nmos":
        gateless(cell, layout, x0, y0, head, centres[-1], case.gateless)


# ADDITIONS ABOVE THE GATE BAR

ABOVE = 0.6


def body_tap(cell, layout, x0, y0, head, kind, joined):
    x, y = x0 + 1.0, head + ABOVE
    half = TAP / 2
    box(cell, layout, "Activ", x - half, y - half, x + half, y + half)
    contact(cell, layout, x, y)
    box(cell, layout, "Metal1", x - 0.13, head if joined else head + 0.13 + GRID, x + 0.13, y + 0.13)
    if kind == "ptap":
        box(cell, layout, "pSD", x - half - SD_OVER, y - half - SD_OVER, x + half + SD_OVER, y + half + SD_OVER)
    else:
        box(cell, layout, "NWell", x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def gateless(cell, layout, x0, y0, head, source, kind):
    left, y = x0 + 1.0, head + ABOVE
    box(cell, layout, "Activ", left - 0.15, y - 0.15, source + CONT / 2 + CONT_ACTIV, y + 0.15)
    contact(cell, layout, left, y)
    contact(cell, layout, source, y)
    box(cell, layout, "Metal1", left - 0.13, head, left + 0.13, y + 0.13)
    if kind == "short":
        box(cell, layout, "Metal1", source - 0.13, y0 + FINGER - 0.1, source + 0.13, y + 0.13)
    else:
        box(cell, layout, "Metal1", left - 0.13, y - 0.13, source + 0.13, y + 0.13)
    if kind == "butted":
        box(cell, layout, "Activ", left - 0.55, y - 0.15, left - 0.15, y + 0.15)
        box(cell, layout, "pSD", left - 0.55 - SD_OVER, y - 0.15 - SD_OVER, left - 0.15, y + 0.15 + SD_OVER)


# RINGS

# Contacts along one side, outward from its middle, with free um between the middle two
def contact_row(cell, layout, low, high, across, free, horizontal):
    middle = (low + high) / 2
    offset = free / 2 + CONT / 2
    while middle + offset + CONT / 2 <= high - CONT_ACTIV:
        for along in (middle - offset, middle + offset):
            contact(cell, layout, *((along, across) if horizontal else (across, along)))
        offset += CONT_PITCH


def ring(cell, layout, kind, x0, y0, x1, y1, gap, bare, strap_cut, island):
    middle = (x0 + x1) / 2
    sides = [(x0, y0, x1, y0 + RING), (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING)]
    if gap:
        sides += [(x0, y1 - RING, middle - gap / 2, y1), (middle + gap / 2, y1 - RING, x1, y1)]
    else:
        sides.append((x0, y1 - RING, x1, y1))
    for side in sides:
        box(cell, layout, "Activ", *side)
        over = SD_OVER if kind == "ptap" else WELL_OVER
        box(cell, layout, "pSD" if kind == "ptap" else "NWell", side[0] - over, side[1] - over, side[2] + over, side[3] + over)

    strap = db.Region([db.Box(*(dbu(value) for value in side)) for side in sides])
    half = strap_cut / 2
    if not strap_cut:
        cuts = []
    elif island:
        cuts = [(middle - half - GRID, middle - half), (middle + half, middle + half + GRID)]
    else:
        cuts = [(middle - half, middle + half)]
    for low, high in cuts:
        strap -= db.Region(db.Box(dbu(low), dbu(y1 - RING), dbu(high), dbu(y1)))
    cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(strap)

    contact_row(cell, layout, x0, x1, y0 + RING / 2, CONT_SPACE, True)
    contact_row(cell, layout, x0, x1, y1 - RING / 2, bare or CONT_SPACE, True)
    for x in (x0 + RING / 2, x1 - RING / 2):
        contact_row(cell, layout, y0 + RING, y1 - RING, x, CONT_SPACE, False)
    label(cell, layout, NETS[kind], middle, y0 + RING / 2)


def rings(cell, layout, kind, kinds, case):
    x0, y0 = ARRAYS[kind]
    x1, y1 = x0 + 2 * SOURCE + DRAIN + 2 * GATE, y0 + FINGER
    edges = [x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.2]
    for index, ring_kind in enumerate(kinds):
        step = INNER_GAP + RING if index == 0 else RING_GAP + RING
        edges = [edges[0] - step, edges[1] - step, edges[2] + step, edges[3] + step]
        gap, bare, strap_cut = (field[1] if field and field[0] == (kind, index) else 0.0
                                for field in (case.gap, case.bare, case.strap_cut))
        ring(cell, layout, ring_kind, *edges, gap, bare, strap_cut, case.island)
        # NWell of the PMOS array, over its inner ring when that is an ntap
        if kind == "pmos" and index == 0:
            inside = edges if ring_kind == "ntap" else [x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5]
            box(cell, layout, "NWell", *inside)


def write(path, case):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("qa_case")
    for kind in ("nmos", "pmos"):
        fingers(cell, layout, kind, case)
        rings(cell, layout, kind, getattr(case, f"{kind}_rings"), case)
    layout.write(str(path))
    return path


# MUTATIONS OF A DRAWN CELL

def rings_around(layout, cell, x, y):
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
    point = db.Point(dbu(x), dbu(y))
    found = [polygon for polygon in activ.each() if polygon.holes() and polygon.bbox().contains(point)]
    return sorted(found, key=lambda polygon: polygon.bbox().width())


def erase(layout, cell, region, names):
    for name in names:
        shapes = cell.shapes(layout.layer(*LAYERS[name]))
        kept = db.Region(shapes) - region
        shapes.clear()
        shapes.insert(kept)


# Cuts the ring through all its layers on its left side, or with cut None
# removes its Activ and contacts and leaves the Metal1, as a deleted ring would
def mutate(source, path, x, y, ring, cut=None):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    polygon = rings_around(layout, cell, x, y)[ring]
    box = polygon.bbox()
    if cut is None:
        erase(layout, cell, db.Region(polygon), ("Activ", "Cont"))
    else:
        middle = box.center().y
        gap = db.Region(db.Box(box.left - dbu(1.0), middle - dbu(cut / 2), box.left + dbu(RING + 0.5), middle + dbu(cut / 2)))
        erase(layout, cell, gap, ("Activ", "pSD", "Cont", "Metal1"))
    layout.write(str(path))
    return path


def read(source):
    layout = db.Layout()
    layout.read(str(source))
    return layout, layout.top_cell()


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


# Removes the gate poly of the device whose Activ holds x, y, and the contact
# on that poly, so its Activ joins its source and drain
def strip_gate(source, path, x, y):
    layout, cell = read(source)
    device = [polygon for polygon in region(layout, cell, "Activ").each() if polygon.inside(db.Point(dbu(x), dbu(y)))]
    poly = region(layout, cell, "GatPoly").interacting(db.Region(device))
    erase(layout, cell, region(layout, cell, "Cont").interacting(poly), ("Cont",))
    erase(layout, cell, poly, ("GatPoly",))
    layout.write(str(path))
    return path


# Draws a contacted ptap, Activ, pSD and one contact, centred at x, y
def add_tap(source, path, x, y):
    layout, cell = read(source)
    half = TAP / 2
    box(cell, layout, "Activ", x - half, y - half, x + half, y + half)
    box(cell, layout, "pSD", x - half - SD_OVER, y - half - SD_OVER, x + half + SD_OVER, y + half + SD_OVER)
    contact(cell, layout, x, y)
    layout.write(str(path))
    return path


# Removes the contacts and Via1 that touch the left side of a ring and the
# Metal1 over that side, and leaves its Activ whole
def bare_side(source, path, x, y, ring):
    layout, cell = read(source)
    bounds = rings_around(layout, cell, x, y)[ring].bbox()
    side = db.Region(db.Box(bounds.left, bounds.bottom, bounds.left + dbu(RING), bounds.top))
    for name in ("Cont", "Via1"):
        erase(layout, cell, region(layout, cell, name).interacting(side), (name,))
    erase(layout, cell, side, ("Metal1",))
    layout.write(str(path))
    return path
