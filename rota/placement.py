import pathlib

from . import kitlef

ORIENTATIONS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
PLACED = ("PLACED", "FIXED", "COVER")
STATEMENTS = ("VERSION", "DIVIDERCHAR", "BUSBITCHARS", "TECHNOLOGY", "TRACKS", "GCELLGRID", "HISTORY")
SKIPPED_SECTIONS = (
    "PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "COMPONENTMASKSHIFT",
    "PINS", "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "NETS", "SCANCHAINS", "GROUPS", "BEGINEXT",
)
COMPONENT_ATTRIBUTES = ("SOURCE", "WEIGHT", "REGION", "EEQMASTER", "PROPERTY", "HALO", "ROUTEHALO", "MASKSHIFT")


class PlacementError(Exception):
    pass


# TOKENS

# DEF reads as LEF does, but only whole lines are comments
class Tokens(kitlef.Tokens):
    error = PlacementError

    def uncommented(self, line):
        return "" if line.lstrip().startswith("#") else line

    def peek(self):
        return self.words[self.position][0] if self.more() else None

    def expect(self, expected, inside):
        word, line = self.next(inside)
        if word != expected:
            raise self.fail(line, f"{inside} has {word!r} where {expected!r} belongs")
        return line

    def integer(self, inside):
        word, line = self.next(inside)
        try:
            return int(word)
        except ValueError:
            raise self.fail(line, f"{inside} has {word!r} where an integer belongs") from None

    def point(self, inside):
        self.expect("(", inside)
        x = self.integer(inside)
        y = self.integer(inside)
        self.expect(")", inside)
        return x, y


# STATEMENTS

def die_area(tokens, line):
    points = []
    while tokens.peek() == "(":
        points.append(tokens.point("DIEAREA"))
    tokens.expect(";", "DIEAREA")
    if len(points) != 2:
        raise tokens.fail(line, f"DIEAREA has {len(points)} points, and only a rectangle of 2 is read")
    (x0, y0), (x1, y1) = points
    if x1 <= x0 or y1 <= y0:
        raise tokens.fail(line, "DIEAREA has no area")
    return x0, y0, x1, y1


def row(tokens, line):
    words = tokens.statement("ROW")
    if len(words) < 5:
        raise tokens.fail(line, f"cannot read ROW {' '.join(words)!r}")
    name, site, x, y, orientation = words[:5]
    rest = words[5:]
    if "+" in rest:
        rest = rest[:rest.index("+")]
    found = {"name": name, "site": site, "orientation": orientation, "line": line}
    try:
        found["x"], found["y"] = int(x), int(y)
        if not rest:
            found.update(columns=1, rows=1, step_x=0, step_y=0)
        elif len(rest) == 4 and rest[0] == "DO" and rest[2] == "BY":
            found.update(columns=int(rest[1]), rows=int(rest[3]), step_x=0, step_y=0)
        elif len(rest) == 7 and rest[0] == "DO" and rest[2] == "BY" and rest[4] == "STEP":
            found.update(columns=int(rest[1]), rows=int(rest[3]), step_x=int(rest[5]), step_y=int(rest[6]))
        else:
            raise ValueError
    except ValueError:
        raise tokens.fail(line, f"cannot read ROW {' '.join(words)!r}") from None
    if orientation not in ORIENTATIONS:
        raise tokens.fail(line, f"ROW {name} has orientation {orientation!r}")
    if found["columns"] < 1 or found["rows"] < 1:
        raise tokens.fail(line, f"ROW {name} has no site")
    return found


# SECTIONS

def section_count(tokens, name):
    count = tokens.integer(name)
    tokens.expect(";", name)
    return count


def close(tokens, name):
    tokens.expect("END", name)
    tokens.expect(name, name)


def skip_section(tokens, name):
    while True:
        word, _ = tokens.next(name)
        if word == "END" and tokens.peek() == name:
            tokens.next(name)
            return


def component(tokens, line):
    inside = "COMPONENTS"
    name, _ = tokens.next(inside)
    master, _ = tokens.next(inside)
    found = {"name": name, "master": master, "status": "UNPLACED", "x": None, "y": None,
             "orientation": None, "line": line}
    word, word_line = tokens.next(inside)
    while word != ";":
        if word != "+":
            raise tokens.fail(word_line, f"component {name} has {word!r} where '+' or ';' belongs")
        keyword, keyword_line = tokens.next(inside)
        if keyword in PLACED:
            found["status"] = keyword
            found["x"], found["y"] = tokens.point(f"component {name}")
            orientation, _ = tokens.next(inside)
            if orientation not in ORIENTATIONS:
                raise tokens.fail(keyword_line, f"component {name} has orientation {orientation!r}")
            found["orientation"] = orientation
        elif keyword == "UNPLACED":
            found["status"] = keyword
        elif keyword in COMPONENT_ATTRIBUTES:
            while tokens.peek() not in ("+", ";", None):
                tokens.next(inside)
        else:
            raise tokens.fail(keyword_line, f"component {name} has '+ {keyword}', which is not read")
        word, word_line = tokens.next(inside)
    return found


def special_net(tokens, line):
    inside = "SPECIALNETS"
    name, _ = tokens.next(inside)
    connections = []
    while tokens.peek() == "(":
        tokens.next(inside)
        instance, _ = tokens.next(inside)
        pin, pin_line = tokens.next(inside)
        end, _ = tokens.next(inside)
        if end != ")":
            raise tokens.fail(pin_line, f"special net {name} has a connection that does not close")
        if instance != "PIN":
            connections.append((instance, pin))
    word, word_line = tokens.next(inside)
    if word not in ("+", ";"):
        raise tokens.fail(word_line, f"special net {name} has {word!r} where '+' or ';' belongs")
    while word != ";":
        word, word_line = tokens.next(inside)
    return {"name": name, "connections": connections, "line": line}


def section(tokens, line, name, read, what):
    count = section_count(tokens, name)
    found = {}
    while True:
        word, word_line = tokens.next(name)
        if word == "END":
            tokens.expect(name, name)
            break
        if word != "-":
            raise tokens.fail(word_line, f"{name} has {word!r} where '-' or END belongs")
        item = read(tokens, word_line)
        if item["name"] in found:
            raise tokens.fail(word_line, f"{what} {item['name']} appears twice")
        found[item["name"]] = item
    if len(found) != count:
        raise tokens.fail(line, f"{name} says {count} and holds {len(found)}")
    return found


# DESIGN

def parse(text, source):
    tokens = Tokens(text, source)
    design = {"design": None, "units": None, "die": None, "rows": {}, "components": None,
              "special_nets": {}}
    ended = False
    while tokens.more():
        word, line = tokens.next("the design")
        if ended:
            raise tokens.fail(line, f"{word!r} follows END DESIGN")
        if word == "DESIGN":
            words = tokens.statement("DESIGN")
            if len(words) != 1:
                raise tokens.fail(line, f"cannot read DESIGN {' '.join(words)!r}")
            design["design"] = words[0]
        elif word == "UNITS":
            words = tokens.statement("UNITS")
            if len(words) != 3 or words[:2] != ["DISTANCE", "MICRONS"] or not words[2].isdigit():
                raise tokens.fail(line, f"cannot read UNITS {' '.join(words)!r}")
            design["units"] = int(words[2])
        elif word == "DIEAREA":
            design["die"] = die_area(tokens, line)
        elif word == "ROW":
            found = row(tokens, line)
            if found["name"] in design["rows"]:
                raise tokens.fail(line, f"ROW {found['name']} appears twice")
            design["rows"][found["name"]] = found
        elif word == "COMPONENTS":
            if design["components"] is not None:
                raise tokens.fail(line, "COMPONENTS appears twice")
            design["components"] = section(tokens, line, "COMPONENTS", component, "component")
        elif word == "SPECIALNETS":
            design["special_nets"] = section(tokens, line, "SPECIALNETS", special_net, "special net")
        elif word in SKIPPED_SECTIONS:
            skip_section(tokens, word)
        elif word in STATEMENTS:
            tokens.statement(word)
        elif word == "END":
            tokens.expect("DESIGN", "the design")
            ended = True
        else:
            raise tokens.fail(line, f"cannot read {word!r} at the top of the design")
    if not ended:
        raise PlacementError(f"{source}: no END DESIGN, so the file is cut short")
    for key, what in (("design", "DESIGN"), ("units", "UNITS"), ("die", "DIEAREA"), ("components", "COMPONENTS")):
        if design[key] is None:
            raise PlacementError(f"{source}: no {what}")
    return design


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlacementError(f"DEF {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlacementError(f"DEF {path} cannot be read: {error}") from error
    return parse(text, path)


# GEOMETRY

def box(instance, size):
    width, height = size
    if instance["orientation"] in ("E", "W", "FE", "FW"):
        width, height = height, width
    return instance["x"], instance["y"], instance["x"] + width, instance["y"] + height


def overlap(first, second):
    dx = min(first[2], second[2]) - max(first[0], second[0])
    dy = min(first[3], second[3]) - max(first[1], second[1])
    return (dx, dy) if dx > 0 and dy > 0 else None
