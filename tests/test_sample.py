import copy
import importlib.util

import pytest

from rota import kitlef, netlist, sample

TEMPLATE = netlist.load(netlist.REPOSITORY / "template.toml")
CELLS = netlist.load(netlist.REPOSITORY / "cells.toml")
KIT_LEF = kitlef.lef_path(TEMPLATE)
HEIGHT = kitlef.read(TEMPLATE)["height"]

CASES = netlist.REPOSITORY / "tests" / "cases" / "sample_rails.py"
spec = importlib.util.spec_from_file_location("sample_rails", CASES)
sample_rails = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sample_rails)


def cell_with(**changes):
    return dict(sample.sample_cell(CELLS), **changes)


def test_no_two_kit_cells_abut_in_the_sample():
    cell = sample.sample_cell(CELLS)
    for side in ("side", "perpendicular"):
        assert sample.kit_neighbours(cell[side]) == []


@pytest.mark.parametrize("side", [["rota_out2_dfg", "sg13g2_IOPadVdd", "sg13g2_IOPadVss"],
                                  ["sg13g2_IOPadVss", "sg13g2_IOPadVdd", "rota_out2_dfg"]])
def test_two_kit_cells_side_by_side_fail(side):
    with pytest.raises(sample.SampleError, match="two kit cells"):
        sample.placement(cell_with(side=side), TEMPLATE, KIT_LEF, HEIGHT)


# The side runs right from the 180 um corner and the perpendicular side up
def test_cells_abut_from_the_corner():
    cell = cell_with(side=["rota_out2_dfg", "sg13g2_IOPadVdd", "rota_fill"], perpendicular=["rota_out2_dfg", "rota_out2_gc"])
    places = {i["name"]: (i["master"], i["x"], i["y"], i["rotation"], i["kit"])
              for i in sample.placement(cell, TEMPLATE, KIT_LEF, HEIGHT)}
    assert places == {
        "corner": ("rota_corner", 0.0, 0.0, 0, False),
        "side0": ("rota_out2_dfg", 180.0, 0.0, 0, False),
        "side1": ("sg13g2_IOPadVdd", 260.0, 0.0, 0, True),
        "side2": ("rota_fill", 340.0, 0.0, 0, False),
        "perpendicular0": ("rota_out2_dfg", 0.0, 260.0, 270, False),
        "perpendicular1": ("rota_out2_gc", 0.0, 340.0, 270, False),
    }


@pytest.mark.parametrize("key", ["corner", "side", "perpendicular"])
def test_sample_without_its_lists_fails(key):
    cells = copy.deepcopy(CELLS)
    netlist.find_cell(cells, sample.NAME)[key] = []
    with pytest.raises(sample.SampleError, match=f"no {key}"):
        sample.sample_cell(cells)


def test_unknown_kit_cell_fails():
    with pytest.raises(sample.SampleError, match="no MACRO sg13g2_IOPadNone"):
        sample.placement(cell_with(side=["rota_out2_dfg", "sg13g2_IOPadNone"]), TEMPLATE, KIT_LEF, HEIGHT)


def test_wrong_kit_fails():
    template = copy.deepcopy(TEMPLATE)
    template["kit"]["name"] = "nokit"
    with pytest.raises(sample.SampleError, match="nokit"):
        sample.resolve(template=template)


# SCHEMATIC

def test_schematic_shares_rails_and_keeps_each_pad_apart(tmp_path):
    instances = [
        {"name": "side0", "master": "rota_out2_dfg", "kit": False},
        {"name": "side1", "master": "sg13g2_IOPadIn", "kit": True},
    ]
    kit_netlist = kitlef.lef_path(TEMPLATE).parents[3] / sample.KIT_NETLIST
    lines = sample.cdl(instances, kit_netlist).splitlines()
    assert lines[1] == f".INCLUDE {kit_netlist}"
    assert lines[2] == ".SUBCKT rota_ring_sample vss vdd iovss iovdd"
    assert lines[3] == "Xside0 vss vdd iovss iovdd side0_c2p side0_pad rota_out2_dfg"
    assert lines[4] == "Xside1 vss vdd iovss iovdd side1_p2c side1_pad sg13g2_IOPadIn"


def test_kit_cell_missing_from_the_kit_schematic_fails(tmp_path):
    kit_netlist = tmp_path / "kit.spi"
    kit_netlist.write_text(".subckt sg13g2_IOPadVdd vss vdd iovss iovdd\n.ends\n")
    with pytest.raises(sample.SampleError, match="no subckt sg13g2_IOPadIn"):
        sample.cdl([{"name": "side1", "master": "sg13g2_IOPadIn", "kit": True}], kit_netlist)


def test_kit_ports_read_across_a_continued_header(tmp_path):
    kit_netlist = tmp_path / "kit.spi"
    kit_netlist.write_text("* kit\n.subckt sg13g2_IOPadIn vss vdd iovss\n+ iovdd p2c pad\n.ends\n")
    lines = sample.cdl([{"name": "side1", "master": "sg13g2_IOPadIn", "kit": True}], kit_netlist).splitlines()
    assert lines[3] == "Xside1 vss vdd iovss iovdd side1_p2c side1_pad sg13g2_IOPadIn"


def test_kit_netlist_opening_with_a_continuation_fails(tmp_path):
    kit_netlist = tmp_path / "kit.spi"
    kit_netlist.write_text("+ iovdd\n.subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c pad\n.ends\n")
    with pytest.raises(sample.SampleError, match="continuation"):
        sample.cdl([{"name": "side1", "master": "sg13g2_IOPadIn", "kit": True}], kit_netlist)


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(sample.SampleError, match="cannot read"):
        sample.cdl([{"name": "side1", "master": "sg13g2_IOPadIn", "kit": True}], tmp_path / "absent.spi")


# RAILS


def test_abutted_rails_are_one_net_each(tmp_path):
    found = sample.rail_nets(sample_rails.write(tmp_path / "clean.gds"))
    assert sample.check_rails(found) == []
    assert all(len(found[net]) == 1 for net in sample.RAILS)
    assert sample.rail_figures(found) == {"rail_pieces": 4, "rails_joined": 0}


# A 1 um gap at the junction splits iovdd into its two cells' pieces
def test_rail_cut_at_a_junction_fails(tmp_path):
    found = sample.rail_nets(sample_rails.write(tmp_path / "cut.gds", cut="iovdd"))
    assert sample.check_rails(found) == ["iovdd is 2 pieces of metal, not one"]
    assert sample.rail_figures(found) == {"rail_pieces": 5, "rails_joined": 0}


def test_rails_bridged_through_a_via_fail(tmp_path):
    found = sample.rail_nets(sample_rails.write(tmp_path / "bridge.gds", bridge=True))
    assert sample.check_rails(found) == ["vdd and vss are one net in metal"]
    assert sample.rail_figures(found) == {"rail_pieces": 4, "rails_joined": 1}


def test_rail_without_a_label_fails(tmp_path):
    problems = sample.check_rails(sample.rail_nets(sample_rails.write(tmp_path / "bare.gds", unlabelled="vdd")))
    assert problems == ["no label names vdd"]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(sample.SampleError, match="cannot be read|does not exist"):
        sample.rail_nets(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a gds file")
    with pytest.raises(sample.SampleError, match="cannot be read"):
        sample.rail_nets(path)


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(sample.SampleError, match="one top cell"):
        sample.rail_nets(sample_rails.write(tmp_path / "two.gds", extra_top=True))
