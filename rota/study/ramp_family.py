import argparse
import dataclasses
import math
import pathlib
import sys

from rota import netlist, spice
from rota.bench import timing
from rota.bench import beside, decks, figures

CELL = "rota_out2_dfg"
RUN_FOLDER = netlist.REPOSITORY / "build" / "study" / "ramp_family"

# THE FAMILY
SHARES = (0.70, 0.75, 0.80, 0.85, 0.90)
RISES_NS = (2.0, 5.0, 10.0)
CORNERS = ("tt", "ss")
CI_POINTS = tuple(decks.RAMPS.values())

# Both figures count toward turn-on, so the lower value is the worse one
JUDGED = ("turn_on_ns", "overdrive_v")
REPORTED = ("turn_on_ns", "overdrive_v", "ramp_v")
UNITS = {"turn_on_ns": "ns", "overdrive_v": "V"}


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    mode: str
    corner: str
    share: float
    rise_ns: float

    @property
    def key(self):
        return f"{self.mode}_{self.corner}_{self.share:.2f}_{self.rise_ns:g}ns"


def label(share, rise_ns):
    return f"share {share:.2f} rise {rise_ns:g} ns"


def family(corners=CORNERS):
    outside = [point for point in CI_POINTS if point[0] not in SHARES or point[1] not in RISES_NS]
    if outside:
        raise StudyError("the CI ramps " + ", ".join(label(*point) for point in outside) + " are not in the family")
    return [Point(mode, corner, share, rise_ns)
            for mode in decks.MODES for corner in corners for share in SHARES for rise_ns in RISES_NS]


# RUNS

# Every point is marked beside, so that run_jobs writes a failed run down and
# goes on with the rest. The report still fails on it.
def point_job(point, corner, models, finger):
    kind = decks.MODES[point.mode][2]
    deck_text = decks.esd_deck(CELL, point.mode, decks.OUR_GATES[kind], finger, ramp=(point.share, point.rise_ns))

    def read(folder, output):
        return figures.esd(folder, point.mode, finger, share=point.share)

    return beside.deck_job(point.key, deck_text, beside.header(corner, models), read, beside=True)


def plan_jobs(points, found_corners, extracted_folder=timing.EXTRACTED):
    finger = decks.template()["finger"]
    netlist_line = timing.extracted(CELL, extracted_folder)
    return [point_job(point, found_corners[point.corner], spice.corner_lib_lines(point.corner) + netlist_line, finger)
            for point in points]


# JUDGEMENT

def figure(values, name, where):
    if "failed" in values:
        raise StudyError(f"the run at {where} failed")
    if name not in values:
        raise StudyError(f"the run at {where} gave no {name}")
    if not math.isfinite(values[name]):
        raise StudyError(f"the run at {where} gave {name} = {values[name]}")
    return values[name]


# points maps (share, rise_ns) to the figures of one mode and corner
def bounds(points):
    missing = [label(*point) for point in CI_POINTS if point not in points]
    if missing:
        raise StudyError("no run at the CI ramp " + ", ".join(missing))
    return {name: min(figure(points[point], name, label(*point)) for point in CI_POINTS) for name in JUDGED}


@dataclasses.dataclass(frozen=True)
class Worse:
    share: float
    rise_ns: float
    name: str
    value: float
    bound: float


def worse_points(points):
    lesser = bounds(points)
    found = []
    for point, values in sorted(points.items()):
        if point in CI_POINTS:
            continue
        for name in JUDGED:
            value = figure(values, name, label(*point))
            if value < lesser[name]:
                found.append(Worse(*point, name, value, lesser[name]))
    return found


def verdict(mode, corner, points):
    prefix = f"verdict {mode} {corner}:"
    try:
        lesser = bounds(points)
        found = worse_points(points)
    except StudyError as error:
        return f"{prefix} undecided, {error}", False
    if not found:
        floors = " and ".join(f"{name} {lesser[name]:.5g} {UNITS[name]}" for name in JUDGED)
        return f"{prefix} no inner point is worse than the CI ramps, which give {floors}", True
    named = "; ".join(f"{label(w.share, w.rise_ns)} with {w.name} {w.value:.5g} {UNITS[w.name]} under {w.bound:.5g} {UNITS[w.name]}"
                      for w in found)
    return f"{prefix} {len(found)} figures of inner points are worse than the CI ramps, {named}", False


# REPORT

def point_line(point, values):
    head = f"mode={point.mode} corner={point.corner} share={point.share:.2f} rise_ns={point.rise_ns:g}"
    if "failed" in values:
        return f"{head} folder={point.key} failed: " + "; ".join(values["failed"]), False
    fields, complete = [], True
    for name in REPORTED:
        try:
            fields.append(f"{name}={figure(values, name, label(point.share, point.rise_ns)):.5g}")
        except StudyError:
            fields.append(f"{name}=missing")
            complete = False
    return f"{head} {' '.join(fields)} folder={point.key}", complete


def report(points, results):
    lines, passed = [], True
    for point in points:
        line, complete = point_line(point, results[point.key])
        lines.append(line)
        passed = passed and complete
    for mode in decks.MODES:
        for corner in dict.fromkeys(point.corner for point in points):
            group = {(p.share, p.rise_ns): results[p.key] for p in points if p.mode == mode and p.corner == corner}
            line, judged = verdict(mode, corner, group)
            lines.append(line)
            passed = passed and judged
    return lines, passed


def cell_text(values, name, places):
    if "failed" in values:
        return "failed"
    value = values.get(name)
    if value is None or not math.isfinite(value):
        return "missing"
    return f"{value:.{places}f}"


def list_table(points, results):
    header = ("mode", "corner", "height share", "rise, ns", "ramp, V", "turn-on, ns", "overdrive, V")
    rows = []
    for point in points:
        values = results[point.key]
        rows.append((point.mode.upper(), point.corner, f"{point.share:.2f}", f"{point.rise_ns:g}",
                     cell_text(values, "ramp_v", 2), cell_text(values, "turn_on_ns", 1), cell_text(values, "overdrive_v", 4)))
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in (header, *rows):
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rota.study.ramp_family")
    parser.add_argument("--out", type=pathlib.Path, default=RUN_FOLDER, help="run folders, report.txt and table.rst")
    parser.add_argument("--extracted", type=pathlib.Path, default=timing.EXTRACTED)
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)
    try:
        points = family()
        jobs = plan_jobs(points, timing.corners(), arguments.extracted)
        results = beside.run_jobs(jobs, arguments.out, arguments.workers)
    except (StudyError, beside.BesideError, timing.TimingError, spice.SpiceError, netlist.NetlistError) as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1

    lines, passed = report(points, results)
    table = list_table(points, results)
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "report.txt").write_text("\n".join(lines) + "\n")
    (arguments.out / "table.rst").write_text(table)
    print(table, end="")
    for line in lines:
        if line.startswith("verdict") or " failed: " in line or "=missing" in line:
            print(line, file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
