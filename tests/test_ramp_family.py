import math

import pytest

from rota import netlist, spice
from rota.bench import timing
from rota.bench import beside, decks
from rota.study import ramp_family

TEMPLATE = netlist.load(netlist.REPOSITORY / "template.toml")
CELLS = netlist.load(netlist.REPOSITORY / "cells.toml")
LOW, HIGH = decks.RAMPS["low"], decks.RAMPS["high"]
INNER = (0.80, 5.0)


def values(turn_on_ns=50.0, overdrive_v=1.0):
    return {"turn_on_ns": turn_on_ns, "overdrive_v": overdrive_v, "ramp_v": 8.0}


# The lesser corner sits at 10 and the other at 20, low or high in turn
def family(name, inner, lesser_at):
    corner = {LOW: 10.0, HIGH: 20.0} if lesser_at == "low" else {LOW: 20.0, HIGH: 10.0}
    return {point: values(**{name: value}) for point, value in ((LOW, corner[LOW]), (HIGH, corner[HIGH]), (INNER, inner))}


@pytest.mark.parametrize("lesser_at", ("low", "high"))
@pytest.mark.parametrize("name", ramp_family.JUDGED)
@pytest.mark.parametrize("inner, count", ((9.999, 1), (10.0, 0), (10.001, 0)))
def test_inner_point_just_under_the_lesser_corner_is_worse(name, lesser_at, inner, count):
    found = ramp_family.worse_points(family(name, inner, lesser_at))
    assert len(found) == count
    if found:
        assert (found[0].share, found[0].rise_ns, found[0].name, found[0].bound) == (*INNER, name, 10.0)


def test_missing_figure_is_never_a_pass():
    points = {LOW: values(), HIGH: values(), INNER: {"turn_on_ns": 50.0}}
    with pytest.raises(ramp_family.StudyError, match="gave no overdrive_v"):
        ramp_family.worse_points(points)
    points[INNER] = {"failed": ["ngspice timed out"]}
    with pytest.raises(ramp_family.StudyError, match="failed"):
        ramp_family.worse_points(points)
    with pytest.raises(ramp_family.StudyError, match="no run at the CI ramp"):
        ramp_family.worse_points({HIGH: values(), INNER: values()})


def test_undecided_verdict_fails():
    line, passed = ramp_family.verdict("nd", "tt", {LOW: values(), HIGH: {"failed": ["exited with 1"]}, INNER: values()})
    assert not passed and "undecided" in line


# The schematic stands in for the extracted cell, which pytest does not build
def test_one_point_runs_on_the_schematic(tmp_path):
    cell = netlist.find_cell(CELLS, ramp_family.CELL)
    models = spice.corner_lib_lines("tt") + timing.schematic(cell, TEMPLATE, 0.0)
    point = ramp_family.Point("nd", "tt", *INNER)
    job = ramp_family.point_job(point, timing.corners()["tt"], models, TEMPLATE["finger"])
    result = beside.run_jobs([job], tmp_path, workers=1)[point.key]
    assert "failed" not in result, result.get("failed")
    assert result["ramp_to_bv"] == pytest.approx(0.80, rel=0.002)
    for name in ramp_family.JUDGED:
        assert math.isfinite(ramp_family.figure(result, name, point.key))
