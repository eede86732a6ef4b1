import pathlib
import sys

import klayout.db as db

LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal2": 134}
DRAWING, PIN, LABEL = 0, 2, 25
BOUNDARY = (189, 4)

# Port pins, drawn on datatype 0 and 2, each with a label at its centre
PORT_PINS = [
    ("pad", "Metal2", (2, 0, 18, 2)),
    ("pad", "TopMetal2", (2, 0, 18, 2)),
    ("iovss", "Metal3", (0, 8, 20, 11)),
    ("iovdd", "Metal3", (0, 13, 20, 16)),
    ("iovdd", "Metal4", (0, 13, 20, 16)),
    ("vss", "Metal3", (0, 20, 20, 22)),
    ("vdd", "Metal3", (0, 24, 20, 26)),
    ("c2p", "Metal2", (9, 28, 11, 30)),
]

# Drawing metal beyond the pins
WIRES = [
    ("Metal2", (2, 0, 18, 4)),
    ("Metal2", (9, 27, 11, 30)),
    ("Metal1", (3, 5, 17, 6)),
]
PROBE = ("ngate", "Metal1", (10, 5.5))

# Unlabelled metal of an internal net, drawn in a child cell
CHILD_WIRE = ("Metal1", (1, 18, 4, 19))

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
    "shifted_boundary",
    "diagonal_metal",
    "two_top_cells",
    "fine_dbu",
)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def plan(variant):
    shapes = []
    labels = []
    boundary = (0, 0, 20, 30)
    for port, layer, box in PORT_PINS:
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
        labels.append(("vss", "Metal3", (2, 25)))
    elif variant == "floating_label":
        labels.append(("pgate", "Metal2", (15, 15)))
    elif variant == "bare_pin":
        shapes.remove(("Metal4", DRAWING, (0, 13, 20, 16)))
    elif variant == "no_boundary":
        boundary = None
    elif variant == "shifted_boundary":
        boundary = (1, 0, 21, 30)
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
    child_layer, child_box = CHILD_WIRE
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
