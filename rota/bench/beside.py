import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import sys

from rota import netlist, sizing, spice, timing
from rota.bench import decks, figures, measure

REPOSITORY = netlist.REPOSITORY
RUN_FOLDER = REPOSITORY / "build" / "bench"
EXTRACTED = timing.EXTRACTED

# The kit's cell gets the tri-state and drive decks. ngspice 45 does not
# finish the ESD decks on it (doc/esd.rst), so those are left out.
KIT_CELL = "sg13g2_IOPadOut4mA"
# With c2p low the kit drives its ngate high, so its PMOS gate is the only
# one held off, as our undriven fingers are
KIT_OFF_GATES = {"p": "pgate"}
KIT_BENCHES = ("tri", "drive")

# The own check that stands in for the row ramp_below_breakdown, which
# signoff cannot run (signoff/pending)
RAMP_RANGE = (0.7, 0.9)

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
def deck_job(key, deck_text, header, read, beside=False):
    def work(folder):
        output = spice.run(prepared(deck_text, header), folder)
        values = read(folder, output)
        values.update({name: value for name, value in spice.measures(output).items() if name.endswith("_ngspice")})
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


def plan_jobs(found_corners, extracted_folder=EXTRACTED):
    finger = decks.template()["finger"]
    jobs = []
    # our cell at tt, with the ESD tail at the fine step throughout, first
    # because these are the longest runs
    tt = found_corners["tt"]
    ours = header(tt, spice.corner_lib_lines(tt.name) + timing.extracted(FINE_CELL, extracted_folder))
    for mode, (_, _, kind) in decks.MODES.items():
        deck_text = decks.esd_deck(FINE_CELL, mode, decks.OUR_GATES[kind], finger, fine_throughout=True)
        jobs.append(deck_job(f"fine_{mode}_tt", deck_text, ours, lambda folder, output, mode=mode: figures.esd(folder, mode)))
    jobs.append(deck_job("tri_tt", decks.tri_deck(FINE_CELL, decks.OUR_GATES, finger), ours, lambda folder, output: figures.tri(folder)))

    for corner in found_corners.values():
        models = spice.corner_lib_lines(corner.name)
        kit = header(corner, spice.kit_io_lines(corner.name))
        jobs.append(deck_job(f"models_{corner.name}", decks.models_deck(finger), header(corner, models),
                             lambda folder, output: figures.models(folder)))
        jobs.append(deck_job(f"kit_tri_{corner.name}", decks.tri_deck(KIT_CELL, KIT_OFF_GATES, finger), kit,
                             lambda folder, output: figures.tri(folder, tuple(KIT_OFF_GATES)), beside=True))
        jobs.append(deck_job(f"kit_drive_{corner.name}", decks.drive_deck(KIT_CELL), kit, drive_values, beside=True))

        # every ESD bench of signoff, for its CPU time, which signoff does not report
        for bench, cell, mode, ramp in decks.esd_benches():
            text = header(corner, models + timing.extracted(cell, extracted_folder))
            deck_text = decks.esd_deck(cell, mode, decks.OUR_GATES[decks.MODES[mode][2]], finger, ramp=ramp)
            share = ramp[0] if ramp else None
            jobs.append(deck_job(f"esd_{bench}_{corner.name}", deck_text, text,
                                 lambda folder, output, mode=mode, share=share: figures.esd(folder, mode, share=share)))

    # drive against one finger and the square-law hand estimate
    slow = found_corners[DRIVE_CORNER]
    for cell in decks.output_cells():
        text = header(slow, spice.corner_lib_lines(slow.name) + timing.extracted(cell, extracted_folder))
        jobs.append(deck_job(f"drive_{cell}_{slow.name}", decks.drive_deck(cell), text, drive_values))
    jobs.append(Job("finger", lambda folder: dict(zip(("nmos_ma", "pmos_ma"), sizing.finger_currents(finger, folder)))))
    jobs.append(Job("hand", lambda folder: sizing.hand_estimate(finger, folder)))
    return jobs


# JUDGEMENTS

def judge_ramp(ratio, corner, limits=RAMP_RANGE):
    low, high = limits
    if not low <= ratio <= high:
        return [f"models.{corner}: the ramp is {ratio:.4f} of the lower BV, outside {low} to {high}"]
    return []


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


# CPU time of signoff's ESD benches, the plain 8.0 V ramp apart from the
# ends of the ramp range, as the plan's budget counts them
def budget_lines(results, found_corners):
    lines = []
    totals = {"plain": [], "ramp_ends": []}
    for bench, cell, mode, ramp in decks.esd_benches():
        for corner in found_corners.values():
            values = results[f"esd_{bench}_{corner.name}"]
            lines += value_lines(f"esd.{bench}.{corner.name}", values)
            totals["ramp_ends" if ramp else "plain"].append(values["cpu_s"])
    for group, seconds in totals.items():
        lines += [f"budget.esd_{group}.runs = {len(seconds)}", f"budget.esd_{group}.cpu_min = {sum(seconds) / 60:.3f}"]
    return lines


def cross_checks(results, found_corners):
    checks = []
    for corner in found_corners.values():
        models = results[f"models_{corner.name}"]
        for kind in "np":
            prefix = f"models.{corner.name}"
            # the PMOS sweeps run negative
            checks.append((f"{prefix}.vth_{kind} over ngspice's", models[f"vth_{kind}"], abs(models[f"vth_{kind}_ngspice"]), NGSPICE_AGREEMENT))
            checks.append((f"{prefix}.bv_{kind} over ngspice's", models[f"bv_{kind}"], abs(models[f"bv_{kind}_ngspice"]), NGSPICE_AGREEMENT))
            checks.append((f"{prefix}.vth_gm_{kind} over vth_{kind}", models[f"vth_gm_{kind}"], models[f"vth_{kind}"], VTH_AGREEMENT))
    tt = found_corners["tt"]
    for mode in decks.MODES:
        coarse, fine = results[f"esd_{mode}_{decks.short(FINE_CELL)}_tt"], results[f"fine_{mode}_tt"]
        checks.append((f"tail.{FINE_CELL}.{mode}.tt turn-on, coarse over fine", coarse["turn_on_ns"], fine["turn_on_ns"], FINE_AGREEMENT))
        checks.append((f"tail.{FINE_CELL}.{mode}.tt peak over ngspice's", coarse["peak_v"], coarse["drive_max_ngspice"], NGSPICE_AGREEMENT))
    # overdrive against ngspice's peak less the models bench's Vth
    for mode, (_, _, kind) in decks.MODES.items():
        low = results[f"esd_{mode}low_{decks.short(FINE_CELL)}_tt"]
        reading = low["drive_max_ngspice"] - results["models_tt"][f"vth_{kind}"]
        checks.append((f"esd.{mode}low_{decks.short(FINE_CELL)}.tt overdrive over the hand reading", low["overdrive_v"], reading, NGSPICE_AGREEMENT))
    tri = results["tri_tt"]
    checks.append((f"tri.{FINE_CELL}.tt pad high over ngspice's", tri["pad_high"] * tt.vddio, tri["pad_max_ngspice"], NGSPICE_AGREEMENT))
    for kind in "np":
        checks.append((f"tri.{FINE_CELL}.tt peak {kind} over ngspice's", tri[f"peak_{kind}_v"], tri[f"drive_{kind}_max_ngspice"], NGSPICE_AGREEMENT))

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
        models = results[f"models_{corner.name}"]
        lines += value_lines(f"models.{corner.name}", models)
        problems += judge_ramp(models["ramp_to_bv"], corner.name)
        for bench in KIT_BENCHES:
            lines += value_lines(f"kit.{KIT_CELL}.{bench}.{corner.name}", results[f"kit_{bench}_{corner.name}"])
    for key in [f"fine_{mode}_tt" for mode in decks.MODES] + ["tri_tt"]:
        lines += value_lines(f"{FINE_CELL}.{key}", results[key])
    lines += budget_lines(results, found_corners)
    for cell in decks.output_cells():
        lines += value_lines(f"drive.{cell}.{DRIVE_CORNER}", results[f"drive_{cell}_{DRIVE_CORNER}"])
    lines += value_lines(f"drive.finger.{DRIVE_CORNER}", results["finger"])
    lines += value_lines(f"drive.hand.{DRIVE_CORNER}", {f"{kind}mos_finger_ma": results["hand"][f"{kind}mos_finger_ma"] for kind in "np"})

    for name, value, reference, tolerance in cross_checks(results, found_corners):
        lines.append(f"check.{name} = {value / reference:.5f}")
        problems += judge_agreement(name, value, reference, tolerance)
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rota.bench.beside")
    parser.add_argument("--out", type=pathlib.Path, default=RUN_FOLDER, help="run folders and report.txt")
    parser.add_argument("--extracted", type=pathlib.Path, default=EXTRACTED)
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)
    try:
        found = timing.corners()
        results = run_jobs(plan_jobs(found, arguments.extracted), arguments.out, arguments.workers)
        lines, problems = report(results, found)
    except (BesideError, timing.TimingError, spice.SpiceError, netlist.NetlistError) as error:
        print(f"bench run failed: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    (arguments.out / "report.txt").write_text(text)
    print(text, end="")
    for problem in problems:
        print(f"check failed: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
