import klayout.db as db
import pytest

from rota import arrays, gds, kitlef, lef, netlist

TEMPLATE = netlist.load(netlist.REPOSITORY / "template.toml")
KIT = kitlef.read(TEMPLATE)
PITCH = TEMPLATE["footprint"]["pitch"]
HEIGHT = KIT["height"]
KEEPOUT = TEMPLATE["footprint"]["keepout"]
LAYERS = {**arrays.LAYERS, **{name: (number, 0) for name, number in lef.METALS.items()},
          "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0)}
RAIL_METALS = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
RAIL_CUTS = ("Via3", "Via4", "TopVia1", "TopVia2")
TAP_LAYERS = ("Cont", "Metal1", "Via1", "Metal2", "Via2")
BOUNDARY = (189, 4)
PIN, LABEL = 2, 25


def um(value):
    return round(value * 1000)


@pytest.fixture(scope="module")
def spacers(spacer_gds):
    return {name: gds.load(path, AssertionError)[0] for name, path in spacer_gds.items()}


def region(layout, name, datatype=None):
    number, drawing = LAYERS[name]
    return gds.merged(layout, layout.top_cell(), number, drawing if datatype is None else datatype)


def labels(layout, name):
    index = layout.find_layer(LAYERS[name][0], LABEL)
    if index is None:
        return []
    return [shape.text for shape in layout.top_cell().shapes(index).each() if shape.is_text()]


def rails_on(layer):
    return sorted((um(rail["y0"]), um(rail["y1"])) for rail in KIT["rails"] if rail["layer"] == layer)


# Spans along one edge of the pieces of region that reach it
def edge_spans(region, edge, width, height):
    width, height = um(width), um(height)
    strips = {"left": db.Box(0, 0, 1, height), "right": db.Box(width - 1, 0, width, height),
              "bottom": db.Box(0, 0, width, 1), "top": db.Box(0, height - 1, width, height)}
    pieces = [polygon.bbox() for polygon in (region & db.Region(strips[edge])).merged().each()]
    along = [(box.bottom, box.top) if edge in ("left", "right") else (box.left, box.right) for box in pieces]
    return sorted(along)


# Keep-out layers with a shape nearer than keepout to any of the edges
def keepout_hits(layout, width, height, keepout, edges):
    bands = {"left": db.Box(0, 0, um(keepout), um(height)), "right": db.Box(um(width - keepout), 0, um(width), um(height)),
             "bottom": db.Box(0, 0, um(width), um(keepout)), "top": db.Box(0, um(height - keepout), um(width), um(height))}
    near = db.Region()
    for edge in edges:
        near.insert(bands[edge])
    return [name for name in TEMPLATE["footprint"]["keepout_layers"] if not (region(layout, name) & near).is_empty()]


def case(x0, y0, x1, y1):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("case")
    layout.top_cell().shapes(layout.layer(*LAYERS["Metal3"])).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
    layout.top_cell().shapes(layout.layer(*LAYERS["Activ"])).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
    return layout


# CHECKS OF THE CHECKS

def test_edge_spans_miss_a_rail_one_step_short_of_the_edge():
    assert edge_spans(region(case(0, 7, 80, 32.5), "Metal3"), "right", 80, 180) == [(7000, 32500)]
    assert edge_spans(region(case(0, 7, 79.999, 32.5), "Metal3"), "right", 80, 180) == []
    assert edge_spans(region(case(7, 0, 32.5, 180), "Metal3"), "top", 180, 180) == [(7000, 32500)]
    assert edge_spans(region(case(7, 0, 32.5, 179.999), "Metal3"), "top", 180, 180) == []


def test_keepout_finds_a_shape_just_inside_each_edge():
    assert keepout_hits(case(176.995, 20, 177.5, 21), 180, 180, 3.0, ["right"]) == ["Activ"]
    assert keepout_hits(case(20, 176.995, 21, 177.5), 180, 180, 3.0, ["top"]) == ["Activ"]
    assert keepout_hits(case(20, 176.995, 21, 177.5), 180, 180, 3.0, ["right"]) == []
    assert keepout_hits(case(3.0, 3.0, 177.0, 177.0), 180, 180, 3.0, ["left", "bottom", "right", "top"]) == []


# FOOTPRINT AND RAILS

def test_fill_is_one_pad_site_and_the_corner_one_corner_site(spacers):
    for name, size in (("rota_fill", (PITCH, HEIGHT)), ("rota_corner", (HEIGHT, HEIGHT))):
        layout = spacers[name]
        boundary = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*BOUNDARY)))
        assert boundary.bbox() == db.Box(0, 0, um(size[0]), um(size[1])), name
        assert layout.top_cell().bbox() == boundary.bbox(), name


def test_fill_rails_cross_the_cell_at_the_kit_heights(spacers):
    layout = spacers["rota_fill"]
    for layer in RAIL_METALS:
        pins = region(layout, layer, PIN)
        for edge in ("left", "right"):
            assert edge_spans(pins, edge, PITCH, HEIGHT) == rails_on(layer), (layer, edge)
        assert sorted((p.bbox().bottom, p.bbox().top) for p in pins.each()) == rails_on(layer), layer
        assert all(p.is_box() and p.bbox().width() == um(PITCH) for p in pins.each()), layer


# The corner joins the edges where the kit's corner has its pins, and each
# rail is one piece from one edge to the other
def test_corner_rails_turn_from_one_edge_to_the_other(spacers):
    assert KIT["corner"]["edges"] == ["right", "top"]
    layout = spacers["rota_corner"]
    for layer in RAIL_METALS:
        pins = region(layout, layer, PIN)
        assert edge_spans(pins, "right", HEIGHT, HEIGHT) == rails_on(layer), layer
        assert edge_spans(pins, "top", HEIGHT, HEIGHT) == rails_on(layer), layer
        assert edge_spans(pins, "left", HEIGHT, HEIGHT) == edge_spans(pins, "bottom", HEIGHT, HEIGHT) == [], layer
        assert pins.count() == len(rails_on(layer)), layer


# NOTHING BUT RAILS, TAPS AND LABELS

@pytest.mark.parametrize("name", ["rota_fill", "rota_corner"])
def test_only_rails_taps_and_labels(spacers, name):
    layout = spacers[name]
    held = ("Activ", "pSD", "NWell", *TAP_LAYERS, *RAIL_METALS, *RAIL_CUTS)
    allowed = {BOUNDARY, *(LAYERS[layer] for layer in held), *((LAYERS[layer][0], datatype) for layer in RAIL_METALS for datatype in (PIN, LABEL))}
    drawn = {(info.layer, info.datatype) for info in map(layout.get_info, layout.layer_indexes())}
    assert drawn <= allowed

    # rails
    for layer in RAIL_METALS:
        assert (region(layout, layer) ^ region(layout, layer, PIN)).is_empty(), layer
    rails = db.Region()
    for layer in RAIL_METALS:
        rails += region(layout, layer, PIN)
    for cut in RAIL_CUTS:
        assert (region(layout, cut) - rails).is_empty(), cut

    # taps under the Metal3 iovss and iovdd rails, one kind each
    right = layout.top_cell().bbox().right
    under = {"iovss": db.Region(), "iovdd": db.Region()}
    pins = region(layout, "Metal3", PIN)
    for rail in KIT["rails"]:
        if rail["layer"] == "Metal3" and rail["net"] in under:
            under[rail["net"]] += pins.interacting(db.Region(db.Box(right - 1, um(rail["y0"]), right, um(rail["y1"]))))
    activ = region(layout, "Activ")
    ptap, ntap = activ & under["iovss"], activ & under["iovdd"]
    assert not ptap.is_empty() and not ntap.is_empty()
    assert (activ - ptap - ntap).is_empty()
    assert (ptap - region(layout, "pSD")).is_empty() and (ptap & region(layout, "NWell")).is_empty()
    assert (ntap - region(layout, "NWell")).is_empty() and (ntap & region(layout, "pSD")).is_empty()
    for layer in TAP_LAYERS:
        assert (region(layout, layer) - activ).is_empty(), layer

    # one label a rail, naming the net that the kit gives the rail
    nets = {(rail["layer"], um(rail["y0"]), um(rail["y1"])): rail["net"] for rail in KIT["rails"]}
    edge = db.Region(db.Box(right - 1, 0, right, layout.top_cell().bbox().top))
    found = []
    for layer in RAIL_METALS:
        pins = region(layout, layer, PIN)
        for text in labels(layout, layer):
            piece = pins.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
            assert piece.count() == 1
            span = (piece & edge).bbox()
            assert nets[(layer, span.bottom, span.top)] == text.string
            found.append(text.string)
    assert sorted(found) == sorted(rail["net"] for rail in KIT["rails"])
    assert labels(layout, "Metal1") == labels(layout, "Metal2") == []


def test_feol_keepout(spacers):
    assert keepout_hits(spacers["rota_fill"], PITCH, HEIGHT, KEEPOUT, ["left", "right"]) == []
    assert keepout_hits(spacers["rota_corner"], HEIGHT, HEIGHT, KEEPOUT, ["left", "bottom", "right", "top"]) == []


# LEF

def test_committed_lef_classes_and_sites():
    path = netlist.REPOSITORY / "lef" / "rota.lef"
    sites, macros = kitlef.parse(path.read_text(), path, ["rota_padSite", "rota_cornerSite"], ["rota_fill", "rota_corner"])
    assert sites == {"rota_padSite": [PITCH, HEIGHT], "rota_cornerSite": [HEIGHT, HEIGHT]}
    assert "SITE rota_cornerSite\n    CLASS PAD ;\n    SYMMETRY R90 ;\n" in path.read_text()
    fill, corner = macros["rota_fill"], macros["rota_corner"]
    assert (fill["class"], fill["site"], fill["size"]) == ("PAD SPACER", "rota_padSite", [PITCH, HEIGHT])
    assert (corner["class"], corner["site"], corner["size"]) == (KIT["corner"]["class"], "rota_cornerSite", [HEIGHT, HEIGHT])
    assert list(fill["pins"]) == list(corner["pins"]) == list(netlist.RAILS)
