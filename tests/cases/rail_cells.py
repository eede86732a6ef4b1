import pathlib

import klayout.db as db

METAL1, METAL3 = 8, 30
DRAWING, PIN, LABEL = 0, 2, 25
BOUNDARY = (189, 4)

# One Metal3 rail of each port, at the heights the kit's filler gives them
RAILS = [("iovss", 7, 32.5), ("iovdd", 66, 91.5), ("vss", 140, 158), ("vdd", 160, 178)]
TAP = (METAL1, (3.62, 19.25, 76.38, 20.25))

VARIANTS = ("clean", "short_boundary", "core_pin_label", "no_vdd_label")


def plan(name, variant):
    corner = name == "rota_corner"
    size = 180 if corner else 80
    top = 179.999 if variant == "short_boundary" else 180
    pins, labels = [], []
    for net, y0, y1 in RAILS:
        if corner:
            pins += [(y0, y0, size, y1), (y0, y1, y1, size)]
        else:
            pins.append((0, y0, size, y1))
        if not (variant == "no_vdd_label" and net == "vdd"):
            labels.append((net, METAL3, ((pins[-1][0] + pins[-1][2]) / 2, (pins[-1][1] + pins[-1][3]) / 2)))
    if variant == "core_pin_label":
        labels.append(("c2p", METAL1, (40, 19.75)))
    elif variant not in VARIANTS:
        raise ValueError(f"unknown variant {variant}")
    return (0, 0, size, top), pins, labels


def write(path, name="rota_fill", variant="clean"):
    boundary, pins, labels = plan(name, variant)
    layout = db.Layout()
    layout.dbu = 0.001

    def box(values):
        return db.Box(*(round(value / layout.dbu) for value in values))

    top = layout.create_cell(name)
    top.shapes(layout.layer(*BOUNDARY)).insert(box(boundary))
    for values in pins:
        top.shapes(layout.layer(METAL3, DRAWING)).insert(box(values))
        top.shapes(layout.layer(METAL3, PIN)).insert(box(values))
    top.shapes(layout.layer(TAP[0], DRAWING)).insert(box(TAP[1]))
    for text, number, (x, y) in labels:
        top.shapes(layout.layer(number, LABEL)).insert(db.Text(text, db.Trans(db.Vector(round(x / layout.dbu), round(y / layout.dbu)))))
    path = pathlib.Path(path)
    layout.write(str(path))
    return path
