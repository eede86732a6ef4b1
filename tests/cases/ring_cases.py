import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT_LEF = ROOT / "tests" / "fixtures" / "sg13g2_io.lef"
ROTA_LEF = ROOT / "lef" / "rota.lef"
UNITS = 1000

CORNER = "sg13g2_Corner"
FILL = ["sg13g2_Filler10000", "sg13g2_Filler4000", "sg13g2_Filler2000", "sg13g2_Filler1000",
        "sg13g2_Filler400", "sg13g2_Filler200"]
WIDTHS = {"sg13g2_Filler10000": 50, "sg13g2_Filler1000": 5, "sg13g2_Filler400": 2, "sg13g2_Filler200": 1}

# A ring of 600 um with three pad sites on the north and south sides and 240
# kit sites on the east and west sides, one pad and 160 um of fill each
SIDE = 240
DEPTH = 180
DIE = SIDE + 2 * DEPTH
PADS = {
    "north": ["rota_out2_dfg", "sg13g2_IOPadVdd", "rota_out2_gc"],
    "east": ["rota_out2_dfg"],
    "south": ["rota_out2_gc", "sg13g2_IOPadVss", "rota_out2_dfg"],
    "west": ["rota_out2_gc"],
}
EAST_FILL = ["sg13g2_Filler10000"] * 3 + ["sg13g2_Filler1000", "sg13g2_Filler400", "sg13g2_Filler400",
                                          "sg13g2_Filler200"]
WEST_FILL = ["sg13g2_Filler200", "sg13g2_Filler400", "sg13g2_Filler400", "sg13g2_Filler1000"] + \
    ["sg13g2_Filler10000"] * 3

ROWS = [
    ("IO_CORNER_NORTH_WEST", "sg13g2_cornerSite", 0, SIDE + DEPTH, "FS", "DO 1 BY 1 STEP 180000 0"),
    ("IO_CORNER_NORTH_EAST", "sg13g2_cornerSite", SIDE + DEPTH, SIDE + DEPTH, "S", "DO 1 BY 1 STEP 180000 0"),
    ("IO_CORNER_SOUTH_EAST", "sg13g2_cornerSite", SIDE + DEPTH, 0, "FN", "DO 1 BY 1 STEP 180000 0"),
    ("IO_CORNER_SOUTH_WEST", "sg13g2_cornerSite", 0, 0, "N", "DO 1 BY 1 STEP 180000 0"),
    ("IO_NORTH", "rota_padSite", DEPTH, SIDE + DEPTH, "FS", "DO 3 BY 1 STEP 80000 0"),
    ("IO_EAST", "sg13g2_ioSite", SIDE + DEPTH, DEPTH, "W", "DO 1 BY 240 STEP 0 1000"),
    ("IO_SOUTH", "rota_padSite", DEPTH, 0, "N", "DO 3 BY 1 STEP 80000 0"),
    ("IO_WEST", "sg13g2_ioSite", 0, DEPTH, "FW", "DO 1 BY 240 STEP 0 1000"),
]


def plan():
    return {
        "design": "rota_ring_placement",
        "kit": "ihp-sg13g2",
        "lefs": {"kit": str(KIT_LEF), "rota": str(ROTA_LEF)},
        "sites": {"north": "rota_padSite", "south": "rota_padSite", "east": "sg13g2_ioSite", "west": "sg13g2_ioSite"},
        "corner": CORNER,
        "corner_site": "sg13g2_cornerSite",
        "fill": list(FILL),
        "sides": {side: [{"name": f"{side}_{index}", "master": master} for index, master in enumerate(masters)]
                  for side, masters in PADS.items()},
        "die": [0, 0, DIE, DIE],
        "core": [DEPTH + 20, DEPTH + 20, DIE - DEPTH - 20, DIE - DEPTH - 20],
        "offset": 0,
    }


def component(name, master, x, y, orientation, status="FIXED"):
    return {"name": name, "master": master, "x": x * UNITS, "y": y * UNITS, "orientation": orientation,
            "status": status}


def components():
    found = [
        component("IO_CORNER_NORTH_WEST_INST", CORNER, 0, SIDE + DEPTH, "FS"),
        component("IO_CORNER_NORTH_EAST_INST", CORNER, SIDE + DEPTH, SIDE + DEPTH, "S"),
        component("IO_CORNER_SOUTH_EAST_INST", CORNER, SIDE + DEPTH, 0, "FN"),
        component("IO_CORNER_SOUTH_WEST_INST", CORNER, 0, 0, "N"),
    ]
    for index, master in enumerate(PADS["north"]):
        found.append(component(f"north_{index}", master, DEPTH + 80 * index, SIDE + DEPTH, "FS"))
    for index, master in enumerate(PADS["south"]):
        found.append(component(f"south_{index}", master, DEPTH + 80 * index, 0, "N"))

    # East runs pad then fill, west fill then pad
    found.append(component("east_0", PADS["east"][0], SIDE + DEPTH, DEPTH, "W"))
    y = DEPTH + 80
    for index, master in enumerate(EAST_FILL):
        found.append(component(f"IO_FILL_IO_EAST_0_{index}", master, SIDE + DEPTH, y, "W"))
        y += WIDTHS[master]
    y = DEPTH
    for index, master in enumerate(WEST_FILL):
        found.append(component(f"IO_FILL_IO_WEST_0_{index}", master, 0, y, "FW"))
        y += WIDTHS[master]
    found.append(component("west_0", PADS["west"][0], 0, y, "FW"))
    return found


def rail_nets():
    return [(f"ring_{rail}", [("*", rail)]) for rail in ("iovdd", "iovss", "vdd", "vss")]


def text(found=None, rows=None, nets=None, die=None):
    found = components() if found is None else found
    rows = ROWS if rows is None else rows
    nets = rail_nets() if nets is None else nets
    die = (0, 0, DIE * UNITS, DIE * UNITS) if die is None else die
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        "DESIGN rota_ring_placement ;",
        f"UNITS DISTANCE MICRONS {UNITS} ;",
        f"DIEAREA ( {die[0]} {die[1]} ) ( {die[2]} {die[3]} ) ;",
        "ROW ROW_0 CoreSite 200160 200340 N DO 416 BY 1 STEP 480 0 ;",
    ]
    for name, site, x, y, orientation, repeat in rows:
        lines.append(f"ROW {name} {site} {x * UNITS} {y * UNITS} {orientation} {repeat} ;")
    lines.append("TRACKS X 480 DO 1250 STEP 480 LAYER Metal1 ;")
    lines.append(f"COMPONENTS {len(found)} ;")
    for item in found:
        if item["status"] == "UNPLACED":
            lines.append(f"    - {item['name']} {item['master']} + UNPLACED ;")
        else:
            lines.append(f"    - {item['name']} {item['master']} + {item['status']} "
                         f"( {item['x']} {item['y']} ) {item['orientation']} ;")
    lines += [
        "END COMPONENTS",
        "PINS 1 ;",
        "    - c2p_north_0 + NET c2p_north_0 + DIRECTION INPUT + USE SIGNAL ;",
        "END PINS",
        f"SPECIALNETS {len(nets)} ;",
    ]
    for name, connections in nets:
        joined = " ".join(f"( {instance} {pin} )" for instance, pin in connections)
        lines.append(f"    - {name} {joined} + USE POWER ;")
    lines += [
        "END SPECIALNETS",
        "NETS 1 ;",
        "    - c2p_north_0 ( PIN c2p_north_0 ) ( north_0 c2p ) + USE SIGNAL ;",
        "END NETS",
        "END DESIGN",
    ]
    return "\n".join(lines) + "\n"


def moved(found, name, dx=0, dy=0):
    result = []
    for item in found:
        item = dict(item)
        if item["name"] == name:
            item["x"] += dx
            item["y"] += dy
        result.append(item)
    return result


def without(found, name):
    result = [item for item in found if item["name"] != name]
    assert len(result) == len(found) - 1
    return result


def changed(found, target, **values):
    result = []
    for item in found:
        item = dict(item)
        if item["name"] == target:
            item.update(values)
        result.append(item)
    return result
