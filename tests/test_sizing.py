import pathlib
import resource
import shutil
import tomllib

import pytest

from rota import sizing, spice

REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
FINGER = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "w": 10.0, "l": 0.6}


# COUNTS

@pytest.mark.parametrize("grade", sizing.GRADES_MA)
@pytest.mark.parametrize("count", (1, 2, 7, 15, 23, 30, 58))
def test_current_at_bound_gives_count(grade, count):
    exact = 1.1 * grade / count
    assert sizing.driven_count(exact, grade) == count
    assert sizing.driven_count(exact * (1 - 1e-6), grade) == count + 1
    assert sizing.driven_count(exact * (1 + 1e-6), grade) == count


def test_margin_is_ten_percent():
    # 1 mA per finger covers 2 mA bare but not with the margin
    assert sizing.driven_count(1.0, 2) == 3
    assert sizing.driven_count(1.1, 2) == 2


@pytest.mark.parametrize("current", (0.0, -1.0, float("nan"), float("inf")))
def test_bad_current_fails(current):
    with pytest.raises(ValueError, match="not a positive number"):
        sizing.driven_count(current, 2)


@pytest.mark.parametrize("driven, total", ((4, 5), (5, 7), (8, 10), (23, 29), (24, 30), (58, 73), (1, 2)))
def test_headroom_rounds_up(driven, total):
    assert sizing.total_count(driven) == total


def test_plan_takes_total_from_top_grade():
    sizes = sizing.plan(1.1, 0.55)
    assert sizes["driven"][24] == (24, 48)
    assert sizes["driven"][2] == (2, 4)
    assert sizes["total"] == (30, 60)


def test_plan_counts_nmos_and_pmos_apart():
    assert sizing.plan(0.55, 1.1)["total"] == (60, 30)


# FILE EDITS

def copies(tmp_path):
    for name in ("template.toml", "cells.toml"):
        shutil.copy(REPOSITORY / name, tmp_path / name)
    return tmp_path / "template.toml", tmp_path / "cells.toml"


def changed_lines(before, after):
    old = before.splitlines()
    new = after.splitlines()
    assert len(old) == len(new)
    return [(index, old[index], new[index]) for index in range(len(old)) if old[index] != new[index]]


def sizes_with(total, driven_2):
    return {"driven": {2: driven_2, 24: (0, 0)}, "total": total}


def test_rewrite_changes_only_intended_lines(tmp_path):
    template_path, cells_path = copies(tmp_path)
    template_before = template_path.read_text()
    cells_before = cells_path.read_text()
    sizes = sizes_with((41, 97), (6, 13))

    assert sizing.update_files(template_path, cells_path, sizes) == []

    template_after = template_path.read_text()
    cells_after = cells_path.read_text()
    edits = changed_lines(template_before, template_after)
    assert [(new.split("=")[0].strip(), new.split("=")[1].strip()) for _, _, new in edits] == [("nmos", "41"), ("pmos", "97")]
    assert tomllib.loads(template_after)["fingers"] == {"nmos": 41, "pmos": 97}
    assert tomllib.loads(template_after)["finger"] == tomllib.loads(template_before)["finger"]

    cell_edits = changed_lines(cells_before, cells_after)
    grade_2 = [cell for cell in tomllib.loads(cells_before)["cell"] if cell.get("grade_ma") == 2]
    assert len(cell_edits) == 2 * len(grade_2)
    for cell in tomllib.loads(cells_after)["cell"]:
        if cell.get("grade_ma") == 2:
            assert (cell["nmos_driven"], cell["pmos_driven"]) == (6, 13)


def test_rewrite_keeps_comments_and_other_tables():
    text = "[finger]\nnmos = \"sg13_hv_nmos\"\n\n# fixed\n[fingers]\nnmos = 30  # first estimate\npmos = 73\n\n[other]\nnmos = 5\n"
    new = sizing.rewrite_template(text, 29, 74)
    assert new == text.replace("nmos = 30", "nmos = 29").replace("pmos = 73", "pmos = 74")


def test_rewrite_cells_skips_other_grades():
    text = (
        "[[cell]]\nname = \"a\"\ngrade_ma = 4\nnmos_driven = 4\npmos_driven = 10\n\n"
        "[[cell]]\nname = \"b\"\nnmos_driven = 1\npmos_driven = 1\ngrade_ma = 2\n"
    )
    new = sizing.rewrite_cells(text, 2, 3, 6)
    cells = tomllib.loads(new)["cell"]
    assert (cells[0]["nmos_driven"], cells[0]["pmos_driven"]) == (4, 10)
    assert (cells[1]["nmos_driven"], cells[1]["pmos_driven"]) == (3, 6)


def test_rewrite_fails_without_fingers_table():
    with pytest.raises(ValueError, match=r"no \[fingers\]"):
        sizing.rewrite_template("[finger]\nnmos = 30\n", 29, 73)


def test_rewrite_fails_without_key():
    with pytest.raises(ValueError, match="no integer pmos"):
        sizing.rewrite_template("[fingers]\nnmos = 30\n", 29, 73)


def test_rewrite_fails_without_grade_cell():
    with pytest.raises(ValueError, match="no cell with grade_ma = 2"):
        sizing.rewrite_cells("[[cell]]\nname = \"a\"\ngrade_ma = 4\n", 2, 2, 5)


def test_check_reports_each_value_and_writes_nothing(tmp_path):
    template_path, cells_path = copies(tmp_path)
    sizing.update_files(template_path, cells_path, sizes_with((29, 73), (2, 5)))
    template_before = template_path.read_text()
    cells_before = cells_path.read_text()

    assert sizing.update_files(template_path, cells_path, sizes_with((29, 73), (2, 5)), check=True) == []
    found = sizing.update_files(template_path, cells_path, sizes_with((30, 73), (2, 6)), check=True)
    assert "template.toml [fingers] nmos is 29, sizing gives 30" in found
    assert "cells.toml rota_out2_dfg pmos_driven is 5, sizing gives 6" in found
    assert not any("pmos is" in line for line in found)
    assert template_path.read_text() == template_before
    assert cells_path.read_text() == cells_before


# NGSPICE OUTPUT

def test_measures_reads_print_and_meas_lines():
    text = "Circuit: * deck\nDoing analysis at TEMP = 125.000000\nx = 1.5e-03\nvth      =  5.97e-01\ntd = 1e-9 targ= 3e-9 trig= 2e-9\n"
    assert spice.measures(text) == {"x": 1.5e-3, "vth": 0.597, "td": 1e-9}


@pytest.mark.parametrize("line", ("nmos_finger_ma = 1.2.3", "nmos_finger_ma = failed", "nmos_finger_ma = nan", "nmos_finger_ma = "))
def test_garbled_value_fails(line):
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.measures(f"ok = 1\n{line}\n")


def test_empty_output_fails():
    with pytest.raises(spice.SpiceError, match="no 'name = number'"):
        spice.measures("Note: Simulation executed from .control section\n")


def test_missing_measure_fails():
    with pytest.raises(spice.SpiceError, match="lacks pmos_finger_ma"):
        spice.require(spice.measures("nmos_finger_ma = 1.2\n"), ("nmos_finger_ma", "pmos_finger_ma"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("* empty\n.end\n", tmp_path / "run")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.run("* empty\n.end\n", tmp_path / "run")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.corner_lib_lines("ss")


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="no section mos_xx"):
        spice.corner_lib_lines("xx")


def test_corner_lines_name_both_libraries():
    assert spice.corner_lib_lines("ss") == ".lib cornerMOShv.lib mos_ss\n.lib cornerMOSlv.lib mos_ss\n"


def test_run_writes_spiceinit_with_one_thread(tmp_path):
    output = spice.run("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n", tmp_path / "run")
    assert spice.measures(output) == {"v(b)": 0.5}
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text().splitlines()


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run("* bad section\n.lib cornerMOShv.lib mos_xx\n.end\n", tmp_path / "run")


@pytest.mark.parametrize(
    "body, message",
    (
        (".control\nop\nlet x = i(vq)\nprint x\n.endc\n", "RHS"),
        (".control\ndc v1 0 1 0.5\nmeas dc x when v(a)=5\n.endc\n", "failed!"),
        ("r2 a 0\n.control\nop\n.endc\n", "ignored"),
    ),
)
def test_error_line_fails(tmp_path, body, message):
    deck = "* error line\nv1 a 0 1\nr1 a 0 1k\n" + body + ".end\n"
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(deck, tmp_path / "run")


def test_time_out_fails(tmp_path):
    deck = "* slow\nv1 a 0 1\nr1 a 0 1k\n.control\nshell sleep 30\n.endc\n.end\n"
    with pytest.raises(spice.SpiceTimeout, match="timed out after 1 s"):
        spice.run(deck, tmp_path / "run", timeout_s=1)


# A transient long enough to take a measurable share of a second. Children
# of this process are reaped one at a time here, so RUSAGE_CHILDREN is a
# second reading of the same run.
def test_run_records_its_own_cpu_time(tmp_path):
    deck = "* busy\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\ntran 1n 400u\n.endc\n.end\n"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, tmp_path / "run")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    reading = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    assert reading > 0.2
    assert spice.cpu_seconds(tmp_path / "run") == pytest.approx(reading, rel=0.05, abs=0.01)


@pytest.mark.parametrize("text", (None, "", "fast\n"))
def test_missing_or_garbled_cpu_time_fails(tmp_path, text):
    if text is not None:
        (tmp_path / spice.CPU_FILE).write_text(text)
    with pytest.raises(spice.SpiceError, match="no CPU time"):
        spice.cpu_seconds(tmp_path)


# SIMULATION AGAINST THE HAND ESTIMATE

def test_finger_currents_match_square_law(tmp_path):
    nmos_ma, pmos_ma = sizing.finger_currents(FINGER, tmp_path / "finger")
    estimate = sizing.hand_estimate(FINGER, tmp_path / "square_law")

    assert 0.5 < estimate["nmos_vth"] < 0.7
    assert 0.5 < estimate["pmos_vth"] < 0.7
    assert 0.8 < nmos_ma / estimate["nmos_finger_ma"] < 1.25
    assert 0.8 < pmos_ma / estimate["pmos_finger_ma"] < 1.25


# KIT CELLS ON THE SAME BENCH

# sg13g2_IOPadOut4mA drives two 4.4 um sg13_hv_nmos and four 6.66 um
# sg13_hv_pmos at L = 0.6 um, the finger device of the template
KIT_4MA_NMOS_W = 2 * 4.4
KIT_4MA_PMOS_W = 4 * 6.66


def test_kit_cell_follows_its_width(tmp_path):
    nmos_ma, pmos_ma = sizing.finger_currents(FINGER, tmp_path / "finger")
    sink, source = sizing.kit_drive("sg13g2_IOPadOut4mA", tmp_path / "kit")

    assert 0.9 < sink / (nmos_ma * KIT_4MA_NMOS_W / FINGER["w"]) < 1.1
    assert 0.9 < source / (pmos_ma * KIT_4MA_PMOS_W / FINGER["w"]) < 1.1


def test_current_of_the_wrong_sense_fails(tmp_path):
    deck = "* wrong sense\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet sink_ma = i(v1) * 1000\nprint sink_ma\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match=r"sink_ma = -1\.0 is not a positive current"):
        sizing.positive_currents(deck, tmp_path / "run", ("sink_ma",))


def test_kit_cell_not_in_the_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        sizing.kit_drive("sg13g2_IOPadOut4mAx", tmp_path / "kit")


def test_kit_netlist_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="kit IO netlist .* does not exist"):
        spice.kit_io_lines("ss")


# COMMITTED COUNTS

def test_committed_counts_follow_the_sizing_run():
    assert sizing.main(["--check"]) == 0
