import argparse
import math
import pathlib
import sys

from rota import netlist
from rota.bench.measure import BV_CURRENT_A_PER_UM, VTH_CURRENT_A

REPOSITORY = netlist.REPOSITORY
BENCHES = REPOSITORY / "benches"

# ESD STRESS, AS THE PLAN SETS IT
RAMP_V = 8.0
RAMP_NS = 10.0
RUN_NS = 300.0
FINE_STEP_NS = 0.05
FINE_UNTIL_NS = 25.0
COARSE_STEP_NS = 0.5
FLOATING_OHMS = "1g"

# The specification allows any ramp from 0.7 to 0.9 of the lowest BV, and
# turn-on and overdrive are worst at opposite ends, so CI runs both ends.
# Each is a share of the lowest BV and a rise time in ns.
RAMPS = {"low": (0.70, 10.0), "high": (0.90, 2.0)}

# NORMAL OPERATION AND DRIVE
TRI_EDGE_NS = 2.0
TRI_FLAT_NS = 20.0
TRI_DELAY_NS = 5.0
TRI_STEP_NS = 0.05
VOL = 0.4
VOH = 2.4

# DEVICE SWEEPS
VTH_DRAIN_V = 0.1
VTH_GATE_STEP_V = 0.005
VTH_GATE_END_V = 2.0
BV_DRAIN_STEP_V = 0.01
BV_DRAIN_END_V = 15.0

# Each mode grounds one rail, ramps the pad away from it and watches the
# undriven gates of the fingers on that rail, measured from it
MODES = {
    "ps": ("iovss", 1, "n"),
    "nd": ("iovdd", -1, "p"),
}
OUR_GATES = {"n": "ntie", "p": "ptie"}
WRITTEN = "* written by rota/bench/decks.py from template.toml and cells.toml; do not edit"


def template():
    return netlist.load(REPOSITORY / "template.toml")


def instance(cell, name="xdut", ports=netlist.PORTS):
    return f"{name} {' '.join(ports)} {cell}"


def finger_line(name, kind, drain, gate, source, finger):
    return f"{name} {drain} {gate} {source} {source} {finger[kind + 'mos']} w={finger['w']:g}u l={finger['l']:g}u ng=1 m=1"


# A finger of kind with 0.1 V across it and its gate swept, drawn in the
# deck that uses its Vth, so Vth comes from the same models in the same run
def threshold_parts(kind, finger):
    sign = 1 if kind == "n" else -1
    netlist_lines = [
        finger_line(f"xvth_{kind}", kind, f"vth_{kind}_d", f"vth_{kind}_g", "0", finger),
        f"vvth_{kind}_d vth_{kind}_d 0 {sign * VTH_DRAIN_V:g}",
        f"vvth_{kind}_g vth_{kind}_g 0 0",
    ]
    current = -sign * VTH_CURRENT_A * finger["w"] / finger["l"]
    control = [
        f"dc vvth_{kind}_g 0 {sign * VTH_GATE_END_V:g} {sign * VTH_GATE_STEP_V:g}",
        f"wrdata vth_{kind}.txt i(vvth_{kind}_d)",
        f"meas dc vth_{kind}_ngspice when i(vvth_{kind}_d)={current:.6g}",
    ]
    return netlist_lines, control


def deck(title, body, control):
    lines = [f"* {title}", WRITTEN, "", *body, "", ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""]
    return "\n".join(lines)


# MODELS

# A finger of kind off, with its drain swept to BV_DRAIN_END_V
def breakdown_parts(kind, finger):
    sign = 1 if kind == "n" else -1
    netlist_lines = [
        finger_line(f"xbv_{kind}", kind, f"bv_{kind}_d", "0", "0", finger),
        f"vbv_{kind}_d bv_{kind}_d 0 0",
    ]
    control = [
        f"dc vbv_{kind}_d 0 {sign * BV_DRAIN_END_V:g} {sign * BV_DRAIN_STEP_V:g}",
        f"wrdata bv_{kind}.txt i(vbv_{kind}_d)",
        f"meas dc bv_{kind}_ngspice when i(vbv_{kind}_d)={-sign * BV_CURRENT_A_PER_UM * finger['w']:.6g}",
    ]
    return netlist_lines, control


def models_deck(finger):
    body, control = [], []
    for kind in "np":
        lines, sweep = threshold_parts(kind, finger)
        body += [f"* {kind.upper()}MOS THRESHOLD", *lines, ""]
        control += sweep
    for kind in "np":
        lines, sweep = breakdown_parts(kind, finger)
        body += [f"* {kind.upper()}MOS BREAKDOWN, GATE SOURCE AND BULK AT 0 V", *lines, ""]
        control += sweep
    return deck("Vth and BV of the hv output fingers, for the ESD ramp of the plan", body[:-1], control)


# ESD STRESS

def esd_deck(cell, mode, gate, finger, fine_throughout=False, ramp=None):
    grounded, sign, kind = MODES[mode]
    floating = [port for port in ("vss", "vdd", "iovss", "iovdd", "c2p") if port != grounded]
    if ramp is None:
        rise_ns, height = RAMP_NS, f"{sign * RAMP_V:g}"
    else:
        # the height is set in the run, once both BV are known
        share, rise_ns = ramp
        height = "0"
    body = [
        instance(cell),
        "",
        "* STRESS",
        f"v{grounded} {grounded} 0 0",
        f"vpad pad 0 pwl(0 0 {rise_ns:g}n {height} {RUN_NS:g}n {height})",
        *(f"r{port} {port} 0 {FLOATING_OHMS}" for port in floating),
        "",
    ]
    if fine_throughout:
        step = FINE_STEP_NS
    else:
        # ngspice keeps one step ceiling for a whole run, so a breakpoint
        # every 0.05 ns holds the fine step up to 25 ns
        step = COARSE_STEP_NS
        periods = math.ceil(FINE_UNTIL_NS / (3 * FINE_STEP_NS) - 1e-9)
        body += [
            f"* STEP CEILING OF {FINE_STEP_NS:g} NS TO {FINE_UNTIL_NS:g} NS",
            f"vfine fine 0 pulse(0 1 0 {FINE_STEP_NS:g}n {FINE_STEP_NS:g}n {FINE_STEP_NS:g}n {3 * FINE_STEP_NS:g}n {periods})",
            "rfine fine 0 1k",
            "",
        ]
    lines, sweep = threshold_parts(kind, finger)
    body += [f"* {kind.upper()}MOS THRESHOLD", *lines]
    control = [*sweep]

    # both fingers are swept for BV in every run, so each run gives its
    # ramp over the lower BV, and a corner ramp is set from them
    for each in "np":
        lines, sweep = breakdown_parts(each, finger)
        body += ["", f"* {each.upper()}MOS BREAKDOWN", *lines]
        control += sweep
        if ramp is not None:
            control.append(f'set bv_{each} = "$&bv_{each}_ngspice"')
    if ramp is not None:
        control += [
            "let lowest = (abs($bv_n) + abs($bv_p) - abs(abs($bv_n) - abs($bv_p))) / 2",
            f"let height = {sign * share:g} * lowest",
            f"alter @vpad[pwl] = [ 0 0 {rise_ns:g}n $&height {RUN_NS:g}n $&height ]",
        ]

    control += [
        f"tran {FINE_STEP_NS:g}n {RUN_NS:g}n 0 {step:g}n uic",
        f"let gate = v(xdut.{gate})",
        f"let rail = v({grounded})",
        "let pad = v(pad)",
        "wrdata esd.txt gate rail pad",
        "let drive = gate - rail" if kind == "n" else "let drive = rail - gate",
        "meas tran drive_max_ngspice max drive",
    ]
    if ramp is None:
        words = {"ps": f"pad ramped to +{RAMP_V:g} V over grounded iovss", "nd": f"pad ramped to -{RAMP_V:g} V under grounded iovdd"}
    else:
        direction = {"ps": "up over grounded iovss", "nd": "down under grounded iovdd"}[mode]
        words = {mode: f"pad ramped {direction} to {share:g} of the lower BV in {rise_ns:g} ns"}
    return deck(f"{mode.upper()}-mode ESD stress of {cell}, {words[mode]}, other rails floating", body, control)


# NORMAL OPERATION

def supplies():
    return ["vvss vss 0 0", "vvdd vdd 0 {vdd}", "viovss iovss 0 0", "viovdd iovdd 0 {vddio}"]


# The pad source overrides the driven fingers, which hold pad low with c2p
# low, so only an ideal source gives the full swing. source_ohms is for the
# test that a weak source fails.
def tri_deck(cell, gates, finger, source_ohms=0):
    period = 2 * (TRI_EDGE_NS + TRI_FLAT_NS)
    pulse = f"pulse(0 {{vddio}} {TRI_DELAY_NS:g}n {TRI_EDGE_NS:g}n {TRI_EDGE_NS:g}n {TRI_FLAT_NS:g}n {period:g}n)"
    body = [instance(cell), "", "* SUPPLIES AND PAD", *supplies(), "vc2p c2p 0 0"]
    if source_ohms:
        body += [f"vpad source 0 {pulse}", f"rsource source pad {source_ohms:g}"]
    else:
        body += [f"vpad pad 0 {pulse}"]
    control = []
    for kind in "np":
        lines, sweep = threshold_parts(kind, finger)
        body += ["", f"* {kind.upper()}MOS THRESHOLD", *lines]
        control += sweep
    end = TRI_DELAY_NS + period + TRI_DELAY_NS
    control += [f"tran {TRI_STEP_NS:g}n {end:g}n 0 {TRI_STEP_NS:g}n"]
    control += [f"let gate_{kind} = v(xdut.{net})" for kind, net in gates.items()]
    control += ["let pad_v = v(pad)", "let high = v(iovdd)", "let low = v(iovss)"]
    control += ["wrdata tri.txt pad_v high low " + " ".join(f"gate_{kind}" for kind in gates)]
    control += ["meas tran pad_max_ngspice max pad_v", "meas tran pad_min_ngspice min pad_v"]
    for kind in gates:
        control += [f"let drive_{kind} = gate_{kind} - low" if kind == "n" else f"let drive_{kind} = high - gate_{kind}",
                    f"meas tran drive_{kind}_max_ngspice max drive_{kind}"]
    return deck(f"{cell} with c2p low and its pad pulsed to IOVDD with {TRI_EDGE_NS:g} ns edges", body, control)


# Two copies of the cell, one sinking at VOL with c2p low and one sourcing at
# VOH with c2p high, solved in one operating point
def drive_deck(cell):
    sink_ports = ["vss", "vdd", "iovss", "iovdd", "low", "pad_sink"]
    source_ports = ["vss", "vdd", "iovss", "iovdd", "vdd", "pad_source"]
    body = [
        instance(cell, "xdut", sink_ports),
        instance(cell, "xsource", source_ports),
        "",
        "* SUPPLIES AND PADS",
        *supplies(),
        "vlow low 0 0",
        f"vsink pad_sink 0 {VOL:g}",
        f"vsource pad_source 0 {VOH:g}",
    ]
    control = ["op", "let iol_ma = -i(vsink) * 1000", "let ioh_ma = i(vsource) * 1000", "print iol_ma ioh_ma"]
    return deck(f"{cell} sinking at VOL {VOL:g} V with c2p low and sourcing at VOH {VOH:g} V with c2p high", body, control)


# RAIL CELLS

# A fill or corner at the corner's supplies. rota/bench/rails.py then counts
# the devices and stray nets of its extraction from the run's folder.
def rails_deck(cell):
    body = [instance(cell, ports=netlist.RAILS), "", "* SUPPLIES", *supplies()]
    total = " + ".join(f"abs(i(v{port}))" for port in netlist.RAILS)
    control = ["op", f"let current_na = ({total}) * 1e9", "print current_na"]
    return deck(f"{cell} with every rail at the corner's supply, and the current that the supplies give it", body, control)


# THE SIGNOFF BENCHES

def output_cells(cells=None):
    cells = cells or netlist.load(REPOSITORY / "cells.toml")
    return [cell["name"] for cell in cells.get("cell", []) if cell.get("kind") == "output"]


def rail_cells(cells=None):
    cells = cells or netlist.load(REPOSITORY / "cells.toml")
    return [cell["name"] for cell in cells.get("cell", []) if cell.get("kind") in netlist.RAIL_KINDS]


def short(cell):
    return cell.removeprefix("rota_")


# A dfg cell runs both ends of the ramp range, for turn-on and overdrive,
# and a gc cell the high end, where its gate couples hardest
def ramps_of(cell, cells=None):
    cells = cells or netlist.load(REPOSITORY / "cells.toml")
    tie = netlist.find_cell(cells, cell).get("tie")
    return {"dfg": ("low", "high"), "gc": ("high",)}.get(tie, ())


# Bench name, cell, mode and ramp of every ESD bench, the ramp None for the
# plan's 8.0 V ramp
def esd_benches(cells=None):
    cells = cells or netlist.load(REPOSITORY / "cells.toml")
    found = []
    for cell in output_cells(cells):
        for mode in MODES:
            found.append((f"{mode}_{short(cell)}", cell, mode, None))
            found += [(f"{mode}{end}_{short(cell)}", cell, mode, RAMPS[end]) for end in ramps_of(cell, cells)]
    return found


def bench_decks(cells=None):
    cells = cells or netlist.load(REPOSITORY / "cells.toml")
    finger = template()["finger"]
    decks = {"models.sp": models_deck(finger)}
    for name, cell, mode, ramp in esd_benches(cells):
        decks[f"{name}.sp"] = esd_deck(cell, mode, OUR_GATES[MODES[mode][2]], finger, ramp=ramp)
    for cell in output_cells(cells):
        decks[f"tri_{short(cell)}.sp"] = tri_deck(cell, OUR_GATES, finger)
        decks[f"drive_{short(cell)}.sp"] = drive_deck(cell)
    for cell in rail_cells(cells):
        decks[f"rails_{short(cell)}.sp"] = rails_deck(cell)
    return decks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rota.bench.decks")
    parser.add_argument("--out", type=pathlib.Path, default=BENCHES)
    arguments = parser.parse_args(argv)
    try:
        decks = bench_decks()
    except netlist.NetlistError as error:
        print(f"decks: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, text in decks.items():
        (arguments.out / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
