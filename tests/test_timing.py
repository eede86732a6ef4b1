import copy

import pytest

from rota import netlist, spice
from rota.bench import timing

TEMPLATE = netlist.load(netlist.REPOSITORY / "template.toml")
CELLS = netlist.load(netlist.REPOSITORY / "cells.toml")
CORNERS = timing.corners()
FLIPPED = {"lsb_high_min": 3.3, "lsb_low_max": 0.0, "lsa_low_min": 3.3, "lsa_high_max": 0.0}


# DELAY TARGET

@pytest.mark.parametrize("rise, fall", ((0.9, 1.125), (1.125, 0.9), (1.2, 1.2), (0.96, 1.2)))
def test_delay_pair_inside_the_target_passes(rise, fall):
    assert timing.judge_delays(rise, fall) == []


@pytest.mark.parametrize("rise, fall", ((0.9, 1.1251), (1.1251, 0.9), (0.8, 1.0001), (1.0001, 0.8)))
def test_delay_pair_just_past_the_ratio_fails(rise, fall):
    problems = timing.judge_delays(rise, fall)
    assert len(problems) == 1 and "times the faster" in problems[0]


@pytest.mark.parametrize("rise, fall", ((1.2001, 1.1), (1.1, 1.2001)))
def test_edge_just_over_the_limit_fails(rise, fall):
    problems = timing.judge_delays(rise, fall)
    assert len(problems) == 1 and "over 1.2 ns" in problems[0]


# SHIFTER FLIP

def test_flipped_shifter_passes():
    assert timing.judge_flip(FLIPPED, 3.3) == []


@pytest.mark.parametrize("name, value", (("lsb_high_min", 2.969), ("lsa_low_min", 2.969), ("lsb_low_max", 0.331), ("lsa_high_max", 0.331)))
def test_output_just_short_of_its_rail_fails(name, value):
    values = dict(FLIPPED, **{name: value})
    problems = timing.judge_flip(values, 3.3)
    assert len(problems) == 1 and problems[0].startswith(name.split("_")[0])


# HEAVY LOAD ESTIMATE

@pytest.mark.parametrize("increase", (1.801, 2.199))
def test_increase_near_the_estimate_passes(increase):
    assert timing.judge_estimate(increase, 2.0) == []


@pytest.mark.parametrize("increase", (1.799, 2.201, 1.0, 4.0))
def test_increase_off_the_estimate_fails(increase):
    assert timing.judge_estimate(increase, 2.0)


def test_estimate_is_load_times_half_swing_over_current():
    # 9 pF over 1.65 V at 7.425 mA takes 2 ns
    assert timing.estimate_ns(9.0, 3.3, 7.425) == pytest.approx(2.0)
    with pytest.raises(timing.TimingError):
        timing.estimate_ns(9.0, 3.3, 0.0)


# CHAINS

def cell_with(stages, name="rota_out2_dfg"):
    return timing.with_stages(netlist.find_cell(CELLS, name), stages)


@pytest.mark.parametrize("stages", netlist.CHAIN_STAGES)
def test_chains_keep_the_fan_out_limit(stages):
    for cell in (cell_with(stages), timing.top_cell(TEMPLATE, stages)):
        for values in timing.fan_outs(cell, TEMPLATE).values():
            assert len(values) == stages
            assert max(values) <= timing.MAX_FAN_OUT


@pytest.mark.parametrize("values, count", (((4.0, 0.5, 3.9), 0), ((4.001, 0.5, 3.9), 1), ((3.9, 0.5, 4.001), 1)))
def test_fan_out_just_past_four_fails(values, count):
    assert len(timing.judge_fan_outs("PB", values)) == count


# 2 NMOS fingers of 10 x 0.6 um and 10 um2 of wiring make 22 um2, and every
# node before the last stage adds 2.5 um2
def test_stages_are_counted_back_from_the_grade_fingers():
    predriver = dict(TEMPLATE["predriver"], fan_out=4.0, wire_area=10.0, stage_wire_area=2.5)
    assert netlist.chain_areas(predriver, 6.0, 2, 3) == pytest.approx([1.125, 2.0, 5.5])
    assert netlist.chain_areas(predriver, 6.0, 2, 1) == pytest.approx([5.5])


def test_every_stage_shrinks_with_the_grade():
    small = {d.name: d for d in netlist.output_devices(cell_with(3), TEMPLATE)}
    top = {d.name: d for d in netlist.output_devices(timing.top_cell(TEMPLATE, 3), TEMPLATE)}
    for name in small:
        if name.startswith(("MNNB", "MPNB", "MNPB", "MPPB")):
            assert small[name].w < top[name].w, name


def test_lsb_drives_less_than_the_top_grade():
    assert timing.lsb_load(cell_with(3), TEMPLATE) < timing.lsb_load(timing.top_cell(TEMPLATE, 3), TEMPLATE)


@pytest.mark.parametrize("stages", (2, 0, None))
def test_stage_count_other_than_one_or_three_fails(stages):
    with pytest.raises(netlist.NetlistError, match="one or three stages"):
        netlist.output_devices(cell_with(stages), TEMPLATE)


# STAGE CHOICE

FIT = {"rise_ns": 1.0, "fall_ns": 1.0, **FLIPPED}


# Each count's delay values, its IOVDD charge per cycle at every corner and
# its IOVDD current with vdd absent in both latch states
def results_for(name, one, three, absent=(1e-4, 1e-4)):
    results = {}
    for stages, (values, charge), current in ((1, one, absent[0]), (3, three, absent[1])):
        for corner in CORNERS.values():
            results[f"schematic_{name}_{stages}_{corner.name}"] = dict(values, iovdd_charge=-charge, vdd_charge=-1e-13)
        for state in (0, 1):
            results[f"absent_{name}_{stages}_{state}"] = {"iovdd_ma_early": current * 1e3 / (state + 1), "pad_v_early": 0.0}
    return results


@pytest.mark.parametrize("one, three, chosen", ((7.1e-12, 7.2e-12, 1), (7.2e-12, 7.1e-12, 3), (7.1e-12, 7.1e-12, 1)))
def test_least_iovdd_energy_breaks_a_tie_on_the_absent_current(one, three, chosen):
    results = results_for("cell", (FIT, one), (FIT, three))
    assert timing.choose_stages("cell", results, CORNERS) == chosen


@pytest.mark.parametrize("absent, chosen", (((1.8e-3, 0.6e-4), 3), ((0.6e-4, 1.8e-3), 1)))
def test_least_iovdd_current_with_vdd_absent_is_chosen(absent, chosen):
    results = results_for("cell", (FIT, 7.1e-12), (FIT, 7.2e-12), absent)
    assert timing.choose_stages("cell", results, CORNERS) == chosen


# The worse latch state counts, here the one steered with lsa high
def test_absent_current_is_the_worse_latch_state():
    results = results_for("cell", (FIT, 7e-12), (FIT, 7e-12), (2e-3, 1e-3))
    assert timing.absent_ma("cell", 1, results) == pytest.approx(2.0)
    results["absent_cell_1_1"]["iovdd_ma_early"] = 3.0
    assert timing.absent_ma("cell", 1, results) == pytest.approx(3.0)


@pytest.mark.parametrize("slow, chosen", ((1, 3), (3, 1)))
def test_count_that_misses_the_delay_is_not_chosen(slow, chosen):
    late = dict(FIT, fall_ns=1.2001)
    one, three = (late, 1e-12) if slow == 1 else (FIT, 9e-12), (late, 1e-12) if slow == 3 else (FIT, 9e-12)
    assert timing.choose_stages("cell", results_for("cell", one, three, (1e-5, 1e-5)), CORNERS) == chosen


def test_count_that_does_not_flip_is_not_chosen():
    stuck = dict(FIT, lsb_high_min=2.0)
    assert timing.choose_stages("cell", results_for("cell", (stuck, 1e-12), (FIT, 9e-12), (1e-5, 1e-3)), CORNERS) == 3


def test_no_count_meeting_the_target_fails():
    late = dict(FIT, rise_ns=1.3)
    with pytest.raises(timing.TimingError, match="no chain stage count"):
        timing.choose_stages("cell", results_for("cell", (late, 1e-12), (late, 1e-12)), CORNERS)


# IOVDD at 3.3 V delivering 1 pC in one cycle is 3.3 pJ
def test_energy_is_charge_times_supply():
    energy = timing.energy_pj({"iovdd_charge": -1e-12, "vdd_charge": -2e-12}, CORNERS["tt"])
    assert energy["iovdd"] == pytest.approx(3.3)
    assert energy["vdd"] == pytest.approx(2.4)


# INPUTS

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="is missing"):
        timing.extracted("rota_out2_dfg", tmp_path)


def test_limits_without_a_corner_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nparams = {vddio = 3.3}\n')
    with pytest.raises(timing.TimingError, match="no corner ss"):
        timing.corners(limits)
    limits.write_text("[[corner]\nname = tt\n")
    with pytest.raises(timing.TimingError, match="cannot read"):
        timing.corners(limits)


def test_garbled_delay_output_fails():
    with pytest.raises(spice.SpiceError, match="garbled"):
        timing.delays("rise_s = 1.0e-9\nfall_s = nan\n")
    with pytest.raises(spice.SpiceError, match="lacks fall_s"):
        timing.delays("rise_s = 1.0e-9\n")


# NGSPICE

# A cell whose pad is held at iovss never rises, so its rise measure cannot fire
STUCK = """.subckt stuck vss vdd iovss iovdd c2p pad
rhold pad iovss 1k
rlsa lsa iovss 1k
rlsb lsb iovss 1k
.ends stuck
"""


def test_deck_whose_measure_does_not_fire_fails(tmp_path):
    deck = timing.delay_deck("stuck pad", STUCK, "stuck", CORNERS["tt"], 1.0)
    job = timing.Job("stuck", deck, timing.delay_names(True, False))
    with pytest.raises(spice.SpiceError, match="rise_s"):
        timing.run_job(job, tmp_path)


# An 8 um load on a 6 um pull-down of lsb is too strong to flip at ss, so the
# pad never falls and the run fails on its fall measure
def test_load_too_strong_for_its_pull_down_fails_the_run(tmp_path):
    template = copy.deepcopy(TEMPLATE)
    template["predriver"].update(pull_down_b=6.0, load_b=8.0)
    cell = netlist.find_cell(CELLS, "rota_out2_gc")
    ss = CORNERS["ss"]
    text = spice.corner_lib_lines(ss.name) + timing.schematic(cell, template, 4.7)
    deck = timing.delay_deck("weak pull-down", text, cell["name"], ss, 1.0, split_supply=True)
    job = timing.Job("weak", deck, timing.delay_names(True, True))
    with pytest.raises(spice.SpiceError, match="fall_s"):
        timing.run_job(job, tmp_path)


def absent(tmp_path, stages, state):
    cell = cell_with(stages, "rota_out2_gc")
    deck = timing.absent_deck(timing.schematic(cell, TEMPLATE, 4.66), cell["name"], state)
    job = timing.Job(f"absent_{stages}_{state}", deck, timing.ABSENT_NAMES)
    return timing.run_job(job, tmp_path)[1]


# With lsb high the pad is driven to IOVDD, and IOVDD's current is almost all
# the pad's, 10 kOhm from 1.65 V
def test_current_with_vdd_absent_matches_the_pad_current(tmp_path):
    values = absent(tmp_path, 3, 1)
    assert values["pad_v_early"] > 3.2
    pad_ma = (values["pad_v_early"] - 1.65) / 10
    assert values["iovdd_ma_early"] == pytest.approx(pad_ma, rel=0.02)


# With lsa high the pad sits low, and the one wide stage that reads the
# floating lsb conducts far more than the small first stage of three
def test_one_wide_stage_draws_more_with_vdd_absent(tmp_path):
    one = absent(tmp_path, 1, 0)
    three = absent(tmp_path, 3, 0)
    assert three["pad_v_early"] < 0.1
    assert one["iovdd_ma_early"] > 10 * three["iovdd_ma_early"]
