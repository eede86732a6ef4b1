import concurrent.futures
import dataclasses
import os
import pathlib
import sys

from rota import netlist, spice

REPOSITORY = pathlib.Path(__file__).resolve().parents[2]
RUN_FOLDER = REPOSITORY / "build" / "supply_order"

CORNER = "tt"
TEMPERATURE_C = 25
IOVDD = 3.3
VDD = 1.2
OTHER_CHIP_V = 1.65
OTHER_CHIP_OHM = 10e3
STEER_V = 0.3
TIMEOUT_S = 60

IOVDD_UP_US = 1
VDD_START_US = 2
VDD_UP_US = 3
EARLY_US = 1.9
STOP_US = 4

# The held latch nodes read exactly their .ic value at the first time point
START_TOLERANCE_V = 1e-3

PORTS = netlist.PORTS
TRI_PORTS = ("vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad")
LEVEL_SHIFTERS = ("sg13g2_LevelUp", "sg13g2_LevelUpInv")
SOURCES = {
    "vss": "0",
    "iovss": "0",
    "iovdd": f"pwl(0 0 {IOVDD_UP_US}u {IOVDD})",
    "vdd": f"pwl(0 0 {VDD_START_US}u 0 {VDD_UP_US}u {VDD})",
    "c2p": "0",
    "c2p_en": "0",
}
READ_TIMES = {"early": EARLY_US, "late": STOP_US}


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    netlist: pathlib.Path
    ports: tuple
    holders: tuple
    nodes: tuple
    kit: str = ""


def study_cells(kit=spice.KIT):
    netlist = spice.kit_io_netlist(kit)
    return (
        Cell("rota_out2_dfg", REPOSITORY / "cdl" / "rota_out2_dfg.cdl", PORTS, ("rota_out2_dfg",), ("lsa", "lsb")),
        Cell("sg13g2_IOPadOut4mA", netlist, PORTS, LEVEL_SHIFTERS, ("lvld", "lvld_n"), kit),
        Cell("sg13g2_IOPadTriOut4mA", netlist, TRI_PORTS, LEVEL_SHIFTERS, ("lvld", "lvld_n"), kit),
    )


# NETLIST

def read_netlist(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from error


def definitions(text):
    found = {}
    current = None
    for line in spice.statements(text, StudyError):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"ports": [word for word in words[2:] if "=" not in word], "instances": [], "lines": [line]}
            found[words[1].lower()] = current
        elif current is None:
            continue
        else:
            current["lines"].append(line)
            if keyword == ".ends":
                current = None
            elif keyword.startswith(("x", "m")):
                terms = [word for word in words if "=" not in word]
                current["instances"].append((words[0].lower(), terms[-1].lower()))
    return found


def find_subckt(found, cell):
    subckt = found.get(cell.name.lower())
    if subckt is None:
        raise StudyError(f"{cell.netlist} has no subckt {cell.name}")
    if tuple(subckt["ports"]) != cell.ports:
        raise StudyError(f"{cell.name} has ports {' '.join(subckt['ports'])}, the bench expects {' '.join(cell.ports)}")
    return subckt


def latch_paths(found, name, holders):
    if name in holders:
        return [""]
    paths = []
    for instance, child in found.get(name, {"instances": []})["instances"]:
        paths += [f"{instance}.{path}" for path in latch_paths(found, child, holders)]
    return paths


def latches(found, cell):
    holders = {holder.lower() for holder in cell.holders}
    paths = latch_paths(found, cell.name.lower(), holders)
    if not paths:
        raise StudyError(f"{cell.name} holds no latch of {', '.join(cell.holders)}")
    first, partner = cell.nodes
    return [(f"x1.{path}{first}", f"x1.{path}{partner}") for path in paths]


def embedded(subckt):
    # Our CDL names MOS devices M, and ngspice accepts the kit's MOS models only as X instances
    return "".join(("X" + line if line[0] in "Mm" else line) + "\n" for line in subckt["lines"])


# DECK

def ordered(pairs, state):
    return [pair if state == 0 else pair[::-1] for pair in pairs]


def steering(pairs, state):
    return "".join(f".ic v({high})={STEER_V} v({low})=0\n" for high, low in ordered(pairs, state))


def probes(pairs, state):
    names = {}
    for index, (high, low) in enumerate(ordered(pairs, state)):
        names[f"high{index}"] = high
        names[f"low{index}"] = low
    return names


def bench_sources(ports):
    lines = []
    for port in ports:
        if port == "pad":
            continue
        if port not in SOURCES:
            raise StudyError(f"the bench has no source for port {port}")
        lines.append(f"v{port} {port} 0 {SOURCES[port]}\n")
    return "".join(lines)


def measure_lines(nodes):
    # ngspice counts a supply's delivered current as negative
    lines = ["let pad_ma = -i(vother) * 1000\n", "let iovdd_ma = -i(viovdd) * 1000\n"]
    for label, at in READ_TIMES.items():
        lines.append(f"meas tran pad_v_{label} find v(pad) at={at}u\n")
        lines.append(f"meas tran pad_ma_{label} find pad_ma at={at}u\n")
        lines.append(f"meas tran iovdd_ma_{label} find iovdd_ma at={at}u\n")
        lines += [f"meas tran {name}_{label} find v({node}) at={at}u\n" for name, node in nodes.items()]
    lines += [f"let {name}_start = v({node})[0]\n" for name, node in nodes.items()]
    lines.append("print " + " ".join(f"{name}_start" for name in nodes) + "\n")
    return "".join(lines)


def prepare(cell):
    found = definitions(read_netlist(cell.netlist))
    subckt = find_subckt(found, cell)
    models = spice.kit_io_lines(CORNER, cell.kit) if cell.kit else spice.corner_lib_lines(CORNER) + embedded(subckt)
    return models, latches(found, cell)


def deck(cell, state, prepared=None):
    models, pairs = prepared or prepare(cell)

    # Hold the latch nodes at their .ic values through the operating point instead
    # of using uic. With uic and the trapezoidal rule the kit's antenna diodes held
    # the time step at a few fs and no kit run ended. Use gear integration, because
    # with the trapezoidal rule the same diodes also stalled two kit runs during the
    # IOVDD ramp.
    return (
        f"* {cell.name} with iovdd before vdd, {cell.nodes[state]} steered high\n"
        + models
        + f".temp {TEMPERATURE_C}\n"
        + ".options method=gear\n"
        + f"x1 {' '.join(cell.ports)} {cell.name}\n"
        + bench_sources(cell.ports)
        + f"vother other 0 {OTHER_CHIP_V}\n"
        + f"rother other pad {OTHER_CHIP_OHM / 1e3:g}k\n"
        + steering(pairs, state)
        + ".control\n"
        + f"tran 10n {STOP_US}u\n"
        + measure_lines(probes(pairs, state))
        + ".endc\n"
        + ".end\n"
    )


# FIGURES

def figures(output, count):
    labels = [f"{kind}{index}" for index in range(count) for kind in ("high", "low")]
    names = [f"pad_{quantity}_{label}" for label in READ_TIMES for quantity in ("v", "ma")]
    names += [f"iovdd_ma_{label}" for label in READ_TIMES]
    names += [f"{label}_{time}" for label in labels for time in (*READ_TIMES, "start")]
    values = spice.require(spice.measures(output), names)

    for index in range(count):
        high = values[f"high{index}_start"]
        low = values[f"low{index}_start"]
        if abs(high - STEER_V) > START_TOLERANCE_V or abs(low) > START_TOLERANCE_V:
            raise StudyError(f"the .ic of latch {index} did not take, the first point reads {high:.4g} V and {low:.4g} V")
    return values


def simulate(cell, state, folder, prepared=None):
    prepared = prepared or prepare(cell)
    output = spice.run(deck(cell, state, prepared), folder, timeout_s=TIMEOUT_S)
    return figures(output, len(prepared[1]))


def worst_state(currents):
    return max(currents.items(), key=lambda item: abs(item[1]))


# REPORT

@dataclasses.dataclass
class Run:
    cell: Cell
    state: int
    latches: int
    values: dict = None
    error: str = ""

    @property
    def high(self):
        return self.cell.nodes[self.state]


def latch_text(run, time):
    pairs = [(run.values[f"high{index}_{time}"], run.values[f"low{index}_{time}"]) for index in range(run.latches)]
    return " ".join(f"{high:.2f}/{low:.2f}" for high, low in pairs)


def table_lines(runs):
    lines = [
        f"{'':34}{'vdd absent, 1.9 us':50}{'both up, 4 us'}",
        (f"{'cell':24}{'high':10}" + f"{'pad V':>7}{'pad mA':>9}{'IOVDD mA':>10}  {'latch high/low V':22}" * 2).rstrip(),
    ]
    for run in runs:
        line = f"{run.cell.name:24}{run.high:10}"
        if run.error:
            lines.append(line + "run failed")
            continue
        for time in READ_TIMES:
            line += (f"{run.values[f'pad_v_{time}']:7.3f}{run.values[f'pad_ma_{time}']:9.4f}"
                     f"{run.values[f'iovdd_ma_{time}']:10.4f}  {latch_text(run, time):22}")
        lines.append(line.rstrip())

    lines += ["", "worst state with vdd absent, pad mA into the cell"]
    for cell in dict.fromkeys(run.cell for run in runs):
        own = [run for run in runs if run.cell is cell]
        if any(run.error for run in own):
            lines.append(f"{cell.name:24}undecided, a run failed")
            continue
        state, current = worst_state({run.high: run.values["pad_ma_early"] for run in own})
        lines.append(f"{cell.name:24}{state:10}{current:7.4f}")
    return lines


# MAIN

def main():
    cells = study_cells()
    try:
        prepared = {cell: prepare(cell) for cell in cells}
    except (StudyError, spice.SpiceError) as error:
        print(f"supply order: {error}", file=sys.stderr)
        return 1

    runs = [Run(cell, state, len(prepared[cell][1])) for cell in cells for state in (0, 1)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        futures = [
            pool.submit(simulate, run.cell, run.state, RUN_FOLDER / f"{run.cell.name}_{run.high}", prepared[run.cell])
            for run in runs
        ]
        for run, future in zip(runs, futures):
            try:
                run.values = future.result()
            except (StudyError, spice.SpiceError) as error:
                run.error = str(error)

    print("\n".join(table_lines(runs)))
    failed = [run for run in runs if run.error]
    for run in failed:
        print(f"supply order: {run.cell.name} with {run.high} high: {run.error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
