import pathlib
import sys

import klayout.db as db

LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal2": 134}
DRAWING, PIN, LABEL = 0, 2, 25
BOUNDARY = (189, 4)
CELL = (0, 0, 80, 180)

# Port pins where sg13g2_IOPadOut4mA has them, drawn on datatype 0 and 2, each with a label at its centre
PORT_PINS = [
    ("pad", "Metal2", (5, 0, 75, 3)),
    ("pad", "TopMetal2", (5, 0, 75, 3)),
    ("iovss", "Metal3", (0, 7, 80, 32.5)),
    ("iovdd", "Metal3", (0, 66, 80, 91.5)),
    ("iovdd", "Metal4", (0, 66, 80, 91.5)),
    ("vss", "Metal3", (0, 140, 80, 158)),
    ("vdd", "Metal3", (0, 160, 80, 178)),
    ("c2p", "Metal2", (38.145, 167, 41.855, 180)),
    ("c2p", "Metal3", (38.145, 179.71, 41.855, 180)),
]

# Drawing metal beyond the pins
WIRES = [
    ("Metal2", (5, 0, 75, 5)),
    ("Metal2", (38.145, 160, 41.855, 180)),
    ("Metal1", (3, 5, 17, 6)),
]
PROBE = ("ngate", "Metal1", (10, 5.5))

# Unlabelled metal of an internal net, drawn in a child cell
CHILD_WIRE = ("Metal1", (1, 18, 4, 19))

# Metal past the kit's OBS, which stops TopMetal2 at y 132.5 and Metal3 to TopMetal1 at y 178
ABOVE_KIT_OBS = [
    ("TopMetal2", (10, 130, 30, 150)),
    ("TopMetal2", (40, 120, 60, 132.5)),
]
CHILD_ABOVE_KIT_OBS = ("Metal4", (50, 178.5, 60, 179.5))

# Metal3 wider than the open c2p shape and on its net
OVER_C2P = ("Metal3", (36, 179.71, 44, 180))

BOUNDARIES = {
    "wide_boundary": (0, 0, 80.001, 180),
    "narrow_boundary": (0, 0, 79.999, 180),
    "tall_boundary": (0, 0, 80, 180.001),
    "short_boundary": (0, 0, 80, 179.999),
    "shifted_boundary": (1, 0, 81, 180),
}

VARIANTS = (
    "clean",
    "no_port_label",
    "unknown_label",
    "unlabelled_pin",
    "hold_label",
    "probe_on_pin",
    "two_ports_on_pin",
    "floating_label",
    "bare_pin",
    "no_boundary",
    *BOUNDARIES,
    "diagonal_metal",
    "two_top_cells",
    "fine_dbu",
    "c2p_on_metal2",
    "metal_over_c2p",
    "metal_above_kit_obs",
)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def plan(variant):
    shapes = []
    labels = []
    boundary = BOUNDARIES.get(variant, CELL)
    pins = PORT_PINS
    if variant == "c2p_on_metal2":
        pins = [pin for pin in PORT_PINS if pin[:2] != ("c2p", "Metal3")]
    for port, layer, box in pins:
        shapes += [(layer, DRAWING, box), (layer, PIN, box)]
        labels.append((port, layer, centre(box)))
    shapes += [(layer, DRAWING, box) for layer, box in WIRES]
    labels.append(PROBE)

    if variant == "no_port_label":
        labels = [label for label in labels if label[0] != "vdd"]
    elif variant == "unknown_label":
        labels.append(("nbias", "Metal1", (4, 5.5)))
    elif variant == "unlabelled_pin":
        shapes += [("Metal4", DRAWING, (5, 27, 7, 29)), ("Metal4", PIN, (5, 27, 7, 29))]
    elif variant == "hold_label":
        labels.append(("nhold", "Metal1", (16, 5.5)))
    elif variant == "probe_on_pin":
        shapes.append(("Metal1", PIN, (9, 5, 11, 6)))
    elif variant == "two_ports_on_pin":
        labels.append(("vss", "Metal3", (2, 170)))
    elif variant == "floating_label":
        labels.append(("pgate", "Metal2", (15, 15)))
    elif variant == "bare_pin":
        shapes.remove(("Metal4", DRAWING, (0, 66, 80, 91.5)))
    elif variant == "no_boundary":
        boundary = None
    elif variant == "metal_over_c2p":
        shapes.append((OVER_C2P[0], DRAWING, OVER_C2P[1]))
    elif variant == "metal_above_kit_obs":
        shapes += [(layer, DRAWING, box) for layer, box in ABOVE_KIT_OBS]
    elif variant not in VARIANTS:
        raise ValueError(f"unknown variant {variant}")
    return shapes, labels, boundary


def write(path, name="rota_out2_dfg", variant="clean"):
    shapes, labels, boundary = plan(variant)
    layout = db.Layout()
    layout.dbu = 0.0005 if variant == "fine_dbu" else 0.001

    def box(values):
        return db.Box(*(round(value / layout.dbu) for value in values))

    def layer(name, datatype):
        return layout.layer(LAYERS[name], datatype)

    top = layout.create_cell(name)
    if boundary is not None:
        top.shapes(layout.layer(*BOUNDARY)).insert(box(boundary))
    for layer_name, datatype, values in shapes:
        top.shapes(layer(layer_name, datatype)).insert(box(values))
    for text, layer_name, (x, y) in labels:
        position = db.Vector(round(x / layout.dbu), round(y / layout.dbu))
        top.shapes(layer(layer_name, LABEL)).insert(db.Text(text, db.Trans(position)))

    # CHILD CELL
    child = layout.create_cell(f"{name}_wire")
    wires = [CHILD_WIRE] + ([CHILD_ABOVE_KIT_OBS] if variant == "metal_above_kit_obs" else [])
    for child_layer, child_box in wires:
        child.shapes(layer(child_layer, DRAWING)).insert(box(child_box))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))

    if variant == "diagonal_metal":
        triangle = [db.Point(round(x / layout.dbu), round(y / layout.dbu)) for x, y in ((5, 17), (8, 17), (5, 19))]
        top.shapes(layer("Metal5", DRAWING)).insert(db.Polygon(triangle))
    if variant == "two_top_cells":
        layout.create_cell(f"{name}_spare").shapes(layer("Metal1", DRAWING)).insert(box((0, 0, 1, 1)))

    path = pathlib.Path(path)
    layout.write(str(path))
    return path


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for variant in sys.argv[2:] or VARIANTS:
        write(folder / f"{variant}.gds", variant=variant)
