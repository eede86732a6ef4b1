import argparse
import concurrent.futures
import copy
import dataclasses
import os
import pathlib
import sys
import tomllib

from rota import netlist, spice
from rota.study import supply_order

REPOSITORY = netlist.REPOSITORY
RUN_FOLDER = REPOSITORY / "build" / "timing"
LIMITS = REPOSITORY / "signoff" / "rota.limits.toml"
EXTRACTED = REPOSITORY / "build" / "extracted"

DRAWN = ("rota_out2_dfg", "rota_out2_gc")
TOP_CELL = "rota_out24"
KIT_CELL = "sg13g2_IOPadOut4mA"

# With the default tolerances ngspice 45 stops the kit's cell after its rise
# with "timestep too small" in the antenna diode on ngate. These settings and
# a 1 ns step ceiling let the tt run finish and move its rise by 0.6%. The ss
# run still stops after the rise.
KIT_OPTIONS = ".option chgtol=1e-12 trtol=1"
KIT_STEP_CEILING_NS = 1.0

# Target of the plan's signal path, on the extracted cell at tt with 1 pF
MAX_DELAY_NS = 1.2
MAX_RATIO = 1.25
MAX_FAN_OUT = 4.0
LOAD_PF = 1.0
HEAVY_LOAD_PF = 10.0

# c2p rises at START and falls HALF later, with EDGE long ramps
START_NS = 5.0
HALF_NS = 20.0
EDGE_NS = 0.1
STEP_PS = 5
SETTLE_NS = 2.0

# The shifter has flipped when its outputs end each half within these
# fractions of IOVDD from the rail they were driven to
FLIP_HIGH = 0.9
FLIP_LOW = 0.1

# lsb follows c2p and lsa is its complement, so in the last SETTLE_NS of each
# half these must be high (first) and low (second)
FLIP_LEVELS = (("lsb_high_min", "lsb_low_max"), ("lsa_low_min", "lsa_high_max"))
FLIP_NAMES = tuple(name for pair in FLIP_LEVELS for name in pair)

# Schematic sweep of the lsb side of the shifter, which both pad edges wait on
SWEEP_PULL_DOWN = (30.0, 40.0, 50.0)
SWEEP_LOAD = (3.0, 4.5, 6.0)

# The delay added by the heavy load against the load times half of vddio over
# the mean drive current
ESTIMATE_TOLERANCE = 0.1


class TimingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    vddio: float
    temp: float


def corners(path=LIMITS):
    try:
        with open(path, "rb") as file:
            limits = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TimingError(f"cannot read the corners in {path}: {error}") from None
    found = {}
    for corner in limits.get("corner", []):
        try:
            found[corner["name"]] = Corner(corner["process"], corner["vdd"], corner["params"]["vddio"], corner["temp"])
        except (KeyError, TypeError) as error:
            raise TimingError(f"{path}: corner {corner.get('name')!r} lacks {error}") from None
    missing = [name for name in ("tt", "ss") if name not in found]
    if missing:
        raise TimingError(f"{path} has no corner " + ", ".join(missing))
    return found


# NETLISTS

# The schematic feeds the shifter's loads through a 0 V source, so its own
# supply current can be read apart from the cell's, and puts the wiring the
# sizing allows for on ngate and pgate.
def schematic(cell, template, gate_ff_per_um2):
    devices = netlist.output_devices(cell, template)
    lines = [f".subckt {cell['name']} {' '.join(netlist.PORTS)}", "vshifter iovdd iovdd_shifter 0"]
    for device in devices:
        if device.name in ("MPLA", "MPLB"):
            device = dataclasses.replace(device, source="iovdd_shifter")
        # the kit's MOS models are subcircuits
        lines.append("x" + device.line())
    wiring_ff = template["predriver"]["wire_area"] * gate_ff_per_um2
    lines += [f"cwire_ngate ngate iovss {wiring_ff:.4g}f", f"cwire_pgate pgate iovss {wiring_ff:.4g}f"]
    stage_ff = template["predriver"]["stage_wire_area"] * gate_ff_per_um2
    inner = ["lsb"] + [f"{net}buf{k}" for net in "np" for k in range(1, cell["chain_stages"])]
    lines += [f"cwire_{net} {net} iovss {stage_ff:.4g}f" for net in inner]
    lines.append(f".ends {cell['name']}")
    return "\n".join(lines) + "\n"


def top_cell(template, stages):
    predriver = template["predriver"]
    return {"name": TOP_CELL, "kind": "output", "tie": "gc", "chain_stages": stages,
            "nmos_driven": predriver["top_nmos_driven"], "pmos_driven": predriver["top_pmos_driven"]}


def with_stages(cell, stages):
    return {**cell, "chain_stages": stages}


def extracted(name, folder=EXTRACTED):
    path = pathlib.Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise TimingError(f"{path} is missing; `signoff extract signoff/rota.toml {name}` writes it")
    return f".include {path}\n"


# DECKS

def supplies(corner):
    return (f".temp {corner.temp:g}\n"
            "vvss vss 0 0\n"
            f"vvdd vdd 0 {corner.vdd:g}\n"
            "viovss iovss 0 0\n"
            f"viovdd iovdd 0 {corner.vddio:g}\n")


def delay_deck(title, models, cell, corner, load_pf, shifter=True, split_supply=False, options="", ceiling_ns=None):
    high_end = START_NS + EDGE_NS + HALF_NS - EDGE_NS
    low_end = START_NS + 2 * HALF_NS
    lines = [
        f"* {title}",
        models.rstrip("\n"),
        options,
        supplies(corner).rstrip("\n"),
        f"vc2p c2p 0 pulse(0 {corner.vdd:g} {START_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n {HALF_NS - EDGE_NS:g}n {2 * HALF_NS:g}n)",
        f"xcell vss vdd iovss iovdd c2p pad {cell}",
        f"cload pad 0 {load_pf:g}p",
        ".control",
        f"tran {STEP_PS}p {low_end:g}n" + (f" 0 {ceiling_ns:g}n" if ceiling_ns else ""),
        f"meas tran rise_s trig v(c2p) val={corner.vdd / 2:g} rise=1 targ v(pad) val={corner.vddio / 2:g} rise=1",
        f"meas tran fall_s trig v(c2p) val={corner.vdd / 2:g} fall=1 targ v(pad) val={corner.vddio / 2:g} fall=1",
        f"meas tran iovdd_high avg i(viovdd) from={high_end - SETTLE_NS:g}n to={high_end:g}n",
        f"meas tran iovdd_low avg i(viovdd) from={low_end - SETTLE_NS:g}n to={low_end:g}n",
        f"meas tran iovdd_charge integ i(viovdd) from={START_NS:g}n to={low_end:g}n",
        f"meas tran vdd_charge integ i(vvdd) from={START_NS:g}n to={low_end:g}n",
    ]
    if shifter:
        for name in FLIP_NAMES:
            net, half, kind = name.split("_")
            end = high_end if half == "high" else low_end
            lines.append(f"meas tran {name} {kind} v(xcell.{net}) from={end - SETTLE_NS:g}n to={end:g}n")
    if split_supply:
        lines += [
            f"meas tran shifter_high avg i(v.xcell.vshifter) from={high_end - SETTLE_NS:g}n to={high_end:g}n",
            f"meas tran shifter_low avg i(v.xcell.vshifter) from={low_end - SETTLE_NS:g}n to={low_end:g}n",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Drive current over the half swing that sets the delay at a heavy load
def drive_deck(title, models, cell, corner):
    half = corner.vddio / 2
    return "\n".join([
        f"* {title}",
        models.rstrip("\n"),
        supplies(corner).rstrip("\n"),
        f"vc2p c2p 0 {corner.vdd:g}",
        "vpad pad 0 0",
        f"xcell vss vdd iovss iovdd c2p pad {cell}",
        ".control",
        f"dc vpad 0 {half:g} 0.01",
        "let source_ma = mean(i(vpad)) * 1000",
        "print source_ma",
        "alter vc2p dc=0",
        f"dc vpad {corner.vddio:g} {half:g} -0.01",
        "let sink_ma = mean(-i(vpad)) * 1000",
        "print sink_ma",
        ".endc",
        ".end",
        "",
    ])


# The supply-order study's case on a schematic. IOVDD up with vdd absent
# leaves both shifter inputs at 0 V, so the latch node steered low floats and
# couples up with the IOVDD ramp. The stage that reads it then conducts from
# IOVDD to IOVSS, more the wider that stage is.
def absent_deck(schematic_text, cell, state):
    study = supply_order.Cell(cell, None, netlist.PORTS, (cell,), ("lsa", "lsb"))
    models = spice.corner_lib_lines(supply_order.CORNER) + schematic_text
    return supply_order.deck(study, state, (models, [("x1.lsa", "x1.lsb")]))


ABSENT_NAMES = ("iovdd_ma_early", "pad_v_early")


def gate_deck(corner, finger):
    area = finger["w"] * finger["l"]
    return "\n".join([
        "* gate capacitance of one output finger of each kind",
        spice.corner_lib_lines(corner.name).rstrip("\n"),
        f".temp {corner.temp:g}",
        f"vgn gn 0 pwl(0 0 1n {corner.vddio:g})",
        f"vgp gp 0 pwl(0 {corner.vddio:g} 1n 0)",
        f"vsp sp 0 {corner.vddio:g}",
        f"xn 0 gn 0 0 {finger['nmos']} w={finger['w']:g}u l={finger['l']:g}u ng=1 m=1",
        f"xp sp gp sp sp {finger['pmos']} w={finger['w']:g}u l={finger['l']:g}u ng=1 m=1",
        ".control",
        "tran 1p 1n",
        "meas tran charge_n integ i(vgn) from=0 to=1n",
        "meas tran charge_p integ i(vgp) from=0 to=1n",
        f"let nmos_ff_per_um2 = -charge_n / {corner.vddio:g} / {area:g} * 1e15",
        f"let pmos_ff_per_um2 = charge_p / {corner.vddio:g} / {area:g} * 1e15",
        "print nmos_ff_per_um2 pmos_ff_per_um2",
        ".endc",
        ".end",
        "",
    ])


# MEASURES

def delays(output):
    values = spice.require(spice.measures(output), ("rise_s", "fall_s"))
    for name, value in values.items():
        if value <= 0:
            raise TimingError(f"{name} = {value} is not a delay")
    return {"rise_ns": values["rise_s"] * 1e9, "fall_ns": values["fall_s"] * 1e9}


def judge_delays(rise_ns, fall_ns, max_ns=MAX_DELAY_NS, max_ratio=MAX_RATIO):
    problems = []
    for name, value in (("rise", rise_ns), ("fall", fall_ns)):
        if value > max_ns:
            problems.append(f"{name} {value:.3f} ns is over {max_ns} ns")
    slower, faster = max(rise_ns, fall_ns), min(rise_ns, fall_ns)
    if slower > max_ratio * faster:
        problems.append(f"the slower edge takes {slower / faster:.3f} times the faster, over {max_ratio}")
    return problems


def judge_flip(values, vddio):
    problems = []
    for high, low in FLIP_LEVELS:
        if values[high] < FLIP_HIGH * vddio:
            problems.append(f"{high.split('_')[0]} reaches only {values[high]:.3f} V of {vddio:g} V where it should be high")
        if values[low] > FLIP_LOW * vddio:
            problems.append(f"{low.split('_')[0]} stays at {values[low]:.3f} V where it should be low")
    return problems


def judge_fan_outs(prefix, values, limit=MAX_FAN_OUT):
    return [f"{prefix}{k + 1} drives a fan-out of {value:.4g}, over {limit:g}" for k, value in enumerate(values) if value > limit]


def judge_estimate(increase_ns, estimate, tolerance=ESTIMATE_TOLERANCE):
    if not estimate > 0:
        raise TimingError(f"estimate {estimate} ns is not positive")
    error = increase_ns / estimate - 1
    if abs(error) > tolerance:
        return [f"the heavy load adds {increase_ns:.3f} ns against an estimate of {estimate:.3f} ns"]
    return []


# RUNS

# A job of the kit's cell is beside ours and judges nothing, so its failure
# is written into the report instead of ending the run
@dataclasses.dataclass
class Job:
    key: str
    deck: str
    names: tuple
    beside: bool = False


def run_job(job, folder):
    try:
        output = spice.run(job.deck, pathlib.Path(folder) / job.key, timeout_s=600)
        values = spice.require(spice.measures(output), job.names)
        if "rise_s" in job.names:
            values.update(delays(output))
    except (spice.SpiceError, TimingError) as error:
        if not job.beside:
            raise
        return job.key, partial(job, folder, error)
    return job.key, values


# What a failed run of the kit's cell measured before ngspice stopped
def partial(job, folder, error):
    values = {"failed": [line for line in str(error).splitlines() if line.strip()]}
    log = pathlib.Path(folder) / job.key / "ngspice.log"
    try:
        found = spice.measures(log.read_text(errors="replace"))
    except (OSError, spice.SpiceError):
        return values
    for name, edge in (("rise_s", "rise_ns"), ("fall_s", "fall_ns")):
        if found.get(name, 0) > 0:
            values[edge] = found[name] * 1e9
    return values


def run_all(jobs, folder, workers=None):
    workers = workers or os.cpu_count() or 1
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, folder) for job in jobs]
        for future in concurrent.futures.as_completed(futures):
            key, values = future.result()
            results[key] = values
    return results


def delay_names(shifter, split_supply):
    names = ("rise_s", "fall_s", "iovdd_high", "iovdd_low", "iovdd_charge", "vdd_charge")
    if shifter:
        names += FLIP_NAMES
    if split_supply:
        names += ("shifter_high", "shifter_low")
    return names


def plan_jobs(template, found_corners, gate_ff, extracted_folder=EXTRACTED):
    cells = netlist.load(REPOSITORY / "cells.toml")
    jobs = []
    schematic_cells = [netlist.find_cell(cells, name) for name in DRAWN] + [top_cell(template, None)]
    for corner in found_corners.values():
        models = spice.corner_lib_lines(corner.name)

        # each cell with every stage count the chains may have
        for cell in schematic_cells:
            for stages in netlist.CHAIN_STAGES:
                text = models + schematic(with_stages(cell, stages), template, gate_ff)
                deck = delay_deck(f"{cell['name']} schematic with {stages} chain stages, c2p to pad", text, cell["name"],
                                  corner, LOAD_PF, split_supply=True)
                jobs.append(Job(f"schematic_{cell['name']}_{stages}_{corner.name}", deck, delay_names(True, True)))
                if corner.name != "tt":
                    continue
                for state in (0, 1):
                    deck = absent_deck(schematic(with_stages(cell, stages), template, gate_ff), cell["name"], state)
                    jobs.append(Job(f"absent_{cell['name']}_{stages}_{state}", deck, ABSENT_NAMES))

        for name in DRAWN:
            text = models + extracted(name, extracted_folder)
            deck = delay_deck(f"{name} extracted, c2p to pad", text, name, corner, LOAD_PF)
            jobs.append(Job(f"extracted_{name}_{corner.name}", deck, delay_names(True, False)))
        kit = spice.kit_io_lines(corner.name)
        deck = delay_deck(f"{KIT_CELL}, c2p to pad", kit, KIT_CELL, corner, LOAD_PF, shifter=False, options=KIT_OPTIONS, ceiling_ns=KIT_STEP_CEILING_NS)
        jobs.append(Job(f"kit_{corner.name}", deck, delay_names(False, False), beside=True))

        # sizing sweep on the 2 mA cell
        cell = netlist.find_cell(cells, DRAWN[0])
        for pull_down in SWEEP_PULL_DOWN:
            for load in SWEEP_LOAD:
                varied = copy.deepcopy(template)
                varied["predriver"].update(pull_down_b=pull_down, load_b=load)
                text = models + schematic(cell, varied, gate_ff)
                deck = delay_deck(f"{cell['name']} schematic, lsb pull-down {pull_down:g} um, load {load:g} um", text, cell["name"], corner, LOAD_PF)
                jobs.append(Job(f"sweep_{pull_down:g}_{load:g}_{corner.name}", deck, delay_names(True, False)))

    # heavy load and drive current, once at tt
    tt = found_corners["tt"]
    models = spice.corner_lib_lines(tt.name)
    text = models + extracted(DRAWN[0], extracted_folder)
    jobs.append(Job(f"heavy_{DRAWN[0]}_tt", delay_deck(f"{DRAWN[0]} extracted, {HEAVY_LOAD_PF:g} pF", text, DRAWN[0], tt, HEAVY_LOAD_PF),
                    delay_names(True, False)))
    jobs.append(Job(f"drive_{DRAWN[0]}_tt", drive_deck(f"{DRAWN[0]} extracted, pad current over the half swing", text, DRAWN[0], tt),
                    ("source_ma", "sink_ma")))
    return jobs


def estimate_ns(load_pf, vddio, mean_ma):
    if not mean_ma > 0:
        raise TimingError(f"mean drive current {mean_ma} mA is not positive")
    return load_pf * 1e-12 * vddio / 2 / (mean_ma * 1e-3) * 1e9


# Each stage's fan-out as gate and wire area of what it drives over its own
# input gate area
def fan_outs(cell, template):
    devices = {device.name: device for device in netlist.output_devices(cell, template)}
    finger_area = template["finger"]["w"] * template["finger"]["l"]
    wiring = template["predriver"]["wire_area"]
    stage_wiring = template["predriver"]["stage_wire_area"]
    result = {}
    for prefix, driven in (("NB", cell["nmos_driven"]), ("PB", cell["pmos_driven"])):
        area = [(devices[f"MN{prefix}{k}"].w + devices[f"MP{prefix}{k}"].w) * devices[f"MN{prefix}{k}"].l
                for k in range(1, cell["chain_stages"] + 1)]
        loads = [next_area + stage_wiring for next_area in area[1:]] + [driven * finger_area + wiring]
        result[prefix] = [load / own for load, own in zip(loads, area)]
    return result


# Gate area of both chains' first stages, which lsb drives
def lsb_load(cell, template):
    devices = {device.name: device for device in netlist.output_devices(cell, template)}
    return sum((devices[f"MN{prefix}1"].w + devices[f"MP{prefix}1"].w) * devices[f"MN{prefix}1"].l for prefix in ("NB", "PB"))


def energy_pj(values, corner):
    # ngspice counts a supply's delivered charge as negative
    return {"iovdd": -values["iovdd_charge"] * corner.vddio * 1e12, "vdd": -values["vdd_charge"] * corner.vdd * 1e12}


# IOVDD current with vdd absent, mA, in the worse of the two latch states
def absent_ma(name, stages, results):
    return max(results[f"absent_{name}_{stages}_{state}"]["iovdd_ma_early"] for state in (0, 1))


# Of the stage counts whose schematic meets the delay target at tt and flips
# at both corners, the one that draws least from IOVDD while vdd is absent,
# and then least IOVDD energy per cycle at tt
def choose_stages(name, results, found_corners):
    tt = found_corners["tt"]
    fitting = {}
    misses = []
    for stages in netlist.CHAIN_STAGES:
        problems = []
        for corner in found_corners.values():
            values = results[f"schematic_{name}_{stages}_{corner.name}"]
            problems += [f"{corner.name}: {problem}" for problem in judge_flip(values, corner.vddio)]
            if corner.name == "tt":
                problems += [f"tt: {problem}" for problem in judge_delays(values["rise_ns"], values["fall_ns"])]
        if problems:
            misses.append(f"{stages} stages: " + "; ".join(problems))
        else:
            energy = energy_pj(results[f"schematic_{name}_{stages}_tt"], tt)["iovdd"]
            fitting[stages] = (absent_ma(name, stages, results), energy, stages)
    if not fitting:
        raise TimingError(f"{name}: no chain stage count meets the target in the schematic: " + " | ".join(misses))
    return min(fitting, key=fitting.get)


def report(results, found_corners, gate_ff, template):
    cells = netlist.load(REPOSITORY / "cells.toml")
    lines = [f"gate_ff_per_um2 = {gate_ff:.4g}"]
    problems = []
    drawn = {name: netlist.find_cell(cells, name) for name in DRAWN}

    # stage counts
    chosen = {}
    for name in DRAWN + (TOP_CELL,):
        chosen[name] = choose_stages(name, results, found_corners)
        lines.append(f"stages.{name}.chosen = {chosen[name]}")
    for name, cell in drawn.items():
        lines.append(f"stages.{name}.cells_toml = {cell.get('chain_stages')}")
        if cell.get("chain_stages") != chosen[name]:
            problems.append(f"cells.toml gives {name} {cell.get('chain_stages')} chain stages, the run chooses {chosen[name]}")
    top = top_cell(template, chosen[TOP_CELL])

    for corner in found_corners.values():
        for name in DRAWN + (TOP_CELL,):
            for stages in netlist.CHAIN_STAGES:
                values = results[f"schematic_{name}_{stages}_{corner.name}"]
                prefix = f"schematic.{name}.{stages}_stages.{corner.name}"
                lines += [f"{prefix}.rise_ns = {values['rise_ns']:.4g}", f"{prefix}.fall_ns = {values['fall_ns']:.4g}"]
                lines += [f"{prefix}.{supply}_pj_per_cycle = {value:.4g}" for supply, value in energy_pj(values, corner).items()]
                lines += [f"{prefix}.iovdd_na_{state} = {-values[f'iovdd_{state}'] * 1e9:.4g}" for state in ("high", "low")]
                lines += [f"{prefix}.shifter_pa_{state} = {values[f'shifter_{state}'] * 1e12:.4g}" for state in ("high", "low")]
                lines.append(f"{prefix}.flips = {'no' if judge_flip(values, corner.vddio) else 'yes'}")
                if corner.name == "tt":
                    for state in (0, 1):
                        absent = results[f"absent_{name}_{stages}_{state}"]
                        steered = ("lsa", "lsb")[state]
                        lines += [f"{prefix}.vdd_absent.{steered}_high.iovdd_ma = {absent['iovdd_ma_early']:.4g}",
                                  f"{prefix}.vdd_absent.{steered}_high.pad_v = {absent['pad_v_early']:.4g}"]
        for name in DRAWN:
            values = results[f"extracted_{name}_{corner.name}"]
            prefix = f"extracted.{name}.{corner.name}"
            lines += [f"{prefix}.rise_ns = {values['rise_ns']:.4g}", f"{prefix}.fall_ns = {values['fall_ns']:.4g}"]
            lines += [f"{prefix}.{supply}_pj_per_cycle = {value:.4g}" for supply, value in energy_pj(values, corner).items()]
            # ngspice counts a supply's delivered current as negative
            lines += [f"{prefix}.iovdd_na_{state} = {-values[f'iovdd_{state}'] * 1e9:.4g}" for state in ("high", "low")]
            problems += [f"{prefix}: {problem}" for problem in judge_flip(values, corner.vddio)]
            if corner.name == "tt":
                problems += [f"{prefix}: {problem}" for problem in judge_delays(values["rise_ns"], values["fall_ns"])]
        for pull_down in SWEEP_PULL_DOWN:
            for load in SWEEP_LOAD:
                values = results[f"sweep_{pull_down:g}_{load:g}_{corner.name}"]
                prefix = f"sweep.pull_down_{pull_down:g}.load_{load:g}.{corner.name}"
                flipped = "yes" if not judge_flip(values, corner.vddio) else "no"
                lines += [f"{prefix}.rise_ns = {values['rise_ns']:.4g}", f"{prefix}.fall_ns = {values['fall_ns']:.4g}", f"{prefix}.flips = {flipped}"]
        kit = results[f"kit_{corner.name}"]
        for edge in ("rise_ns", "fall_ns"):
            value = f"{kit[edge]:.4g}" if edge in kit else "not measured"
            lines.append(f"kit.{KIT_CELL}.{corner.name}.{edge} = {value}")
        lines += [f"kit.{KIT_CELL}.{corner.name} failed: {line}" for line in kit.get("failed", [])]

    # The 1 pF run holds the pre-driver and the pad's own capacitance, so the
    # heavy run's extra delay is the added load alone
    tt = found_corners["tt"]
    light = results[f"extracted_{DRAWN[0]}_tt"]
    heavy = results[f"heavy_{DRAWN[0]}_tt"]
    drive = results[f"drive_{DRAWN[0]}_tt"]
    for edge, current in (("rise", "source_ma"), ("fall", "sink_ma")):
        increase = heavy[f"{edge}_ns"] - light[f"{edge}_ns"]
        estimate = estimate_ns(HEAVY_LOAD_PF - LOAD_PF, tt.vddio, drive[current])
        lines += [f"heavy.{DRAWN[0]}.tt.{edge}_ns = {heavy[f'{edge}_ns']:.4g}",
                  f"heavy.{DRAWN[0]}.tt.{current} = {drive[current]:.4g}",
                  f"heavy.{DRAWN[0]}.tt.{edge}_increase_ns = {increase:.4g}",
                  f"heavy.{DRAWN[0]}.tt.{edge}_estimate_ns = {estimate:.4g}"]
        problems += [f"heavy.{DRAWN[0]}.tt.{edge}: {problem}" for problem in judge_estimate(increase, estimate)]

    for cell in [*drawn.values(), top]:
        for prefix, values in fan_outs(cell, template).items():
            lines.append(f"fan_out.{cell['name']}.{prefix} = " + " ".join(f"{value:.3g}" for value in values))
            problems += [f"{cell['name']} {problem}" for problem in judge_fan_outs(prefix, values)]
        lines.append(f"lsb_load_um2.{cell['name']} = {lsb_load(cell, template):.4g}")
    return lines, problems


# Writes report.txt, prints it and each problem, and gives the exit status
def finish(folder, lines, problems, label):
    text = "\n".join(lines) + "\n"
    (pathlib.Path(folder) / "report.txt").write_text(text)
    print(text, end="")
    for problem in problems:
        print(f"{label}: {problem}", file=sys.stderr)
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rota.bench.timing")
    parser.add_argument("--out", type=pathlib.Path, default=RUN_FOLDER, help="run folders and report.txt")
    parser.add_argument("--extracted", type=pathlib.Path, default=EXTRACTED)
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)

    try:
        template = netlist.load(REPOSITORY / "template.toml")
        found = corners()
        gate = spice.measures(spice.run(gate_deck(found["tt"], template["finger"]), arguments.out / "gate_tt", timeout_s=120))
        gate_ff = spice.require(gate, ("nmos_ff_per_um2",))["nmos_ff_per_um2"]
        jobs = plan_jobs(template, found, gate_ff, arguments.extracted)
        results = run_all(jobs, arguments.out, arguments.workers)
        lines, problems = report(results, found, gate_ff, template)
    except (TimingError, spice.SpiceError, netlist.NetlistError) as error:
        print(f"timing run failed: {error}", file=sys.stderr)
        return 1
    return finish(arguments.out, lines, problems, "target missed")


if __name__ == "__main__":
    sys.exit(main())
