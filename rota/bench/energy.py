import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import sys

from rota import spice
from rota.bench import beside, timing

RUN_FOLDER = timing.REPOSITORY / "build" / "energy"
CORNER = "tt"
OUR_CELLS = timing.DRAWN
KIT_CELL = timing.KIT_CELL

# ENERGY PER CYCLE
# c2p is a 10 MHz square wave from START_NS, and the second period is measured
FREQUENCY_MHZ = 10.0
PERIOD_NS = 1e3 / FREQUENCY_MHZ
START_NS = timing.START_NS
EDGE_NS = timing.EDGE_NS
LOADS_PF = (0.0, 10.0)
PRINT_STEP_NS = 0.05

# A 50 ps ceiling moves the no-load IOVDD energy of rota_out2_dfg by 0.2%
# against 5 ps at an eighth of the CPU time. The kit's cell keeps the
# settings of the timing run, without which ngspice stops it.
STEP_CEILING_NS = 0.05

# The pad must reach both rails in the measured period
SWING_HIGH = 0.9
SWING_LOW = 0.1

# CAPACITANCE
# c2p and pad are held at the rails of one state, high (c2p at vdd) or low
# (c2p at 0), so the driver's output conductance is in parallel
STATES = ("high", "low")
AC_FREQUENCY_HZ = 1e6

# The second measure steps each port 0.1 V into the supply range and takes
# the charge that flows in, less the resistive current of the driver
STEP_V = 0.1
STEP_AT_NS = 1.0
STEP_EDGE_NS = 0.1
WINDOW_NS = 5.0
GAP_NS = 1.0
BEFORE_NS = 0.5
AFTER_NS = 1.0
CHARGE_CEILING_NS = 0.02

# CHECKS
# The 10 pF run against the no-load run plus 10 pF times VDDIO squared, the
# vdd energy at 10 pF against no load, each energy against ngspice's own
# integral of the supply's power, and each capacitance from the step
# against AC
LOAD_TOLERANCE = 0.02
VDD_LOAD_TOLERANCE = 0.05
NGSPICE_TOLERANCE = beside.NGSPICE_AGREEMENT
CAPACITANCE_TOLERANCE = 0.1

# Each run's length is set by its stop time and step ceiling, and this only
# ends a hang
TIMEOUT_S = 600


class EnergyError(Exception):
    pass


# DECKS

def levels(corner, state):
    if state not in STATES:
        raise EnergyError(f"unknown state {state!r}")
    return (corner.vdd, corner.vddio) if state == "high" else (0.0, 0.0)


def window():
    return START_NS + PERIOD_NS, START_NS + 2 * PERIOD_NS


def energy_deck(title, models, cell, corner, load_pf, options="", ceiling_ns=STEP_CEILING_NS):
    half = PERIOD_NS / 2
    begin, end = window()
    lines = [
        f"* {title}",
        models.rstrip("\n"),
        options,
        timing.supplies(corner).rstrip("\n"),
        f"vc2p c2p 0 pulse(0 {corner.vdd:g} {START_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n {half - EDGE_NS:g}n {PERIOD_NS:g}n)",
        f"xcell vss vdd iovss iovdd c2p pad {cell}",
    ]
    if load_pf > 0:
        lines.append(f"cload pad 0 {load_pf:g}p")
    lines += [
        ".control",
        f"tran {PRINT_STEP_NS:g}n {end:g}n 0 {ceiling_ns:g}n",
        f"meas tran iovdd_charge integ i(viovdd) from={begin:g}n to={end:g}n",
        f"meas tran vdd_charge integ i(vvdd) from={begin:g}n to={end:g}n",
        f"meas tran pad_min min v(pad) from={begin:g}n to={end:g}n",
        f"meas tran pad_max max v(pad) from={begin:g}n to={end:g}n",
        "let iovdd_power = -v(iovdd) * i(viovdd)",
        "let vdd_power = -v(vdd) * i(vvdd)",
        f"meas tran iovdd_energy_ngspice integ iovdd_power from={begin:g}n to={end:g}n",
        f"meas tran vdd_energy_ngspice integ vdd_power from={begin:g}n to={end:g}n",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ac_deck(title, models, cell, corner, state):
    c2p, pad = levels(corner, state)
    omega = f"(2 * pi * {AC_FREQUENCY_HZ:g})"
    return "\n".join([
        f"* {title}",
        models.rstrip("\n"),
        timing.supplies(corner).rstrip("\n"),
        f"vc2p c2p 0 dc {c2p:g} ac 0",
        f"vpad pad 0 dc {pad:g} ac 1",
        f"xcell vss vdd iovss iovdd c2p pad {cell}",
        ".control",
        f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}",
        f"let pad_farad = -imag(i(vpad)) / {omega}",
        "print pad_farad",
        "alter @vpad[acmag] = 0",
        "alter @vc2p[acmag] = 1",
        f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}",
        f"let c2p_farad = -imag(i(vc2p)) / {omega}",
        "print c2p_farad",
        ".endc",
        ".end",
        "",
    ])


# The step moves each port away from its rail, down from high and up from low
def sense(state):
    return -1 if state == "high" else 1


def step_times():
    pad = STEP_AT_NS
    c2p = pad + WINDOW_NS + GAP_NS
    return {"pad": pad, "c2p": c2p}


def charge_deck(title, models, cell, corner, state):
    c2p, pad = levels(corner, state)
    at = step_times()
    step = sense(state) * STEP_V
    lines = [
        f"* {title}",
        models.rstrip("\n"),
        timing.supplies(corner).rstrip("\n"),
    ]
    for port, level in (("c2p", c2p), ("pad", pad)):
        lines.append(f"v{port} {port} 0 pwl(0 {level:g} {at[port]:g}n {level:g} {at[port] + STEP_EDGE_NS:g}n {level + step:g})")
    lines += [
        f"xcell vss vdd iovss iovdd c2p pad {cell}",
        ".control",
        f"tran {CHARGE_CEILING_NS:g}n {at['c2p'] + WINDOW_NS:g}n 0 {CHARGE_CEILING_NS:g}n",
    ]
    for port in ("pad", "c2p"):
        begin, end = at[port], at[port] + WINDOW_NS
        lines += [
            f"meas tran {port}_charge integ i(v{port}) from={begin:g}n to={end:g}n",
            f"meas tran {port}_before avg i(v{port}) from={begin - BEFORE_NS:g}n to={begin:g}n",
            f"meas tran {port}_after avg i(v{port}) from={end - AFTER_NS:g}n to={end:g}n",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# READINGS

# ngspice counts the current a source delivers as negative
def energy_figures(output, corner):
    names = ("iovdd_charge", "vdd_charge", "pad_min", "pad_max", "iovdd_energy_ngspice", "vdd_energy_ngspice")
    values = spice.require(spice.measures(output), names)
    figures = {
        "iovdd_pj": -values["iovdd_charge"] * corner.vddio * 1e12,
        "vdd_pj": -values["vdd_charge"] * corner.vdd * 1e12,
        "pad_min_v": values["pad_min"],
        "pad_max_v": values["pad_max"],
        "iovdd_pj_ngspice": values["iovdd_energy_ngspice"] * 1e12,
        "vdd_pj_ngspice": values["vdd_energy_ngspice"] * 1e12,
    }
    for name in ("iovdd_pj", "vdd_pj"):
        if not figures[name] > 0:
            raise EnergyError(f"{name} = {figures[name]:.4g} is not an energy drawn from the supply")
    return figures


def ac_figures(output):
    values = spice.require(spice.measures(output), ("pad_farad", "c2p_farad"))
    return positive({"pad_pf": values["pad_farad"] * 1e12, "c2p_ff": values["c2p_farad"] * 1e15})


# Current into the port is the source's current with its sign turned. After
# the ramp the driver's current stays at its new level, and during the ramp
# it follows the voltage, so half the ramp counts at the old level.
def step_capacitance(charge, before, after, step_v, window_ns=WINDOW_NS, edge_ns=STEP_EDGE_NS):
    charge, before, after = -charge, -before, -after
    window_s, edge_s = window_ns * 1e-9, edge_ns * 1e-9
    resistive = before * window_s + (after - before) * (window_s - edge_s / 2)
    return (charge - resistive) / step_v


def charge_figures(output, state):
    names = [f"{port}_{kind}" for port in ("pad", "c2p") for kind in ("charge", "before", "after")]
    values = spice.require(spice.measures(output), names)
    step = sense(state) * STEP_V
    farad = {port: step_capacitance(values[f"{port}_charge"], values[f"{port}_before"], values[f"{port}_after"], step)
             for port in ("pad", "c2p")}
    return positive({"pad_pf": farad["pad"] * 1e12, "c2p_ff": farad["c2p"] * 1e15})


def positive(figures):
    for name, value in figures.items():
        if not value > 0:
            raise EnergyError(f"{name} = {value:.4g} is not a capacitance")
    return figures


# RUNS

# A job of the kit's cell is beside ours and judges nothing, so its failure
# is written into the report instead of ending the run. A time-out ends the
# run whatever the cell, since it means a hang and not a result.
@dataclasses.dataclass
class Job:
    key: str
    deck: str
    read: object
    beside: bool = False


def run_job(job, folder):
    try:
        output = spice.run(job.deck, pathlib.Path(folder) / job.key, timeout_s=TIMEOUT_S)
        return job.key, job.read(output)
    except spice.SpiceTimeout:
        raise
    except (spice.SpiceError, EnergyError) as error:
        if not job.beside:
            raise EnergyError(f"{job.key}: {error}") from None
        return job.key, {"failed": [line for line in str(error).splitlines() if line.strip()]}


def run_all(jobs, folder, workers=None):
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        futures = [pool.submit(run_job, job, folder) for job in jobs]
        for future in concurrent.futures.as_completed(futures):
            key, values = future.result()
            results[key] = values
    return results


def energy_key(cell, load_pf):
    return f"energy_{cell}_{load_pf:g}pf"


def plan_jobs(corner, extracted_folder=timing.EXTRACTED):
    models = {cell: spice.corner_lib_lines(corner.name) + timing.extracted(cell, extracted_folder) for cell in OUR_CELLS}
    kit = spice.kit_io_lines(corner.name)

    # the energy runs of our cells are the longest, so they start first
    jobs = []
    for cell in OUR_CELLS:
        for load in LOADS_PF:
            deck = energy_deck(f"{cell} extracted, c2p at {FREQUENCY_MHZ:g} MHz, {load:g} pF", models[cell], cell, corner, load)
            jobs.append(Job(energy_key(cell, load), deck, lambda output: energy_figures(output, corner)))
    for load in LOADS_PF:
        deck = energy_deck(f"{KIT_CELL}, c2p at {FREQUENCY_MHZ:g} MHz, {load:g} pF", kit, KIT_CELL, corner, load,
                           options=timing.KIT_OPTIONS, ceiling_ns=timing.KIT_STEP_CEILING_NS)
        jobs.append(Job(energy_key(KIT_CELL, load), deck, lambda output: energy_figures(output, corner), beside=True))

    for state in STATES:
        for cell in OUR_CELLS:
            deck = charge_deck(f"{cell} extracted, held {state}, steps on pad and c2p", models[cell], cell, corner, state)
            jobs.append(Job(f"charge_{cell}_{state}", deck, lambda output, state=state: charge_figures(output, state)))
            deck = ac_deck(f"{cell} extracted, held {state}, AC on pad and c2p", models[cell], cell, corner, state)
            jobs.append(Job(f"ac_{cell}_{state}", deck, ac_figures))
        deck = ac_deck(f"{KIT_CELL}, held {state}, AC on pad and c2p", kit, KIT_CELL, corner, state)
        jobs.append(Job(f"ac_{KIT_CELL}_{state}", deck, ac_figures, beside=True))
    return jobs


# CHECKS

# The pad's share is the charge of its capacitance over a full swing, taken
# as the mean of the two held states
def split(light_pj, pad_high_pf, pad_low_pf, vddio):
    pad_pj = (pad_high_pf + pad_low_pf) / 2 * vddio ** 2
    return pad_pj, light_pj - pad_pj


def judge_split(cell, pad_pj, rest_pj):
    if not rest_pj > 0:
        return [f"{cell}: the pad's share {pad_pj:.4g} pJ leaves {rest_pj:.4g} pJ for the pre-driver and shifter"]
    return []


def judge_swing(cell, pad_min, pad_max, vddio):
    problems = []
    if pad_max < SWING_HIGH * vddio:
        problems.append(f"{cell}: pad reaches only {pad_max:.3f} V of {vddio:g} V in the measured period")
    if pad_min > SWING_LOW * vddio:
        problems.append(f"{cell}: pad falls only to {pad_min:.3f} V in the measured period")
    return problems


# Each check of one of our cells as a name, a value, its reference and a
# tolerance
def checks(results, corner):
    light_pf, heavy_pf = LOADS_PF
    found = []
    for cell in OUR_CELLS:
        light, heavy = (results[energy_key(cell, load)] for load in LOADS_PF)
        found.append((f"{cell}.iovdd_{heavy_pf:g}pf_over_{light_pf:g}pf_plus_cv2", heavy["iovdd_pj"],
                      light["iovdd_pj"] + (heavy_pf - light_pf) * corner.vddio ** 2, LOAD_TOLERANCE))
        found.append((f"{cell}.vdd_{heavy_pf:g}pf_over_{light_pf:g}pf", heavy["vdd_pj"], light["vdd_pj"], VDD_LOAD_TOLERANCE))
        for load in LOADS_PF:
            values = results[energy_key(cell, load)]
            for supply in ("iovdd", "vdd"):
                found.append((f"{cell}.{load:g}pf.{supply}_over_ngspice", values[f"{supply}_pj"], values[f"{supply}_pj_ngspice"], NGSPICE_TOLERANCE))
        for state in STATES:
            ac, step = results[f"ac_{cell}_{state}"], results[f"charge_{cell}_{state}"]
            for name in ("pad_pf", "c2p_ff"):
                found.append((f"{cell}.{state}.{name}_step_over_ac", step[name], ac[name], CAPACITANCE_TOLERANCE))
    return found


# REPORT

ENERGY_NAMES = ("iovdd_pj", "vdd_pj", "pad_min_v", "pad_max_v")
CAPACITANCE_NAMES = ("pad_pf", "c2p_ff")


def figure_lines(prefix, values, names):
    if "failed" in values:
        return [f"{prefix}.{name} = not measured" for name in names] + [f"{prefix} failed: {line}" for line in values["failed"]]
    return [f"{prefix}.{name} = {values[name]:.4g}" for name in names]


def report(results, corner):
    begin, end = window()
    lines = [
        f"corner = {corner.name}",
        f"vdd_v = {corner.vdd:g}",
        f"vddio_v = {corner.vddio:g}",
        f"c2p_mhz = {FREQUENCY_MHZ:g}",
        f"window_ns = {begin:g} to {end:g}",
    ]
    problems = []
    for cell in OUR_CELLS + (KIT_CELL,):
        for load in LOADS_PF:
            lines += figure_lines(f"energy.{cell}.{load:g}pf", results[energy_key(cell, load)], ENERGY_NAMES)
        for state in STATES:
            lines += figure_lines(f"capacitance.{cell}.{state}", results[f"ac_{cell}_{state}"], CAPACITANCE_NAMES)

    for cell in OUR_CELLS:
        for load in LOADS_PF:
            values = results[energy_key(cell, load)]
            problems += judge_swing(f"{cell} at {load:g} pF", values["pad_min_v"], values["pad_max_v"], corner.vddio)
        for state in STATES:
            step = results[f"charge_{cell}_{state}"]
            lines += [f"capacitance.{cell}.{state}.{name}_step = {step[name]:.4g}" for name in CAPACITANCE_NAMES]
        light = results[energy_key(cell, LOADS_PF[0])]
        pad_pj, rest_pj = split(light["iovdd_pj"], results[f"ac_{cell}_high"]["pad_pf"], results[f"ac_{cell}_low"]["pad_pf"], corner.vddio)
        lines += [f"split.{cell}.pad_pj = {pad_pj:.4g}", f"split.{cell}.rest_pj = {rest_pj:.4g}"]
        problems += judge_split(cell, pad_pj, rest_pj)

    for name, value, reference, tolerance in checks(results, corner):
        lines.append(f"check.{name} = {value / reference:.5f}")
        problems += beside.judge_agreement(name, value, reference, tolerance)
    return lines, problems


def cpu_total(folder, keys):
    return sum(spice.cpu_seconds(pathlib.Path(folder) / key) for key in keys)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rota.bench.energy")
    parser.add_argument("--out", type=pathlib.Path, default=RUN_FOLDER, help="run folders and report.txt")
    parser.add_argument("--extracted", type=pathlib.Path, default=timing.EXTRACTED)
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)

    try:
        corner = timing.corners()[CORNER]
        jobs = plan_jobs(corner, arguments.extracted)
        results = run_all(jobs, arguments.out, arguments.workers)
        lines, problems = report(results, corner)
        lines += [f"ngspice_runs = {len(jobs)}", f"ngspice_cpu_s = {cpu_total(arguments.out, results):.1f}"]
    except (EnergyError, timing.TimingError, spice.SpiceError, beside.BesideError) as error:
        print(f"energy run failed: {error}", file=sys.stderr)
        return 1
    return timing.finish(arguments.out, lines, problems, "check failed")


if __name__ == "__main__":
    sys.exit(main())
