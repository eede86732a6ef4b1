import importlib.util
import shutil

import pytest

from rota import netlist, spice
from rota.bench import timing
from rota.bench import beside, decks

CASES = netlist.REPOSITORY / "tests" / "cases"
spec = importlib.util.spec_from_file_location("waves", CASES / "waves.py")
waves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(waves)

FINGER = decks.template()["finger"]
CORNERS = timing.corners()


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


# SIGNOFF'S RUNS

# What signoff's spec check leaves for every bench at every corner: the
# sweeps, the waveform, ngspice's log with its measures
def signoff_tree(root):
    for corner in CORNERS:
        for bench, cell, mode, ramp in decks.esd_benches():
            folder = root / bench / corner
            folder.mkdir(parents=True)
            waves.thresholds(folder, FINGER, 0.62, 0.62)
            waves.breakdowns(folder, FINGER, 10.0, 12.0)
            height = ramp[0] * 10.0 if ramp else decks.RAMP_V
            waves.esd(folder / "esd.txt", waves.trapezoid(0, 10, 30, 20, 1.24, 300, step=0.5), mode, pad=waves.ramp(height, 10, mode))
            (folder / "run.log").write_text("drive_max_ngspice   =  1.24e+00 at=  2.0e-08\n")
        for cell in decks.output_cells():
            folder = root / f"tri_{decks.short(cell)}" / corner
            folder.mkdir(parents=True)
            waves.thresholds(folder, FINGER, 0.62, 0.62)
            waves.tri(folder / "tri.txt", 3.3, 0.0, 0.1, 0.12)
            (folder / "run.log").write_text("pad_max_ngspice = 3.3\ndrive_n_max_ngspice = 0.1\ndrive_p_max_ngspice = 0.12\n")
            folder = root / f"drive_{decks.short(cell)}" / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("iol_ma = 2.36\nioh_ma = 2.30\n")
    return root


@pytest.fixture(scope="module")
def signoff_runs(tmp_path_factory):
    return signoff_tree(tmp_path_factory.mktemp("spec"))


@pytest.fixture
def copied_runs(signoff_runs, tmp_path):
    return shutil.copytree(signoff_runs, tmp_path / "spec")


def test_signoff_runs_are_read_for_every_bench_and_corner(signoff_runs):
    results = beside.signoff_results(CORNERS, signoff_runs)
    for corner in CORNERS:
        ramp = results[f"esd_ps_out2_dfg_{corner}"]
        assert ramp["ramp_to_bv"] == pytest.approx(0.8, rel=1e-5) and ramp["drive_max_ngspice"] == 1.24
        assert results[f"esd_pslow_out2_dfg_{corner}"]["ramp_to_bv"] == pytest.approx(0.7, rel=1e-5)
        assert results[f"drive_rota_out2_gc_{corner}"] == {"iol_ma": 2.36, "ioh_ma": 2.30}
        assert results[f"tri_rota_out2_dfg_{corner}"]["pad_max_ngspice"] == 3.3


@pytest.mark.parametrize("missing", ("ndhigh_out2_gc/ss", "ps_out2_dfg/tt", "tri_out2_gc/ss", "drive_out2_dfg/tt"))
def test_a_missing_signoff_run_fails(copied_runs, missing):
    root = copied_runs
    (root / missing / "run.log").unlink()
    bench, corner = missing.split("/")
    with pytest.raises(beside.BesideError, match=f"no run of {bench} at {corner}"):
        beside.signoff_results(CORNERS, root)


def test_a_missing_signoff_waveform_fails(copied_runs):
    root = copied_runs
    (root / "nd_out2_dfg" / "ss" / "esd.txt").unlink()
    with pytest.raises(beside.measure.MeasureError, match="esd.txt"):
        beside.signoff_results(CORNERS, root)


def test_a_garbled_signoff_log_fails(copied_runs):
    root = copied_runs
    (root / "ps_out2_gc" / "tt" / "run.log").write_text("drive_max_ngspice = 1.2O\n")
    with pytest.raises(spice.SpiceError, match="garbled"):
        beside.signoff_results(CORNERS, root)
