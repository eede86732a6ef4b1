import pytest

from rota import timing
from rota.bench import beside, decks


@pytest.mark.parametrize("ratio, count", ((0.6999, 1), (0.7, 0), (0.8, 0), (0.9, 0), (0.9001, 1)))
def test_ramp_just_outside_its_range_fails(ratio, count):
    assert len(beside.judge_ramp(ratio, "tt")) == count


@pytest.mark.parametrize("value, count", ((0.98999, 1), (0.99001, 0), (1.00999, 0), (1.01001, 1)))
def test_agreement_just_past_its_tolerance_fails(value, count):
    assert len(beside.judge_agreement("check", value, 1.0, 0.01)) == count


def test_agreement_with_no_reference_fails():
    with pytest.raises(beside.BesideError, match="not positive"):
        beside.judge_agreement("check", 1.0, 0.0, 0.01)
    with pytest.raises(beside.BesideError, match="not positive"):
        beside.judge_agreement("check", 1.0, -0.66, 0.01)


def test_header_goes_under_the_title():
    text = beside.prepared("* title\nxdut a b cell\n.end\n", ".lib x mos_tt\n")
    assert text.splitlines() == ["* title", ".lib x mos_tt", "xdut a b cell", ".end"]


def test_failed_run_of_the_kit_is_written_down():
    lines = beside.value_lines("kit.ps.tt", {"failed": ["timed out"], "vth_v": 0.634})
    assert lines == ["kit.ps.tt failed: timed out", "kit.ps.tt.vth_v = 0.634"]


def test_budget_counts_plain_and_ramp_end_runs_apart():
    corners = timing.corners()
    results = {}
    for bench, cell, mode, ramp in decks.esd_benches():
        for corner in corners:
            results[f"esd_{bench}_{corner}"] = {"turn_on_ns": 50.0, "cpu_s": 30.0 if ramp else 12.0}
    lines = dict(line.split(" = ") for line in beside.budget_lines(results, corners) if line.startswith("budget."))
    plain = sum(1 for *_, ramp in decks.esd_benches() if ramp is None) * len(corners)
    ends = len(decks.esd_benches()) * len(corners) - plain
    assert int(lines["budget.esd_plain.runs"]) == plain and int(lines["budget.esd_ramp_ends.runs"]) == ends
    assert float(lines["budget.esd_plain.cpu_min"]) == pytest.approx(plain * 12.0 / 60)
    assert float(lines["budget.esd_ramp_ends.cpu_min"]) == pytest.approx(ends * 30.0 / 60)

