import klayout.db as db

# Four Metal3 rails across two abutted 50 um cells, each cell labelling
# every rail, as the ring sample's cells do
RAILS = {"iovss": (7.0, 32.5), "iovdd": (66.0, 91.5), "vss": (140.0, 158.0), "vdd": (160.0, 178.0)}
METAL3, VIA3, METAL4, LABEL = (30, 0), (49, 0), (50, 0), (30, 25)


def um(value):
    return round(value * 1000)


def write(path, cut=None, bridge=False, unlabelled=None, extra_top=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rota_ring_sample")
    if extra_top:
        layout.create_cell("stray")
    for index in range(2):
        cell = layout.create_cell(f"cell{index}")
        metal = cell.shapes(layout.layer(*METAL3))
        labels = cell.shapes(layout.layer(*LABEL))
        for net, (y0, y1) in RAILS.items():
            if cut == net and index == 1:
                metal.insert(db.Box(um(1.0), um(y0), um(50.0), um(y1)))
            else:
                metal.insert(db.Box(0, um(y0), um(50.0), um(y1)))
            if net != unlabelled:
                labels.insert(db.Text(net, um(25.0), um((y0 + y1) / 2)))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(50.0 * index), 0)))

    # a Metal4 strap with a Via3 on each end joins vss to vdd
    if bridge:
        top.shapes(layout.layer(*METAL4)).insert(db.Box(um(10.0), um(150.0), um(11.0), um(170.0)))
        for y in (150.0, 169.0):
            top.shapes(layout.layer(*VIA3)).insert(db.Box(um(10.2), um(y + 0.2), um(10.39), um(y + 0.39)))
    layout.write(str(path))
    return path
