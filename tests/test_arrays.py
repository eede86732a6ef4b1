import copy
import dataclasses
import importlib.util
import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

from rota import arrays, netlist

ROOT = netlist.REPOSITORY
TEMPLATE = netlist.load(ROOT / "template.toml")
LIMITS = arrays.read_limits(TEMPLATE)
RULES = arrays.read_rules(TEMPLATE)
ARRAY = TEMPLATE["output_array"]
RING = TEMPLATE["guard_ring"]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TEMPLATE["kit"]["name"]

spec = importlib.util.spec_from_file_location("array_cells", ROOT / "tests" / "cases" / "array_cells.py")
array_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array_cells)

CLEAN = array_cells.clean(TEMPLATE)
INNER = "nmos inner ptap ring at 22.400 18.400 32.280 31.600"
OUTER = "nmos outer ntap ring at 20.300 16.300 34.380 33.700"
CELL = "cell rota_out2_dfg"


def most(length, size, space):
    count = 0
    while (count + 1) * size + count * space <= length:
        count += 1
    return count


# Full columns on a generated strip, counted cut by cut: Cont inside the
# Activ's enclosure, Via1 in the Metal1 endcaps and across the 0.9 um drain Metal1
FINGER = arrays.dbu(array_cells.FINGER)
CONTACTS = most(FINGER - 2 * RULES["Cnt_c"], RULES["Cnt_a"], RULES["Cnt_b"])
VIA1 = (most(FINGER - 2 * RULES["Cnt_c"] + 2 * RULES["M1_c1"] - 2 * RULES["V1_c1"], RULES["V1_a"], RULES["V1_b"])
        * most(arrays.dbu(array_cells.DRAIN_METAL) - 2 * RULES["V1_c"], RULES["V1_a"], RULES["V1_b"]))
STRIPS = {0: "source strip at x 24.320", 1: "drain strip at x 25.830", 2: "source strip at x 27.340",
          3: "drain strip at x 28.850", 4: "source strip at x 30.360"}
PLACE = "from y 20.000 to 30.000"


def gds(tmp_path, name="case", **changes):
    return array_cells.write(tmp_path / f"{name}.gds", dataclasses.replace(CLEAN, **changes))


def passes(tmp_path, **changes):
    return arrays.check(gds(tmp_path, **changes), LIMITS, RULES)


def fails(tmp_path, message, **changes):
    with pytest.raises(arrays.ArrayError, match=message) as caught:
        arrays.check(gds(tmp_path, **changes), LIMITS, RULES)
    return caught.value


def rings(report):
    return [(ring.array, ring.position, ring.tap, ring.net, ring.via1, ring.strap, ring.sides, ring.via2)
            for ring in report.rings]


# CLEAN CELL

def test_clean_cell_passes(tmp_path):
    report = passes(tmp_path)
    assert report.cell == "rota_out2_dfg"
    assert report.failures == []
    assert rings(report) == [
        ("nmos", "inner", "ptap", "iovss", CLEAN.inner_via1, RING["strap"], ("left", "right"), 8),
        ("nmos", "outer", "ntap", "iovdd", CLEAN.outer_via1, 2 * array_cells.OUTER_STRAP, ("left", "right"), 8),
    ]
    [array] = report.arrays
    assert (array.kind, len(array.drains), len(array.sources)) == ("nmos", 2, 3)
    assert array.drain_gap == pytest.approx(ARRAY["drain_contact_gate"])
    assert array.source_gap == pytest.approx(ARRAY["source_contact_gate"])
    assert array.drain_line == pytest.approx(ARRAY["drain_line"])
    assert (array.drain_contacts, array.source_contacts, array.line_via1) == (
        (CONTACTS, CONTACTS), (CONTACTS, CONTACTS), (VIA1, VIA1))


def test_clean_pmos_array_passes(tmp_path):
    report = passes(tmp_path, kind="pmos")
    assert [(ring.array, ring.position, ring.tap, ring.net) for ring in report.rings] == [
        ("pmos", "inner", "ntap", "iovdd"), ("pmos", "outer", "ptap", "iovss")]
    [array] = report.arrays
    assert (array.kind, len(array.drains), len(array.sources)) == ("pmos", 2, 3)
    assert (array.drain_contacts, array.source_contacts, array.line_via1) == (
        (CONTACTS, CONTACTS), (CONTACTS, CONTACTS), (VIA1, VIA1))


def test_limits_come_from_the_template():
    assert LIMITS == {
        "output_array.drain_contact_gate": ARRAY["drain_contact_gate"],
        "output_array.source_contact_gate": ARRAY["source_contact_gate"],
        "output_array.drain_line": ARRAY["drain_line"],
        "guard_ring.via1": RING["via1"],
        "guard_ring.strap": RING["strap"],
        "guard_ring.sides": RING["sides"],
    }
    assert arrays.read_limits() == LIMITS


def test_template_without_a_limit_fails():
    template = copy.deepcopy(TEMPLATE)
    del template["guard_ring"]["strap"]
    with pytest.raises(arrays.ArrayError, match=r"template.toml has no number for \[guard_ring\] strap"):
        arrays.read_limits(template)


# KIT RULES

# The kit's rule tables in its DRC documentation, a second reading of the
# values the deck takes from its JSON file
def documented():
    values = {}
    for name in ("main_rules.md", "extra_rules.md"):
        text = (KIT / "libs.tech/klayout/tech/drc/docs" / name).read_text()
        for match in re.finditer(r"^\|\s*([\w.]+)\s*\|(.*)\|\s*([\d.]+)\s*\|?\s*$", text, re.MULTILINE):
            values[match.group(1)] = (float(match.group(3)), match.group(2))
    return values


def test_rules_come_from_the_kit():
    table = json.loads((KIT / arrays.RULE_FILE).read_text())["drc_rules"]
    assert RULES == {key: arrays.dbu(table[key]) for key in arrays.RULES} | {"V1_b1_nr": table["V1_b1_nr"]}
    assert arrays.read_rules() == RULES
    documents = documented()
    for key in arrays.RULES:
        assert arrays.dbu(documents[key.replace("_", ".")][0]) == RULES[key], key
    assert f"more than {RULES['V1_b1_nr']} rows and more then {RULES['V1_b1_nr']} columns" in documents["V1.b1"][1]


def test_wrong_kit_name_fails():
    template = copy.deepcopy(TEMPLATE)
    template["kit"]["name"] = "nokit"
    with pytest.raises(arrays.ArrayError, match="kit nokit is not installed under PDK_ROOT"):
        arrays.read_rules(template)
    del template["kit"]
    with pytest.raises(arrays.ArrayError, match=r"template.toml has no \[kit\] name"):
        arrays.read_rules(template)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(arrays.ArrayError, match="kit ihp-sg13g2 cannot be found because PDK_ROOT is not set"):
        arrays.read_rules(TEMPLATE)


def rule_file(tmp_path, text):
    path = tmp_path / TEMPLATE["kit"]["name"] / arrays.RULE_FILE
    path.parent.mkdir(parents=True)
    if text is not None:
        path.write_text(text)
    return tmp_path


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "rule_decks/sg13g2_tech_default.json does not exist"),
        ('{"drc_rules": {"Cnt_a": 0.16,', "cannot be read as a drc_rules table"),
        ('{"rules": {}}', "cannot be read as a drc_rules table"),
        ('{"drc_rules": {"Cnt_a": 0.16}}', "has no number for Cnt_b"),
        ('{"drc_rules": {"Cnt_a": "0.16"}}', "has no number for Cnt_a"),
    ],
)
def test_faulty_rule_file_fails(tmp_path, text, message):
    with pytest.raises(arrays.ArrayError, match=message):
        arrays.read_rules(TEMPLATE, rule_file(tmp_path, text))


# FULL COUNTS

def test_fit_counts_cut_by_cut():
    for length in range(0, 2000, 5):
        assert arrays.fit(length, 160, 180) == most(length, 160, 180), length


# Past V1_b1_nr rows and columns one direction takes the wider V1.b1
# spacing, or the grid keeps V1_b1_nr lines in one direction. A 0.9 um drain
# Metal1 holds two columns and stays clear of it.
@pytest.mark.parametrize("width, columns", [(880, 2), (1500, 4), (2000, 5)])
def test_via1_array_rule(width, columns):
    length, least = 9860, RULES["V1_b1_nr"]
    size, space, wide = RULES["V1_a"], RULES["V1_b"], RULES["V1_b1"]
    rows = most(length, size, space)
    assert most(width, size, space) == columns
    grids = [(most(length, size, wide), columns), (rows, most(width, size, wide))]
    if rows <= least or columns <= least:
        grids.append((rows, columns))
    else:
        grids += [(least, columns), (rows, least)]
    assert arrays.via1_needed(length, width, RULES) == max(along * across for along, across in grids)
    if width == 880:
        assert arrays.via1_needed(length, width, RULES) == rows * 2


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("index", [1, 2])
def test_one_missing_contact_fails(tmp_path, kind, index):
    error = fails(tmp_path, rf"{CELL}: output_array.contacts: {kind} {STRIPS[index]} {PLACE} has {CONTACTS - 1} Cont, "
                            rf"needs {CONTACTS}", kind=kind, missing_contacts=((index, 1),))
    assert len(error.report.failures) == 1
    strips = [strip for strip in error.report.arrays[0].strips if strip.cont < strip.cont_needed]
    assert [strip.title for strip in strips] == [f"{kind} {STRIPS[index]}"]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_one_missing_via1_fails(tmp_path, kind):
    error = fails(tmp_path, f"{CELL}: output_array.via1: {kind} drain line at x 28.850 has {VIA1 - 1} Via1 on its "
                            f"strip {PLACE}, needs {VIA1}", kind=kind, missing_via1=((3, 1),))
    assert len(error.report.failures) == 1
    assert error.report.arrays[0].line_via1 == (VIA1 - 1, VIA1)


# Cuts count only between their own layers, so a strip without Metal1 has none
def test_strips_without_metal1_fail(tmp_path):
    error = fails(tmp_path, "output_array", no_metal1=(1, 2))
    assert error.report.failures == [
        f"output_array.contacts: nmos {STRIPS[1]} {PLACE} has 0 Cont, needs {CONTACTS}",
        "output_array.via1: nmos drain strip at x 25.830 has no Metal1 over its centre",
        f"output_array.contacts: nmos {STRIPS[2]} {PLACE} has 0 Cont, needs {CONTACTS}",
    ]


# The table gives the strip furthest short, whichever side it is on
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize(
    "pair, field, figure",
    [((1, 3), "missing_contacts", "drain_contacts"), ((0, 4), "missing_contacts", "source_contacts"),
     ((1, 3), "missing_via1", "line_via1")],
)
def test_furthest_short_strip_is_reported(tmp_path, order, pair, field, figure):
    first, second = pair[::order]
    error = fails(tmp_path, "output_array", **{field: ((first, 1), (second, 2))})
    full = VIA1 if field == "missing_via1" else CONTACTS
    assert getattr(error.report.arrays[0], figure) == (full - 2, full)
    assert len(error.report.failures) == 2
    strip = STRIPS[second].split(" at ")[1]
    assert any(f"at {strip}" in failure and f"has {full - 2} " in failure for failure in error.report.failures)


# GUARD RINGS

def test_ring_via1_below_the_limit_fails(tmp_path):
    least = RING["via1"]
    fails(tmp_path, f"{CELL}: guard_ring.via1: {INNER} has {least - 1} Via1 to iovss straps, needs {least}",
          inner_via1=least - 1)
    report = passes(tmp_path, inner_via1=least)
    assert report.rings[0].via1 == least


def test_strap_below_the_limit_fails(tmp_path):
    least = RING["strap"]
    fails(tmp_path, f"guard_ring.strap: {INNER} has {least - 0.1:.3f} um of iovss strap, needs {least:.3f}",
          strap=least - 0.1)
    report = passes(tmp_path, strap=least)
    assert report.rings[0].strap == pytest.approx(least)


def test_cuts_on_one_side_fail(tmp_path):
    error = fails(tmp_path, rf"guard_ring.sides: {INNER} has Via1 to iovss straps on 1 side \(left\), "
                            rf"needs {RING['sides']}", one_side=True)
    assert rings(error.report)[0][4:] == (CLEAN.inner_via1, CLEAN.strap, ("left",), 8)
    assert len(error.report.failures) == 1


def test_strap_without_via2_does_not_count(tmp_path):
    error = fails(tmp_path, f"guard_ring.strap: {INNER} has {CLEAN.strap / 2:.3f} um", bare_strap=True)
    assert rings(error.report)[0][4:] == ((CLEAN.inner_via1 + 1) // 2, CLEAN.strap / 2, ("left",), 4)
    assert [line.split(":")[0] for line in error.report.failures] == [
        "guard_ring.via1", "guard_ring.strap", "guard_ring.sides"]


@pytest.mark.parametrize("inner, outer", [(-1, 4), (4, -1)])
def test_unequal_ring_via1_name_the_failing_ring(tmp_path, inner, outer):
    least = RING["via1"]
    error = fails(tmp_path, "guard_ring.via1", inner_via1=least + inner, outer_via1=least + outer)
    [failure] = error.report.failures
    failing, passing = (INNER, OUTER) if inner < outer else (OUTER, INNER)
    assert f"{failing} has {least - 1} Via1" in failure
    assert passing not in failure


# FINGER STRIPS

def test_drain_contact_near_the_gate_fails(tmp_path):
    least = ARRAY["drain_contact_gate"]
    fails(tmp_path, rf"{CELL}: output_array.drain_contact_gate: nmos drain strip at x 25.830 has a contact at "
                    rf"\(25.825, 20.150\) {least - 0.005:.3f} um from a gate, needs {least:.3f}",
          drain_gap=least - 0.005)
    report = passes(tmp_path, drain_gap=least)
    assert report.arrays[0].drain_gap == pytest.approx(least)


def test_source_contact_near_the_gate_fails(tmp_path):
    least = ARRAY["source_contact_gate"]
    error = fails(tmp_path, rf"output_array.source_contact_gate: nmos source strip at x 27.340 has a contact at "
                            rf"\(27.335, 20.150\) {least - 0.005:.3f} um from a gate, needs {least:.3f}",
                  source_gap=least - 0.005)
    assert error.report.arrays[0].source_gap == pytest.approx(least - 0.005)


# DRAIN LINES

def test_drain_line_below_the_limit_fails(tmp_path):
    least = ARRAY["drain_line"]
    fails(tmp_path, f"output_array.drain_line: nmos drain line at x 25.830 is {least - 0.005:.3f} um wide "
                    f"from y 3.000 to 29.930, needs {least:.3f}", drain_lines=(least - 0.005, least))
    report = passes(tmp_path, drain_lines=(least, least))
    assert report.arrays[0].drain_line == pytest.approx(least)


@pytest.mark.parametrize("order", [1, -1])
def test_narrower_of_two_drain_lines_is_reported(tmp_path, order):
    least = ARRAY["drain_line"]
    widths = (least + 0.1, least - 0.01)[::order]
    error = fails(tmp_path, "output_array.drain_line", drain_lines=widths)
    assert error.report.arrays[0].drain_line == pytest.approx(least - 0.01)
    [failure] = error.report.failures
    x = "28.850" if order == 1 else "25.830"
    assert f"drain line at x {x} is {least - 0.01:.3f} um wide" in failure


@pytest.mark.parametrize("low, high", [(6.0, 12.0), (22.0, 26.0)])
def test_narrow_stretch_of_a_drain_line_fails(tmp_path, low, high):
    least = ARRAY["drain_line"]
    message = f"nmos drain line at x 25.830 is {least - 0.005:.3f} um wide from y {low:.3f} to {high:.3f}"
    error = fails(tmp_path, message, neck=(least - 0.005, low, high))
    assert error.report.arrays[0].drain_line == pytest.approx(least - 0.005)


def test_drain_line_ends_at_the_pad_bus(tmp_path):
    least = ARRAY["drain_line"]
    report = passes(tmp_path, bus=(8.0, 9.0), neck=(least - 0.005, 4.0, 6.0))
    assert report.arrays[0].drain_line == pytest.approx(least)
    fails(tmp_path, "from y 10.000 to 14.000", bus=(8.0, 9.0), neck=(least - 0.005, 10.0, 14.0))


# A generated line ends at its strip's top, so a hole over the strip leaves
# the rest of the strip off the pad Metal2 too. The 2 um hole takes ten Via1
# with it, the 5 nm one none.
@pytest.mark.parametrize("height, via1", [(0.005, 0), (2.0, 10)])
def test_hole_over_the_strip_fails(tmp_path, height, via1):
    error = fails(tmp_path, f"{CELL}: output_array.drain_line: nmos drain line at x 25.830 is open from y 24.000 "
                            f"to 29.930 over its strip", hole=(24.0, 24.0 + height))
    rules = [failure.split(":")[0] for failure in error.report.failures]
    assert rules == ["output_array.via1"] * bool(via1) + ["output_array.drain_line"]
    assert error.report.arrays[0].line_via1 == (VIA1 - via1, VIA1)


def test_hole_between_pad_and_strip_fails(tmp_path):
    error = fails(tmp_path, f"{CELL}: output_array.drain_line: nmos drain strip at x 25.830 has no pad Metal2 over "
                            f"its centre between y 20.070 and 29.930", hole=(10.0, 12.0))
    assert len(error.report.failures) == 1
    assert error.report.arrays[0].line_via1 == (VIA1, VIA1)


# INPUT FAULTS

def test_missing_file_fails(tmp_path):
    with pytest.raises(arrays.ArrayError, match="absent.gds: GDS file does not exist"):
        arrays.check(tmp_path / "absent.gds", LIMITS, RULES)


def test_garbled_file_fails(tmp_path):
    path = gds(tmp_path)
    path.write_bytes(path.read_bytes()[:600])
    with pytest.raises(arrays.ArrayError, match="case.gds: GDS cannot be read"):
        arrays.check(path, LIMITS, RULES)


def test_two_top_cells_fail(tmp_path):
    fails(tmp_path, r"needs one top cell, it has 2 \(rota_out2_dfg, rota_out2_dfg_spare\)", spare_top=True)


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"rings": ()}, f"{CELL}: no closed ring of tap Activ"),
        ({"pad_label": False}, rf"{CELL}: no pad label on Metal2 \(10/25\)"),
        ({"rings": ("inner",)}, f"{CELL}: nmos array at 24.000 20.000 30.680 30.000 has no outer ntap ring "
                                f"round its inner ring at 22.400 18.400 32.280 31.600"),
        ({"rings": ("outer",)}, f"{CELL}: nmos array at 24.000 20.000 30.680 30.000 has no inner ptap ring, "
                                f"the ring round it at 20.300 16.300 34.380 33.700 is an ntap"),
        ({"gates": False}, f"{CELL}: nmos array at 24.000 20.000 30.680 30.000 has no finger gates"),
        ({"ring_gap": 0.005}, f"{CELL}: tap Activ at 22.400 18.400 32.280 31.600 holds other Activ but is not "
                              f"a closed ring"),
        ({"rail_labels": ("iovss",)}, f"{CELL}: no Metal3 labelled iovdd on 30/25 for the ntap rings"),
    ],
)
def test_cell_faults(tmp_path, changes, message):
    error = fails(tmp_path, message, **changes)
    assert error.report is None


# COMMAND

def run(*paths):
    return subprocess.run([sys.executable, "-m", "rota.arrays", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


def test_module_main(tmp_path):
    clean = run(gds(tmp_path, "clean"))
    assert clean.returncode == 0, clean.stdout + clean.stderr
    lines = clean.stdout.splitlines()
    assert lines[0] == "rota_out2_dfg"
    assert lines[1].split() == ["array", "ring", "net", "Via1", "strap", "um", "sides", "Via2"]
    assert lines[2].split() == ["nmos", "inner", "ptap", "iovss", str(CLEAN.inner_via1), f"{RING['strap']:.3f}",
                                "left", "right", "8"]
    assert lines[5].split() == ["array", "drains", "sources", "drain", "gap", "um", "source", "gap", "um", "drain",
                                "line", "um", "drain", "Cont", "source", "Cont", "line", "Via1"]
    assert lines[6].split() == ["nmos", "2", "3", f"{ARRAY['drain_contact_gate']:.3f}",
                                f"{ARRAY['source_contact_gate']:.3f}", f"{ARRAY['drain_line']:.3f}",
                                f"{CONTACTS}/{CONTACTS}", f"{CONTACTS}/{CONTACTS}", f"{VIA1}/{VIA1}"]
    assert "FAIL" not in clean.stdout

    narrow = gds(tmp_path, "narrow", inner_via1=RING["via1"] - 1)
    failed = run(gds(tmp_path, "clean"), narrow, tmp_path / "absent.gds")
    assert failed.returncode == 1
    fail_lines = [line for line in failed.stdout.splitlines() if line.startswith("FAIL")]
    assert len(fail_lines) == 2
    assert f"narrow.gds: {CELL}: guard_ring.via1: {INNER}" in fail_lines[0]
    assert "absent.gds: GDS file does not exist" in fail_lines[1]

    assert run().returncode == 2


def test_module_main_without_the_kit(tmp_path):
    result = subprocess.run([sys.executable, "-m", "rota.arrays", str(gds(tmp_path))], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode == 1
    assert "arrays: kit ihp-sg13g2 is not installed under PDK_ROOT" in result.stderr
    assert result.stdout == ""


# DRAWN CELLS

@pytest.fixture(scope="module")
def drawn(drawn_gds):
    return {name: arrays.measure(path, LIMITS, RULES) for name, path in drawn_gds.items()}


@pytest.mark.parametrize("name", ["rota_out2_dfg", "rota_out2_gc"])
def test_drawn_cells_pass(drawn, name):
    assert drawn[name].failures == []


# Every strip of a kind carries one count, so a cut lost from one strip shows
def test_drawn_cells_carry_full_columns(drawn):
    for report in drawn.values():
        assert [array.kind for array in report.arrays] == ["nmos", "pmos"]
        strips = [strip for array in report.arrays for strip in array.strips]
        drains = [strip for strip in strips if strip.drain]
        assert {(strip.cont, strip.cont_needed) for strip in strips} == {(29, 29)}
        assert {(strip.via1, strip.via1_needed) for strip in drains} == {(48, 48)}


def strip_named(report, kind, drain, number):
    [array] = [array for array in report.arrays if array.kind == kind]
    return (array.drains if drain else array.sources)[number]


# One copy of rota_out2_dfg with each fault on its own strip: a 2 um hole
# over an NMOS strip, which also loses the Via1 under it, where the line runs on to the pin below and the bus
# above; a PMOS line cut between the bus and its strip, which also cuts off
# the strip of the upper row on that line; one Cont off a drain and a source
# strip of each array; one Via1 off an NMOS and a PMOS drain line.
def test_faults_in_a_drawn_cell(drawn_gds, drawn, tmp_path):
    source = drawn_gds["rota_out2_dfg"]
    clean = drawn["rota_out2_dfg"]
    layout, cell = array_cells.read(source)
    width = ARRAY["drain_line"]

    hole = strip_named(clean, "nmos", True, 7)
    middle = (hole.box.bottom + hole.box.top) / 2 * arrays.DBU
    array_cells.hole(layout, cell, hole.x * arrays.DBU, middle - 1.0, 2.0, width)
    cut = strip_named(clean, "pmos", True, 20)
    below = min(strip.box.bottom for strip in clean.arrays[1].strips) * arrays.DBU
    array_cells.hole(layout, cell, cut.x * arrays.DBU, below - 3.0, 2.0, width)
    contacts = [strip_named(clean, kind, drain, 3) for kind in ("nmos", "pmos") for drain in (True, False)]
    for strip in contacts:
        array_cells.middle_cut(layout, cell, "Cont", strip.box)
    lines = [strip_named(clean, kind, True, 5) for kind in ("nmos", "pmos")]
    for strip in lines:
        array_cells.middle_cut(layout, cell, "Via1", strip.box)
    path = tmp_path / "faults.gds"
    layout.write(str(path))

    failures = arrays.measure(path, LIMITS, RULES).failures
    expected = {
        f"output_array.drain_line: nmos drain line at x {arrays.um(hole.x)} is open from y "
        f"{middle - 1.0:.3f} to {middle + 1.0:.3f} over its strip, where only the strip's Metal1 carries the current",
    }
    cut_off = [strip for strip in clean.arrays[1].drains if strip.x == cut.x]
    assert len(cut_off) == 2
    for strip in cut_off:
        expected.add(f"output_array.drain_line: pmos drain strip at x {arrays.um(cut.x)} has no pad Metal2 over its "
                     f"centre between y {arrays.um(strip.span[0])} and {arrays.um(strip.span[1])}")
    for strip in contacts:
        expected.add(f"output_array.contacts: {strip.title} {strip.place} has {strip.cont - 1} Cont, "
                     f"needs {strip.cont_needed}")
    for strip in lines:
        expected.add(f"output_array.via1: {strip.kind} drain line at x {arrays.um(strip.x)} has {strip.via1 - 1} Via1 "
                     f"on its strip {strip.place}, needs {strip.via1_needed}")
    # the hole also takes the Via1 under it off the line
    holed = f"output_array.via1: nmos drain line at x {arrays.um(hole.x)} has "
    [short] = [failure for failure in failures if failure.startswith(holed)]
    assert int(short[len(holed):].split()[0]) < hole.via1
    expected.add(short)
    assert clean.failures == []
    assert sorted(failures) == sorted(expected)
