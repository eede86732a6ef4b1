import argparse
import pathlib
import re
import sys
import tomllib

from rota import kitlef, spice
from . import tables, verilog

REPOSITORY = pathlib.Path(__file__).resolve().parents[2]
SITE = "rota_padSite"

# The datasheet prints figures in these units and converts none
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
LOAD_UNIT = ("1", "pf")
THRESHOLDS = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")

TIES = {"dfg": "dfg network", "gc": "gc tie"}
OUTPUT_KEYS = ("grade_ma", "nmos_driven", "pmos_driven", "tie", "enable", "release")

# Release 2 cells of the plan, listed until cells.toml carries them
PLANNED = (
    {"name": "rota_out4_dfg", "grade_ma": 4, "tie": "dfg", "enable": False, "release": 2},
    {"name": "rota_out8_dfg", "grade_ma": 8, "tie": "dfg", "enable": False, "release": 2},
    {"name": "rota_out12_dfg", "grade_ma": 12, "tie": "dfg", "enable": False, "release": 2},
    {"name": "rota_out24", "grade_ma": 24, "tie": "gc", "enable": False, "release": 2},
    {"name": "rota_out8_tri", "grade_ma": 8, "tie": "dfg", "enable": True, "release": 2},
)

DESCRIPTIONS = {
    "iovdd": "IO supply of the ring, for the level shifter, buffer chains and output fingers",
    "iovss": "IO ground of the ring, the only net that taps the substrate",
    "vdd": "core supply, for the input inverter",
    "vss": "core ground, for the input inverter",
    "pad": "output to the bond pad",
    "c2p": "data from the core",
}

# The kit's cell our cells replace, and its Liberty at each of our corners
KIT_CELL = "sg13g2_IOPadOut4mA"
KIT_LIBERTY = "libs.ref/sg13g2_io/lib"
KIT_ROWS = ("delay, pad rising", "delay, pad falling", "transition, pad rising", "transition, pad falling",
            "c2p capacitance")

KIT_NEIGHBOURS = ("sg13g2_IOPadIOVdd", "sg13g2_IOPadIOVss", "sg13g2_IOPadVdd", "sg13g2_IOPadVss",
                  "sg13g2_IOPadIn", "sg13g2_Filler*")


class DatasheetError(Exception):
    pass


def figure(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def size(values):
    return " x ".join(f"{value:g}" for value in values)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {item}" for item in row[1:])]
    return lines + [""]


def heading(title, mark):
    return [title, mark * len(title), ""]


# INPUTS

def grade_table(path):
    try:
        with open(path, "rb") as file:
            cells = tomllib.load(file)
    except FileNotFoundError:
        raise DatasheetError(f"grade table {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"grade table {path}: {error}") from None
    found = {}
    for cell in cells.get("cell", []):
        if "name" not in cell or "kind" not in cell:
            raise DatasheetError(f"{path} has a cell without name or kind")
        if cell["kind"] == "output":
            missing = [key for key in OUTPUT_KEYS if key not in cell]
            if missing:
                raise DatasheetError(f"{path}: cell {cell['name']} has no {', '.join(missing)}")
            if cell["tie"] not in TIES:
                raise DatasheetError(f"{path}: cell {cell['name']} has tie {cell['tie']!r}, not one of {', '.join(TIES)}")
        found[cell["name"]] = cell
    return found


def lef_sizes(path):
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"LEF {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"LEF {path} cannot be read: {error}") from None
    names = re.findall(r"^MACRO\s+(\S+)", text, re.MULTILINE)
    try:
        sites, macros = kitlef.parse(text, path, [SITE], names)
    except kitlef.KitError as error:
        raise DatasheetError(str(error)) from None
    return sites[SITE], {name: macro["size"] for name, macro in macros.items()}


def checked_library(library):
    for supply in ("vdd", "iovdd"):
        if supply not in library.voltages:
            raise DatasheetError(f"{library.where} has no voltage_map for {supply}")
    for name, unit in UNITS.items():
        if library.attribute(name) != unit:
            raise DatasheetError(f"{library.where} has {name} {library.attribute(name)}, and the datasheet reads {unit} only")
    load_unit = tuple(word.strip().lower() for word in library.complex_one("capacitive_load_unit"))
    if load_unit != LOAD_UNIT:
        raise DatasheetError(
            f"{library.where} has capacitive_load_unit ({', '.join(load_unit)}), and the datasheet reads (1, pf) only")


def thresholds(libraries):
    found = {}
    for library in libraries:
        for name in THRESHOLDS:
            for edge in ("rise", "fall"):
                value = library.number(f"{name}_{edge}")
                if found.setdefault(name, value) != value:
                    raise DatasheetError(
                        f"{library.where} has {name}_{edge} {value:g} against {found[name]:g}, and the datasheet gives one")
    return found


# FIGURES

def at_point(table):
    return table.lookup(tables.TRANSITION_NS, tables.LOAD_PF)


def cell_figures(library, name):
    cell = library.cell(name)
    pad, c2p = cell.pin("pad"), cell.pin("c2p")
    timing = pad.timing("c2p")
    rows = [
        ("delay, pad rising", "ns", at_point(timing.table("cell_rise"))),
        ("delay, pad falling", "ns", at_point(timing.table("cell_fall"))),
        ("transition, pad rising", "ns", at_point(timing.table("rise_transition"))),
        ("transition, pad falling", "ns", at_point(timing.table("fall_transition"))),
        ("c2p capacitance", "pF", c2p.number("capacitance")),
        ("c2p capacitance, rising", "pF", c2p.number("rise_capacitance")),
        ("c2p capacitance, falling", "pF", c2p.number("fall_capacitance")),
    ]
    for leakage in cell.leakage:
        state = f"``{leakage.when}``" if leakage.when else "default"
        rows.append((f"leakage from {leakage.related_pg_pin or 'all supplies'}, {state}", "pW", leakage.value))
    for power in pad.powers:
        supply = power.attribute("related_pg_pin")
        if power.attribute("related_pin") != "c2p":
            raise DatasheetError(f"{power.where} is not from c2p")
        rows += [
            (f"internal energy from {supply}, pad rising", "pJ", at_point(power.table("rise_power"))),
            (f"internal energy from {supply}, pad falling", "pJ", at_point(power.table("fall_power"))),
        ]
    labels = [label for label, _, _ in rows]
    twice = sorted({label for label in labels if labels.count(label) > 1})
    if twice:
        raise DatasheetError(f"{cell.where} gives {', '.join(twice)} more than once")
    return rows


def figure_rows(libraries, name):
    per_library = [cell_figures(library, name) for library in libraries]
    first = per_library[0]
    labels = [label for label, _, _ in first]
    for library, rows in zip(libraries[1:], per_library[1:]):
        if sorted(label for label, _, _ in rows) != sorted(labels):
            missing = sorted(set(labels) ^ {label for label, _, _ in rows})
            raise DatasheetError(
                f"cell {name} gives {', '.join(missing)} in only one of {libraries[0].name} and {library.name}")
    values = [{label: value for label, _, value in rows} for rows in per_library]
    return [[label, unit, *(figure(found[label]) for found in values)] for label, unit, _ in first]


# SECTIONS

def cells_section(libraries, grades, sizes):
    rows = []
    for name in libraries[0].cells:
        cell = grades[name]
        rows.append([name, f"{cell['grade_ma']} mA", TIES[cell["tie"]],
                     f"{cell['nmos_driven']} NMOS, {cell['pmos_driven']} PMOS", size(sizes[name])])
    return [
        *heading("Cells", "-"),
        "Every output cell carries the full finger array, and the driven counts below come from cells.toml.",
        "",
        *list_table(["cell", "grade", "undriven fingers tied by", "driven fingers", "size um"], rows),
    ]


def ports_section(library):
    cell = library.cells[next(iter(library.cells))]
    rows = []
    for name in verilog.PORTS:
        if name in cell.pg_pins:
            rows.append([name, "inout", name, DESCRIPTIONS[name]])
        else:
            pin = cell.pin(name)
            domain = f"{pin.attribute('related_power_pin')} and {pin.attribute('related_ground_pin')}"
            rows.append([name, pin.attribute("direction"), domain, DESCRIPTIONS[name]])
    return [
        *heading("Ports", "-"),
        "The ports keep the kit's names, and the Verilog view keeps the kit's Verilog port order, as below.",
        "",
        *list_table(["port", "direction", "supply domain", "description"], rows),
    ]


def function_section(library):
    function = library.cells[next(iter(library.cells))].pin("pad").attribute("function")
    return [
        *heading("Function", "-"),
        f"pad = {function}.",
        "The cells have no enable, so pad always drives, and carries c2p from the vdd domain to the iovdd domain.",
        "",
    ]


def grades_section(libraries, grades):
    entries = [cell for cell in grades.values() if cell["kind"] == "output"]
    entries += [cell for cell in PLANNED if cell["name"] not in grades]
    rows = []
    for cell in entries:
        if cell["name"] in libraries[0].cells:
            state = "built"
        elif cell["name"] in grades:
            state = "in cells.toml, not characterised"
        else:
            state = "planned"
        rows.append([cell["name"], f"{cell['grade_ma']} mA", TIES[cell["tie"]],
                     "c2p_en" if cell["enable"] else "none", str(cell["release"]), state])
    return [
        *heading("Grades", "-"),
        "Built cells have layout, LEF and Liberty. Planned cells have none of them yet, and this datasheet gives no figure for them.",
        "",
        *list_table(["cell", "grade", "undriven fingers tied by", "enable", "release", "state"], rows),
    ]


def figures_section(libraries, limits):
    corners = [[library.name, figure(library.voltages["vdd"]), figure(library.voltages["iovdd"]),
                figure(library.number("nom_temperature"))] for library in libraries]
    lines = [
        *heading("Figures", "-"),
        f"We read every figure below from the Liberty files at {tables.TRANSITION_NS:g} ns input transition on c2p "
        f"and {tables.LOAD_PF:g} pF on pad, the point at which the Verilog view takes its specify delays.",
        "rota/char/characterise.py writes the Liberty files from ngspice runs on the extracted netlists that "
        "``signoff extract`` writes, one library per corner.",
        f"Delay runs from {limits['input_threshold_pct']:g}% of vdd on c2p to {limits['output_threshold_pct']:g}% "
        f"of iovdd on pad, and transition from {limits['slew_lower_threshold_pct']:g}% to "
        f"{limits['slew_upper_threshold_pct']:g}% of iovdd.",
        "Internal energy is the Liberty's internal_power table for each pad edge.",
        "",
        *list_table(["library", "vdd V", "iovdd V", "temperature C"], corners),
    ]
    for name in libraries[0].cells:
        rows = figure_rows(libraries, name)
        lines += [*heading(name, "~"), *list_table(["figure", "unit", *(library.name for library in libraries)], rows)]
    return lines


# The kit names its libraries by corner, as sg13g2_io_typ_1p2V_3p3V_25C.lib
def corner_name(library):
    def volts(value):
        text = f"{value:.3f}".rstrip("0")
        return (text + "0" if text.endswith(".") else text).replace(".", "p")
    temperature = f"{library.number('nom_temperature'):g}".replace("-", "m")
    return f"{volts(library.voltages['vdd'])}V_{volts(library.voltages['iovdd'])}V_{temperature}C"


def kit_libraries(libraries, kit):
    found = []
    for library in libraries:
        folder = spice.pdk_root() / kit / KIT_LIBERTY
        paths = sorted(folder.glob(f"sg13g2_io_*_{corner_name(library)}.lib"))
        if len(paths) != 1:
            raise DatasheetError(f"{folder} holds {len(paths)} Liberty files at the corner of {library.name}, not one")
        found.append(tables.read(paths[0]))
    return found


# The kit's own Liberty, not our bench, gives the kit's figures
def kit_section(libraries, kit_found):
    columns = []
    for library, kit_library in zip(libraries, kit_found):
        ours = {name: {label: value for label, _, value in cell_figures(library, name)} for name in library.cells}
        kit_cell = {label: value for label, _, value in cell_figures(kit_library, KIT_CELL)}
        columns.append((library, ours, kit_library, kit_cell))
    header = ["figure", "unit"]
    for library, ours, kit_library, _ in columns:
        header += [f"{name}, {library.name}" for name in ours] + [f"{KIT_CELL}, {kit_library.name}"]
    units = {label: unit for label, unit, _ in cell_figures(libraries[0], next(iter(libraries[0].cells)))}
    rows = []
    for label in KIT_ROWS:
        row = [label, units[label]]
        for _, ours, _, kit_cell in columns:
            row += [figure(values[label]) for values in ours.values()] + [figure(kit_cell[label])]
        rows.append(row)
    return [
        *heading(f"Beside {KIT_CELL}", "-"),
        f"The kit's {KIT_CELL} is the cell our 2 mA cells replace. Its figures below come from the kit's own sg13g2_io "
        f"Liberty at the same point, {tables.TRANSITION_NS:g} ns and {tables.LOAD_PF:g} pF, interpolated between the "
        "kit's grid points, and not from our characteriser.",
        "",
        *list_table(header, rows),
    ]


# The fill and corner cells of the ring, which have no Liberty cell
def ring_cells_section(grades, sizes):
    uses = {"spacer": "closes an 80 um gap and carries the ring rails and their taps across it",
            "corner": "turns the ring rails round a corner of the ring, from its right edge to its top edge"}
    rows = [[name, cell["kind"], size(sizes[name]), uses[cell["kind"]]]
            for name, cell in grades.items() if cell["kind"] in uses and name in sizes]
    if not rows:
        return []
    return [
        *heading("Fill and corner", "-"),
        "These cells hold the ring rails and the substrate and well taps under them, and no device, so they have no "
        "Liberty or Verilog view.",
        "",
        *list_table(["cell", "kind", "size um", "use"], rows),
    ]


def placement_section(grades, site, sizes):
    spacers = [name for name, cell in grades.items() if cell["kind"] in ("spacer", "corner")]
    placed = [name for name in spacers if name in sizes]
    absent = [name for name in spacers if name not in sizes]
    between = "a ROTA output cell" + "".join(f" or {name}" for name in placed if grades[name]["kind"] == "spacer")
    lines = [
        *heading("Placement", "-"),
        f"- Every output cell is one {SITE} of {size(site)} um. Its ring rails touch both side edges, so it abuts "
        f"other ROTA cells and the kit's {', '.join(f'``{name}``' for name in KIT_NEIGHBOURS)} and carries their rings on.",
        "- Two kit cells side by side break Cnt.b in the ihp-sg13g2 kit we build against. The contacts of "
        "sg13g2_IOPadIOVdd stop 0.175 um from those of any neighbour, against the 0.18 um of the rule (design review R5). "
        f"Keep {between} between any two kit cells.",
        "- Leave no 1 um gap. A 1 um fill would carry TopMetal1 and TopMetal2 rails 1.0 um wide, under the 1.64 um of "
        "TM1.a and the 2.0 um of TM2.a (design review C5). rota_fill comes at 80 um only so far, so gaps off the 80 um "
        "pitch have no ROTA fill yet.",
        "- In OpenROAD, make the IO rows on rota_padSite with rota_cornerSite at the corners, and give place_corners "
        "rota_corner and place_io_fill rota_fill. place_io_fill with a kit filler on a rota_padSite row crashed "
        "OpenROAD 26Q2 in our ring placement (doc/ring.rst).",
    ]
    if absent:
        lines.append(f"- cells.toml lists {' and '.join(absent)}, which lef/rota.lef does not carry yet.")
    return lines + [""]


# DATASHEET

def text(liberty_paths, cells_path, lef_path, kit=spice.KIT):
    if not liberty_paths:
        raise DatasheetError("no Liberty file given")
    try:
        libraries = [tables.read(path) for path in liberty_paths]
        for library in libraries:
            checked_library(library)
        limits = thresholds(libraries)
        kit_found = kit_libraries(libraries, kit)
        grades = grade_table(cells_path)
        site, sizes = lef_sizes(lef_path)

        first = libraries[0]
        if not first.cells:
            raise DatasheetError(f"{first.where} has no cell")
        for library in libraries[1:]:
            if sorted(library.cells) != sorted(first.cells):
                raise DatasheetError(
                    f"{library.where} has cells {', '.join(library.cells)} against {', '.join(first.cells)} in {first.name}")
        for name in first.cells:
            if grades.get(name, {}).get("kind") != "output":
                raise DatasheetError(f"cell {name} of {first.name} is no output cell of {cells_path}")
            if name not in sizes:
                raise DatasheetError(f"cell {name} of {first.name} is not in {lef_path}")
            if sizes[name] != site:
                raise DatasheetError(f"cell {name} is {size(sizes[name])} um in {lef_path}, not one {SITE}")
            for library in libraries:
                cell = verilog.checked(library.cell(name))
                current = cell.pin("pad").number("drive_current")
                if current != grades[name]["grade_ma"]:
                    raise DatasheetError(
                        f"{cell.pin('pad').where} has drive_current {current:g} against grade {grades[name]['grade_ma']} mA in cells.toml")

        lines = [
            ".. Generated by rota/char/datasheet.py from the Liberty files, the kit's sg13g2_io Liberty, cells.toml and "
            "lef/rota.lef; do not edit.",
            "",
            *heading("ROTA output cells", "="),
            "ROTA cells are 3.3 V output pad cells for IHP SG13G2 that take the place of the kit's ``sg13g2_IOPadOut*`` "
            "cells, with the same height, ring rails and pin names.",
            "Every output cell has the same footprint and the same array of output fingers, and the grade is set only "
            "by how many of those fingers the pre-driver drives.",
            "The undriven fingers reach their rail through a small tie transistor.",
            "In the dfg cells the gate of that transistor charges through a long-channel MOS resistor onto a MOS "
            "capacitor, so during an ESD event the undriven fingers float for a while and conduct.",
            "The gc cells tie that gate straight to the opposite rail.",
            "",
            *cells_section(libraries, grades, sizes),
            *ports_section(first),
            *function_section(first),
            *grades_section(libraries, grades),
            *figures_section(libraries, limits),
            *kit_section(libraries, kit_found),
            *ring_cells_section(grades, sizes),
            *placement_section(grades, site, sizes),
        ]
    except (tables.LibertyError, verilog.VerilogError) as error:
        raise DatasheetError(str(error)) from None
    return "\n".join(lines).rstrip("\n") + "\n"


def write(liberty_paths, out_path, cells_path=REPOSITORY / "cells.toml", lef_path=REPOSITORY / "lef" / "rota.lef"):
    content = text(liberty_paths, cells_path, lef_path)
    out_path = pathlib.Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(content)
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rota.char.datasheet")
    parser.add_argument("liberty", nargs="+", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--cells", type=pathlib.Path, default=REPOSITORY / "cells.toml")
    parser.add_argument("--lef", type=pathlib.Path, default=REPOSITORY / "lef" / "rota.lef")
    args = parser.parse_args(argv)
    try:
        write(args.liberty, args.out, args.cells, args.lef)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
