import os
import shutil
import subprocess
import sys

import pytest

from rota import ring

ROOT = ring.REPOSITORY
SCRIPT = ROOT / "flow" / "ring.tcl"
MASTERS = (ring.CORNER, ring.FILL)


def openroad(folder, environment=None):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH, so the ring cannot be placed")
    environment = {**os.environ, "RING_RUN": str(folder)} if environment is None else environment
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(SCRIPT)], env=environment, cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


# The ring is placed once for the module, in its own folder, so a DEF left in
# build/ring by an older run is never what the tests read
@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring")
    planned = subprocess.run([sys.executable, "-m", "rota.ring", "plan", "--out", str(folder)], cwd=ROOT,
                             capture_output=True, text=True, timeout=60)
    if planned.returncode:
        pytest.fail(f"the ring plan failed:\n{planned.stderr}")
    status, log = openroad(folder)
    (folder / "openroad.log").write_text(log)
    if status:
        pytest.fail(f"openroad failed with status {status}:\n{log[-4000:]}")
    return folder, log


# PLACED RING

# The test's name gives the corner and fill masters of the run
@pytest.mark.parametrize("corner, fill", [MASTERS], ids=["-".join([ring.CORNER, *ring.FILL])])
def test_ring_is_placed(placed, corner, fill):
    folder, _ = placed
    report = ring.check(folder)
    print("\n".join(report.lines))
    assert report.failures == []
    assert report.lines[0] == f"corner {corner} on {ring.CORNER_SITE}, fill {' '.join(fill)}"
    for side in ring.SIDES:
        site = ring.NORTH_SOUTH_SITE if side in ("north", "south") else ring.EAST_WEST_SITE
        assert any(line.startswith(f"{ring.row_name(side)} ({site}): ") for line in report.lines)
    assert sum(line.startswith("rail ") for line in report.lines) == len(ring.RAILS)


def test_pad_commands_place_every_side_without_warning(placed):
    _, log = placed
    for side in ring.SIDES:
        assert f"Placed {len(ring.PADS[side])} pads in {ring.row_name(side)}." in log
    assert "[ERROR" not in log
    assert "[WARNING PAD" not in log


# INPUTS

def test_unknown_kit_fails():
    with pytest.raises(ring.RingError, match="kit nokit is not installed under PDK_ROOT"):
        ring.make_plan(kit="nokit")


def test_plan_command_fails_on_unknown_kit(tmp_path):
    run = subprocess.run([sys.executable, "-m", "rota.ring", "plan", "--out", str(tmp_path), "--kit", "nokit"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "kit nokit" in run.stderr
    assert not (tmp_path / "plan.tcl").exists()


def test_platform_must_be_found(tmp_path, monkeypatch):
    with pytest.raises(ring.RingError, match="has no lef/sg13g2_tech.lef"):
        ring.make_plan(flow_home=str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(ring.RingError, match="FLOW_HOME is not set"):
        ring.make_plan()


def test_unknown_master_and_site_fail():
    with pytest.raises(ring.RingError, match="MACRO nocorner is in neither"):
        ring.make_plan(corner="nocorner")
    with pytest.raises(ring.RingError, match="SITE nosite is in neither"):
        ring.make_plan(corner_site="nosite")
    with pytest.raises(ring.RingError, match="no fill master"):
        ring.make_plan(fill=[])


def test_fill_narrower_than_its_site_is_refused():
    with pytest.raises(ring.RingError, match="sg13g2_Filler10000 \\(50 um\\) is narrower than rota_padSite"):
        ring.make_plan(fill=["sg13g2_Filler10000"])


def test_fill_off_its_site_width_is_refused():
    with pytest.raises(ring.RingError, match="sg13g2_Corner \\(180 um\\) is not a whole number of rota_padSite"):
        ring.make_plan(east_west_site=ring.NORTH_SOUTH_SITE, fill=["sg13g2_Corner"])


def test_plan_clears_an_old_def(tmp_path):
    (tmp_path / "ring.def").write_text("left by an older run\n")
    ring.write(ring.make_plan(), tmp_path)
    assert not (tmp_path / "ring.def").exists()
    assert {path.name for path in tmp_path.iterdir()} == {"plan.json", "plan.tcl", "ring.v"}


# SCRIPT FAILURES

def test_script_fails_on_a_missing_lef(tmp_path):
    ring.write(ring.make_plan(), tmp_path)
    plan = tmp_path / "plan.tcl"
    plan.write_text(plan.read_text().replace(str(ring.ROTA_LEF), str(tmp_path / "missing.lef")))
    status, log = openroad(tmp_path)
    assert status != 0
    assert "missing.lef does not exist" in log
    assert not (tmp_path / "ring.def").exists()


def test_script_fails_without_a_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "RING_RUN"}
    status, log = openroad(None, environment)
    assert status != 0
    assert "RING_RUN names no run folder" in log
