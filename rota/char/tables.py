import dataclasses
import math
import pathlib
import re

# Point of the specify delays and of the datasheet figures
TRANSITION_NS = 0.5
LOAD_PF = 10.0

TRANSITION_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\\r?\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<symbol>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\/]+)
""", re.VERBOSE | re.DOTALL)


class LibertyError(Exception):
    pass


# TOKENS

def tokens(text, source):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise LibertyError(f"{source}:{line}: comment never closes")
            if text.startswith('"', position):
                raise LibertyError(f"{source}:{line}: string does not close on its line")
            raise LibertyError(f"{source}:{line}: cannot read {text[position]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "string":
            found.append(("string", value[1:-1].replace("\\\n", ""), line))
        elif kind in ("symbol", "word"):
            found.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return found


# GROUPS

@dataclasses.dataclass
class Group:
    kind: str
    arguments: list
    line: int
    attributes: dict = dataclasses.field(default_factory=dict)
    complex: list = dataclasses.field(default_factory=list)
    groups: list = dataclasses.field(default_factory=list)

    def title(self):
        return f"{self.kind} ({', '.join(self.arguments)})"

    def complex_one(self, name, where):
        found = [arguments for kind, arguments, _ in self.complex if kind == name]
        if len(found) > 1:
            raise LibertyError(f"{where} has {name} {len(found)} times")
        return found[0] if found else None


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.position = 0

    def fail(self, line, message):
        return LibertyError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, group):
        token = self.peek()
        if token is None:
            raise self.fail(group.line, f"{group.title()} has no closing brace")
        self.position += 1
        return token

    def arguments(self, group, line):
        found = []
        while True:
            kind, value, here = self.take(group)
            if value == ")" and kind == "symbol":
                return found
            if kind == "symbol" and value != ",":
                raise self.fail(here, f"{value!r} inside the brackets opened at line {line}")
            if kind != "symbol":
                found.append(value)

    def body(self, group):
        while True:
            kind, value, line = self.take(group)
            if kind == "symbol":
                if value == "}":
                    return group
                raise self.fail(line, f"{value!r} where a name should stand in {group.title()}")
            self.statement(group, value, line)

    def statement(self, group, name, line):
        kind, value, _ = self.take(group)
        if kind == "symbol" and value == ":":
            words = []
            while True:
                kind, value, here = self.take(group)
                if kind == "symbol" and value == ";":
                    break
                if kind == "symbol":
                    raise self.fail(here, f"{value!r} in the value of {name}")
                words.append(value)
            if len(words) != 1:
                raise self.fail(line, f"{name} has {len(words)} values, not one")
            if name in group.attributes:
                raise self.fail(line, f"{group.title()} has {name} twice")
            group.attributes[name] = words[0]
        elif kind == "symbol" and value == "(":
            arguments = self.arguments(group, line)
            following = self.peek()
            if following is not None and following[:2] == ("symbol", "{"):
                self.position += 1
                group.groups.append(self.body(Group(name, arguments, line)))
            else:
                if following is not None and following[:2] == ("symbol", ";"):
                    self.position += 1
                group.complex.append((name, arguments, line))
        else:
            raise self.fail(line, f"{name} is followed by {value!r}, not ':' or '('")

    def library(self):
        first = self.peek()
        if first is None:
            raise LibertyError(f"{self.source}: file holds no library")
        _, name, line = first
        top = Group("file", [], line)
        self.position += 1
        if name != "library":
            raise self.fail(line, f"file begins with {name!r}, not a library group")
        self.statement(top, name, line)
        if not top.groups:
            raise self.fail(line, "library is not a group")
        rest = self.peek()
        if rest is not None:
            raise self.fail(rest[2], f"{rest[1]!r} after the library's closing brace")
        group = top.groups[0]
        if len(group.arguments) != 1:
            raise self.fail(line, f"library has {len(group.arguments)} names")
        return group


# VALUES

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise LibertyError(f"{what} is {text!r}, not a number")
    return value


def numbers(arguments, what):
    return tuple(number(word.strip(), what) for argument in arguments for word in argument.split(","))


class Attributes:
    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.where} has no {name}")
        return self.attributes[name]

    def number(self, name):
        return number(self.attribute(name), f"{name} of {self.where}")


def bracket(index, value, axis, where):
    if value in index:
        return ((index.index(value), 1.0),)
    if not math.isfinite(value) or not index[0] < value < index[-1]:
        raise LibertyError(f"{where}: {axis} {value} lies outside {index[0]} to {index[-1]}")
    upper = next(position for position, point in enumerate(index) if point > value)
    share = (value - index[upper - 1]) / (index[upper] - index[upper - 1])
    return ((upper - 1, 1.0 - share), (upper, share))


# TABLES

@dataclasses.dataclass(frozen=True)
class Table:
    name: str
    where: str
    variables: tuple
    index_1: tuple
    index_2: tuple
    values: tuple

    def lookup(self, transition, load):
        if len(self.variables) != 2 or self.variables[0] not in TRANSITION_VARIABLES or self.variables[1] != LOAD_VARIABLE:
            raise LibertyError(
                f"{self.where} runs over {' and '.join(self.variables)}, not input transition and load")
        rows = bracket(self.index_1, transition, "input transition", self.where)
        columns = bracket(self.index_2, load, "load", self.where)
        return sum(row_share * column_share * self.values[row][column]
                   for row, row_share in rows for column, column_share in columns)


def index(group, template, name, where):
    arguments = group.complex_one(name, where)
    values = numbers(arguments, f"{name} of {where}") if arguments is not None else template.get(name)
    if not values:
        raise LibertyError(f"{where} has no {name}, nor has its template")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{where} has {name} {', '.join(map(str, values))}, which does not rise")
    return values


def table(group, templates, owner):
    where = f"{group.kind} of {owner}"
    if len(group.arguments) != 1 or group.arguments[0] not in templates:
        raise LibertyError(f"{where} uses template {', '.join(group.arguments)!r}, which the library does not define")
    template = templates[group.arguments[0]]
    if len(template["variables"]) not in (1, 2):
        raise LibertyError(f"{where} uses template {group.arguments[0]}, which has neither one nor two variables")

    # One-index tables, as the kit's passive power, hold their values in one row
    index_1 = index(group, template, "index_1", where)
    index_2 = index(group, template, "index_2", where) if len(template["variables"]) == 2 else ()
    rows = tuple(numbers([row], f"values of {where}") for row in group.complex_one("values", where))
    shape = (len(index_1), len(index_2)) if index_2 else (1, len(index_1))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        lengths = " and ".join(sorted({str(len(row)) for row in rows})) or "0"
        raise LibertyError(
            f"{where} has {len(rows)} rows of {lengths} values against index_1 of {len(index_1)} "
            f"and index_2 of {len(index_2)}")
    return Table(group.kind, where, template["variables"], index_1, index_2, rows)


def template_of(group, where):
    variables = tuple(group.attributes[name] for name in ("variable_1", "variable_2", "variable_3")
                      if name in group.attributes)
    found = {"variables": variables}
    for name in ("index_1", "index_2"):
        arguments = group.complex_one(name, where)
        if arguments is not None:
            found[name] = numbers(arguments, f"{name} of {where}")
    return found


# CELLS

@dataclasses.dataclass
class Arc(Attributes):
    where: str
    attributes: dict
    tables: dict

    def table(self, name):
        if name not in self.tables:
            raise LibertyError(f"{self.where} has no {name} table")
        return self.tables[name]


@dataclasses.dataclass
class Pin(Attributes):
    name: str
    where: str
    attributes: dict
    timings: list
    powers: list

    def timing(self, related_pin):
        return self.arc(self.timings, "timing", related_pin)

    def power(self, related_pin, related_pg_pin):
        return self.arc(self.powers, "internal_power", related_pin, related_pg_pin)

    def arc(self, arcs, kind, related_pin, related_pg_pin=None):
        found = [arc for arc in arcs if arc.attributes.get("related_pin") == related_pin
                 and arc.attributes.get("related_pg_pin") == related_pg_pin]
        text = f"{kind} from {related_pin}" + (f" on {related_pg_pin}" if related_pg_pin else "")
        if len(found) != 1:
            raise LibertyError(f"{self.where} has {len(found)} {text} groups, not one")
        return found[0]


@dataclasses.dataclass(frozen=True)
class Leakage:
    value: float
    when: str
    related_pg_pin: str


@dataclasses.dataclass
class Cell(Attributes):
    name: str
    where: str
    attributes: dict
    pg_pins: dict
    leakage: list
    pins: dict

    def pin(self, name):
        if name not in self.pins:
            raise LibertyError(f"{self.where} has no pin {name}")
        return self.pins[name]


@dataclasses.dataclass
class Library(Attributes):
    name: str
    where: str
    attributes: dict
    complex: list
    voltages: dict
    templates: dict
    cells: dict

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.where} has no cell {name}")
        return self.cells[name]

    def complex_one(self, name):
        found = [arguments for kind, arguments in self.complex if kind == name]
        if len(found) != 1:
            raise LibertyError(f"{self.where} has {name} {len(found)} times, not once")
        return found[0]


def only_name(group, where):
    if len(group.arguments) != 1:
        raise LibertyError(f"{where}: {group.title()} has not one name")
    return group.arguments[0]


def arc(group, templates, owner):
    where = group.kind
    if "related_pin" in group.attributes:
        where += f" from {group.attributes['related_pin']}"
    if "related_pg_pin" in group.attributes:
        where += f" on {group.attributes['related_pg_pin']}"
    where += f" of {owner}"
    tables = {}
    for child in group.groups:
        if child.complex_one("values", f"{child.kind} of {where}") is None:
            continue
        if child.kind in tables:
            raise LibertyError(f"{where} has {child.kind} twice")
        tables[child.kind] = table(child, templates, where)
    return Arc(where, group.attributes, tables)


def pin(group, templates, owner):
    name = only_name(group, owner)
    where = f"pin {name} of {owner}"
    timings = [arc(child, templates, where) for child in group.groups if child.kind == "timing"]
    powers = [arc(child, templates, where) for child in group.groups if child.kind == "internal_power"]
    return Pin(name, where, group.attributes, timings, powers)


def cell(group, templates, owner):
    name = only_name(group, owner)
    where = f"cell {name} of {owner}"
    pg_pins, pins, leakage = {}, {}, []
    for child in group.groups:
        if child.kind == "pg_pin":
            pg_name = only_name(child, where)
            if pg_name in pg_pins:
                raise LibertyError(f"{where} has pg_pin {pg_name} twice")
            pg_pins[pg_name] = child.attributes
        elif child.kind == "pin":
            found = pin(child, templates, where)
            if found.name in pins:
                raise LibertyError(f"{where} has pin {found.name} twice")
            pins[found.name] = found
        elif child.kind == "leakage_power":
            if "value" not in child.attributes:
                raise LibertyError(f"{where} has a leakage_power with no value (line {child.line})")
            leakage.append(Leakage(number(child.attributes["value"], f"leakage_power of {where}"),
                                   child.attributes.get("when", ""), child.attributes.get("related_pg_pin", "")))
    return Cell(name, where, group.attributes, pg_pins, leakage, pins)


# LIBRARY

def parse(text, source):
    group = Parser(text, source).library()
    where = f"library {group.arguments[0]} in {source}"
    templates, cells, voltages = {}, {}, {}
    for child in group.groups:
        if child.kind in TEMPLATE_GROUPS:
            name = only_name(child, where)
            if name in templates:
                raise LibertyError(f"{where} defines template {name} twice")
            templates[name] = template_of(child, f"template {name} of {where}")
    for child in group.groups:
        if child.kind == "cell":
            found = cell(child, templates, where)
            if found.name in cells:
                raise LibertyError(f"{where} has cell {found.name} twice")
            cells[found.name] = found
    for kind, arguments, line in group.complex:
        if kind != "voltage_map":
            continue
        if len(arguments) != 2 or arguments[0] in voltages:
            raise LibertyError(f"{source}:{line}: voltage_map ({', '.join(arguments)}) is not a new name and a voltage")
        voltages[arguments[0]] = number(arguments[1], f"voltage_map {arguments[0]} of {where}")
    complex_attributes = [(kind, arguments) for kind, arguments, _ in group.complex]
    return Library(group.arguments[0], where, group.attributes, complex_attributes, voltages, templates, cells)


def read(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"Liberty file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"Liberty file {path} cannot be read: {error}") from None
    return parse(text, str(path))
