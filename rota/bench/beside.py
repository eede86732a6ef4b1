import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import sys

from rota import netlist, sizing, spice
from rota.bench import decks, figures, measure, timing

REPOSITORY = netlist.REPOSITORY
RUN_FOLDER = REPOSITORY / "build" / "bench"
# signoff leaves each bench's run in spec/BENCH/CORNER
SIGNOFF_SPEC = REPOSITORY / "build" / "signoff" / "rota" / "spec"

# The kit's cell gets the tri-state and drive decks. ngspice 45 does not
# finish the ESD decks on it (doc/esd.rst), so those are left out.
KIT_CELL = "sg13g2_IOPadOut4mA"
# With c2p low the kit drives its ngate high, so its PMOS gate is the only
# one held off, as our undriven fingers are
KIT_OFF_GATES = {"p": "pgate"}
KIT_BENCHES = ("tri", "drive")

# CROSS-CHECKS
FINE_CELL = "rota_out2_dfg"
FINE_AGREEMENT = 0.01
NGSPICE_AGREEMENT = 0.01
VTH_AGREEMENT = 0.2
FINGER_AGREEMENT = 0.01
HAND_AGREEMENT = 0.1
DRIVE_CORNER = sizing.CORNER


class BesideError(Exception):
    pass


# RUNS

# A job of the kit's cell is beside ours and judges nothing, so its failure
# goes into the report instead of ending the run
@dataclasses.dataclass
class Job:
    key: str
    work: object
    beside: bool = False


# The decks measure some figures in ngspice too, under names that end in
# _ngspice, and these come along for the cross-checks
def ngspice_values(output):
    return {name: value for name, value in spice.measures(output).items() if name.endswith("_ngspice")}


def deck_job(key, deck_text, header, read, beside=False):
    def work(folder):
        output = spice.run(prepared(deck_text, header), folder)
        values = read(folder, output)
        values.update(ngspice_values(output))
        values["cpu_s"] = spice.cpu_seconds(folder)
        return values
    return Job(key, work, beside)


# The deck's own first line stays its title
def prepared(deck_text, header):
    title, rest = deck_text.split("\n", 1)
    return f"{title}\n{header.rstrip()}\n{rest}"


def header(corner, models):
    return f"{models}.temp {corner.temp:g}\n.param vdd={corner.vdd:g} vddio={corner.vddio:g}\n"


def run_jobs(jobs, folder, workers=None):
    results = {}

    def one(job):
        try:
            return job.key, job.work(pathlib.Path(folder) / job.key)
        except (spice.SpiceError, measure.MeasureError, figures.BenchError) as error:
            if not job.beside:
                raise BesideError(f"{job.key}: {error}") from None
            return job.key, {"failed": [line for line in str(error).splitlines() if line.strip()]}

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        for key, values in pool.map(one, jobs):
            results[key] = values
    return results


def drive_values(folder, output):
    return spice.require(spice.measures(output), ("iol_ma", "ioh_ma"))


def plan_jobs(found_corners, spec=SIGNOFF_SPEC):
    finger = decks.template()["finger"]
    jobs = []
    # our cell at tt with the ESD tail at the fine step throughout, on the
    # netlist of signoff's own run, first because these are the longest runs
    tt = found_corners["tt"]
    for mode, (_, _, kind) in decks.MODES.items():
        folder, _ = signoff_run(f"{mode}_{decks.short(FINE_CELL)}", tt.name, spec)
        text = header(tt, spice.corner_lib_lines(tt.name) + f".include {folder / 'cells.spice'}\n")
        deck_text = decks.esd_deck(FINE_CELL, mode, decks.OUR_GATES[kind], finger, fine_throughout=True)
        jobs.append(deck_job(f"fine_{mode}_tt", deck_text, text, lambda folder, output, mode=mode: figures.esd(folder, mode)))

    for corner in found_corners.values():
        kit = header(corner, spice.kit_io_lines(corner.name))
        jobs.append(deck_job(f"models_{corner.name}", decks.models_deck(finger), header(corner, spice.corner_lib_lines(corner.name)),
                             lambda folder, output: figures.models(folder)))
        jobs.append(deck_job(f"kit_tri_{corner.name}", decks.tri_deck(KIT_CELL, KIT_OFF_GATES, finger), kit,
                             lambda folder, output: figures.tri(folder, tuple(KIT_OFF_GATES)), beside=True))
        jobs.append(deck_job(f"kit_drive_{corner.name}", decks.drive_deck(KIT_CELL), kit, drive_values, beside=True))

    # drive against one finger and the square-law hand estimate
    jobs.append(Job("finger", lambda folder: dict(zip(("nmos_ma", "pmos_ma"), sizing.finger_currents(finger, folder)))))
    jobs.append(Job("hand", lambda folder: sizing.hand_estimate(finger, folder)))
    return jobs


# SIGNOFF'S RUNS

# The cross-checks read the runs that signoff's spec check leaves, so each
# deck of signoff runs once. A run that is not there fails the bench run.
def signoff_run(bench, corner, spec=SIGNOFF_SPEC):
    folder = pathlib.Path(spec) / bench / corner
    try:
        output = (folder / "run.log").read_text(errors="replace")
    except OSError:
        raise BesideError(f"signoff left no run of {bench} at {corner} in {folder}; `make signoff` runs it") from None
    return folder, output


def signoff_results(found_corners, spec=SIGNOFF_SPEC):
    results = {}
    for corner in found_corners.values():
        for bench, cell, mode, ramp in decks.esd_benches():
            folder, output = signoff_run(bench, corner.name, spec)
            values = figures.esd(folder, mode, share=ramp[0] if ramp else None)
            results[f"esd_{bench}_{corner.name}"] = {**values, **ngspice_values(output)}
        for cell in decks.output_cells():
            folder, output = signoff_run(f"tri_{decks.short(cell)}", corner.name, spec)
            results[f"tri_{cell}_{corner.name}"] = {**figures.tri(folder), **ngspice_values(output)}
            folder, output = signoff_run(f"drive_{decks.short(cell)}", corner.name, spec)
            results[f"drive_{cell}_{corner.name}"] = drive_values(folder, output)
    return results


# JUDGEMENTS

def judge_agreement(name, value, reference, tolerance):
    if not reference > 0:
        raise BesideError(f"{name}: reference {reference} is not positive")
    error = value / reference - 1
    if abs(error) > tolerance:
        return [f"{name}: {value:.5g} against {reference:.5g}, {100 * error:+.2f}% beyond {100 * tolerance:g}%"]
    return []


# REPORT

def value_lines(prefix, values):
    lines = []
    for name, value in values.items():
        if name == "failed":
            lines += [f"{prefix} failed: {line}" for line in value]
        else:
            lines.append(f"{prefix}.{name} = {value:.5g}")
    return lines


def cross_checks(results, found_corners):
    checks = []
    for corner in found_corners.values():
        models = results[f"models_{corner.name}"]
        prefix = f"models.{corner.name}"
        for kind in "np":
            # the PMOS sweeps run negative
            checks.append((f"{prefix}.vth_{kind} over ngspice's", models[f"vth_{kind}"], abs(models[f"vth_{kind}_ngspice"]), NGSPICE_AGREEMENT))
            checks.append((f"{prefix}.bv_{kind} over ngspice's", models[f"bv_{kind}"], abs(models[f"bv_{kind}_ngspice"]), NGSPICE_AGREEMENT))
            checks.append((f"{prefix}.vth_gm_{kind} over vth_{kind}", models[f"vth_gm_{kind}"], models[f"vth_{kind}"], VTH_AGREEMENT))

        # the row ramp_below_breakdown reads the BV that the PS deck sweeps
        # beside the cell, which the lone fingers of the models bench repeat
        ramp_bench = f"ps_{decks.short(FINE_CELL)}"
        stress = results[f"esd_{ramp_bench}_{corner.name}"]
        for figure in ("bv_n", "bv_p", "ramp_to_bv"):
            checks.append((f"esd.{ramp_bench}.{corner.name}.{figure} over the models bench", stress[figure], models[figure], NGSPICE_AGREEMENT))

        for bench, cell, mode, ramp in decks.esd_benches():
            values = results[f"esd_{bench}_{corner.name}"]
            checks.append((f"esd.{bench}.{corner.name} peak over ngspice's", values["peak_v"], values["drive_max_ngspice"], NGSPICE_AGREEMENT))

        # overdrive against ngspice's peak less the models bench's Vth
        for mode, (_, _, kind) in decks.MODES.items():
            low = results[f"esd_{mode}low_{decks.short(FINE_CELL)}_{corner.name}"]
            reading = low["drive_max_ngspice"] - models[f"vth_{kind}"]
            checks.append((f"esd.{mode}low_{decks.short(FINE_CELL)}.{corner.name} overdrive over the hand reading", low["overdrive_v"], reading, NGSPICE_AGREEMENT))

        for cell in decks.output_cells():
            tri = results[f"tri_{cell}_{corner.name}"]
            checks.append((f"tri.{cell}.{corner.name} pad high over ngspice's", tri["pad_high"] * corner.vddio, tri["pad_max_ngspice"], NGSPICE_AGREEMENT))
            for kind in "np":
                checks.append((f"tri.{cell}.{corner.name} peak {kind} over ngspice's", tri[f"peak_{kind}_v"], tri[f"drive_{kind}_max_ngspice"], NGSPICE_AGREEMENT))

    for mode in decks.MODES:
        coarse, fine = results[f"esd_{mode}_{decks.short(FINE_CELL)}_tt"], results[f"fine_{mode}_tt"]
        checks.append((f"tail.{FINE_CELL}.{mode}.tt turn-on, coarse over fine", coarse["turn_on_ns"], fine["turn_on_ns"], FINE_AGREEMENT))

    finger, hand = results["finger"], results["hand"]
    for cell in decks.output_cells():
        entry = netlist.find_cell(netlist.load(REPOSITORY / "cells.toml"), cell)
        drive = results[f"drive_{cell}_{DRIVE_CORNER}"]
        for figure, kind in (("iol_ma", "n"), ("ioh_ma", "p")):
            driven = entry[f"{kind}mos_driven"]
            name = f"drive.{cell}.{DRIVE_CORNER}.{figure}"
            checks.append((f"{name} over {driven} fingers", drive[figure], driven * finger[f"{kind}mos_ma"], FINGER_AGREEMENT))
            checks.append((f"{name} over the hand estimate", drive[figure], driven * hand[f"{kind}mos_finger_ma"], HAND_AGREEMENT))
    return checks


def report(results, found_corners):
    lines, problems = [], []
    for corner in found_corners.values():
        lines += value_lines(f"models.{corner.name}", results[f"models_{corner.name}"])
        for bench in KIT_BENCHES:
            lines += value_lines(f"kit.{KIT_CELL}.{bench}.{corner.name}", results[f"kit_{bench}_{corner.name}"])
        for cell in decks.output_cells():
            for bench in ("tri", "drive"):
                lines += value_lines(f"{bench}.{cell}.{corner.name}", results[f"{bench}_{cell}_{corner.name}"])
        for bench, *_ in decks.esd_benches():
            lines += value_lines(f"esd.{bench}.{corner.name}", results[f"esd_{bench}_{corner.name}"])
    for mode in decks.MODES:
        lines += value_lines(f"{FINE_CELL}.fine_{mode}_tt", results[f"fine_{mode}_tt"])
    lines += value_lines(f"drive.finger.{DRIVE_CORNER}", results["finger"])
    lines += value_lines(f"drive.hand.{DRIVE_CORNER}", {f"{kind}mos_finger_ma": results["hand"][f"{kind}mos_finger_ma"] for kind in "np"})

    for name, value, reference, tolerance in cross_checks(results, found_corners):
        lines.append(f"check.{name} = {value / reference:.5f}")
        problems += judge_agreement(name, value, reference, tolerance)
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rota.bench.beside")
    parser.add_argument("--out", type=pathlib.Path, default=RUN_FOLDER, help="run folders and report.txt")
    parser.add_argument("--signoff", type=pathlib.Path, default=SIGNOFF_SPEC, help="signoff's spec runs")
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)
    try:
        found = timing.corners()
        results = signoff_results(found, arguments.signoff)
        results.update(run_jobs(plan_jobs(found, arguments.signoff), arguments.out, arguments.workers))
        lines, problems = report(results, found)
    except (BesideError, timing.TimingError, spice.SpiceError, measure.MeasureError, figures.BenchError, netlist.NetlistError) as error:
        print(f"bench run failed: {error}", file=sys.stderr)
        return 1
    return timing.finish(arguments.out, lines, problems, "check failed")


if __name__ == "__main__":
    sys.exit(main())
