import argparse
import math
import pathlib
import re
import sys
import tomllib

from rota import spice

REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
RUN_FOLDER = REPOSITORY / "build" / "sizing"

GRADES_MA = (2, 4, 8, 12, 24)
TOP_GRADE_MA = 24
REWRITTEN_GRADE_MA = 2
MARGIN = 1.1
CORNER = "ss"
TEMPERATURE_C = 125
VDD = 1.08
IOVDD = 3.0
VOL = 0.4
VOH = 2.4

# The kit's output cells that ours replace, run on the same bench
KIT_CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA")

# Vth rule of the plan, 100 nA times W/L at 0.1 V drain-source
VTH_CURRENT_A = 100e-9
VTH_DRAIN_V = 0.1
LOW_DRAIN_V = 0.05

# A current computed as exactly grade * margin / n still gives n fingers
RELATIVE_SLACK = 1e-9


# COUNTS

def driven_count(finger_ma, grade_ma):
    if not (math.isfinite(finger_ma) and finger_ma > 0):
        raise ValueError(f"finger current {finger_ma!r} mA is not a positive number")
    return math.ceil(MARGIN * grade_ma / finger_ma * (1 - RELATIVE_SLACK))


def total_count(top_driven):
    # 25% headroom in integers, so 1.25 * n is rounded up without float error
    return -(-5 * top_driven // 4)


def plan(nmos_ma, pmos_ma):
    driven = {grade: (driven_count(nmos_ma, grade), driven_count(pmos_ma, grade)) for grade in GRADES_MA}
    nmos_top, pmos_top = driven[TOP_GRADE_MA]
    return {"driven": driven, "total": (total_count(nmos_top), total_count(pmos_top))}


def report_lines(nmos_ma, pmos_ma, sizes):
    lines = [f"nmos_finger_ma = {nmos_ma:.6g}", f"pmos_finger_ma = {pmos_ma:.6g}"]
    for grade, (nmos, pmos) in sizes["driven"].items():
        lines.append(f"nmos_driven_{grade}ma = {nmos}")
        lines.append(f"pmos_driven_{grade}ma = {pmos}")
    lines.append(f"nmos_total = {sizes['total'][0]}")
    lines.append(f"pmos_total = {sizes['total'][1]}")
    return lines


# SIMULATION

def finger_line(name, drain, gate, source, device, w_um, l_um):
    return f"x{name} {drain} {gate} {source} {source} {device} w={w_um:g}u l={l_um:g}u ng=1 m=1\n"


def deck_header(title):
    return f"* {title}\n" + spice.corner_lib_lines(CORNER) + f".temp {TEMPERATURE_C}\n"


def finger_deck(finger):
    return (
        deck_header("output finger drive at the slow corner")
        + f"vdn dn 0 {VOL}\n"
        + f"vgn gn 0 {IOVDD}\n"
        + finger_line("n", "dn", "gn", "0", finger["nmos"], finger["w"], finger["l"])
        + f"vsp sp 0 {IOVDD}\n"
        + "vgp gp 0 0\n"
        + f"vdp dp 0 {VOH}\n"
        + finger_line("p", "dp", "gp", "sp", finger["pmos"], finger["w"], finger["l"])
        + ".control\n"
        + "op\n"
        + "let nmos_finger_ma = -i(vdn) * 1000\n"
        + "let pmos_finger_ma = i(vdp) * 1000\n"
        + "print nmos_finger_ma pmos_finger_ma\n"
        + ".endc\n"
        + ".end\n"
    )


def positive_currents(deck, folder, names):
    output = spice.run(deck, folder, timeout_s=120)
    values = spice.require(spice.measures(output), names)
    for name, value in values.items():
        if value <= 0:
            raise spice.SpiceError(f"{name} = {value} is not a positive current")
    return tuple(values[name] for name in names)


def finger_currents(finger, folder):
    return positive_currents(finger_deck(finger), folder, ("nmos_finger_ma", "pmos_finger_ma"))


# BESIDE THE KIT

def kit_deck(cell):
    return (
        f"* {cell} drive at the slow corner\n"
        + spice.kit_io_lines(CORNER)
        + f".temp {TEMPERATURE_C}\n"
        + "vvss vss 0 0\n"
        + f"vvdd vdd 0 {VDD}\n"
        + "viovss iovss 0 0\n"
        + f"viovdd iovdd 0 {IOVDD}\n"
        + "vc2p c2p 0 0\n"
        + f"vpad pad 0 {VOL}\n"
        + f"xcell vss vdd iovss iovdd c2p pad {cell}\n"
        + ".control\n"
        + "op\n"
        + "let sink_ma = -i(vpad) * 1000\n"
        + "print sink_ma\n"
        + f"alter vc2p dc={VDD}\n"
        + f"alter vpad dc={VOH}\n"
        + "op\n"
        + "let source_ma = i(vpad) * 1000\n"
        + "print source_ma\n"
        + ".endc\n"
        + ".end\n"
    )


def kit_drive(cell, folder):
    return positive_currents(kit_deck(cell), folder, ("sink_ma", "source_ma"))


# HAND ESTIMATE

# Vth comes from the constant-current rule and k' from the drain current at
# 50 mV drain bias and full gate drive, both from their own small ngspice run.
# The estimate then carries that conductance to the output levels in the
# square law, I = k' (W/L) ((Vgs - Vth) Vds - Vds^2 / 2).
# The instances are written out here and not by finger_line, so that a sizing
# error in the finger deck shows up as a mismatch with the estimate.
def extraction_deck(finger):
    threshold_a = VTH_CURRENT_A * finger["w"] / finger["l"]
    return (
        deck_header("square-law parameters at the slow corner")
        + f"vdn dn 0 {VTH_DRAIN_V}\n"
        + "vgn gn 0 0\n"
        + f"xn dn gn 0 0 {finger['nmos']} w={finger['w']:g}u l={finger['l']:g}u ng=1 m=1\n"
        + f"vsp sp 0 {IOVDD}\n"
        + f"vgp gp 0 {IOVDD}\n"
        + f"vdp dp 0 {IOVDD - VTH_DRAIN_V:g}\n"
        + f"xp dp gp sp sp {finger['pmos']} w={finger['w']:g}u l={finger['l']:g}u ng=1 m=1\n"
        + ".control\n"
        + f"dc vgn 0 {IOVDD} 1m\n"
        + "let idn = -i(vdn)\n"
        + f"meas dc nmos_vth_gate when idn={threshold_a:.6e}\n"
        + f"dc vgp {IOVDD} 0 -1m\n"
        + "let idp = i(vdp)\n"
        + f"meas dc pmos_vth_gate when idp={threshold_a:.6e}\n"
        + f"alter vgn dc={IOVDD}\n"
        + f"alter vdn dc={LOW_DRAIN_V}\n"
        + "alter vgp dc=0\n"
        + f"alter vdp dc={IOVDD - LOW_DRAIN_V:g}\n"
        + "op\n"
        + "let nmos_low_drain_ma = -i(vdn) * 1000\n"
        + "let pmos_low_drain_ma = i(vdp) * 1000\n"
        + "print nmos_low_drain_ma pmos_low_drain_ma\n"
        + ".endc\n"
        + ".end\n"
    )


def square_law_ma(k_ma, overdrive, drain):
    return k_ma * (overdrive * drain - drain * drain / 2)


def hand_estimate(finger, folder):
    output = spice.run(extraction_deck(finger), folder, timeout_s=120)
    values = spice.require(
        spice.measures(output),
        ("nmos_vth_gate", "pmos_vth_gate", "nmos_low_drain_ma", "pmos_low_drain_ma"),
    )
    nmos_vth = values["nmos_vth_gate"]
    pmos_vth = IOVDD - values["pmos_vth_gate"]
    overdrive_n = IOVDD - nmos_vth
    overdrive_p = IOVDD - pmos_vth

    # k' times W/L, in mA/V^2
    nmos_k = values["nmos_low_drain_ma"] / square_law_ma(1.0, overdrive_n, LOW_DRAIN_V)
    pmos_k = values["pmos_low_drain_ma"] / square_law_ma(1.0, overdrive_p, LOW_DRAIN_V)

    return {
        "nmos_vth": nmos_vth,
        "pmos_vth": pmos_vth,
        "nmos_k_ma": nmos_k,
        "pmos_k_ma": pmos_k,
        "nmos_finger_ma": square_law_ma(nmos_k, overdrive_n, VOL),
        "pmos_finger_ma": square_law_ma(pmos_k, overdrive_p, IOVDD - VOH),
    }


# FILE EDITS

def header(line):
    stripped = line.split("#", 1)[0].strip()
    return stripped if stripped.startswith("[") else None


def replace_integer(line, key, value):
    match = re.match(rf"^(\s*{re.escape(key)}\s*=\s*)(\d+)(.*)$", line, re.DOTALL)
    if not match:
        return None
    return f"{match.group(1)}{value}{match.group(3)}"


def rewrite_keys(lines, keys, where):
    found = set()
    for index, line in enumerate(lines):
        for key, value in keys.items():
            replaced = replace_integer(line, key, value)
            if replaced is not None:
                lines[index] = replaced
                found.add(key)
    missing = [key for key in keys if key not in found]
    if missing:
        raise ValueError(f"{where} has no integer " + ", ".join(missing))


def rewrite_template(text, nmos, pmos):
    lines = text.splitlines(keepends=True)
    start = next((index for index, line in enumerate(lines) if header(line) == "[fingers]"), None)
    if start is None:
        raise ValueError("template.toml has no [fingers] table")
    end = next((index for index in range(start + 1, len(lines)) if header(lines[index])), len(lines))
    block = lines[start + 1:end]
    rewrite_keys(block, {"nmos": nmos, "pmos": pmos}, "template.toml [fingers]")
    return "".join(lines[:start + 1] + block + lines[end:])


def rewrite_cells(text, grade_ma, nmos, pmos):
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if header(line)]
    touched = 0
    for position, start in enumerate(starts):
        if header(lines[start]) != "[[cell]]":
            continue
        end = starts[position + 1] if position + 1 < len(starts) else len(lines)
        block = lines[start + 1:end]
        cell = tomllib.loads("".join(block))
        if cell.get("grade_ma") != grade_ma:
            continue
        rewrite_keys(block, {"nmos_driven": nmos, "pmos_driven": pmos}, f"cells.toml cell {cell.get('name')}")
        lines[start + 1:end] = block
        touched += 1
    if touched == 0:
        raise ValueError(f"cells.toml has no cell with grade_ma = {grade_ma}")
    return "".join(lines)


def differences(template_text, cells_text, sizes):
    found = []
    fingers = tomllib.loads(template_text).get("fingers", {})
    for index, key in enumerate(("nmos", "pmos")):
        wanted = sizes["total"][index]
        if fingers.get(key) != wanted:
            found.append(f"template.toml [fingers] {key} is {fingers.get(key)}, sizing gives {wanted}")
    nmos, pmos = sizes["driven"][REWRITTEN_GRADE_MA]
    for cell in tomllib.loads(cells_text).get("cell", []):
        if cell.get("grade_ma") != REWRITTEN_GRADE_MA:
            continue
        for key, wanted in (("nmos_driven", nmos), ("pmos_driven", pmos)):
            if cell.get(key) != wanted:
                found.append(f"cells.toml {cell.get('name')} {key} is {cell.get(key)}, sizing gives {wanted}")
    return found


def update_files(template_path, cells_path, sizes, check=False):
    template_text = template_path.read_text()
    cells_text = cells_path.read_text()
    nmos_total, pmos_total = sizes["total"]
    nmos, pmos = sizes["driven"][REWRITTEN_GRADE_MA]
    new_template = rewrite_template(template_text, nmos_total, pmos_total)
    new_cells = rewrite_cells(cells_text, REWRITTEN_GRADE_MA, nmos, pmos)

    # Parse the rewritten text back, so a missed line cannot pass unseen
    left = differences(new_template, new_cells, sizes)
    if left:
        raise ValueError("rewrite did not take: " + "; ".join(left))

    if check:
        return differences(template_text, cells_text, sizes)
    template_path.write_text(new_template)
    cells_path.write_text(new_cells)
    return []


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rota.sizing")
    parser.add_argument("--check", action="store_true", help="compare the files with the run, write nothing")
    arguments = parser.parse_args(argv)

    template_path = REPOSITORY / "template.toml"
    cells_path = REPOSITORY / "cells.toml"
    finger = tomllib.loads(template_path.read_text()).get("finger", {})
    missing = [key for key in ("nmos", "pmos", "w", "l") if key not in finger]
    if missing:
        print("template.toml [finger] lacks " + ", ".join(missing), file=sys.stderr)
        return 1

    try:
        nmos_ma, pmos_ma = finger_currents(finger, RUN_FOLDER / f"finger_{CORNER}")
        sizes = plan(nmos_ma, pmos_ma)
    except (spice.SpiceError, ValueError) as error:
        print(f"sizing run failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(nmos_ma, pmos_ma, sizes)))

    try:
        for cell in KIT_CELLS:
            sink, source = kit_drive(cell, RUN_FOLDER / f"kit_{cell}")
            print(f"{cell}_sink_ma = {sink:.4g}")
            print(f"{cell}_source_ma = {source:.4g}")
    except spice.SpiceError as error:
        print(f"kit drive run failed: {error}", file=sys.stderr)
        return 1

    try:
        found = update_files(template_path, cells_path, sizes, check=arguments.check)
    except ValueError as error:
        print(f"sizing cannot edit the files: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(line, file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
