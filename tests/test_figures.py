import importlib.util

import pytest

from rota import netlist
from rota.bench import decks, figures, measure

CASES = netlist.REPOSITORY / "tests" / "cases"
spec = importlib.util.spec_from_file_location("waves", CASES / "waves.py")
waves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(waves)

FINGER = decks.template()["finger"]
TARGET = 100e-9 * FINGER["w"] / FINGER["l"]
VTH_N = 0.62
VTH_P = 0.66


def thresholds(folder):
    waves.thresholds(folder, FINGER, VTH_N, VTH_P)


def breakdowns(folder, bv_n=10.0, bv_p=12.0):
    waves.breakdowns(folder, FINGER, bv_n, bv_p)


# A run of the plan's ramp, or of a corner ramp to height, with its sweeps
def esd_run(folder, mode, drive, height=decks.RAMP_V, bv_n=10.0, bv_p=12.0, rail=0.0):
    thresholds(folder)
    breakdowns(folder, bv_n, bv_p)
    waves.esd(folder / "esd.txt", drive, mode, rail, pad=waves.ramp(height, decks.RAMP_NS, mode))


# ESD STRESS

@pytest.mark.parametrize("mode, vth, rail", (("ps", VTH_N, 0.0), ("nd", VTH_P, 0.0), ("nd", VTH_P, -0.3)))
def test_esd_figures_count_toward_turn_on_in_both_modes(tmp_path, mode, vth, rail):
    esd_run(tmp_path, mode, waves.trapezoid(0, 10, 30, 20, 2 * vth, 300), rail=rail)
    values = figures.esd(tmp_path, mode)
    assert values["vth_v"] == pytest.approx(vth, abs=1e-6)
    assert values["gate_ratio"] == pytest.approx(2.0, rel=1e-5)
    # half of each edge lies above Vth
    assert values["turn_on_ns"] == pytest.approx(30 + 5 + 10, rel=1e-5)
    assert values["on_at_end"] == 0


def test_esd_gate_of_the_wrong_sense_stays_off(tmp_path):
    esd_run(tmp_path, "ps", waves.trapezoid(0, 10, 30, 20, 2 * VTH_P, 300))
    values = figures.esd(tmp_path, "nd")
    assert values["turn_on_ns"] == 0.0 and values["gate_ratio"] <= 0.0


def test_esd_run_ending_on_is_flagged(tmp_path):
    esd_run(tmp_path, "ps", waves.trapezoid(0, 10, 400, 20, 2 * VTH_N, 300))
    values = figures.esd(tmp_path, "ps")
    assert values["on_at_end"] == 1
    assert values["turn_on_ns"] == pytest.approx(300 - 5, rel=1e-5)


def test_esd_missing_waveform_fails(tmp_path):
    thresholds(tmp_path)
    with pytest.raises(measure.MeasureError, match="esd.txt"):
        figures.esd(tmp_path, "ps")


def test_esd_garbled_waveform_fails(tmp_path):
    thresholds(tmp_path)
    (tmp_path / "esd.txt").write_text((CASES / "garbled_esd.txt").read_text())
    with pytest.raises(measure.MeasureError, match="not a number"):
        figures.esd(tmp_path, "ps")


def test_esd_missing_threshold_sweep_fails(tmp_path):
    waves.esd(tmp_path / "esd.txt", waves.trapezoid(0, 10, 30, 20, 1.0, 300), "ps")
    with pytest.raises(measure.MeasureError, match="vth_n.txt"):
        figures.esd(tmp_path, "ps")


# THE PLAN'S RAMP OVER THE LOWER BV

LIMITS = netlist.load(netlist.REPOSITORY / "signoff" / "rota.limits.toml")["spec"]
RAMP_ROW = next(row for row in LIMITS if row["name"] == "ramp_below_breakdown")


@pytest.mark.parametrize("bv_n, bv_p", ((10.0, 12.0), (12.0, 10.0)))
def test_plain_ramp_is_taken_over_the_lower_breakdown(tmp_path, bv_n, bv_p):
    esd_run(tmp_path, "nd", waves.trapezoid(0, 10, 30, 20, 1.0, 300), bv_n=bv_n, bv_p=bv_p)
    values = figures.esd(tmp_path, "nd")
    assert values["bv_n"] == pytest.approx(bv_n, abs=1e-6) and values["bv_p"] == pytest.approx(bv_p, abs=1e-6)
    assert values["ramp_v"] == pytest.approx(8.0, rel=1e-6)
    assert values["ramp_to_bv"] == pytest.approx(0.8, rel=1e-6)


# 8.0 V over these BV gives a ratio just past each end of the row
@pytest.mark.parametrize("lower_bv, inside", ((8.0 / 0.6999, False), (8.0 / 0.7001, True), (8.0 / 0.8999, True), (8.0 / 0.9001, False)))
def test_ratio_just_past_each_end_of_its_row(tmp_path, lower_bv, inside):
    esd_run(tmp_path, "ps", waves.trapezoid(0, 10, 30, 20, 1.0, 300), bv_n=lower_bv, bv_p=14.0)
    ratio = figures.esd(tmp_path, "ps")["ramp_to_bv"]
    assert (RAMP_ROW["min"] <= ratio <= RAMP_ROW["max"]) == inside


@pytest.mark.parametrize("error, passes", ((0.0019, True), (0.0021, False), (-0.0021, False)))
def test_plain_ramp_just_off_its_height_fails(tmp_path, error, passes):
    esd_run(tmp_path, "ps", waves.trapezoid(0, 10, 30, 20, 1.0, 300), height=8.0 * (1 + error))
    if passes:
        assert figures.esd(tmp_path, "ps")["ramp_v"] == pytest.approx(8.0 * (1 + error), rel=1e-6)
    else:
        with pytest.raises(figures.BenchError, match="V, not 8 V"):
            figures.esd(tmp_path, "ps")


@pytest.mark.parametrize("sweep", ("bv_n.txt", "bv_p.txt"))
def test_plain_run_without_a_breakdown_sweep_fails(tmp_path, sweep):
    esd_run(tmp_path, "ps", waves.trapezoid(0, 10, 30, 20, 1.0, 300))
    (tmp_path / sweep).unlink()
    with pytest.raises(measure.MeasureError, match=sweep):
        figures.esd(tmp_path, "ps")


def test_plain_run_without_its_pad_fails(tmp_path):
    thresholds(tmp_path)
    breakdowns(tmp_path)
    waves.esd(tmp_path / "esd.txt", waves.trapezoid(0, 10, 30, 20, 1.0, 300), "ps")
    with pytest.raises(measure.MeasureError, match="no column pad"):
        figures.esd(tmp_path, "ps")


# CORNER RAMPS

SPEC = netlist.load(netlist.REPOSITORY / "signoff" / "rota.toml")["spec"]
OVERDRIVE_MIN = next(row["min"] for row in SPEC if row["name"] == "ndlow_overdrive_out2_dfg")


def corner_run(folder, mode, peak, height, bv_n=10.0, bv_p=12.0):
    esd_run(folder, mode, waves.trapezoid(0, 10, 30, 20, peak, 300), height, bv_n, bv_p)


@pytest.mark.parametrize("excess, meets", ((0.2001, True), (0.1999, False)))
def test_overdrive_just_either_side_of_its_row(tmp_path, excess, meets):
    corner_run(tmp_path, "nd", VTH_P + excess, 7.0)
    values = figures.esd(tmp_path, "nd", share=0.7)
    assert values["overdrive_v"] == pytest.approx(excess, abs=1e-6)
    assert (values["overdrive_v"] >= OVERDRIVE_MIN) == meets


@pytest.mark.parametrize("first, second", ((0.9, 0.8), (0.8, 0.9)))
def test_overdrive_of_two_peaks_in_both_orders(tmp_path, first, second):
    drive = waves.added(waves.trapezoid(0, 10, 5, 5, first, 300), waves.trapezoid(40, 10, 5, 5, second, 300))
    esd_run(tmp_path, "ps", drive)
    assert figures.esd(tmp_path, "ps")["overdrive_v"] == pytest.approx(0.9 - VTH_N, abs=1e-6)


@pytest.mark.parametrize("bv_n, bv_p", ((10.0, 12.0), (12.0, 10.0)))
@pytest.mark.parametrize("error, passes", ((0.0019, True), (0.0021, False), (-0.0021, False)))
def test_ramp_just_past_its_share_of_the_lower_bv_fails(tmp_path, bv_n, bv_p, error, passes):
    corner_run(tmp_path, "ps", 2 * VTH_N, 0.7 * 10.0 * (1 + error), bv_n, bv_p)
    if passes:
        values = figures.esd(tmp_path, "ps", share=0.7)
        assert values["ramp_to_bv"] == pytest.approx(0.7 * (1 + error), rel=1e-5)
        assert values["ramp_v"] == pytest.approx(7.0 * (1 + error), rel=1e-6)
    else:
        with pytest.raises(figures.BenchError, match="of the lower BV, not 0.7"):
            figures.esd(tmp_path, "ps", share=0.7)


def test_corner_run_without_its_breakdown_sweep_fails(tmp_path):
    corner_run(tmp_path, "nd", 1.0, 7.0)
    (tmp_path / "bv_p.txt").unlink()
    with pytest.raises(measure.MeasureError, match="bv_p.txt"):
        figures.esd(tmp_path, "nd", share=0.7)


def test_corner_run_without_its_pad_fails(tmp_path):
    thresholds(tmp_path)
    breakdowns(tmp_path)
    waves.esd(tmp_path / "esd.txt", waves.trapezoid(0, 10, 30, 20, 1.0, 300), "nd")
    with pytest.raises(measure.MeasureError, match="no column pad"):
        figures.esd(tmp_path, "nd", share=0.7)


def test_unknown_mode_fails(tmp_path):
    with pytest.raises(figures.BenchError, match="mode"):
        figures.esd(tmp_path, "cdm")


# NORMAL OPERATION

def test_full_swing_passes(tmp_path):
    thresholds(tmp_path)
    waves.tri(tmp_path / "tri.txt", 0.99 * 3.3, 0.01 * 3.3, 0.1, 0.2)
    values = figures.tri(tmp_path)
    assert values["pad_high"] == pytest.approx(0.99) and values["pad_low"] == pytest.approx(0.01)


@pytest.mark.parametrize("top, bottom, message", ((0.9899, 0.0, "to 0.9899"), (1.0, 0.0101, "from 0.0101")))
def test_swing_just_short_of_a_rail_fails(tmp_path, top, bottom, message):
    thresholds(tmp_path)
    waves.tri(tmp_path / "tri.txt", top * 3.3, bottom * 3.3, 0.1, 0.2)
    with pytest.raises(figures.BenchError, match=message):
        figures.tri(tmp_path)


@pytest.mark.parametrize("peak_n, peak_p, worst", ((0.31, 0.066, "n"), (0.031, 0.66, "p")))
def test_vgs_ratio_is_the_worse_gate_in_both_orders(tmp_path, peak_n, peak_p, worst):
    thresholds(tmp_path)
    waves.tri(tmp_path / "tri.txt", 3.3, 0.0, peak_n, peak_p)
    values = figures.tri(tmp_path)
    assert values["vgs_ratio_n"] == pytest.approx(peak_n / VTH_N, rel=1e-5)
    assert values["vgs_ratio_p"] == pytest.approx(peak_p / VTH_P, rel=1e-5)
    assert values["vgs_ratio"] == values[f"vgs_ratio_{worst}"]


def test_tri_of_one_gate_reads_only_that_gate(tmp_path):
    waves.subthreshold(tmp_path / "vth_p.txt", "i(vvth_p_d)", VTH_P, TARGET, sign=-1)
    waves.tri(tmp_path / "tri.txt", 3.3, 0.0, 5.0, 0.066)
    values = figures.tri(tmp_path, gates=("p",))
    assert values["vgs_ratio"] == pytest.approx(0.1, rel=1e-5)


def test_tri_missing_waveform_fails(tmp_path):
    thresholds(tmp_path)
    with pytest.raises(measure.MeasureError, match="tri.txt"):
        figures.tri(tmp_path)


# MODELS

@pytest.mark.parametrize("bv_n, bv_p", ((10.0, 12.0), (12.0, 10.0)))
def test_ramp_is_set_against_the_lower_breakdown(tmp_path, bv_n, bv_p):
    thresholds(tmp_path)
    breakdowns(tmp_path, bv_n, bv_p)
    values = figures.models(tmp_path, ramp_v=8.0)
    assert values["bv_n"] == pytest.approx(bv_n, abs=1e-6) and values["bv_p"] == pytest.approx(bv_p, abs=1e-6)
    assert values["ramp_to_bv"] == pytest.approx(0.8, abs=1e-6)


# POST SCRIPT

def test_post_without_its_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["ps"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_of_an_unknown_kind_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["hbm"]) == 2


def test_post_of_a_garbled_run_fails(monkeypatch, tmp_path, capsys):
    thresholds(tmp_path)
    (tmp_path / "esd.txt").write_text((CASES / "truncated_esd.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["ps"]) == 1
    assert "fields under" in capsys.readouterr().err


def test_post_prints_every_figure(monkeypatch, tmp_path, capsys):
    esd_run(tmp_path, "ps", waves.trapezoid(0, 10, 30, 20, 2 * VTH_N, 300))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["ps"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"vth_v", "peak_v", "peak_ns", "overdrive_v", "gate_ratio", "turn_on_ns", "on_at_end",
                            "bv_n", "bv_p", "ramp_v", "ramp_to_bv"}
    assert float(printed["turn_on_ns"]) == pytest.approx(45, rel=1e-5)
    assert float(printed["ramp_to_bv"]) == pytest.approx(0.8, rel=1e-5)


@pytest.mark.parametrize("kind, share", (("pslow", 0.7), ("ndlow", 0.7), ("pshigh", 0.9), ("ndhigh", 0.9)))
def test_post_of_a_corner_ramp_checks_its_share(monkeypatch, tmp_path, capsys, kind, share):
    corner_run(tmp_path, kind[:2], 1.0, share * 10.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main([kind]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ramp_to_bv"]) == pytest.approx(share, rel=1e-5)
    assert {"bv_n", "bv_p", "ramp_v", "overdrive_v"} <= set(printed)


def test_post_of_a_corner_ramp_at_the_other_share_fails(monkeypatch, tmp_path, capsys):
    corner_run(tmp_path, "nd", 1.0, 0.7 * 10.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["ndhigh"]) == 1
    assert "not 0.9" in capsys.readouterr().err
