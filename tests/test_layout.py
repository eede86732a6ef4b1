import klayout.db as db
import pytest

from rota import arrays, gds, kitlef, lef, netlist

TEMPLATE = netlist.load(netlist.REPOSITORY / "template.toml")
KIT = kitlef.read(TEMPLATE)
LAYERS = {**arrays.LAYERS, **{name: (number, 0) for name, number in lef.METALS.items()}}


@pytest.fixture(scope="module")
def drawn(drawn_gds):
    return {name: gds.load(path, AssertionError)[0] for name, path in drawn_gds.items()}


def region(layout, name, datatype=None):
    number, drawing = LAYERS[name]
    return gds.merged(layout, layout.top_cell(), number, drawing if datatype is None else datatype)


def um(value):
    return round(value * 1000)


def keepout_hits(layout, width, keepout):
    edges = db.Region(db.Box(0, 0, um(keepout), um(1000))) + db.Region(db.Box(um(width - keepout), 0, um(width), um(1000)))
    return [name for name in TEMPLATE["footprint"]["keepout_layers"] if not (region(layout, name) & edges).is_empty()]


def test_footprint_is_one_site(drawn):
    for layout in drawn.values():
        boundary = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(189, 4)))
        assert boundary.bbox() == db.Box(0, 0, um(TEMPLATE["footprint"]["pitch"]), um(KIT["height"]))
        assert layout.top_cell().bbox() == boundary.bbox()


def test_feol_keepout_at_the_side_edges(drawn):
    for layout in drawn.values():
        assert keepout_hits(layout, TEMPLATE["footprint"]["pitch"], TEMPLATE["footprint"]["keepout"]) == []


def keepout_case(x0):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("case")
    layout.top_cell().shapes(layout.layer(1, 0)).insert(db.Box(um(x0), um(10), um(x0 + 1), um(11)))
    return layout


def test_keepout_check_finds_a_shape_just_inside():
    assert keepout_hits(keepout_case(2.995), 80.0, 3.0) == ["Activ"]
    assert keepout_hits(keepout_case(76.005), 80.0, 3.0) == ["Activ"]
    assert keepout_hits(keepout_case(3.0), 80.0, 3.0) == []


def test_rails_span_the_cell_at_the_kit_positions(drawn):
    width = um(TEMPLATE["footprint"]["pitch"])
    for layout in drawn.values():
        for rail in KIT["rails"]:
            pins = region(layout, rail["layer"], 2)
            assert db.Box(0, um(rail["y0"]), width, um(rail["y1"])) in [p.bbox() for p in pins.each()], rail


def test_pad_and_core_pins_match_the_kit(drawn):
    for layout in drawn.values():
        for net in ("pad", "c2p"):
            for pin in KIT[net]:
                boxes = [p.bbox() for p in region(layout, pin["layer"], 2).each()]
                assert db.Box(um(pin["x0"]), um(pin["y0"]), um(pin["x1"]), um(pin["y1"])) in boxes, (net, pin)


def test_probe_nets_are_labelled_in_the_top_cell(drawn):
    for name, layout in drawn.items():
        texts = set()
        for number, _ in LAYERS.values():
            index = layout.find_layer(number, 25)
            if index is not None:
                texts |= {shape.text_string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
        tie = netlist.find_cell(netlist.load(netlist.REPOSITORY / "cells.toml"), name)["tie"]
        assert set(netlist.PROBES[tie]) <= texts
        assert set(netlist.PORTS) <= texts
