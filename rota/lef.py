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


def role_of(name, cells, models, where):
    """The kit model, ports and probe nets of a cell, by its kind."""
    try:
        cell = netlist.find_cell(cells, name)
    except netlist.NetlistError as error:
        raise LefError(f"{where}: {error}") from None
    kind = cell.get("kind")
    if kind not in models:
        raise LefError(f"{where}: cells.toml gives {name} the kind {kind}, which has no LEF")
    if kind == "output" and cell.get("tie") not in netlist.PROBES:
        raise LefError(f"{where}: cells.toml gives {name} no tie style, so its probe nets are unknown")
    return models[kind], netlist.ports_of(cell), netlist.probes_of(cell)


# KIT

def layered(rectangles):
    obstructions = {}
    for rectangle in rectangles:
        obstructions.setdefault(rectangle["layer"], []).append(box_of(rectangle))
    return obstructions


# The kit's filler is one sg13g2_ioSite wide, and each of its OBS rectangles
# must span that width to stretch across a fill
def stretched(filler, width, name):
    found = []
    for rectangle in filler["obs"]:
        spans = abs(rectangle["x0"]) < kitlef.TOLERANCE and abs(rectangle["x1"] - filler["width"]) < kitlef.TOLERANCE
        if not spans:
            raise LefError(
                f"OBS of {name} on {rectangle['layer']} runs from x {rectangle['x0']} to {rectangle['x1']}, "
                f"not across its width {filler['width']}, so it cannot be stretched across a fill"
            )
        found.append(dict(rectangle, x1=width))
    return found


def kit_models(template, pitch, site, corner_site):
    """For each kind of cell, its footprint, class and site, and the kit cell whose OBS it takes."""
    try:
        kit = kitlef.read(template)
    except kitlef.KitError as error:
        raise LefError(str(error)) from None
    names = template["kit"]
    height = round(kit["height"] / DBU)
    corner = kit["corner"]
    if [round(value / DBU) for value in corner["size"]] != [height, height]:
        raise LefError(
            f"{names['corner_cell']} is {corner['size'][0]:.3f} by {corner['size'][1]:.3f}, not the "
            f"{kit['height']:.3f} by {kit['height']:.3f} of {corner_site}, so its OBS does not fit"
        )
    return kit["height"], {
        "output": {
            "class": "PAD OUTPUT", "site": site,
            "width": round(kit["pad_width"] / DBU), "height": round(kit["pad_height"] / DBU),
            "footprint": f"{names['pad_cell']}, whose OBS it takes",
            "obstructions": layered(kit["obs"]),
        },
        "spacer": {
            "class": kit["filler"]["class"], "site": site,
            "width": round(pitch / DBU), "height": height,
            "footprint": f"one {site}",
            "obstructions": layered(stretched(kit["filler"], pitch, names["rail_cell"])),
        },
        "corner": {
            "class": corner["class"], "site": corner_site,
            "width": height, "height": height,
            "footprint": f"{names['corner_cell']}, whose OBS it takes",
            "obstructions": layered(corner["obs"]),
        },
    }


def kit_footprint(box, model, where):
    if (box.width(), box.height()) != (model["width"], model["height"]):
        raise LefError(
            f"{where}: prBoundary is {microns(box.width())} by {microns(box.height())}, not the "
            f"{microns(model['width'])} by {microns(model['height'])} of {model['footprint']}"
        )


def open_shapes(pins, obstructions):
    return [
        (layer, box)
        for layer, boxes in pins.items()
        for box in boxes
        if not any(box.overlaps(other) for other in obstructions.get(layer, []))
    ]


# MACRO

def macro(path, cells, models):
    layout, top = load(path)
    name = top.name
    where = f"{path}: cell {name}"
    box = boundary(layout, top, where)
    model, ports, probes = role_of(name, cells, models, where)
    kit_footprint(box, model, where)
    problems = []
    pins = {port: {} for port in ports}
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
            if text.string not in ports and text.string not in probes:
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
            elif inside[0] not in ports:
                problems.append(f"{at} carries the label {inside[0]}, which is not a port")
            else:
                pins[inside[0]].setdefault(layer, db.Region()).insert(polygon)
        uncovered = pin_region - drawing
        if not uncovered.is_empty():
            problems.append(f"pin shape on {layer} at {extent(uncovered.bbox())} is not drawn on datatype {DRAWING}")

        # METAL OUTSIDE THE KIT'S OBS
        covered = db.Region()
        for obstruction in model["obstructions"].get(layer, []):
            covered.insert(obstruction)
        remaining = rectangles(drawing - pin_region - covered)
        if remaining:
            extras[layer] = remaining

    for port in ports:
        if not pins[port]:
            problems.append(f"port {port} has no labelled pin shape")
    if problems:
        raise LefError("\n".join(f"{where}: {problem}" for problem in problems))

    pins = {port: {layer: rectangles(region) for layer, region in layers.items()} for port, layers in pins.items()}

    # OBSTRUCTIONS
    obstructions = {layer: list(boxes) for layer, boxes in model["obstructions"].items()}
    for layer, boxes in extras.items():
        obstructions.setdefault(layer, []).extend(boxes)
    for port in ROUTED_PINS:
        if port in pins and not open_shapes(pins[port], obstructions):
            raise LefError(
                f"{where}: OBS of the same layer overlaps every shape of pin {port}, so the core router cannot reach it"
            )

    return {"name": name, "box": box, "class": model["class"], "site": model["site"], "pins": pins, "obstructions": obstructions}


# LEF TEXT

def site_text(name, width, height):
    return [
        f"SITE {name}",
        "    CLASS PAD ;",
        "    SYMMETRY R90 ;",
        f"    SIZE {width:.3f} BY {height:.3f} ;",
        f"END {name}",
        "",
    ]


def layer_text(layers, indent):
    lines = []
    for layer, boxes in layers.items():
        lines.append(f"{indent}LAYER {layer} ;")
        lines += [f"{indent}  RECT {extent(box)} ;" for box in boxes]
    return lines


def macro_text(cell):
    name, box = cell["name"], cell["box"]
    lines = [
        f"MACRO {name}",
        f"    CLASS {cell['class']} ;",
        "    ORIGIN 0.000 0.000 ;",
        f"    FOREIGN {name} 0.000 0.000 ;",
        f"    SIZE {microns(box.width())} BY {microns(box.height())} ;",
        "    SYMMETRY X Y R90 ;",
        f"    SITE {cell['site']} ;",
    ]
    for port in cell["pins"]:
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
        pitch, site, corner_site = float(footprint["pitch"]), footprint["site"], footprint["corner_site"]
    except (KeyError, TypeError, ValueError) as error:
        raise LefError(f"template [footprint] has no usable pitch, site or corner_site ({error})") from None
    height, models = kit_models(template, pitch, site, corner_site)

    macros = []
    for path in gds_paths:
        cell = macro(path, cells, models)
        if any(other["name"] == cell["name"] for other in macros):
            raise LefError(f"{path}: cell {cell['name']} is given twice")
        macros.append(cell)

    lines = ["# Generated by rota/lef.py from the GDS of each cell; do not edit", "VERSION 5.7 ;", ""]
    lines += site_text(site, pitch, height)
    if any(cell["site"] == corner_site for cell in macros):
        lines += site_text(corner_site, height, height)
    for cell in macros:
        lines += macro_text(cell)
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
