import argparse
import dataclasses
import json
import math
import pathlib
import sys
import tomllib

REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
RAILS = ("vss", "vdd", "iovss", "iovdd")
PORTS = (*RAILS, "c2p", "pad")
PROBES = {"gc": ("ngate", "pgate", "ntie", "ptie"), "dfg": ("ngate", "pgate", "ntie", "ptie", "nhold", "phold")}

# Cells that carry only the ring rails and the taps under them
RAIL_KINDS = ("spacer", "corner")

HV_L = 0.45
LV_L = 0.13
MR_STAGES = 4
CHAIN_STAGES = (1, 3)
FINGER_MAX_W = 5.0


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    m: int = 1
    fingers: int = 1

    def line(self):
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={microns(self.w)} l={microns(self.l)} ng=1 m={self.m}")


def microns(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def snap(value, step=0.1):
    return round(math.ceil(value / step - 1e-9) * step, 3)


def load(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise NetlistError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as problem:
        raise NetlistError(f"{path}: {problem}") from None


def find_cell(cells, name):
    for cell in cells.get("cell", []):
        if cell.get("name") == name:
            return cell
    raise NetlistError(f"cells.toml has no cell {name}")


# SIZING

def inverter(name, source_net, out, supply, ground, input_area, hv=True):
    """An inverter whose gate area is input_area um2, PMOS twice as wide as NMOS."""
    length = HV_L if hv else LV_L
    total = max(input_area / length, 0.9)
    wn = snap(total / 3)
    wp = snap(2 * total / 3)
    kind = "hv" if hv else "lv"
    return [
        fingered(Device(f"MN{name}", f"sg13_{kind}_nmos", out, source_net, ground, "iovss", wn, length)),
        fingered(Device(f"MP{name}", f"sg13_{kind}_pmos", out, source_net, supply, supply, wp, length)),
    ]


# Input gate area of each stage, um2, counted back from the fingers this
# grade drives. Every node between stages carries its own wiring, so each
# stage works at the same fan-out of gate and wire.
def chain_areas(predriver, finger_area, driven, stages):
    if stages not in CHAIN_STAGES:
        raise NetlistError(f"a chain from lsb has one or three stages, not {stages}")
    load = driven * finger_area + predriver["wire_area"]
    areas = []
    for _ in range(stages):
        areas.insert(0, load / predriver["fan_out"])
        load = areas[0] + predriver["stage_wire_area"]
    return areas


def fingered(device):
    device.fingers = max(1, math.ceil(device.w / FINGER_MAX_W - 1e-9))
    device.w = round(device.fingers * snap(device.w / device.fingers, 0.05), 3)
    return device


def output_devices(cell, template):
    finger = template["finger"]
    totals = template["fingers"]
    w, l = finger["w"], finger["l"]
    nd, pd = cell["nmos_driven"], cell["pmos_driven"]
    if not 0 < nd <= totals["nmos"] or not 0 < pd <= totals["pmos"]:
        raise NetlistError(f"{cell['name']}: driven fingers {nd}/{pd} outside the totals {totals['nmos']}/{totals['pmos']}")
    devices = []

    # INPUT AND LEVEL SHIFTER
    shifter = template["predriver"]
    devices += [
        Device("MNIN", "sg13_lv_nmos", "c2pb", "c2p", "vss", "iovss", shifter["input_nmos_w"], LV_L),
        Device("MPIN", "sg13_lv_pmos", "c2pb", "c2p", "vdd", "vdd", shifter["input_pmos_w"], LV_L),
        fingered(Device("MNLA", "sg13_hv_nmos", "lsa", "c2p", "iovss", "iovss", shifter["pull_down_a"], HV_L)),
        fingered(Device("MNLB", "sg13_hv_nmos", "lsb", "c2pb", "iovss", "iovss", shifter["pull_down_b"], HV_L)),
        fingered(Device("MPLA", "sg13_hv_pmos", "lsa", "lsb", "iovdd", "iovdd", shifter["load_a"], HV_L)),
        fingered(Device("MPLB", "sg13_hv_pmos", "lsb", "lsa", "iovdd", "iovdd", shifter["load_b"], HV_L)),
    ]

    # BUFFER CHAINS
    stages = cell.get("chain_stages")
    for prefix, net, driven in (("NB", "ngate", nd), ("PB", "pgate", pd)):
        areas = chain_areas(shifter, w * l, driven, stages)
        nodes = ["lsb"] + [f"{net[0]}buf{k}" for k in range(1, len(areas))] + [net]
        for k, area in enumerate(areas):
            devices += inverter(f"{prefix}{k + 1}", nodes[k], nodes[k + 1], "iovdd", "iovss", area)

    # OUTPUT FINGERS
    devices.append(Device("MNDRV", finger["nmos"], "pad", "ngate", "iovss", "iovss", w, l, m=nd))
    devices.append(Device("MPDRV", finger["pmos"], "pad", "pgate", "iovdd", "iovdd", w, l, m=pd))
    if nd < totals["nmos"]:
        devices.append(Device("MNOFF", finger["nmos"], "pad", "ntie", "iovss", "iovss", w, l, m=totals["nmos"] - nd))
    if pd < totals["pmos"]:
        devices.append(Device("MPOFF", finger["pmos"], "pad", "ptie", "iovdd", "iovdd", w, l, m=totals["pmos"] - pd))

    # TIE NETWORK
    if cell["tie"] == "gc":
        devices += [
            Device("MDN", "sg13_hv_nmos", "ntie", "iovdd", "iovss", "iovss", 5.0, HV_L),
            Device("MDP", "sg13_hv_pmos", "ptie", "iovss", "iovdd", "iovdd", 5.0, HV_L),
        ]
    elif cell["tie"] == "dfg":
        devices += [
            Device("MDN", "sg13_hv_nmos", "ntie", "nhold", "iovss", "iovss", 5.0, HV_L),
            Device("MDP", "sg13_hv_pmos", "ptie", "phold", "iovdd", "iovdd", 5.0, HV_L),
            Device("MC1", "sg13_hv_nmos", "iovss", "nhold", "iovss", "iovss", 10.0, 10.0),
            Device("MC2", "sg13_hv_pmos", "iovdd", "phold", "iovdd", "iovdd", 10.0, 10.0),
            # In ND mode iovss follows the pad down through the NMOS drains, so
            # MK2 couples ptie down with it. Without it the undriven PMOS gates
            # reach only 0.09 V past Vth on the 0.70 ramp (doc/esd.rst).
            Device("MK2", "sg13_hv_nmos", "iovss", "ptie", "iovss", "iovss", 5.0, 5.0),
        ]
        devices += series("MR1", "sg13_hv_pmos", "iovdd", "nhold", "iovss", "iovdd")
        devices += series("MR2", "sg13_hv_nmos", "iovss", "phold", "iovdd", "iovss")
    else:
        raise NetlistError(f"{cell['name']}: tie must be gc or dfg, not {cell['tie']!r}")
    return devices


def series(name, model, start, end, gate, bulk):
    nets = [start] + [f"{name.lower()}_{i}" for i in range(1, MR_STAGES)] + [end]
    letters = "abcdefgh"
    return [Device(f"{name}{letters[i]}", model, nets[i + 1], gate, nets[i], bulk, 0.3, 10.0) for i in range(MR_STAGES)]


def ports_of(cell):
    return RAILS if cell.get("kind") in RAIL_KINDS else PORTS


def probes_of(cell):
    return () if cell.get("kind") in RAIL_KINDS else PROBES[cell["tie"]]


# The taps of a rail cell are wires to LVS (ntap1 and ptap1), so it has no device
def devices_of(name, template=None, cells=None):
    template = template or load(REPOSITORY / "template.toml")
    cells = cells or load(REPOSITORY / "cells.toml")
    cell = find_cell(cells, name)
    if cell.get("kind") in RAIL_KINDS:
        return cell, []
    if cell.get("kind") != "output":
        raise NetlistError(f"{name} is a {cell.get('kind')} cell, which has no generated netlist yet")
    return cell, output_devices(cell, template)


def cdl(name, template=None, cells=None):
    cell, devices = devices_of(name, template, cells)
    lines = [
        f"* {name}: generated by rota/netlist.py from cells.toml and template.toml; do not edit",
        f".SUBCKT {name} {' '.join(ports_of(cell))}",
        *(device.line() for device in devices),
        f".ENDS {name}",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rota.netlist")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--json", action="store_true", help="print the device list")
    parser.add_argument("--out", type=pathlib.Path, default=REPOSITORY / "cdl")
    args = parser.parse_args(argv)
    try:
        if args.json:
            result = {}
            for name in args.cells:
                cell, devices = devices_of(name)
                result[name] = {"cell": cell, "probes": probes_of(cell), "devices": [dataclasses.asdict(d) for d in devices]}
            print(json.dumps(result, indent=1))
            return 0
        args.out.mkdir(parents=True, exist_ok=True)
        for name in args.cells:
            (args.out / f"{name}.cdl").write_text(cdl(name))
    except NetlistError as problem:
        print(f"netlist: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
