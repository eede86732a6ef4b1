import dataclasses
import json
import sys

from . import kitlef, netlist


def resolve(name):
    template = netlist.load(netlist.REPOSITORY / "template.toml")
    cells = netlist.load(netlist.REPOSITORY / "cells.toml")
    cell, devices = netlist.devices_of(name, template, cells)
    return {
        "name": name,
        "template": template,
        "kit": kitlef.read(template),
        "cell": cell,
        "probes": netlist.probes_of(cell),
        "ports": netlist.ports_of(cell),
        "devices": {device.name: dataclasses.asdict(device) for device in devices},
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m rota.template CELL", file=sys.stderr)
        return 2
    try:
        print(json.dumps(resolve(argv[0]), indent=1))
    except (kitlef.KitError, netlist.NetlistError) as problem:
        print(f"template: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
