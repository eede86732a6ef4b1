import argparse
import itertools
import json
import math
import os
import pathlib
import re
import sys
import tomllib

from . import kitlef, placement

REPOSITORY = kitlef.REPOSITORY
ROTA_LEF = REPOSITORY / "lef" / "rota.lef"
PLATFORM = "ihp-sg13g2"
TECH_LEF = "lef/sg13g2_tech.lef"
CORE_LEF = "lef/sg13g2_stdcell.lef"
CORE_SITE = "CoreSite"
DESIGN = "rota_ring_placement"
SIDES = ("north", "east", "south", "west")
CORNERS = ("north_west", "north_east", "south_east", "south_west")
RAILS = ("iovdd", "iovss", "vdd", "vss")
SIGNALS = ("pad", "c2p")
CORE_MARGIN = 20.0
OFFSET = 0.0

# MASTERS AND SITES
# Every row is on our sites, with rota_corner in the corners and the 80 um
# rota_fill in the gaps. place_io_fill counts a filler in whole sites, and a
# kit filler on a rota_padSite row crashed OpenROAD 26Q2 (doc/ring.rst).
CORNER = "rota_corner"
CORNER_SITE = "rota_cornerSite"
FILL = ("rota_fill",)
NORTH_SOUTH_SITE = "rota_padSite"
EAST_WEST_SITE = "rota_padSite"

# RING
# Every kit pad stands between two ROTA cells, since two kit cells side by
# side break Cnt.b (design review R5). Pads run from west to east and from
# south to north.
PADS = {
    "north": ("rota_out2_dfg", "sg13g2_IOPadIOVdd", "rota_out2_gc", "sg13g2_IOPadIOVss", "rota_out2_dfg"),
    "east": ("rota_out2_gc", "rota_out2_dfg"),
    "south": ("rota_out2_gc", "sg13g2_IOPadVdd", "rota_out2_dfg", "sg13g2_IOPadVss", "rota_out2_gc"),
    "west": ("rota_out2_dfg", "rota_out2_gc"),
}

# The orientations that make_io_sites gives its rows, each turning the pad
# edge of a cell towards the die edge
ORIENTATIONS = {
    "north": "FS", "east": "W", "south": "N", "west": "FW",
    "north_west": "FS", "north_east": "S", "south_east": "FN", "south_west": "N",
}


class RingError(Exception):
    pass


class Report:
    def __init__(self):
        self.failures = []
        self.lines = []

    def fail(self, message):
        self.failures.append(message)


def row_name(place):
    return f"IO_{place.upper()}" if place in SIDES else f"IO_CORNER_{place.upper()}"


def nanometres(value):
    return round(value * 1000)


# LIBRARIES

def library(paths):
    sites, macros = {}, {}
    for path in map(pathlib.Path, paths):
        if not path.is_file():
            raise RingError(f"LEF {path} does not exist")
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise RingError(f"LEF {path} cannot be read: {error}") from error
        site_names = re.findall(r"^SITE\s+(\S+)\s*$", text, re.MULTILINE)
        macro_names = re.findall(r"^MACRO\s+(\S+)\s*$", text, re.MULTILINE)
        try:
            found_sites, found_macros = kitlef.parse(text, path, site_names, macro_names)
        except kitlef.KitError as error:
            raise RingError(str(error)) from error
        for name, size in found_sites.items():
            if name in sites:
                raise RingError(f"SITE {name} is in {path} and in {sites[name]['lef']}")
            sites[name] = {"size": size, "lef": str(path)}
        for name, cell in found_macros.items():
            if name in macros:
                raise RingError(f"MACRO {name} is in {path} and in {macros[name]['lef']}")
            macros[name] = {"size": cell["size"], "pins": sorted(cell["pins"]), "lef": str(path)}
    return sites, macros


def platform_file(relative, flow_home):
    if flow_home is None:
        flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RingError("FLOW_HOME is not set, so the OpenROAD-flow-scripts platform cannot be found")
    path = pathlib.Path(flow_home) / "platforms" / PLATFORM / relative
    if not path.is_file():
        raise RingError(f"platform {PLATFORM} under FLOW_HOME {flow_home} has no {relative}")
    return path


# PLAN

def make_plan(kit=None, corner=CORNER, corner_site=CORNER_SITE, fill=FILL, north_south_site=NORTH_SOUTH_SITE,
              east_west_site=EAST_WEST_SITE, pdk_root=None, flow_home=None):
    with open(REPOSITORY / "template.toml", "rb") as file:
        template = tomllib.load(file)
    if kit is not None:
        template["kit"]["name"] = kit
    try:
        kit_lef = kitlef.lef_path(template, pdk_root)
    except kitlef.KitError as error:
        raise RingError(str(error)) from error
    lefs = {
        "tech": str(platform_file(TECH_LEF, flow_home)),
        "core": str(platform_file(CORE_LEF, flow_home)),
        "kit": str(kit_lef),
        "rota": str(ROTA_LEF),
    }
    sites, macros = library([lefs["kit"], lefs["rota"]])

    site_of = {"north": north_south_site, "south": north_south_site, "east": east_west_site, "west": east_west_site}
    for name in (north_south_site, east_west_site, corner_site):
        if name not in sites:
            raise RingError(f"SITE {name} is in neither {lefs['kit']} nor {lefs['rota']}")
    masters = {master for side in SIDES for master in PADS[side]} | {corner} | set(fill)
    for name in sorted(masters):
        if name not in macros:
            raise RingError(f"MACRO {name} is in neither {lefs['kit']} nor {lefs['rota']}")
    if not fill:
        raise RingError("no fill master is given")

    # SIDE LENGTH AND DIE
    widths = {side: sum(nanometres(macros[master]["size"][0]) for master in PADS[side]) for side in SIDES}
    step = math.lcm(nanometres(sites[north_south_site]["size"][0]), nanometres(sites[east_west_site]["size"][0]))
    length = math.ceil(max(widths.values()) / step) * step
    corner_width, corner_height = (nanometres(value) for value in sites[corner_site]["size"])
    die = [0, 0, length + 2 * corner_width, length + 2 * corner_height]
    inset = max(corner_width, corner_height) + nanometres(CORE_MARGIN)
    core = [inset, inset, die[2] - inset, die[3] - inset]

    # FILL AGAINST SITE
    # OpenROAD 26Q2 loops and crashes in place_io_fill when a fill master is
    # narrower than the site of its row, so such a plan is refused here.
    for side in SIDES:
        if widths[side] == length:
            continue
        site_name = site_of[side]
        site_width = nanometres(sites[site_name]["size"][0])
        for master in fill:
            width = nanometres(macros[master]["size"][0])
            if width < site_width:
                raise RingError(
                    f"fill master {master} ({width / 1000:g} um) is narrower than {site_name} "
                    f"({site_width / 1000:g} um) on the {side} side, which has a gap to fill, and OpenROAD "
                    f"crashes in place_io_fill on such a master"
                )
            if width % site_width:
                raise RingError(
                    f"fill master {master} ({width / 1000:g} um) is not a whole number of {site_name} sites "
                    f"({site_width / 1000:g} um) on the {side} side, which has a gap to fill"
                )

    return {
        "design": DESIGN,
        "kit": template["kit"]["name"],
        "lefs": lefs,
        "core_site": CORE_SITE,
        "sites": site_of,
        "corner": corner,
        "corner_site": corner_site,
        "fill": list(fill),
        "sides": {side: [{"name": f"{side}_{index}", "master": master,
                          "signals": [pin for pin in SIGNALS if pin in macros[master]["pins"]]}
                         for index, master in enumerate(PADS[side])]
                  for side in SIDES},
        "die": [value / 1000 for value in die],
        "core": [value / 1000 for value in core],
        "offset": OFFSET,
    }


def verilog(plan):
    ports, declarations, instances = [], [], []
    for side in SIDES:
        for pad in plan["sides"][side]:
            connections = []
            for pin in pad["signals"]:
                port = f"{pin}_{pad['name']}"
                ports.append(port)
                declarations.append(f"  {'inout' if pin == 'pad' else 'input'} {port};")
                connections.append(f".{pin}({port})")
            instances.append(f"  {pad['master']} {pad['name']} ({', '.join(connections)});")
    lines = [
        "// Written by rota/ring.py; the rails join by abutment in OpenROAD",
        f"module {plan['design']} ({', '.join(ports)});",
        *declarations,
        "",
        *instances,
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def tcl(plan, folder):
    lines = ["# Written by rota/ring.py for flow/ring.tcl"]
    for key in ("tech", "core", "kit", "rota"):
        lines.append(f"set {key}_lef {{{plan['lefs'][key]}}}")
    lines += [
        f"set netlist {{{(folder / 'ring.v').resolve()}}}",
        f"set design {plan['design']}",
        f"set core_site {plan['core_site']}",
        f"set north_south_site {plan['sites']['north']}",
        f"set east_west_site {plan['sites']['east']}",
        f"set corner_site {plan['corner_site']}",
        f"set corner {plan['corner']}",
        f"set fill {{{' '.join(plan['fill'])}}}",
        f"set die {{{' '.join(f'{value:g}' for value in plan['die'])}}}",
        f"set core {{{' '.join(f'{value:g}' for value in plan['core'])}}}",
        f"set offset {plan['offset']:g}",
    ]
    for side in SIDES:
        lines.append(f"set pads({side}) {{{' '.join(pad['name'] for pad in plan['sides'][side])}}}")
    return "\n".join(lines) + "\n"


def write(plan, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring.def").unlink(missing_ok=True)
    (folder / "ring.v").write_text(verilog(plan))
    (folder / "plan.tcl").write_text(tcl(plan, folder))
    (folder / "plan.json").write_text(json.dumps(plan, indent=1) + "\n")


# ROWS

def row_box(row, sites, units, side):
    width, height = (round(value * units) for value in sites[row["site"]]["size"])
    if side in ("east", "west"):
        return row["x"], row["y"], row["x"] + height, row["y"] + row["rows"] * row["step_y"]
    if side in SIDES:
        return row["x"], row["y"], row["x"] + row["columns"] * row["step_x"], row["y"] + height
    return row["x"], row["y"], row["x"] + width, row["y"] + height


def check_rows(plan, design, sites, report):
    units = design["units"]
    boxes = {}
    for place in (*SIDES, *CORNERS):
        name = row_name(place)
        row = design["rows"].get(name)
        if row is None:
            report.fail(f"row {name} is missing")
            continue
        expected_site = plan["sites"][place] if place in SIDES else plan["corner_site"]
        if row["site"] != expected_site:
            report.fail(f"row {name} is of site {row['site']}, and the plan gives {expected_site}")
            continue
        if row["orientation"] != ORIENTATIONS[place]:
            report.fail(f"row {name} has orientation {row['orientation']}, not {ORIENTATIONS[place]}")
        site_width = round(sites[row["site"]]["size"][0] * units)
        if place in ("east", "west"):
            if row["columns"] != 1 or row["step_y"] != site_width:
                report.fail(f"row {name} is not one column of {row['site']} at its width {site_width}")
                continue
        elif place in SIDES:
            if row["rows"] != 1 or row["step_x"] != site_width:
                report.fail(f"row {name} is not one line of {row['site']} at its width {site_width}")
                continue
        elif row["columns"] != 1 or row["rows"] != 1:
            report.fail(f"row {name} holds more than one corner site")
            continue
        boxes[place] = row_box(row, sites, units, place)

    # SIDES MEET CORNERS
    ends = {"north": ("north_west", "north_east"), "south": ("south_west", "south_east"),
            "west": ("south_west", "north_west"), "east": ("south_east", "north_east")}
    for side, (first, last) in ends.items():
        if not all(place in boxes for place in (side, first, last)):
            continue
        side_box, first_box, last_box = boxes[side], boxes[first], boxes[last]
        if side in ("north", "south"):
            meets = side_box[0] == first_box[2] and side_box[2] == last_box[0]
            outer = side_box[3] == first_box[3] if side == "north" else side_box[1] == first_box[1]
        else:
            meets = side_box[1] == first_box[3] and side_box[3] == last_box[1]
            outer = side_box[2] == first_box[2] if side == "east" else side_box[0] == first_box[0]
        if not meets or not outer:
            report.fail(f"row {row_name(side)} does not run flush from {row_name(first)} to {row_name(last)}")
    return boxes


# INSTANCES

def along(place, box):
    return (box[1], box[3]) if place in ("east", "west") else (box[0], box[2])


def gap(length, step):
    sites = length / step
    return f"{length} dbu ({sites:g} site{'' if sites == 1 else 's'})"


def touching(first, second):
    dx = min(first[2], second[2]) - max(first[0], second[0])
    dy = min(first[3], second[3]) - max(first[1], second[1])
    return (dx == 0 and dy > 0) or (dy == 0 and dx > 0)


def check_design(plan, design, sites, macros):
    report = Report()
    units = design["units"]
    if design["design"] != plan["design"]:
        report.fail(f"the DEF holds design {design['design']}, not {plan['design']}")
    die = [round(value * units) for value in plan["die"]]
    if list(design["die"]) != die:
        report.fail(f"DIEAREA is {list(design['die'])}, and the plan gives {die}")
    boxes = check_rows(plan, design, sites, report)

    # PLACEMENT
    placed = {}
    members = {place: [] for place in boxes}
    for name, instance in sorted(design["components"].items()):
        if instance["status"] not in ("PLACED", "FIXED"):
            report.fail(f"{name} ({instance['master']}) is {instance['status']}, not PLACED or FIXED")
            continue
        if instance["master"] not in macros:
            report.fail(f"{name} is of master {instance['master']}, which no LEF read here holds")
            continue
        size = [round(value * units) for value in macros[instance["master"]]["size"]]
        box = placement.box(instance, size)
        placed[name] = box
        inside = [place for place, row in boxes.items()
                  if row[0] <= box[0] and row[1] <= box[1] and box[2] <= row[2] and box[3] <= row[3]]
        if not inside:
            report.fail(f"{name} ({instance['master']}) at {box[:2]} lies in no IO row")
            continue
        place = inside[0]
        members[place].append(name)
        row = design["rows"][row_name(place)]
        if instance["orientation"] != row["orientation"]:
            report.fail(f"{name} has orientation {instance['orientation']} in {row_name(place)}, "
                        f"which takes {row['orientation']}")
        if place in CORNERS:
            if box != boxes[place]:
                report.fail(f"{name} does not fill the site of {row_name(place)}")
            if instance["master"] != plan["corner"]:
                report.fail(f"{name} in {row_name(place)} is {instance['master']}, not the corner {plan['corner']}")
            continue
        if place in ("north", "south"):
            across, across_row = (box[1], box[3]), (boxes[place][1], boxes[place][3])
        else:
            across, across_row = (box[0], box[2]), (boxes[place][0], boxes[place][2])
        if across != across_row:
            report.fail(f"{name} does not span the depth of {row_name(place)}")
        step = row["step_y"] if place in ("east", "west") else row["step_x"]
        offset = along(place, box)[0] - along(place, boxes[place])[0]
        if offset % step:
            miss = min(offset % step, step - offset % step)
            report.fail(f"{name} starts {offset} dbu into {row_name(place)}, {miss} dbu off its {step} dbu "
                        f"site grid")

    # OVERLAPS
    for first, second in itertools.combinations(sorted(placed), 2):
        found = placement.overlap(placed[first], placed[second])
        if found:
            report.fail(f"{first} and {second} overlap by {found[0]} x {found[1]} dbu")

    # COVER
    for place in CORNERS:
        if place in boxes and not members[place]:
            report.fail(f"{row_name(place)} holds no corner")
    for place in SIDES:
        if place not in boxes:
            continue
        row = design["rows"][row_name(place)]
        step = row["step_y"] if place in ("east", "west") else row["step_x"]
        cursor, end = along(place, boxes[place])
        for name in sorted(members[place], key=lambda name: along(place, placed[name])):
            start, stop = along(place, placed[name])
            if start > cursor:
                report.fail(f"{row_name(place)} has a gap of {gap(start - cursor, step)} before {name}")
            cursor = max(cursor, stop)
        if cursor < end:
            report.fail(f"{row_name(place)} has a gap of {gap(end - cursor, step)} at its end")

    # PLAN
    planned = {}
    for side in SIDES:
        for pad in plan["sides"][side]:
            planned[pad["name"]] = (side, pad["master"])
    for name, (side, master) in planned.items():
        instance = design["components"].get(name)
        if instance is None:
            report.fail(f"planned pad {name} ({master}) is missing")
            continue
        if instance["master"] != master:
            report.fail(f"planned pad {name} is {instance['master']}, not {master}")
        if name in placed and name not in members.get(side, []):
            report.fail(f"planned pad {name} is not in {row_name(side)}")
    for side in SIDES:
        if side not in boxes:
            continue
        order = [name for name in sorted(members[side], key=lambda name: along(side, placed[name]))
                 if name in planned]
        expected = [pad["name"] for pad in plan["sides"][side]]
        if set(order) == set(expected) and order != expected:
            report.fail(f"{row_name(side)} holds its pads in the order {' '.join(order)}, not {' '.join(expected)}")
        for name in members[side]:
            master = design["components"][name]["master"]
            if name not in planned and master not in plan["fill"]:
                report.fail(f"{name} ({master}) in {row_name(side)} is neither a planned pad nor a fill master")

    # KIT NEIGHBOURS
    rota = {name for name, macro in macros.items() if pathlib.Path(macro["lef"]) == pathlib.Path(plan["lefs"]["rota"])}
    for name in sorted(planned):
        if name not in placed or design["components"][name]["master"] in rota:
            continue
        for other in sorted(placed):
            master = design["components"][other]["master"]
            if other != name and master not in rota and touching(placed[name], placed[other]):
                report.fail(f"kit pad {name} abuts kit cell {other} ({master}), with no ROTA cell between")

    # SUMMARY
    for place in (*SIDES, *CORNERS):
        if place not in boxes:
            continue
        counts = {}
        for name in members[place]:
            master = design["components"][name]["master"]
            counts[master] = counts.get(master, 0) + 1
        listed = ", ".join(f"{count} {master}" for master, count in sorted(counts.items()))
        report.lines.append(f"{row_name(place)} ({design['rows'][row_name(place)]['site']}): {listed or 'empty'}")

    # RAILS
    nets = design["special_nets"]
    for rail in RAILS:
        joined = set()
        for name in sorted(placed):
            if rail not in macros[design["components"][name]["master"]]["pins"]:
                continue
            on = {net["name"] for net in nets.values()
                  if (name, rail) in net["connections"] or ("*", rail) in net["connections"]}
            if not on:
                report.fail(f"{name}/{rail} is on no special net")
            elif len(on) > 1:
                report.fail(f"{name}/{rail} is on {len(on)} special nets: {' '.join(sorted(on))}")
            joined |= on
        if len(joined) > 1:
            report.fail(f"rail {rail} is split into {len(joined)} special nets: {' '.join(sorted(joined))}")
        elif joined:
            report.lines.append(f"rail {rail}: special net {joined.pop()}")

    return report


def check(folder):
    folder = pathlib.Path(folder)
    plan_path = folder / "plan.json"
    if not plan_path.is_file():
        raise RingError(f"{plan_path} does not exist; python3 -m rota.ring plan writes it")
    try:
        plan = json.loads(plan_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RingError(f"{plan_path} cannot be read: {error}") from error
    try:
        design = placement.read(folder / "ring.def")
    except placement.PlacementError as error:
        raise RingError(str(error)) from error
    sites, macros = library([plan["lefs"]["kit"], plan["lefs"]["rota"]])
    report = check_design(plan, design, sites, macros)
    report.lines.insert(0, f"corner {plan['corner']} on {plan['corner_site']}, fill {' '.join(plan['fill'])}")
    return report


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="rota.ring")
    commands = parser.add_subparsers(dest="command", required=True)
    planning = commands.add_parser("plan")
    planning.add_argument("--out", type=pathlib.Path, required=True)
    planning.add_argument("--kit")
    planning.add_argument("--corner", default=CORNER)
    planning.add_argument("--corner-site", default=CORNER_SITE)
    planning.add_argument("--fill", nargs="+", default=list(FILL))
    planning.add_argument("--north-south-site", default=NORTH_SOUTH_SITE)
    planning.add_argument("--east-west-site", default=EAST_WEST_SITE)
    checking = commands.add_parser("check")
    checking.add_argument("folder", type=pathlib.Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "plan":
            plan = make_plan(args.kit, args.corner, args.corner_site, args.fill, args.north_south_site,
                             args.east_west_site)
            write(plan, args.out)
            print(f"ring: plan for {sum(len(pads) for pads in plan['sides'].values())} pads, corner "
                  f"{plan['corner']}, fill {' '.join(plan['fill'])}, written to {args.out}")
            return 0
        report = check(args.folder)
    except RingError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    print("\n".join(report.lines))
    for line in report.failures:
        print(f"FAIL {line}")
    if not report.failures:
        print("ring: every pad, corner and fill is on its site and every side is covered")
    return 1 if report.failures else 0


if __name__ == "__main__":
    sys.exit(main())
