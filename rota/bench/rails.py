import os
import pathlib
import sys

from rota import netlist, spice

GROUNDS = ("0", "gnd")


class RailsError(Exception):
    pass


def subckt(text, cell):
    """Ports and element lines of the subcircuit cell."""
    lines = spice.statements(text, RailsError)
    starts = [at for at, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise RailsError(f"the netlist has {len(starts)} subcircuits {cell}, not one")
    start = starts[0]
    ends = [at for at in range(start + 1, len(lines)) if lines[at].lower().split()[0] == ".ends"]
    if not ends:
        raise RailsError(f"subcircuit {cell} has no .ends")
    return lines[start].split()[2:], lines[start + 1:ends[0]]


# Every element but a capacitor is a device. The capacitors' nodes that are
# no port and no ground are pieces of metal that reach no port.
def figures(text, cell):
    ports, elements = subckt(text, cell)
    if tuple(ports) != netlist.RAILS:
        raise RailsError(f"subcircuit {cell} has the ports {' '.join(ports)}, not {' '.join(netlist.RAILS)}")
    devices = 0
    stray = set()
    for line in elements:
        words = line.split()
        if words[0][0].lower() != "c":
            devices += 1
            continue
        if len(words) < 4:
            raise RailsError(f"capacitor line {line!r} has no value")
        stray |= {node for node in words[1:3] if node not in ports and node.lower() not in GROUNDS}
    return {"devices": devices, "stray_nets": len(stray)}


def read(path, cell):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RailsError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RailsError(f"{path} cannot be read: {error}") from None
    try:
        return figures(text, cell)
    except RailsError as error:
        raise RailsError(f"{path}: {error}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m rota.bench.rails CELL  (reads cells.spice in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rails: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = read(pathlib.Path(folder) / "cells.spice", argv[0])
    except RailsError as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
