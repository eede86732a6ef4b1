import json
import math
import os
import pathlib
import sys
import tomllib

REPOSITORY = pathlib.Path(__file__).resolve().parents[1]

# Coordinates are compared to a millionth of a micron, far below the 1 nm grid
TOLERANCE = 1e-6

KIT_KEYS = ("name", "io_lef", "site", "rail_cell", "pad_cell", "tri_cell", "corner_cell", "rail_nets")
STATEMENTS_AT_TOP = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE")
STATEMENTS_IN_SITE = ("CLASS", "SYMMETRY")
STATEMENTS_IN_MACRO = ("CLASS", "FOREIGN", "SYMMETRY", "SITE")
STATEMENTS_IN_PIN = ("DIRECTION", "USE", "SHAPE")
KEPT_IN_MACRO = ("CLASS", "SITE")

# Two edges of a cell that meet at one of its corners
CORNER_EDGES = ({"left", "bottom"}, {"left", "top"}, {"right", "bottom"}, {"right", "top"})


class KitError(Exception):
    pass


# TOKENS

class Tokens:
    error = KitError

    def __init__(self, text, source):
        self.source = source
        self.words = []
        self.position = 0
        for line_number, line in enumerate(text.splitlines(), start=1):
            line = self.uncommented(line).replace(";", " ; ")
            self.words.extend((word, line_number) for word in line.split())

    def uncommented(self, line):
        return line.split("#", 1)[0]

    def fail(self, line, message):
        return self.error(f"{self.source}:{line}: {message}")

    def next(self, inside):
        if self.position >= len(self.words):
            line = self.words[-1][1] if self.words else 0
            raise self.fail(line, f"file ends inside {inside}")
        word = self.words[self.position]
        self.position += 1
        return word

    def more(self):
        return self.position < len(self.words)

    def statement(self, inside):
        words = []
        while True:
            word, line = self.next(inside)
            if word == ";":
                return words
            words.append(word)

    def end(self, name, line, inside):
        word, _ = self.next(inside)
        if word != name:
            raise self.fail(line, f"{inside} closes with END {word}")

    def skip(self, name, inside):
        while True:
            word, _ = self.next(inside)
            if word == "END" and self.more() and self.words[self.position][0] == name:
                self.position += 1
                return


# BLOCKS

def number(tokens, word, line, what):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise tokens.fail(line, f"{what} has a non-number {word!r}")
    return value


def size(tokens, line, inside):
    words = tokens.statement(inside)
    if len(words) != 3 or words[1] != "BY":
        raise tokens.fail(line, f"{inside} has SIZE {' '.join(words)!r}, not 'width BY height'")
    return [number(tokens, word, line, f"SIZE of {inside}") for word in (words[0], words[2])]


def shapes(tokens, inside):
    rectangles = []
    layer = None
    while True:
        word, line = tokens.next(inside)
        if word == "END":
            return rectangles
        words = tokens.statement(inside)
        if word == "LAYER" and len(words) == 1:
            layer = words[0]
        elif word == "RECT" and len(words) == 4:
            if layer is None:
                raise tokens.fail(line, f"RECT before any LAYER in {inside}")
            x0, y0, x1, y1 = (number(tokens, value, line, "RECT") for value in words)
            if x1 <= x0 or y1 <= y0:
                raise tokens.fail(line, f"RECT in {inside} has no area")
            rectangles.append({"layer": layer, "x0": x0, "y0": y0, "x1": x1, "y1": y1})
        else:
            raise tokens.fail(line, f"cannot read {' '.join([word] + words)!r} in {inside}")


def pin(tokens, name, inside):
    ports = []
    while True:
        word, line = tokens.next(inside)
        if word == "END":
            tokens.end(name, line, inside)
            return ports
        if word == "PORT":
            ports.append(shapes(tokens, f"PORT of {inside}"))
        elif word in STATEMENTS_IN_PIN:
            tokens.statement(inside)
        else:
            raise tokens.fail(line, f"cannot read {word!r} in {inside}")


def macro(tokens, name, start):
    inside = f"MACRO {name}"
    cell = {"size": None, "origin": [0.0, 0.0], "pins": {}, "obs": None, "class": None, "site": None}
    while True:
        word, line = tokens.next(inside)
        if word == "END":
            tokens.end(name, line, inside)
            break
        if word == "PIN":
            pin_name, _ = tokens.next(inside)
            if pin_name in cell["pins"]:
                raise tokens.fail(line, f"{inside} has PIN {pin_name} twice")
            cell["pins"][pin_name] = pin(tokens, pin_name, f"PIN {pin_name} of {inside}")
        elif word == "OBS":
            if cell["obs"] is not None:
                raise tokens.fail(line, f"{inside} has OBS twice")
            cell["obs"] = shapes(tokens, f"OBS of {inside}")
        elif word == "SIZE":
            cell["size"] = size(tokens, line, inside)
        elif word == "ORIGIN":
            words = tokens.statement(inside)
            if len(words) != 2:
                raise tokens.fail(line, f"{inside} has ORIGIN {' '.join(words)!r}")
            cell["origin"] = [number(tokens, value, line, "ORIGIN") for value in words]
        elif word in STATEMENTS_IN_MACRO:
            words = tokens.statement(inside)
            if word in KEPT_IN_MACRO:
                cell[word.lower()] = " ".join(words)
        else:
            raise tokens.fail(line, f"cannot read {word!r} in {inside}")
    if cell["size"] is None:
        raise tokens.fail(start, f"{inside} has no SIZE")
    return cell


def site(tokens, name, start):
    inside = f"SITE {name}"
    found = None
    while True:
        word, line = tokens.next(inside)
        if word == "END":
            tokens.end(name, line, inside)
            break
        if word == "SIZE":
            found = size(tokens, line, inside)
        elif word in STATEMENTS_IN_SITE:
            tokens.statement(inside)
        else:
            raise tokens.fail(line, f"cannot read {word!r} in {inside}")
    if found is None:
        raise tokens.fail(start, f"{inside} has no SIZE")
    return found


def parse(text, source, site_names, macro_names):
    tokens = Tokens(text, source)
    sites, macros = {}, {}
    while tokens.more():
        word, line = tokens.next("the library")
        if word in ("SITE", "MACRO"):
            name, _ = tokens.next(f"{word} statement")
            results, names = (sites, site_names) if word == "SITE" else (macros, macro_names)
            if name not in names:
                tokens.skip(name, f"{word} {name}")
                continue
            if name in results:
                raise tokens.fail(line, f"{word} {name} appears twice")
            results[name] = site(tokens, name, line) if word == "SITE" else macro(tokens, name, line)
        elif word == "END":
            tokens.end("LIBRARY", line, "the library")
            break
        elif word in STATEMENTS_AT_TOP:
            tokens.statement(word)
        else:
            raise tokens.fail(line, f"cannot read {word!r} at the top of the library")
    for name in site_names:
        if name not in sites:
            raise KitError(f"{source}: no SITE {name}")
    for name in macro_names:
        if name not in macros:
            raise KitError(f"{source}: no MACRO {name}")
    return sites, macros


# KIT

def kit_section(template):
    kit = template.get("kit")
    if not isinstance(kit, dict):
        raise KitError("template has no [kit] section")
    for key in KIT_KEYS:
        if key not in kit:
            raise KitError(f"template [kit] has no {key}")
    return kit


def lef_path(template, pdk_root=None):
    kit = kit_section(template)
    name = kit["name"]
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"kit {name} cannot be found because PDK_ROOT is not set")
    folder = pathlib.Path(pdk_root) / name
    if not folder.is_dir():
        raise KitError(f"kit {name} is not installed under PDK_ROOT {pdk_root} (no folder {folder})")
    path = folder / kit["io_lef"]
    if not path.is_file():
        raise KitError(f"kit {name} has no IO LEF {path}")
    return path


def shifted(cell, rectangles):
    # Shift to the lower left corner of the cell
    x, y = cell["origin"]
    return [
        {
            "layer": rectangle["layer"],
            "x0": rectangle["x0"] + x,
            "y0": rectangle["y0"] + y,
            "x1": rectangle["x1"] + x,
            "y1": rectangle["y1"] + y,
        }
        for rectangle in rectangles
    ]


def port_rectangles(cell, cell_name, pin_name, source):
    ports = cell["pins"].get(pin_name)
    if ports is None:
        raise KitError(f"{source}: MACRO {cell_name} has no PIN {pin_name}")
    rectangles = [rectangle for port in ports for rectangle in port]
    if not rectangles:
        raise KitError(f"{source}: PIN {pin_name} of MACRO {cell_name} has no PORT rectangle")
    return shifted(cell, rectangles)


def obstructions(cell, cell_name, source):
    if not cell["obs"]:
        raise KitError(f"{source}: MACRO {cell_name} has no OBS rectangle, and the LEF writer takes its OBS from there")
    return shifted(cell, cell["obs"])


def stated(cell, cell_name, key, source):
    if not cell[key]:
        raise KitError(f"{source}: MACRO {cell_name} has no {key.upper()}")
    return cell[key]


# Edges of the cell that its pins touch
def pin_edges(cell, cell_name, source):
    width, height = cell["size"]
    found = set()
    for rectangle in shifted(cell, [rectangle for ports in cell["pins"].values() for port in ports for rectangle in port]):
        touches = {
            "left": math.isclose(rectangle["x0"], 0.0, abs_tol=TOLERANCE),
            "bottom": math.isclose(rectangle["y0"], 0.0, abs_tol=TOLERANCE),
            "right": math.isclose(rectangle["x1"], width, abs_tol=TOLERANCE),
            "top": math.isclose(rectangle["y1"], height, abs_tol=TOLERANCE),
        }
        if not any(touches.values()):
            raise KitError(
                f"{source}: the {rectangle['layer']} pin of MACRO {cell_name} at {rectangle['x0']} {rectangle['y0']} "
                f"{rectangle['x1']} {rectangle['y1']} touches no edge"
            )
        found |= {edge for edge, touching in touches.items() if touching}
    if found not in CORNER_EDGES:
        raise KitError(
            f"{source}: the pins of MACRO {cell_name} touch the edges {', '.join(sorted(found)) or 'none'}, "
            "not two edges that meet at a corner"
        )
    return sorted(found)


def corner_values(text, path, cell, cell_name):
    site_name = stated(cell, cell_name, "site", path)
    sites, _ = parse(text, path, [site_name], [])
    return {
        "class": stated(cell, cell_name, "class", path),
        "site": site_name,
        "site_size": sites[site_name],
        "size": cell["size"],
        "edges": pin_edges(cell, cell_name, path),
        "obs": obstructions(cell, cell_name, path),
    }


def read(template, lef=None, pdk_root=None):
    kit = kit_section(template)
    path = pathlib.Path(lef) if lef is not None else lef_path(template, pdk_root)
    if not path.is_file():
        raise KitError(f"kit LEF {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"kit LEF {path} cannot be read: {error}") from error

    rail_cell, pad_cell, tri_cell, corner_cell = kit["rail_cell"], kit["pad_cell"], kit["tri_cell"], kit["corner_cell"]
    sites, macros = parse(text, path, [kit["site"]], [rail_cell, pad_cell, tri_cell, corner_cell])
    site_width, height = sites[kit["site"]]

    # RAILS
    rails = []
    width = macros[rail_cell]["size"][0]
    rail_pins = {net: port_rectangles(macros[rail_cell], rail_cell, net, path) for net in kit["rail_nets"]}
    for net in macros[rail_cell]["pins"]:
        for rectangle in rail_pins.get(net, []):
            spans = math.isclose(rectangle["x0"], 0.0, abs_tol=TOLERANCE) and math.isclose(
                rectangle["x1"], width, abs_tol=TOLERANCE
            )
            if not spans:
                raise KitError(
                    f"{path}: {net} on {rectangle['layer']} in MACRO {rail_cell} runs from x "
                    f"{rectangle['x0']} to {rectangle['x1']}, not across the width {width}"
                )
            rails.append(
                {"net": net, "layer": rectangle["layer"], "y0": rectangle["y0"], "y1": rectangle["y1"]}
            )

    # PINS AND OBSTRUCTIONS
    pad_width, pad_height = macros[pad_cell]["size"]
    return {
        "height": height,
        "site_width": site_width,
        "rails": rails,
        "pad": port_rectangles(macros[pad_cell], pad_cell, "pad", path),
        "c2p": port_rectangles(macros[pad_cell], pad_cell, "c2p", path),
        "tri": {
            "c2p": port_rectangles(macros[tri_cell], tri_cell, "c2p", path),
            "c2p_en": port_rectangles(macros[tri_cell], tri_cell, "c2p_en", path),
        },
        "obs": obstructions(macros[pad_cell], pad_cell, path),
        "pad_width": pad_width,
        "pad_height": pad_height,
        "filler": {
            "class": stated(macros[rail_cell], rail_cell, "class", path),
            "width": width,
            "obs": obstructions(macros[rail_cell], rail_cell, path),
        },
        "corner": corner_values(text, path, macros[corner_cell], corner_cell),
    }


def main():
    with open(REPOSITORY / "template.toml", "rb") as file:
        template = tomllib.load(file)
    try:
        values = read(template)
    except KitError as error:
        print(f"kitlef: {error}", file=sys.stderr)
        return 1
    print(json.dumps(values, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
