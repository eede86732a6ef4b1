import dataclasses
import math
import pathlib

import klayout.db as db

from rota import arrays

LAYERS = arrays.LAYERS
PIN, LABEL = 2, 25
RULES = arrays.read_rules()

CONT = 0.16
CONT_PITCH = 0.36
CUT = 0.19
CUT_PITCH = 0.48
GATE = 0.6
ENDCAP = 0.18
FINGER = 10.0
FINGERS = 4
RING = 0.6
INNER_GAP = 1.0
RING_GAP = 1.5
SD_OVER = 0.1
WELL_OVER = 0.62
OUTER_STRAP = 1.5

# Lower left corner of the finger Activ, the pad pin, and the rail under the
# array and the one above it
ORIGIN = (24.0, 20.0)
PAD = (10.0, 0.0, 45.0, 3.0)
UNDER, ABOVE = (0.0, 14.0, 60.0, 36.0), (0.0, 40.0, 60.0, 48.0)
TAPS = {"nmos": ("ptap", "ntap"), "pmos": ("ntap", "ptap")}
NETS = {"ptap": "iovss", "ntap": "iovdd"}
DRAIN_METAL, SOURCE_METAL = 0.9, 0.5

# Share of a ring side a strap covers, low and high for two straps on one side
WHOLE, LOW, HIGH = (0.0, 1.0), (0.0, 0.47), (0.53, 1.0)


# Strips, drain lines and the inner ring's straps and Via1 as clean() sets
# them from template.toml; every other field changes one thing from clean.
# Strips carry the full columns of Cont and Via1 that the kit's rules allow.
@dataclasses.dataclass(frozen=True)
class Case:
    drain_strip: float
    source_strip: float
    drain_lines: tuple
    strap: float
    inner_via1: int
    outer_via1: int
    # first drain and middle source column from the gate on their left, centred when None
    drain_gap: float = None
    source_gap: float = None
    # both inner ring straps on its left side, or its right strap without Via2
    one_side: bool = False
    bare_strap: bool = False
    # width, bottom and top of a narrower stretch of the first drain line
    neck: tuple = ()
    # bottom and top of a Metal2 bus across the drain lines
    bus: tuple = ()
    rings: tuple = ("inner", "outer")
    # width of a cut through the inner ring's top side
    ring_gap: float = 0.0
    gates: bool = True
    pad_label: bool = True
    rail_labels: tuple = ("iovss", "iovdd")
    spare_top: bool = False
    kind: str = "nmos"
    # strip index (0 is the left source strip) and how many cuts it loses
    missing_contacts: tuple = ()
    missing_via1: tuple = ()
    # strip indices drawn without their Metal1
    no_metal1: tuple = ()
    # bottom and top of a hole through the first drain line and its Via1
    hole: tuple = ()


def clean(template):
    array, ring = template["output_array"], template["guard_ring"]
    return Case(
        drain_strip=array["drain_strip"],
        source_strip=array["source_strip"],
        drain_lines=(array["drain_line"], array["drain_line"]),
        strap=ring["strap"],
        inner_via1=ring["via1"] + 8,
        outer_via1=ring["via1"] + 8,
    )


def dbu(value):
    return round(value * 1000)


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def shapes(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.cell.shapes(self.layout.layer(number, drawing if datatype is None else datatype))

    def box(self, name, x0, y0, x1, y1):
        self.shapes(name).insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))

    def region(self, name, region):
        self.shapes(name).insert(region)

    def cut(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, text, x, y):
        self.shapes(name, LABEL).insert(db.Text(text, db.Trans(db.Vector(dbu(x), dbu(y)))))


def grow(box, by):
    x0, y0, x1, y1 = box
    return (x0 - by, y0 - by, x1 + by, y1 + by)


def frame(outside, inside):
    return db.Region(db.Box(*map(dbu, outside))) - db.Region(db.Box(*map(dbu, inside)))


# FINGERS

def rule(key):
    return RULES[key] * arrays.DBU


# Lower edges of cuts of one size at one spacing from low up to high, in dbu
def steps(low, high, size, space):
    edges = []
    while low + size <= high:
        edges.append(low)
        low += size + space
    return edges


def without(cuts, count):
    middle = len(cuts) // 2
    return cuts[:middle] + cuts[middle + count:]


def rails(case):
    inner, outer = TAPS[case.kind]
    return {NETS[inner]: UNDER, NETS[outer]: ABOVE}


def fingers(canvas, case):
    x, y = ORIGIN
    top = y + FINGER
    strips = []
    for i in range(FINGERS + 1):
        width = case.drain_strip if i % 2 else case.source_strip
        strips.append((x, x + width))
        x += width
        if i < FINGERS:
            if case.gates:
                canvas.box("GatPoly", x, y - ENDCAP, x + GATE, top + ENDCAP)
            x += GATE
    canvas.box("Activ", ORIGIN[0], y, x, top)
    if case.kind == "pmos":
        canvas.box("pSD", ORIGIN[0] - SD_OVER, y - SD_OVER, x + SD_OVER, top + SD_OVER)

    missing_contacts = dict(case.missing_contacts)
    missing_via1 = dict(case.missing_via1)
    # Metal1 ends where its endcap just holds the first and last Cont
    end = rule("Cnt_c") - rule("M1_c1")
    lines = iter(case.drain_lines)
    for i, (left, right) in enumerate(strips):
        middle = (left + right) / 2
        column = left + (right - left - CONT) / 2
        if i == 1 and case.drain_gap is not None:
            column = left + case.drain_gap
        if i == 2 and case.source_gap is not None:
            column = left + case.source_gap
        contacts = steps(dbu(y + rule("Cnt_c")), dbu(top - rule("Cnt_c")), RULES["Cnt_a"], RULES["Cnt_b"])
        for edge in without(contacts, missing_contacts.get(i, 0)):
            canvas.shapes("Cont").insert(db.Box(dbu(column), edge, dbu(column) + RULES["Cnt_a"], edge + RULES["Cnt_a"]))

        metal = DRAIN_METAL if i % 2 else SOURCE_METAL
        if i not in case.no_metal1:
            canvas.box("Metal1", middle - metal / 2, y + end, middle + metal / 2, top - end)
        if i % 2:
            via1(canvas, case, middle, y + end, top - end, missing_via1.get(i, 0), i == 1)
            line(canvas, case, middle, next(lines), top - 0.07, i == 1)
        else:
            rows = [y + 0.5 + k * CUT_PITCH for k in range(int((FINGER - 1.0) / CUT_PITCH) + 1)]
            for row in rows:
                canvas.cut("Via1", middle, row, CUT)
            canvas.box("Metal2", middle - 0.25, y, middle + 0.25, top)
            for row in rows[::4]:
                canvas.cut("Via2", middle, row + CUT_PITCH / 2, CUT)
    if case.bus:
        canvas.box("Metal2", strips[1][0], case.bus[0], strips[-2][1], case.bus[1])
    return (ORIGIN[0], y, x, top)


# Columns of Via1 across a drain strip's Metal1, each as long as its endcaps
# allow, less count cuts from the middle of the first column
def via1(canvas, case, middle, bottom, top, count, first):
    size, space = RULES["V1_a"], RULES["V1_b"]
    width = dbu(DRAIN_METAL) - 2 * RULES["V1_c"]
    across = steps(0, width, size, space)
    offset = dbu(middle) - dbu(DRAIN_METAL) // 2 + RULES["V1_c"] + (width - across[-1] - size) // 2
    rows = steps(dbu(bottom) + RULES["V1_c1"], dbu(top) - RULES["V1_c1"], size, space)
    for k, left in enumerate(across):
        for edge in without(rows, count) if k == 0 else rows:
            cut = db.Box(offset + left, edge, offset + left + size, edge + size)
            if first and case.hole and dbu(case.hole[0]) < cut.top and cut.bottom < dbu(case.hole[1]):
                continue
            canvas.shapes("Via1").insert(cut)


# A drain line from the pad pin up to the strip's top, with a neck or a hole
# in the first line
def line(canvas, case, middle, width, top, first):
    stretches = [(width, PAD[1], top)]
    if first and case.neck:
        narrow, low, high = case.neck
        stretches = [(width, PAD[1], low), (narrow, low, high), (width, high, top)]
    metal = db.Region()
    for stretch, low, high in stretches:
        left_edge = dbu(middle) - dbu(stretch) // 2
        metal.insert(db.Box(left_edge, dbu(low), left_edge + dbu(stretch), dbu(high)))
    if first and case.hole:
        reach = width / 2 + 0.1
        metal -= db.Region(db.Box(dbu(middle - reach), dbu(case.hole[0]), dbu(middle + reach), dbu(case.hole[1])))
    canvas.region("Metal2", metal)


# RINGS

def ring(canvas, outside, tap):
    inside = grow(outside, -RING)
    canvas.region("Activ", frame(outside, inside))
    canvas.region("Metal1", frame(outside, inside))
    if tap == "ptap":
        canvas.region("pSD", frame(grow(outside, SD_OVER), grow(inside, -SD_OVER)))
    else:
        canvas.region("NWell", frame(grow(outside, WELL_OVER), grow(inside, -WELL_OVER)))

    # one contact row along each side
    x0, y0, x1, y1 = outside
    middle = RING / 2
    for start, end, fixed, upright in ((x0, x1, y0 + middle, False), (x0, x1, y1 - middle, False),
                                       (y0 + RING, y1 - RING, x0 + middle, True),
                                       (y0 + RING, y1 - RING, x1 - middle, True)):
        count = math.floor((end - start - 0.3 - CONT) / CONT_PITCH) + 1
        for k in range(count):
            along = start + 0.15 + CONT / 2 + k * CONT_PITCH
            canvas.cut("Cont", fixed if upright else along, along if upright else fixed, CONT)


# A Metal2 strap over an upright side of a ring, on Metal1 drawn out from
# the ring; Via1 fill it row by row up to the given count.
def strap(canvas, outside, side, slot, width, via1, rail, via2=True, reach=None):
    x0, y0, x1, y1 = outside
    sign = -1 if side == "left" else 1
    edge = x0 if side == "left" else x1
    inner = edge - sign * RING
    length = y1 - y0 - 2 * RING
    low = round(y0 + RING + slot[0] * length, 2)
    high = round(y0 + RING + slot[1] * length, 2)
    canvas.box("Metal1", edge, low, edge + sign * 0.7, high)
    canvas.box("Metal2", inner, low, inner + sign * width, high if reach is None else reach)

    columns = [inner + sign * (0.15 + k * CUT_PITCH) for k in range(3)]
    rows = [low + 0.2 + CUT / 2 + k * CUT_PITCH for k in range(math.floor((high - low - 0.4 - CUT) / CUT_PITCH) + 1)]
    spots = [(x, y) for y in rows for x in columns]
    if via1 > len(spots):
        raise ValueError(f"a strap slot holds {len(spots)} Via1, not {via1}")
    for x, y in spots[:via1]:
        canvas.cut("Via1", x, y, CUT)

    if via2:
        centre = inner + sign * width / 2
        bottom = max(low, rail[1]) + 0.5
        for k in range(4):
            canvas.cut("Via2", centre, bottom + CUT_PITCH / 2 + k * CUT_PITCH, CUT)


def rings(canvas, case, activ):
    inner = grow(activ, INNER_GAP + RING)
    outer = grow(inner, RING_GAP + RING)
    inner_tap, outer_tap = TAPS[case.kind]
    under, above = rails(case)[NETS[inner_tap]], rails(case)[NETS[outer_tap]]
    if "inner" in case.rings:
        ring(canvas, inner, inner_tap)
        if case.kind == "pmos":
            canvas.box("NWell", *grow(inner, WELL_OVER))
        if case.ring_gap:
            middle = (inner[0] + inner[2]) / 2
            gap = db.Region(db.Box(*map(dbu, (middle - case.ring_gap / 2, inner[3] - RING - 0.1,
                                              middle + case.ring_gap / 2, inner[3] + 0.1))))
            for name in ("Activ", "Metal1", "Cont"):
                kept = db.Region(canvas.shapes(name)) - gap
                canvas.shapes(name).clear()
                canvas.region(name, kept)
        first, second = (case.inner_via1 + 1) // 2, case.inner_via1 // 2
        half = case.strap / 2
        if case.one_side:
            strap(canvas, inner, "left", LOW, half, first, under)
            strap(canvas, inner, "left", HIGH, half, second, under)
        else:
            strap(canvas, inner, "left", WHOLE, half, first, under)
            strap(canvas, inner, "right", WHOLE, half, second, under, via2=not case.bare_strap)
    if "outer" in case.rings:
        ring(canvas, outer, outer_tap)
        reach = above[3] - 2.0
        strap(canvas, outer, "left", WHOLE, OUTER_STRAP, (case.outer_via1 + 1) // 2, above, reach=reach)
        strap(canvas, outer, "right", WHOLE, OUTER_STRAP, case.outer_via1 // 2, above, reach=reach)


# CELL

def write(path, case, name="rota_out2_dfg"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)

    activ = fingers(canvas, case)
    rings(canvas, case, activ)

    canvas.box("Metal2", *PAD)
    canvas.shapes("Metal2", PIN).insert(db.Box(*map(dbu, PAD)))
    if case.pad_label:
        canvas.label("Metal2", "pad", (PAD[0] + PAD[2]) / 2, (PAD[1] + PAD[3]) / 2)
    for net, box in rails(case).items():
        canvas.box("Metal3", *box)
        canvas.shapes("Metal3", PIN).insert(db.Box(*map(dbu, box)))
        if net in case.rail_labels:
            canvas.label("Metal3", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    if case.spare_top:
        layout.create_cell(f"{name}_spare").shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, 1000, 1000))

    path = pathlib.Path(path)
    layout.write(str(path))
    return path


# FAULTS IN A DRAWN CELL

def read(source):
    layout = db.Layout()
    layout.read(str(source))
    return layout, layout.top_cell()


def layer(layout, cell, name):
    return cell.shapes(layout.layer(*LAYERS[name]))


# Cuts a hole of the given height through the drain line centred at x, from
# y up, and drops the Via1 under it, so only the strip's Metal1 bridges it
def hole(layout, cell, x, y, height, width):
    reach = dbu(width / 2 + 0.1)
    gap = db.Region(db.Box(dbu(x) - reach, dbu(y), dbu(x) + reach, dbu(y + height)))
    metal2 = layer(layout, cell, "Metal2")
    kept = db.Region(metal2) - gap
    metal2.clear()
    metal2.insert(kept)
    drop(layout, cell, "Via1", db.Region(layer(layout, cell, "Via1")).interacting(gap))


# Drops the cut of a strip nearest its middle, from the cuts inside box (dbu)
def middle_cut(layout, cell, name, box):
    cuts = sorted(db.Region(layer(layout, cell, name)).inside(db.Region(box)).each(),
                  key=lambda cut: cut.bbox().bottom)
    middle = cuts[len(cuts) // 2]
    drop(layout, cell, name, db.Region(middle))
    return middle.bbox()


def drop(layout, cell, name, region):
    shapes = layer(layout, cell, name)
    kept = db.Region(shapes).not_interacting(region)
    shapes.clear()
    shapes.insert(kept)
