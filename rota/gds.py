import pathlib

import klayout.db as db

DBU = 0.001


def load(path, error):
    path = pathlib.Path(path)
    if not path.is_file():
        raise error(f"{path}: GDS file does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: GDS cannot be read ({problem})") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise error(f"{path}: database unit is {layout.dbu} um, not {DBU} um")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise error(f"{path}: GDS needs one top cell, it has {len(tops)} ({names})")
    return layout, tops[0]


def merged(layout, top, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()
