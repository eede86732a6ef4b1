import argparse
import pathlib
import sys

import klayout.db as db

from . import gds, kitlef, netlist

REPOSITORY = netlist.REPOSITORY
METALS = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
DRAWING = 0
PIN = 2
LABEL = 25
BOUNDARY = (189, 4)
DBU = 0.001

# Direction and use of each port as in the kit's sg13g2_IOPadOut4mA, except
# pad. The kit's LEF makes it INOUT where its Liberty makes it an output, and
# signoff's liberty check wants the views to agree, so ours is an OUTPUT.
PINS = {
    "vss": ("INOUT", "GROUND"),
    "vdd": ("INOUT", "POWER"),
    "iovss": ("INOUT", "GROUND"),
    "iovdd": ("INOUT", "POWER"),
    "c2p": ("INPUT", "SIGNAL"),
    "pad": ("OUTPUT", "SIGNAL"),
}

# Pad and supply pins join by abutment and the bond pad, not through the core
# router, and sg13g2_IOPadOut4mA's own OBS covers every one of them.
ROUTED_PINS = ("c2p", "c2p_en")


class LefError(Exception):
    pass


def microns(value):
    return f"{value * DBU:.3f}"


def place(point):
    return f"({microns(point.x)}, {microns(point.y)})"


def extent(box):
    return f"{microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)}"


def ordered(texts):
    return sorted(texts.each(), key=lambda text: (text.string, text.position().x, text.position().y))


def box_of(rectangle):
    return db.Box(*(round(rectangle[key] / DBU) for key in ("x0", "y0", "x1", "y1")))


def rectangles(region):
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = [polygon.bbox() for polygon in pieces.each()]
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


# GDS

def load(path):
    return gds.load(path, LefError)


def shapes(layout, top, layer, datatype):
    return top.begin_shapes_rec(layout.layer(layer, datatype))


def boundary(layout, top, where):
    region = db.Region(shapes(layout, top, *BOUNDARY)).merged()
    polygons = list(region.each())
    if not polygons:
        raise LefError(f"{where}: no prBoundary box on {BOUNDARY[0]}/{BOUNDARY[1]}")
    if len(polygons) != 1 or not polygons[0].is_box():
        raise LefError(f"{where}: prBoundary is not one box")
    box = polygons[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{where}: prBoundary starts at {place(box.p1)}, not at the origin")
    return box


def probes_of(name, cells, where):
    try:
        cell = netlist.find_cell(cells, name)
    except netlist.NetlistError as error:
        raise LefError(f"{where}: {error}") from None
    tie = cell.get("tie")
    if tie not in netlist.PROBES:
        raise LefError(f"{where}: cells.toml gives {name} no tie style, so its probe nets are unknown")
    if cell.get("kind") != "output":
        raise LefError(f"{where}: cells.toml gives {name} the kind {cell.get('kind')}, not output")
    return netlist.PROBES[tie]


# KIT

def kit_pad_cell(template):
    try:
        kit = kitlef.read(template)
    except kitlef.KitError as error:
        raise LefError(str(error)) from None
    obstructions = {}
    for rectangle in kit["obs"]:
        obstructions.setdefault(rectangle["layer"], []).append(box_of(rectangle))
    return {
        "name": template["kit"]["pad_cell"],
        "site_height": kit["height"],
        "width": round(kit["pad_width"] / DBU),
        "height": round(kit["pad_height"] / DBU),
        "obstructions": obstructions,
    }


def kit_footprint(box, pad_cell, where):
    if (box.width(), box.height()) != (pad_cell["width"], pad_cell["height"]):
        raise LefError(
            f"{where}: prBoundary is {microns(box.width())} by {microns(box.height())}, not the "
            f"{microns(pad_cell['width'])} by {microns(pad_cell['height'])} of {pad_cell['name']}, whose OBS it takes"
        )


def open_shapes(pins, obstructions):
    return [
        (layer, box)
        for layer, boxes in pins.items()
        for box in boxes
        if not any(box.overlaps(other) for other in obstructions.get(layer, []))
    ]


# MACRO

def macro(path, cells, pad_cell):
    layout, top = load(path)
    name = top.name
    where = f"{path}: cell {name}"
    box = boundary(layout, top, where)
    kit_footprint(box, pad_cell, where)
    probes = probes_of(name, cells, where)
    problems = []
    pins = {port: {} for port in netlist.PORTS}
    extras = {}

    for layer, number in METALS.items():
        drawing = db.Region(shapes(layout, top, number, DRAWING))
        pin_region = db.Region(shapes(layout, top, number, PIN))
        labels = db.Texts(shapes(layout, top, number, LABEL))
        texts = ordered(labels)

        if not drawing.non_rectilinear().is_empty() or not pin_region.non_rectilinear().is_empty():
            problems.append(f"{layer} has metal that is not Manhattan and cannot be cut into rectangles")
            continue

        # LABELS
        for text in texts:
            if text.string not in netlist.PORTS and text.string not in probes:
                problems.append(
                    f"label {text.string} on {layer} at {place(text.position())} names neither a port "
                    f"nor a probe net of {name}"
                )
        for text in ordered(labels.not_interacting(drawing)):
            problems.append(f"label {text.string} on {layer} at {place(text.position())} is over no drawing metal")

        # PIN SHAPES
        pin_shapes = sorted(pin_region.merged().each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
        for polygon in pin_shapes:
            inside = sorted({text.string for text in texts if polygon.inside(text.position())})
            at = f"pin shape on {layer} at {extent(polygon.bbox())}"
            if not inside:
                problems.append(f"{at} has no label")
            elif len(inside) > 1:
                problems.append(f"{at} carries the labels {', '.join(inside)}")
            elif inside[0] not in netlist.PORTS:
                problems.append(f"{at} carries the label {inside[0]}, which is not a port")
            else:
                pins[inside[0]].setdefault(layer, db.Region()).insert(polygon)
        uncovered = pin_region - drawing
        if not uncovered.is_empty():
            problems.append(f"pin shape on {layer} at {extent(uncovered.bbox())} is not drawn on datatype {DRAWING}")

        # METAL OUTSIDE THE KIT'S OBS
        covered = db.Region()
        for obstruction in pad_cell["obstructions"].get(layer, []):
            covered.insert(obstruction)
        remaining = rectangles(drawing - pin_region - covered)
        if remaining:
            extras[layer] = remaining

    for port in netlist.PORTS:
        if not pins[port]:
            problems.append(f"port {port} has no labelled pin shape")
    if problems:
        raise LefError("\n".join(f"{where}: {problem}" for problem in problems))

    pins = {port: {layer: rectangles(region) for layer, region in layers.items()} for port, layers in pins.items()}

    # OBSTRUCTIONS
    obstructions = {layer: list(boxes) for layer, boxes in pad_cell["obstructions"].items()}
    for layer, boxes in extras.items():
        obstructions.setdefault(layer, []).extend(boxes)
    for port in ROUTED_PINS:
        if port in pins and not open_shapes(pins[port], obstructions):
            raise LefError(
                f"{where}: OBS of the same layer overlaps every shape of pin {port}, so the core router cannot reach it"
            )

    return {"name": name, "box": box, "pins": pins, "obstructions": obstructions}


# LEF TEXT

def site_text(name, pitch, height):
    return [
        f"SITE {name}",
        "    CLASS PAD ;",
        "    SYMMETRY R90 ;",
        f"    SIZE {pitch:.3f} BY {height:.3f} ;",
        f"END {name}",
        "",
    ]


def layer_text(layers, indent):
    lines = []
    for layer, boxes in layers.items():
        lines.append(f"{indent}LAYER {layer} ;")
        lines += [f"{indent}  RECT {extent(box)} ;" for box in boxes]
    return lines


def macro_text(cell, site):
    name, box = cell["name"], cell["box"]
    lines = [
        f"MACRO {name}",
        "    CLASS PAD OUTPUT ;",
        "    ORIGIN 0.000 0.000 ;",
        f"    FOREIGN {name} 0.000 0.000 ;",
        f"    SIZE {microns(box.width())} BY {microns(box.height())} ;",
        "    SYMMETRY X Y R90 ;",
        f"    SITE {site} ;",
    ]
    for port in netlist.PORTS:
        direction, use = PINS[port]
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {direction} ;",
            f"    USE {use} ;",
            "    PORT",
            *layer_text(cell["pins"][port], "      "),
            "    END",
            f"  END {port}",
        ]
    lines += ["  OBS", *layer_text(cell["obstructions"], "    "), "  END", f"END {name}", ""]
    return lines


def library(gds_paths, template=None, cells=None):
    template = template or netlist.load(REPOSITORY / "template.toml")
    cells = cells or netlist.load(REPOSITORY / "cells.toml")
    if not gds_paths:
        raise LefError("no GDS file given")
    try:
        footprint = template["footprint"]
        pitch, site = float(footprint["pitch"]), footprint["site"]
    except (KeyError, TypeError, ValueError) as error:
        raise LefError(f"template [footprint] has no usable pitch or site ({error})") from None
    pad_cell = kit_pad_cell(template)

    macros = []
    for path in gds_paths:
        cell = macro(path, cells, pad_cell)
        if any(other["name"] == cell["name"] for other in macros):
            raise LefError(f"{path}: cell {cell['name']} is given twice")
        macros.append(cell)

    lines = ["# Generated by rota/lef.py from the GDS of each cell; do not edit", "VERSION 5.7 ;", ""]
    lines += site_text(site, pitch, pad_cell["site_height"])
    for cell in macros:
        lines += macro_text(cell, site)
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def write(gds_paths, out_path, template=None, cells=None):
    try:
        content = library(gds_paths, template, cells)
    except netlist.NetlistError as error:
        raise LefError(str(error)) from None

    # Write only after every cell passed, so a failed run leaves no partial LEF
    out_path = pathlib.Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(content)
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rota.lef")
    parser.add_argument("gds", nargs="+", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, default=REPOSITORY / "lef" / "rota.lef")
    args = parser.parse_args(argv)
    try:
        write(args.gds, args.out)
    except LefError as error:
        for line in str(error).splitlines():
            print(f"lef: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
