import argparse
import dataclasses
import json
import pathlib
import sys
import time

from rota import netlist, spice
from rota.bench import beside, measure, timing

REPOSITORY = netlist.REPOSITORY
RUN_FOLDER = REPOSITORY / "build" / "char"
CELLS = timing.DRAWN
CORNERS = ("tt", "ss")

# GRID
TRANSITIONS_NS = (0.05, 0.5, 2.0)
LOADS_PF = (1.0, 3.0, 10.0, 30.0)
# c2p is a straight ramp, so its 10% to 90% time is 0.8 of its full swing
SLEW_SHARE = 0.8
# The Liberty pin capacitance, with the pad loaded, and the report's table
# values are read at this grid point, whose delays the Verilog specify takes
READ_POINT = (0.5, 10.0)

# One transient gives both edges of a grid point. c2p leaves its rail at
# each start, and each half is long enough for the pad to settle at 30 pF at
# ss, where the rising pad is within 1e-5 of IOVDD after 92 ns.
SCHEDULE = (("rise", 2.0), ("fall", 122.0))
STOP_NS = 242.0
SENSES = {"rise": 1, "fall": -1}
STATE_AFTER = {"rise": "high", "fall": "low"}

DELAY_SHARE = 0.5
SLEW_LOW = 0.1
SLEW_HIGH = 0.9

# The pad must end each half, and sit at the operating point, within this
# share of vddio from its rail
SETTLE_SHARE = 1e-4

# SOLVER
# The trapezoidal rule conserves charge from step to step, so the supply
# charge summed by the same rule over the run's points is exact, and the
# ringing of its currents at long steps cancels in that sum. Gear
# integration lost a third of the stand-in cell's 5.4 pJ at 30 pF. With
# reltol 1e-5, trtol 1 and a 1 ns step ceiling, delays and transitions of
# rota_out2_dfg stay within 0.1% of runs with a 10 or 20 ps ceiling (tt at
# 1 and 30 pF, ss at 30 pF) at a seventh to a twentieth of their CPU time.
OPTIONS = ".options reltol=1e-5 trtol=1"
PRINT_STEP_NS = 0.01
CEILING_NS = 1.0

WAVE_FILE = "wave.txt"
WAVE_NAMES = ("v(c2p)", "v(pad)", "i(vvdd)", "i(viovdd)", "i(vc2p)")
SUPPLIES = ("iovdd", "vdd")
STATES = ("low", "high")
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAY_NAMES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class CharError(Exception):
    pass


# DECKS

def ramp_points(corner, transition_ns, schedule=SCHEDULE):
    swing_ns = transition_ns / SLEW_SHARE
    levels = {"rise": corner.vdd, "fall": 0.0}
    level = levels["fall"] if schedule[0][0] == "rise" else levels["rise"]
    points = [f"0 {level:g}"]
    for sense, start in schedule:
        points += [f"{start:.10g}n {level:g}", f"{start + swing_ns:.10g}n {levels[sense]:g}"]
        level = levels[sense]
    return " ".join(points)


def transient_deck(title, models, cell, corner, transition_ns, load_pf, schedule=SCHEDULE, stop_ns=STOP_NS):
    vdd_half = corner.vdd * DELAY_SHARE
    lines = [
        f"* {title}",
        models.rstrip("\n"),
        OPTIONS,
        timing.supplies(corner).rstrip("\n"),
        f"vc2p c2p 0 pwl({ramp_points(corner, transition_ns, schedule)})",
        f"xcell vss vdd iovss iovdd c2p pad {cell}",
        f"cload pad 0 {load_pf:g}p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {PRINT_STEP_NS:g}n {stop_ns:g}n 0 {CEILING_NS:g}n",
        f"wrdata {WAVE_FILE} " + " ".join(WAVE_NAMES),
    ]

    # ngspice's own reading of the same waveform, for the cross-check
    for sense, (delay_name, slew_name) in DELAY_NAMES.items():
        near, far = (SLEW_LOW, SLEW_HIGH) if sense == "rise" else (SLEW_HIGH, SLEW_LOW)
        lines += [
            f"meas tran {delay_name}_ngspice trig v(c2p) val={vdd_half:g} {sense}=1 targ v(pad) val={corner.vddio * DELAY_SHARE:g} {sense}=1",
            f"meas tran {slew_name}_ngspice trig v(pad) val={corner.vddio * near:g} {sense}=1 targ v(pad) val={corner.vddio * far:g} {sense}=1",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(title, models, cell, corner):
    lines = [
        f"* {title}",
        models.rstrip("\n"),
        timing.supplies(corner).rstrip("\n"),
        "vc2p c2p 0 0",
        f"xcell vss vdd iovss iovdd c2p pad {cell}",
        ".control",
    ]
    for state, c2p in (("low", 0.0), ("high", corner.vdd)):
        lines += [f"alter vc2p dc={c2p:g}", "op"]
        for supply in SUPPLIES:
            lines += [f"let {supply}_{state} = i(v{supply})", f"print {supply}_{state}"]
        lines += [f"let pad_{state} = v(pad)", f"print pad_{state}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# WAVEFORMS

@dataclasses.dataclass
class Wave:
    times: list
    c2p: list
    pad: list
    currents: dict
    c2p_current: list


def read_wave(folder):
    times, (c2p, pad, vdd, iovdd, c2p_current) = measure.read(pathlib.Path(folder) / WAVE_FILE, WAVE_NAMES)
    return Wave(times, c2p, pad, {"vdd": vdd, "iovdd": iovdd}, c2p_current)


def crossings(times, values, level, sense, begin, end):
    found = []
    for k in range(1, len(times)):
        low, high = values[k - 1], values[k]
        passes = low < level <= high if sense > 0 else low > level >= high
        if not passes:
            continue
        at = times[k - 1] + (level - low) / (high - low) * (times[k] - times[k - 1])
        if begin <= at < end:
            found.append(at)
    return found


def first_crossing(times, values, level, sense, begin, end, what):
    found = crossings(times, values, level, sense, begin, end)
    if not found:
        way = "rising" if sense > 0 else "falling"
        raise CharError(f"{what} never crosses {level:.4g} V {way} between {begin * 1e9:.4g} and {end * 1e9:.4g} ns")
    return found[0]


def value_at(times, values, at):
    for k in range(1, len(times)):
        if times[k] >= at:
            share = (at - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise CharError(f"the waveform ends at {times[-1] * 1e9:.4g} ns, before {at * 1e9:.4g} ns")


# Trapezoidal integral from begin to end, with both ends interpolated
def integral(times, values, begin, end):
    points = [(begin, value_at(times, values, begin))]
    points += [(t, v) for t, v in zip(times, values) if begin < t < end]
    points.append((end, value_at(times, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def windows(schedule, stop_ns):
    starts = [start for _, start in schedule] + [stop_ns]
    if any(b <= a for a, b in zip(starts, starts[1:])):
        raise CharError(f"edge starts {starts} ns do not run forward")
    return [(sense, starts[k] * 1e-9, starts[k + 1] * 1e-9) for k, (sense, _) in enumerate(schedule)]


# Delay and transition of each edge. Both searches start where c2p leaves
# its rail, so a pad that crosses before c2p does gives a negative delay.
def edges(wave, corner, schedule=SCHEDULE, stop_ns=STOP_NS):
    found = {}
    for sense, begin, end in windows(schedule, stop_ns):
        way = SENSES[sense]
        near, far = (SLEW_LOW, SLEW_HIGH) if way > 0 else (SLEW_HIGH, SLEW_LOW)
        start = first_crossing(wave.times, wave.c2p, corner.vdd * DELAY_SHARE, way, begin, end, f"c2p on its {sense}")
        middle = first_crossing(wave.times, wave.pad, corner.vddio * DELAY_SHARE, way, begin, end, f"pad on its {sense}")
        first = first_crossing(wave.times, wave.pad, corner.vddio * near, way, begin, end, f"pad on its {sense}")
        last = first_crossing(wave.times, wave.pad, corner.vddio * far, way, begin, end, f"pad on its {sense}")
        delay_ns, slew_ns = (middle - start) * 1e9, (last - first) * 1e9
        if delay_ns <= 0:
            raise CharError(f"{sense} delay {delay_ns:.4g} ns is not positive")
        if slew_ns <= 0:
            raise CharError(f"{sense} transition {slew_ns:.4g} ns is not positive")

        rail = corner.vddio if way > 0 else 0.0
        settled = value_at(wave.times, wave.pad, end)
        if abs(settled - rail) > SETTLE_SHARE * corner.vddio:
            raise CharError(f"pad ends its {sense} at {settled:.5g} V, not within {SETTLE_SHARE:g} of vddio of {rail:g} V")
        found[sense] = {"delay_ns": delay_ns, "transition_ns": slew_ns}
    if sorted(found) != sorted(SENSES):
        raise CharError(f"the schedule gives edges {sorted(found)}, not one rise and one fall")
    return found


# Energy of each edge from each supply, in pJ, less the leakage of the state
# it leaves the cell in and, where IOVDD charges the load, the load's CV2.
# ngspice counts the current a source delivers as negative.
def energies(wave, corner, load_pf, leakage_pw, schedule=SCHEDULE, stop_ns=STOP_NS):
    volts = {"iovdd": corner.vddio, "vdd": corner.vdd}
    found = {}
    for sense, begin, end in windows(schedule, stop_ns):
        for supply in SUPPLIES:
            drawn_pj = -integral(wave.times, wave.currents[supply], begin, end) * volts[supply] * 1e12
            leak_pj = leakage_pw[STATE_AFTER[sense]][supply] * (end - begin)
            load_pj = load_pf * corner.vddio ** 2 if supply == "iovdd" and sense == "rise" else 0.0
            found[f"{sense}_power_{supply}"] = drawn_pj - leak_pj - load_pj
    return found


# Charge into c2p over each edge's window, over vdd
def pin_capacitance(wave, corner, schedule=SCHEDULE, stop_ns=STOP_NS):
    found = {}
    for sense, begin, end in windows(schedule, stop_ns):
        charge = -SENSES[sense] * integral(wave.times, wave.c2p_current, begin, end)
        farad = charge / corner.vdd
        if not farad > 0:
            raise CharError(f"c2p {sense} capacitance {farad * 1e12:.4g} pF is not positive")
        found[sense] = farad * 1e12
    return found


def leakage_names():
    return tuple(f"{kind}_{state}" for state in STATES for kind in (*SUPPLIES, "pad"))


# Supply power at the operating point of each state, in pW
def leakage(values, corner):
    values = spice.require(values, leakage_names())
    volts = {"iovdd": corner.vddio, "vdd": corner.vdd}
    found = {}
    for state in STATES:
        rail = corner.vddio if state == "high" else 0.0
        pad = values[f"pad_{state}"]
        if abs(pad - rail) > SETTLE_SHARE * corner.vddio:
            raise CharError(f"pad sits at {pad:.5g} V with c2p {state}, not within {SETTLE_SHARE:g} of vddio of {rail:g} V")
        found[state] = {}
        for supply in SUPPLIES:
            power_pw = -values[f"{supply}_{state}"] * volts[supply] * 1e12
            if not power_pw > 0:
                raise CharError(f"{supply} leakage {power_pw:.4g} pW with c2p {state} is not drawn from the supply")
            found[state][supply] = power_pw
    return found


# JOBS

def key(cell, corner, transition_ns, load_pf):
    return f"tran_{cell}_{corner}_{transition_ns:g}ns_{load_pf:g}pf"


def leakage_key(cell, corner):
    return f"leakage_{cell}_{corner}"


def ngspice_names():
    return tuple(f"{name}_ngspice" for name in TIMING_TABLES)


def cell_jobs(cell, corner, models):
    deck = leakage_deck(f"{cell} extracted, operating point with c2p low and high", models, cell, corner)
    jobs = [timing.Job(leakage_key(cell, corner.name), deck, leakage_names())]

    # heaviest loads first, since they run longest
    for load in reversed(LOADS_PF):
        for transition in TRANSITIONS_NS:
            title = f"{cell} extracted, c2p ramp of {transition:g} ns 10% to 90%, {load:g} pF"
            deck = transient_deck(title, models, cell, corner, transition, load)
            jobs.append(timing.Job(key(cell, corner.name, transition, load), deck, ngspice_names()))
    return jobs


def plan_corner(corner, cells=CELLS, extracted_folder=timing.EXTRACTED):
    jobs = []
    for cell in cells:
        models = spice.corner_lib_lines(corner.name) + timing.extracted(cell, extracted_folder)
        jobs += cell_jobs(cell, corner, models)
    return jobs


# Drive current of each cell, the grade in cells.toml
def grades(cells, path=REPOSITORY / "cells.toml"):
    table = netlist.load(path)
    found = {}
    for cell in cells:
        grade = netlist.find_cell(table, cell).get("grade_ma")
        if not isinstance(grade, (int, float)) or not grade > 0:
            raise CharError(f"{path} gives {cell} no grade_ma")
        found[cell] = grade
    return found


# TABLES

def grid(read):
    return [[read(transition, load) for load in LOADS_PF] for transition in TRANSITIONS_NS]


def cell_tables(cell, corner, folder, leaks):
    points = {}
    for transition in TRANSITIONS_NS:
        for load in LOADS_PF:
            run = pathlib.Path(folder) / key(cell, corner.name, transition, load)
            try:
                wave = read_wave(run)
                found = edges(wave, corner)
                figures = energies(wave, corner, load, leaks)
                figures.update({f"{sense}_capacitance": value for sense, value in pin_capacitance(wave, corner).items()})
            except (CharError, measure.MeasureError) as error:
                raise CharError(f"{run.name}: {error}") from None
            for sense, (delay_name, slew_name) in DELAY_NAMES.items():
                figures[delay_name] = found[sense]["delay_ns"]
                figures[slew_name] = found[sense]["transition_ns"]
            points[(transition, load)] = figures
    names = (*TIMING_TABLES, *(f"{sense}_power_{supply}" for supply in SUPPLIES for sense in SENSES),
             "rise_capacitance", "fall_capacitance")
    return {name: grid(lambda transition, load, name=name: points[(transition, load)][name]) for name in names}


# CHECKS

# Every delay and transition must grow with the load along each row
def judge_monotonic(cell, tables):
    problems = []
    for name in TIMING_TABLES:
        for transition, row in zip(TRANSITIONS_NS, tables[name]):
            for k in range(1, len(row)):
                if not row[k] > row[k - 1]:
                    problems.append(f"{cell} {name} at {transition:g} ns: {row[k]:.5g} ns at {LOADS_PF[k]:g} pF "
                                    f"does not exceed {row[k - 1]:.5g} ns at {LOADS_PF[k - 1]:g} pF")
    return problems


def judge_ngspice(cell, corner, tables, results):
    problems = []
    for row, transition in enumerate(TRANSITIONS_NS):
        for column, load in enumerate(LOADS_PF):
            values = results[key(cell, corner.name, transition, load)]
            for name in TIMING_TABLES:
                label = f"{cell} {corner.name} {name} at {transition:g} ns and {load:g} pF over ngspice's"
                problems += beside.judge_agreement(label, tables[name][row][column], values[f"{name}_ngspice"] * 1e9,
                                                   beside.NGSPICE_AGREEMENT)
    return problems


# RESULTS

def corner_results(corner, drive_ma, results, folder):
    row, column = TRANSITIONS_NS.index(READ_POINT[0]), LOADS_PF.index(READ_POINT[1])
    found = {"corner": dataclasses.asdict(corner), "transitions_ns": list(TRANSITIONS_NS), "loads_pf": list(LOADS_PF),
             "read_point": {"transition_ns": READ_POINT[0], "load_pf": READ_POINT[1]}, "cells": {}}
    problems = []
    for cell, grade in drive_ma.items():
        leaks = leakage(results[leakage_key(cell, corner.name)], corner)
        tables = cell_tables(cell, corner, folder, leaks)
        problems += judge_monotonic(cell, tables)
        problems += judge_ngspice(cell, corner, tables, results)
        capacitance = {sense: tables[f"{sense}_capacitance"][row][column] for sense in SENSES}
        found["cells"][cell] = {
            "drive_current_ma": grade,
            "tables": tables,
            "capacitance_pf": capacitance,
            "leakage_pw": leaks,
        }
    return found, problems


# REPORT

def report_lines(found):
    corner = found["corner"]["name"]
    row = TRANSITIONS_NS.index(READ_POINT[0])
    column = LOADS_PF.index(READ_POINT[1])
    point = f"{READ_POINT[0]:g}ns_{READ_POINT[1]:g}pf"
    lines = []
    for cell, values in found["cells"].items():
        prefix = f"{cell}.{corner}"
        for name, table in values["tables"].items():
            if not name.endswith("_capacitance"):
                lines.append(f"{prefix}.{name}.{point} = {table[row][column]:.5g}")
        for sense, value in values["capacitance_pf"].items():
            spread = [entry for table_row in values["tables"][f"{sense}_capacitance"] for entry in table_row]
            lines += [f"{prefix}.c2p_{sense}_capacitance_pf.{point} = {value:.5g}",
                      f"{prefix}.c2p_{sense}_capacitance_pf.least = {min(spread):.5g}",
                      f"{prefix}.c2p_{sense}_capacitance_pf.greatest = {max(spread):.5g}"]
        for state, supplies in values["leakage_pw"].items():
            lines += [f"{prefix}.leakage_pw.{state}.{supply} = {value:.5g}" for supply, value in supplies.items()]
    lines += [f"{corner}.ngspice_runs = {found['ngspice_runs']}", f"{corner}.ngspice_cpu_s = {found['ngspice_cpu_s']:.1f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rota.char.characterise")
    parser.add_argument("--out", type=pathlib.Path, default=RUN_FOLDER, help="run folders, CORNER.json and report.txt")
    parser.add_argument("--extracted", type=pathlib.Path, default=timing.EXTRACTED)
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)

    lines, problems, written = [], [], {}
    try:
        found_corners = timing.corners()
        drive_ma = grades(CELLS)
        planned = {name: plan_corner(found_corners[name], CELLS, arguments.extracted) for name in CORNERS}
        jobs = [job for corner_jobs in planned.values() for job in corner_jobs]
        began = time.monotonic()
        results = timing.run_all(jobs, arguments.out, arguments.workers)
        wall_s = time.monotonic() - began
        for name in CORNERS:
            found, corner_problems = corner_results(found_corners[name], drive_ma, results, arguments.out)
            found["ngspice_runs"] = len(planned[name])
            found["ngspice_cpu_s"] = sum(spice.cpu_seconds(arguments.out / job.key) for job in planned[name])
            lines += report_lines(found)
            problems += corner_problems
            written[name] = found
        lines += [f"ngspice_workers = {arguments.workers or 'nproc'}", f"wall_s = {wall_s:.1f}"]
    except (CharError, timing.TimingError, spice.SpiceError, measure.MeasureError, netlist.NetlistError, beside.BesideError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1

    # A run with a problem leaves no results for the Liberty writer
    for name, found in written.items():
        path = arguments.out / f"{name}.json"
        if problems:
            path.unlink(missing_ok=True)
        else:
            path.write_text(json.dumps(found, indent=1) + "\n")
    return timing.finish(arguments.out, lines, problems, "check failed")


if __name__ == "__main__":
    sys.exit(main())
