import argparse
import dataclasses
import json
import math
import os
import pathlib
import sys

import klayout.db as db

from . import gds, netlist

REPOSITORY = netlist.REPOSITORY
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
}
PAD_LABEL = (10, 25)
PAD_PIN = (10, 2)
RAIL_LABEL = (30, 25)
DBU = 0.001

NETS = {"ptap": "iovss", "ntap": "iovdd"}
TAPS = {"nmos": ("ptap", "ntap"), "pmos": ("ntap", "ptap")}
SIDES = ("left", "right", "bottom", "top")
LIMITS = {
    "output_array": ("drain_contact_gate", "source_contact_gate", "drain_line"),
    "guard_ring": ("via1", "strap", "sides"),
}

# The kit's DRC deck reads its rule values from this file, under the kit's folder
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
RULES = ("Cnt_a", "Cnt_b", "Cnt_c", "M1_c1", "V1_a", "V1_b", "V1_b1", "V1_c", "V1_c1")
RULE_COUNTS = ("V1_b1_nr",)


class ArrayError(Exception):
    def __init__(self, message, report=None):
        super().__init__(message)
        self.report = report


def um(value):
    return f"{value * DBU:.3f}"


def place(x, y):
    return f"({um(x)}, {um(y)})"


def extent(box):
    return f"{um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}"


def dbu(value):
    return round(value / DBU)


def microns(value):
    return round(value * DBU, 6)


# LIMITS

def load_template():
    try:
        return netlist.load(REPOSITORY / "template.toml")
    except netlist.NetlistError as error:
        raise ArrayError(str(error)) from None


def read_limits(template=None):
    template = load_template() if template is None else template
    values = {}
    for section, keys in LIMITS.items():
        for key in keys:
            try:
                values[f"{section}.{key}"] = float(template[section][key])
            except (KeyError, TypeError, ValueError):
                raise ArrayError(f"template.toml has no number for [{section}] {key}") from None
    return values


# KIT RULES

def rule_path(template=None, pdk_root=None):
    template = load_template() if template is None else template
    try:
        name = template["kit"]["name"]
    except (KeyError, TypeError):
        raise ArrayError("template.toml has no [kit] name") from None
    pdk_root = os.environ.get("PDK_ROOT") if pdk_root is None else pdk_root
    if not pdk_root:
        raise ArrayError(f"kit {name} cannot be found because PDK_ROOT is not set")
    folder = pathlib.Path(pdk_root) / name
    if not folder.is_dir():
        raise ArrayError(f"kit {name} is not installed under PDK_ROOT {pdk_root} (no folder {folder})")
    return folder / RULE_FILE


# Sizes, spacings and enclosures in dbu, array thresholds as cut counts
def read_rules(template=None, pdk_root=None):
    path = rule_path(template, pdk_root)
    if not path.is_file():
        raise ArrayError(f"kit rule file {path} does not exist")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise ArrayError(f"kit rule file {path} cannot be read as a drc_rules table ({error})") from None
    rules = {}
    for key in RULES + RULE_COUNTS:
        value = table.get(key) if isinstance(table, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ArrayError(f"kit rule file {path} has no number for {key}")
        rules[key] = dbu(value) if key in RULES else int(value)
    return rules


# Cuts of one size at one spacing that fit in a length, all in dbu
def fit(length, size, space):
    if length < size:
        return 0
    return (length - size) // (size + space) + 1


def contacts_needed(length, rules):
    return fit(length, rules["Cnt_a"], rules["Cnt_b"])


# V1.b1 holds in one direction only, in an array of more than V1_b1_nr rows and columns
def via1_needed(length, width, rules):
    size, space, wide = rules["V1_a"], rules["V1_b"], rules["V1_b1"]
    rows, columns = fit(length, size, space), fit(width, size, space)
    most = rules["V1_b1_nr"]
    if rows > most and columns > most:
        return max(max(fit(length, size, wide), most) * columns, rows * max(fit(width, size, wide), most))
    return rows * columns


# GDS

def load(path):
    return gds.load(path, ArrayError)


class Cell:
    def __init__(self, path):
        self.layout, self.top = load(path)
        self.name = self.top.name
        self.where = f"{path}: cell {self.name}"
        self.layers = {name: self.region(*pair) for name, pair in LAYERS.items()}

    def region(self, layer, datatype):
        return gds.merged(self.layout, self.top, layer, datatype)

    def labels(self, layer, datatype, string):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Texts()
        return db.Texts(self.top.begin_shapes_rec(index)).with_text(string, False)

    def fault(self, message):
        return ArrayError(f"{self.where}: {message}")


def rectangles(region):
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return [polygon.bbox() for polygon in pieces.each()]


def distance(box, other):
    dx = max(other.left - box.right, box.left - other.right, 0)
    dy = max(other.bottom - box.top, box.bottom - other.top, 0)
    return math.hypot(dx, dy)


# RINGS

@dataclasses.dataclass(eq=False)
class Ring:
    polygon: db.Polygon
    tap: str
    array: str = ""
    position: str = ""
    via1: int = 0
    strap: float = 0.0
    sides: tuple = ()
    via2: int = 0

    def __post_init__(self):
        self.hull = db.Polygon(list(self.polygon.each_point_hull()))

    @property
    def box(self):
        return self.polygon.bbox()

    @property
    def net(self):
        return NETS[self.tap]

    @property
    def title(self):
        return f"{self.array} {self.position} {self.tap} ring at {extent(self.box)}"

    # Merged Activ never crosses a ring, so one point of a polygon tells
    # whether it lies in the ring's hole.
    def holds(self, polygon):
        return self.hull.inside(next(polygon.each_point_hull()))


def find_rings(cell):
    psd, nwell = cell.layers["pSD"], cell.layers["NWell"]
    rings = []
    for polygon in cell.layers["Activ"].each():
        if polygon.holes() == 0:
            continue
        piece = db.Region(polygon)
        if (piece - psd).is_empty() and (piece & nwell).is_empty():
            tap = "ptap"
        elif (piece - nwell).is_empty() and (piece & psd).is_empty():
            tap = "ntap"
        else:
            raise cell.fault(f"ring of tap Activ at {extent(polygon.bbox())} is neither a ptap "
                             f"(under pSD, out of NWell) nor an ntap (in NWell, out of pSD)")
        rings.append(Ring(polygon, tap))
    if not rings:
        raise cell.fault("no closed ring of tap Activ")
    return sorted(rings, key=lambda ring: (ring.box.bottom, ring.box.left))


def side_of(box, point):
    x, y = point.x, point.y
    reach = {
        "left": (box.left, box.left, box.bottom, box.top),
        "right": (box.right, box.right, box.bottom, box.top),
        "bottom": (box.left, box.right, box.bottom, box.bottom),
        "top": (box.left, box.right, box.top, box.top),
    }

    def gap(side):
        x0, x1, y0, y1 = reach[side]
        return math.hypot(max(x0 - x, x - x1, 0), max(y0 - y, y - y1, 0))

    return min(SIDES, key=gap)


def measure_ring(cell, ring, rails, limits, failures):
    layers = cell.layers
    # ring Metal1 up to straps of its net
    contacts = layers["Cont"].interacting(db.Region(ring.polygon))
    metal1 = layers["Metal1"].interacting(contacts)
    via2 = layers["Via2"].interacting(rails[ring.net])
    own = layers["Metal2"].interacting(via2)
    counted = layers["Via1"].interacting(metal1).interacting(own)
    straps = own.interacting(counted)

    ring.via1 = counted.count()
    width = sum(min(strap.bbox().width(), strap.bbox().height()) for strap in straps.each())
    ring.strap = microns(width)
    found = {side_of(ring.box, via.bbox().center()) for via in counted.each()}
    ring.sides = tuple(side for side in SIDES if side in found)
    ring.via2 = via2.interacting(straps).count()

    if ring.via1 < limits["guard_ring.via1"]:
        failures.append(f"guard_ring.via1: {ring.title} has {ring.via1} Via1 to {ring.net} straps, "
                        f"needs {limits['guard_ring.via1']:g}")
    if width < dbu(limits["guard_ring.strap"]):
        failures.append(f"guard_ring.strap: {ring.title} has {um(width)} um of {ring.net} strap, "
                        f"needs {limits['guard_ring.strap']:.3f}")
    if len(ring.sides) < limits["guard_ring.sides"]:
        count = len(ring.sides)
        named = " ".join(ring.sides) or "none"
        failures.append(f"guard_ring.sides: {ring.title} has Via1 to {ring.net} straps on {count} "
                        f"side{'' if count == 1 else 's'} ({named}), needs {limits['guard_ring.sides']:g}")
    if ring.via2 == 0:
        failures.append(f"guard_ring.via2: {ring.title} has no Via2 from its straps to the {ring.net} rail")


# ARRAYS

@dataclasses.dataclass(eq=False)
class Strip:
    kind: str
    box: db.Box
    contacts: list
    drain: bool
    span: tuple = None
    cont: int = None
    cont_needed: int = None
    via1: int = None
    via1_needed: int = None
    gap: float = math.inf
    nearest: db.Box = None
    line: int = None
    narrowest: db.Box = None

    @property
    def x(self):
        return (self.box.left + self.box.right) // 2

    @property
    def title(self):
        return f"{self.kind} {'drain' if self.drain else 'source'} strip at x {um(self.x)}"

    @property
    def place(self):
        return f"from y {um(self.box.bottom)} to {um(self.box.top)}"


# The strip furthest short of its count, as found and needed
def shortest(strips, found, needed):
    counted = [(getattr(strip, found), getattr(strip, needed)) for strip in strips
               if getattr(strip, needed) is not None]
    return max(counted, key=lambda pair: pair[1] - pair[0], default=None)


@dataclasses.dataclass(eq=False)
class Array:
    kind: str
    activ: db.Region
    inner: Ring
    outer: Ring = None
    strips: list = dataclasses.field(default_factory=list)

    @property
    def box(self):
        return self.activ.bbox()

    @property
    def title(self):
        return f"{self.kind} array at {extent(self.box)}"

    @property
    def drains(self):
        return [strip for strip in self.strips if strip.drain]

    @property
    def sources(self):
        return [strip for strip in self.strips if not strip.drain]

    @property
    def drain_gap(self):
        return min((microns(strip.gap) for strip in self.drains if strip.contacts), default=None)

    @property
    def source_gap(self):
        return min((microns(strip.gap) for strip in self.sources if strip.contacts), default=None)

    @property
    def drain_line(self):
        widths = [strip.line for strip in self.drains if strip.line is not None]
        return microns(min(widths)) if widths else None

    @property
    def drain_contacts(self):
        return shortest(self.drains, "cont", "cont_needed")

    @property
    def source_contacts(self):
        return shortest(self.sources, "cont", "cont_needed")

    @property
    def line_via1(self):
        return shortest(self.drains, "via1", "via1_needed")


def find_arrays(cell, rings):
    layers = cell.layers
    plain = db.Region([polygon for polygon in layers["Activ"].each() if polygon.holes() == 0])
    held = {}
    children = {}
    # a ring cut open is plain Activ whose box holds other Activ
    for polygon in plain.each():
        box = polygon.bbox()
        if any(other != polygon and other.bbox().inside(box) for other in plain.each()):
            raise cell.fault(f"tap Activ at {extent(box)} holds other Activ but is not a closed ring")

    # rings and Activ each ring holds directly
    for ring in rings:
        inside = [other for other in rings if other is not ring and ring.holds(other.polygon)]
        children[ring] = [other for other in inside
                          if not any(outer is not other and outer.holds(other.polygon) for outer in inside)]
        activ = db.Region([polygon for polygon in plain.each() if ring.holds(polygon)])
        for other in inside:
            activ = db.Region([polygon for polygon in activ.each() if not other.holds(polygon)])
        held[ring] = activ

    # inner rings, then the ring round each
    arrays = []
    for ring in rings:
        if held[ring].is_empty() or children[ring]:
            continue
        activ = held[ring]
        if (activ - layers["pSD"]).is_empty():
            kind = "pmos"
        elif (activ & layers["pSD"]).is_empty():
            kind = "nmos"
        else:
            raise cell.fault(f"Activ at {extent(activ.bbox())} in the ring at {extent(ring.box)} "
                             f"is partly under pSD")
        inner_tap, outer_tap = TAPS[kind]
        where = f"{kind} array at {extent(activ.bbox())}"
        if ring.tap != inner_tap:
            raise cell.fault(f"{where} has no inner {inner_tap} ring, the ring round it at {extent(ring.box)} "
                             f"is an {ring.tap}")
        outers = [other for other in rings if children[other] == [ring]]
        if not outers:
            raise cell.fault(f"{where} has no outer {outer_tap} ring round its inner ring at {extent(ring.box)}")
        outer = outers[0]
        if not held[outer].is_empty():
            raise cell.fault(f"{outer.tap} ring at {extent(outer.box)} round the {where} holds Activ at "
                             f"{extent(held[outer].bbox())} outside the inner ring")
        if outer.tap != outer_tap:
            raise cell.fault(f"{where} has an {outer.tap} outer ring at {extent(outer.box)}, "
                             f"where an {outer_tap} belongs")
        ring.array, ring.position = kind, "inner"
        outer.array, outer.position = kind, "outer"
        arrays.append(Array(kind, activ, ring, outer))

    for ring in rings:
        if not ring.array:
            raise cell.fault(f"{ring.tap} ring at {extent(ring.box)} holds neither output fingers "
                             f"nor the inner ring of an array")
    return sorted(arrays, key=lambda array: (array.box.bottom, array.box.left))


# Least width of the Metal1 run through x, y, or None where no Metal1 lies
def metal1_width(cell, x, y):
    spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    metal = cell.layers["Metal1"].interacting(spot)
    if metal.is_empty():
        return None
    pieces = column(bands(cell, metal, "Metal1"), x)
    index = next((i for i, box in enumerate(pieces) if box.bottom <= y <= box.top), None)
    if index is None:
        return None
    low = high = index
    while low > 0 and pieces[low - 1].top == pieces[low].bottom:
        low -= 1
    while high + 1 < len(pieces) and pieces[high + 1].bottom == pieces[high].top:
        high += 1
    return min(piece.width() for piece in pieces[low:high + 1])


# Counts come from the strip's Activ length, so Metal1 drawn short lowers no
# count. Only a Cont under Metal1 counts, and only a Via1 between Metal1 and
# Metal2.
def count_cuts(cell, strip, rules, failures):
    layers = cell.layers
    box = strip.box
    area = db.Region(box)
    strip.cont = layers["Cont"].interacting(area).interacting(layers["Metal1"]).count()

    # full contact column inside the Activ enclosure
    strip.cont_needed = contacts_needed(box.height() - 2 * rules["Cnt_c"], rules)
    if strip.cont < strip.cont_needed:
        failures.append(f"output_array.contacts: {strip.title} {strip.place} has {strip.cont} Cont, "
                        f"needs {strip.cont_needed}")

    # Via1 in the endcaps of the shortest Metal1 that holds that column
    reach = rules["Cnt_c"] - rules["M1_c1"] + rules["V1_c1"]
    strip.span = (box.bottom + reach, box.top - reach)
    if not strip.drain:
        return
    width = metal1_width(cell, strip.x, (box.bottom + box.top) // 2)
    if width is None:
        failures.append(f"output_array.via1: {strip.kind} drain strip at x {um(strip.x)} has no Metal1 over its centre")
        return
    via1 = layers["Via1"].interacting(area).interacting(layers["Metal1"]).interacting(layers["Metal2"])
    strip.via1 = via1.count()
    strip.via1_needed = via1_needed(strip.span[1] - strip.span[0], width - 2 * rules["V1_c"], rules)
    if strip.via1 < strip.via1_needed:
        failures.append(f"output_array.via1: {strip.kind} drain line at x {um(strip.x)} has {strip.via1} Via1 "
                        f"on its strip {strip.place}, needs {strip.via1_needed}")


def measure_strips(cell, array, rules, limits, failures):
    layers = cell.layers
    gates = layers["GatPoly"] & array.activ
    if gates.is_empty():
        raise cell.fault(f"{array.title} has no finger gates (GatPoly over its Activ)")
    gate_boxes = rectangles(gates)

    # strips between gates, a source strip at the left end of each row as layout/devices.rb draws them
    for row in array.activ.each():
        pieces = sorted((db.Region(row) - gates).each(), key=lambda polygon: polygon.bbox().left)
        for index, piece in enumerate(pieces):
            contacts = [cut.bbox() for cut in layers["Cont"].interacting(db.Region(piece)).each()]
            strip = Strip(array.kind, piece.bbox(), contacts, drain=index % 2 == 1)
            for box in sorted(contacts, key=lambda box: (box.bottom, box.left)):
                gap = min(distance(box, gate) for gate in gate_boxes)
                if gap < strip.gap:
                    strip.gap, strip.nearest = gap, box
            array.strips.append(strip)
    array.strips.sort(key=lambda strip: (strip.x, strip.box.bottom))

    for strip in array.strips:
        rule = "drain_contact_gate" if strip.drain else "source_contact_gate"
        least = limits[f"output_array.{rule}"]
        if strip.gap < dbu(least):
            centre = strip.nearest.center()
            failures.append(f"output_array.{rule}: {strip.title} has a contact at {place(centre.x, centre.y)} "
                            f"{strip.gap * DBU:.3f} um from a gate, needs {least:.3f}")
        count_cuts(cell, strip, rules, failures)


# DRAIN LINES

# KLayout's trapezoid decompositions join pieces across bands (a line's end
# over the bus comes out as part of the line), so we cut the bands ourselves
# from the vertical edges.
def bands(cell, region, what):
    edges = []
    for polygon in region.each():
        for edge in polygon.each_edge():
            if edge.dx() and edge.dy():
                raise cell.fault(f"{what} at {extent(polygon.bbox())} is not Manhattan, so it cannot be sliced")
            if edge.dx() == 0:
                edges.append((edge.p1.x, min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y)))
    levels = sorted({y for _, y0, y1 in edges for y in (y0, y1)})
    sliced = []
    for bottom, top in zip(levels, levels[1:]):
        xs = sorted(x for x, y0, y1 in edges if y0 <= bottom and y1 >= top)
        sliced.append((bottom, top, list(zip(xs[0::2], xs[1::2]))))
    return sliced


def column(sliced, x):
    pieces = []
    for bottom, top, spans in sliced:
        span = next(((left, right) for left, right in spans if left < x < right), None)
        if span and pieces and pieces[-1].top == bottom and (pieces[-1].left, pieces[-1].right) == span:
            pieces[-1] = db.Box(span[0], pieces[-1].bottom, span[1], top)
        elif span:
            pieces.append(db.Box(span[0], bottom, span[1], top))
    return pieces


def measure_line(strip, sliced, others, pins):
    x = strip.x
    low, high = strip.span
    pieces = column(sliced, x)

    def joins(box):
        if any(box.left < other < box.right for other in others if other != x):
            return True
        return any(min(box.right, pin.right) > max(box.left, pin.left) and
                   min(box.top, pin.top) > max(box.bottom, pin.bottom) for pin in pins)

    over = [i for i, box in enumerate(pieces) if box.bottom < high and box.top > low]
    if not over:
        return None, False, []
    line = [pieces[i] for i in over]
    joined = any(joins(box) for box in line)

    # stretches of the strip that the line leaves to its Metal1
    gaps = []
    edge = low
    for box in line:
        if box.bottom > edge:
            gaps.append((edge, box.bottom))
        edge = max(edge, box.top)
    if edge < high:
        gaps.append((edge, high))

    # away from the strip both ways, up to the first piece shared with another line or the pin
    for start, step in ((over[0], -1), (over[-1], 1)):
        i = start + step
        while 0 <= i < len(pieces) and (pieces[i].top == pieces[i - step].bottom if step < 0
                                        else pieces[i].bottom == pieces[i - step].top):
            if joins(pieces[i]):
                joined = True
                break
            line.append(pieces[i])
            i += step
    return min(line, key=lambda box: (box.width(), box.bottom)), joined, gaps


def measure_lines(cell, arrays, pad, pins, limits, failures):
    sliced = bands(cell, pad, "pad Metal2")
    others = {strip.x for array in arrays for strip in array.drains}
    least = dbu(limits["output_array.drain_line"])
    rule = "output_array.drain_line"
    found = []
    for array in arrays:
        for strip in array.drains:
            box, joined, gaps = measure_line(strip, sliced, others, pins)
            low, high = strip.span
            if box is None:
                found.append(f"{rule}: {strip.title} has no pad Metal2 over its centre "
                             f"between y {um(low)} and {um(high)}")
                continue
            strip.line, strip.narrowest = box.width(), box
            where = f"{array.kind} drain line at x {um(strip.x)}"
            for bottom, top in gaps:
                found.append(f"{rule}: {where} is open from y {um(bottom)} to {um(top)} over its strip, "
                             f"where only the strip's Metal1 carries the current")
            if not joined:
                found.append(f"{rule}: {where} reaches no pad bus at its centre x")
            if box.width() < least:
                found.append(f"{rule}: {where} is {um(box.width())} um wide from y {um(box.bottom)} to "
                             f"{um(box.top)}, needs {least * DBU:.3f}")

    # strips of two rows on one line give the same line twice
    failures += list(dict.fromkeys(found))


# CELL

@dataclasses.dataclass
class Report:
    path: pathlib.Path
    cell: str
    rings: list
    arrays: list
    failures: list

    def lines(self):
        return [f"{self.path}: cell {self.cell}: {failure}" for failure in self.failures]


def measure(path, limits=None, rules=None):
    limits = read_limits() if limits is None else limits
    rules = read_rules() if rules is None else rules
    cell = Cell(path)
    layers = cell.layers

    rings = find_rings(cell)
    arrays = find_arrays(cell, rings)

    # rails and pad
    rails = {}
    for tap in sorted({ring.tap for ring in rings}):
        net = NETS[tap]
        labels = cell.labels(*RAIL_LABEL, net)
        rails[net] = layers["Metal3"].interacting(labels)
        if rails[net].is_empty():
            raise cell.fault(f"no Metal3 labelled {net} on {RAIL_LABEL[0]}/{RAIL_LABEL[1]} for the {tap} rings")
    labels = cell.labels(*PAD_LABEL, "pad")
    if labels.is_empty():
        raise cell.fault(f"no pad label on Metal2 ({PAD_LABEL[0]}/{PAD_LABEL[1]})")
    pad = layers["Metal2"].interacting(labels)
    if pad.is_empty():
        spot = next(labels.each()).position()
        raise cell.fault(f"pad label at {place(spot.x, spot.y)} is over no Metal2")
    pins = [polygon.bbox() for polygon in cell.region(*PAD_PIN).interacting(labels).each()]

    # measurements
    failures = []
    ordered = [ring for array in arrays for ring in (array.inner, array.outer)]
    for ring in ordered:
        measure_ring(cell, ring, rails, limits, failures)
    for array in arrays:
        measure_strips(cell, array, rules, limits, failures)
    measure_lines(cell, arrays, pad, pins, limits, failures)
    return Report(pathlib.Path(path), cell.name, ordered, arrays, failures)


def check(path, limits=None, rules=None):
    report = measure(path, limits, rules)
    if report.failures:
        raise ArrayError("\n".join(report.lines()), report)
    return report


# TABLES

def aligned(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return ["  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows]


def figure(value):
    return "-" if value is None else f"{value:.3f}"


def share(pair):
    return "-" if pair is None else f"{pair[0]}/{pair[1]}"


def table(report):
    rings = [["array", "ring", "net", "Via1", "strap um", "sides", "Via2"]]
    for ring in report.rings:
        rings.append([ring.array, f"{ring.position} {ring.tap}", ring.net, str(ring.via1), f"{ring.strap:.3f}",
                      " ".join(ring.sides) or "none", str(ring.via2)])
    arrays = [["array", "drains", "sources", "drain gap um", "source gap um", "drain line um",
               "drain Cont", "source Cont", "line Via1"]]
    for array in report.arrays:
        arrays.append([array.kind, str(len(array.drains)), str(len(array.sources)), figure(array.drain_gap),
                       figure(array.source_gap), figure(array.drain_line), share(array.drain_contacts),
                       share(array.source_contacts), share(array.line_via1)])
    return [report.cell, *aligned(rings), "", *aligned(arrays)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rota.arrays")
    parser.add_argument("gds", nargs="+", type=pathlib.Path)
    args = parser.parse_args(argv)
    failed = False
    try:
        limits = read_limits()
        rules = read_rules()
    except ArrayError as error:
        print(f"arrays: {error}", file=sys.stderr)
        return 1
    for number, path in enumerate(args.gds):
        if number:
            print()
        try:
            report = measure(path, limits, rules)
        except ArrayError as error:
            print(f"FAIL {error}")
            failed = True
            continue
        print("\n".join(table(report)))
        for line in report.lines():
            print(f"FAIL {line}")
        failed = failed or bool(report.failures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
