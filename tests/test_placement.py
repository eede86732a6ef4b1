import importlib.util
import json
import pathlib
import re

import pytest

from rota import placement, ring

ROOT = pathlib.Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("ring_cases", ROOT / "tests" / "cases" / "ring_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

PLAN = cases.plan()
SITES, MACROS = ring.library([PLAN["lefs"]["kit"], PLAN["lefs"]["rota"]])


def failures(found=None, plan=None, macros=None, **options):
    design = placement.parse(cases.text(found, **options), "case")
    return ring.check_design(plan or PLAN, design, SITES, macros or MACROS).failures


def has(found, *fragments):
    for fragment in fragments:
        assert any(fragment in line for line in found), f"no failure says {fragment!r}: {found}"


# READER

def test_reads_the_clean_case(tmp_path):
    path = tmp_path / "ring.def"
    path.write_text(cases.text())
    design = placement.read(path)
    assert design["design"] == "rota_ring_placement"
    assert design["units"] == 1000
    assert design["die"] == (0, 0, 600000, 600000)
    assert len(design["rows"]) == 9
    assert design["rows"]["IO_EAST"] == {
        "name": "IO_EAST", "site": "sg13g2_ioSite", "x": 420000, "y": 180000, "orientation": "W", "line": 13,
        "columns": 1, "rows": 240, "step_x": 0, "step_y": 1000,
    }
    assert len(design["components"]) == 4 + 6 + 2 + 14
    north = design["components"]["north_1"]
    assert (north["master"], north["status"], north["x"], north["y"], north["orientation"]) == (
        "sg13g2_IOPadVdd", "FIXED", 260000, 420000, "FS")
    assert design["special_nets"]["ring_vss"]["connections"] == [("*", "vss")]


GARBLED = {
    "cut short": (lambda text: text[: len(text) // 2], "file ends inside COMPONENTS"),
    "no end": (lambda text: text.replace("END DESIGN\n", ""), "no END DESIGN"),
    "word after end": (lambda text: text + "COMPONENTS 0 ;\n", "'COMPONENTS' follows END DESIGN"),
    "coordinate not a number": (lambda text: text.replace("( 260000 420000 )", "( 260000 4e5 )"),
                                "'4e5' where an integer belongs"),
    "point not closed": (lambda text: text.replace("( 260000 420000 ) FS ;", "( 260000 420000 FS ;"),
                         "'FS' where ')' belongs"),
    "count off": (lambda text: text.replace("COMPONENTS 26 ;", "COMPONENTS 27 ;"), "COMPONENTS says 27 and holds 26"),
    "name twice": (lambda text: text.replace("- north_2 ", "- north_0 "), "component north_0 appears twice"),
    "unknown statement": (lambda text: text.replace("TRACKS", "FOO bar ;\nTRACKS"), "cannot read 'FOO'"),
    "unknown orientation": (lambda text: text.replace("( 260000 420000 ) FS", "( 260000 420000 ) R0"),
                            "orientation 'R0'"),
    "unknown attribute": (lambda text: text.replace("sg13g2_IOPadVdd + FIXED", "sg13g2_IOPadVdd + FOO 1 + FIXED"),
                          "'+ FOO', which is not read"),
    "row without step": (lambda text: text.replace("DO 3 BY 1 STEP 80000 0 ;", "DO 3 BY 1 STEP 80000 ;", 1),
                         "cannot read ROW 'IO_NORTH"),
    "row twice": (lambda text: text.replace("ROW IO_SOUTH ", "ROW IO_NORTH "), "ROW IO_NORTH appears twice"),
    "no units": (lambda text: text.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), "no UNITS"),
    "die polygon": (lambda text: text.replace("DIEAREA ( 0 0 )", "DIEAREA ( 0 0 ) ( 0 600000 )"),
                    "DIEAREA has 3 points"),
    "special net not closed": (lambda text: text.replace("( * vss )", "( * vss"), "does not close"),
    "special net count off": (lambda text: text.replace("SPECIALNETS 4 ;", "SPECIALNETS 3 ;"),
                              "SPECIALNETS says 3 and holds 4"),
}


@pytest.mark.parametrize("edit", GARBLED, ids=list(GARBLED))
def test_garbled_def_fails(edit, tmp_path):
    text = cases.text()
    change, message = GARBLED[edit]
    garbled = change(text)
    assert garbled != text
    path = tmp_path / "ring.def"
    path.write_text(garbled)
    with pytest.raises(placement.PlacementError, match=re.escape(message)):
        placement.read(path)


def test_missing_and_unreadable_def_fail(tmp_path):
    with pytest.raises(placement.PlacementError, match="does not exist"):
        placement.read(tmp_path / "ring.def")
    path = tmp_path / "binary.def"
    path.write_bytes(b"DESIGN \xff\xfe ;\n")
    with pytest.raises(placement.PlacementError, match="cannot be read"):
        placement.read(path)


def test_box_turns_with_orientation():
    instance = {"x": 10, "y": 20, "orientation": "N"}
    assert placement.box(instance, (80, 180)) == (10, 20, 90, 200)
    for orientation in ("W", "FW", "E", "FE"):
        assert placement.box({**instance, "orientation": orientation}, (80, 180)) == (10, 20, 190, 100)


def test_overlap_starts_at_one_dbu():
    left = (0, 0, 80000, 180000)
    assert placement.overlap(left, (80000, 0, 160000, 180000)) is None
    assert placement.overlap(left, (79999, 0, 159999, 180000)) == (1, 180000)
    assert placement.overlap((79999, 0, 159999, 180000), left) == (1, 180000)
    assert placement.overlap(left, (0, 180000, 80000, 360000)) is None
    assert placement.overlap(left, (0, 179999, 80000, 359999)) == (80000, 1)


# RING CHECK

def test_clean_case_passes():
    assert failures() == []


def test_moved_one_dbu_overlaps_and_leaves_the_grid():
    found = failures(cases.moved(cases.components(), "IO_FILL_IO_EAST_0_1", dy=-1))
    has(found,
        "IO_FILL_IO_EAST_0_0 and IO_FILL_IO_EAST_0_1 overlap by 180000 x 1 dbu",
        "IO_FILL_IO_EAST_0_1 starts 129999 dbu into IO_EAST, 1 dbu off its 1000 dbu site grid",
        "IO_EAST has a gap of 1 dbu")


def test_result_does_not_hang_on_listing_order():
    found = cases.moved(cases.components(), "north_1", dx=1)
    forward = failures(found)
    backward = failures(list(reversed(found)))
    assert forward == backward
    has(forward, "north_1 and north_2 overlap by 1 x 180000 dbu", "north_1 starts 80001 dbu into IO_NORTH")


def test_pad_one_dbu_off_its_side_lies_in_no_row():
    found = failures(cases.moved(cases.components(), "south_1", dy=1))
    has(found, "south_1 (sg13g2_IOPadVss) at (260000, 1) lies in no IO row", "IO_SOUTH has a gap of 80000 dbu")


def test_missing_pad_fails():
    found = failures(cases.without(cases.components(), "north_1"))
    has(found, "planned pad north_1 (sg13g2_IOPadVdd) is missing", "IO_NORTH has a gap of 80000 dbu (1 site)")


def test_gap_of_one_site_fails():
    found = failures(cases.without(cases.components(), "IO_FILL_IO_WEST_0_0"))
    assert found == ["IO_WEST has a gap of 1000 dbu (1 site) before IO_FILL_IO_WEST_0_1"]


def test_missing_corner_fails():
    found = failures(cases.without(cases.components(), "IO_CORNER_NORTH_EAST_INST"))
    assert found == ["IO_CORNER_NORTH_EAST holds no corner"]


def test_unplaced_pad_fails():
    found = failures(cases.changed(cases.components(), "north_2", status="UNPLACED"))
    has(found, "north_2 (rota_out2_gc) is UNPLACED", "IO_NORTH has a gap of 80000 dbu")


def test_placed_status_passes():
    assert failures(cases.changed(cases.components(), "north_2", status="PLACED")) == []


def test_wrong_orientation_fails():
    found = failures(cases.changed(cases.components(), "north_0", orientation="N"))
    assert found == ["north_0 has orientation N in IO_NORTH, which takes FS"]


def test_corner_of_another_master_fails():
    plan = {**PLAN, "corner": "rota_corner"}
    found = failures(plan=plan)
    assert len(found) == 4
    has(found, "IO_CORNER_SOUTH_WEST_INST in IO_CORNER_SOUTH_WEST is sg13g2_Corner, not the corner rota_corner")


def test_wrong_master_fails():
    found = failures(cases.changed(cases.components(), "north_1", master="sg13g2_IOPadIOVdd"))
    assert found == ["planned pad north_1 is sg13g2_IOPadIOVdd, not sg13g2_IOPadVdd"]


def test_unknown_master_fails():
    found = failures(cases.changed(cases.components(), "north_1", master="nosuch"))
    has(found, "north_1 is of master nosuch, which no LEF read here holds")


def test_unplanned_instance_fails():
    found = failures(cases.changed(cases.components(), "east_0", name="spare", master="sg13g2_IOPadIn"))
    assert found == [
        "planned pad east_0 (rota_out2_dfg) is missing",
        "spare (sg13g2_IOPadIn) in IO_EAST is neither a planned pad nor a fill master",
    ]


def test_fill_not_in_the_plan_fails():
    plan = {**PLAN, "fill": [name for name in cases.FILL if name != "sg13g2_Filler200"]}
    found = failures(plan=plan)
    assert found == [
        "IO_FILL_IO_EAST_0_6 (sg13g2_Filler200) in IO_EAST is neither a planned pad nor a fill master",
        "IO_FILL_IO_WEST_0_0 (sg13g2_Filler200) in IO_WEST is neither a planned pad nor a fill master",
    ]


def test_pad_on_the_wrong_side_fails():
    found = cases.components()
    found = cases.changed(found, "north_0", name="swap")
    found = cases.changed(found, "south_2", name="north_0")
    found = cases.changed(found, "swap", name="south_2")
    has(failures(found), "planned pad north_0 is not in IO_NORTH", "planned pad south_2 is not in IO_SOUTH")


def test_pads_out_of_order_fail():
    found = cases.components()
    found = cases.changed(found, "north_0", name="swap", master="rota_out2_gc")
    found = cases.changed(found, "north_2", name="north_0", master="rota_out2_dfg")
    found = cases.changed(found, "swap", name="north_2")
    assert failures(found) == ["IO_NORTH holds its pads in the order north_2 north_1 north_0, not north_0 north_1 north_2"]


def test_kit_pad_beside_a_kit_cell_fails():
    found = cases.components()
    found = cases.changed(found, "north_0", name="swap", master="sg13g2_IOPadVdd")
    found = cases.changed(found, "north_1", name="north_0", master="rota_out2_dfg")
    found = cases.changed(found, "swap", name="north_1")
    has(failures(found),
        "kit pad north_1 abuts kit cell IO_CORNER_NORTH_WEST_INST (sg13g2_Corner), with no ROTA cell between",
        "IO_NORTH holds its pads in the order north_1 north_0 north_2")


def test_shallow_master_fails():
    macros = {**MACROS, "sg13g2_Filler200": {**MACROS["sg13g2_Filler200"], "size": [1.0, 179.999]}}
    assert failures(macros=macros) == [
        "IO_FILL_IO_EAST_0_6 does not span the depth of IO_EAST",
        "IO_FILL_IO_WEST_0_0 does not span the depth of IO_WEST",
    ]


def test_die_other_than_planned_fails():
    found = failures(die=(0, 0, 600001, 600000))
    assert found == ["DIEAREA is [0, 0, 600001, 600000], and the plan gives [0, 0, 600000, 600000]"]


# ROWS

def rows_with(name, **values):
    fields = ("name", "site", "x", "y", "orientation", "repeat")
    result = []
    for row in cases.ROWS:
        row = dict(zip(fields, row))
        if row["name"] == name:
            row.update(values)
        result.append(tuple(row[field] for field in fields))
    return result


def test_missing_row_fails():
    rows = [row for row in cases.ROWS if row[0] != "IO_EAST"]
    found = failures(rows=rows)
    has(found, "row IO_EAST is missing", "east_0 (rota_out2_dfg) at (420000, 180000) lies in no IO row")


def test_row_orientation_fails():
    found = failures(rows=rows_with("IO_WEST", orientation="W"))
    has(found, "row IO_WEST has orientation W, not FW", "west_0 has orientation FW in IO_WEST, which takes W")


def test_row_of_another_site_fails():
    found = failures(rows=rows_with("IO_NORTH", site="sg13g2_ioSite", repeat="DO 240 BY 1 STEP 1000 0"))
    has(found, "row IO_NORTH is of site sg13g2_ioSite, and the plan gives rota_padSite")


def test_row_step_off_its_site_fails():
    found = failures(rows=rows_with("IO_SOUTH", repeat="DO 3 BY 1 STEP 80001 0"))
    has(found, "row IO_SOUTH is not one line of rota_padSite at its width 80000")


def test_row_short_of_its_corner_fails():
    found = failures(rows=rows_with("IO_SOUTH", repeat="DO 2 BY 1 STEP 80000 0"))
    has(found, "row IO_SOUTH does not run flush from IO_CORNER_SOUTH_WEST to IO_CORNER_SOUTH_EAST",
        "south_2 (rota_out2_dfg) at (340000, 0) lies in no IO row")


# RAILS

def test_rail_missing_one_instance_fails():
    names = [item["name"] for item in cases.components() if item["name"] != "east_0"]
    nets = [(name, connections) for name, connections in cases.rail_nets() if name != "ring_iovdd"]
    nets.append(("ring_iovdd", [(name, "iovdd") for name in names]))
    assert failures(nets=nets) == ["east_0/iovdd is on no special net"]


def test_rail_split_in_two_fails():
    names = [item["name"] for item in cases.components()]
    nets = [(name, connections) for name, connections in cases.rail_nets() if name != "ring_vss"]
    nets += [("vss_a", [(name, "vss") for name in names[:10]]), ("vss_b", [(name, "vss") for name in names[10:]])]
    assert failures(nets=nets) == ["rail vss is split into 2 special nets: vss_a vss_b"]


def test_rail_without_a_net_fails():
    nets = [(name, connections) for name, connections in cases.rail_nets() if name != "ring_vdd"]
    found = failures(nets=nets)
    assert len(found) == len(cases.components())
    has(found, "north_0/vdd is on no special net")


# RUN FOLDER

def test_check_of_a_folder(tmp_path):
    (tmp_path / "plan.json").write_text(json.dumps(PLAN))
    with pytest.raises(ring.RingError, match="ring.def does not exist"):
        ring.check(tmp_path)
    (tmp_path / "ring.def").write_text(cases.text())
    report = ring.check(tmp_path)
    assert report.failures == []
    assert report.lines[0] == f"corner sg13g2_Corner on sg13g2_cornerSite, fill {' '.join(cases.FILL)}"


def test_check_without_a_plan_fails(tmp_path):
    (tmp_path / "ring.def").write_text(cases.text())
    with pytest.raises(ring.RingError, match="plan.json does not exist"):
        ring.check(tmp_path)
    (tmp_path / "plan.json").write_text("{")
    with pytest.raises(ring.RingError, match="cannot be read"):
        ring.check(tmp_path)


def test_check_command_fails_on_a_miss(tmp_path, capsys):
    (tmp_path / "plan.json").write_text(json.dumps(PLAN))
    (tmp_path / "ring.def").write_text(cases.text(cases.without(cases.components(), "west_0")))
    assert ring.main(["check", str(tmp_path)]) == 1
    assert "FAIL planned pad west_0 (rota_out2_gc) is missing" in capsys.readouterr().out
