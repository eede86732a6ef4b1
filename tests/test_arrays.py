import copy
import dataclasses
import importlib.util
import subprocess
import sys

import pytest

from rota import arrays, netlist

ROOT = netlist.REPOSITORY
TEMPLATE = netlist.load(ROOT / "template.toml")
LIMITS = arrays.read_limits(TEMPLATE)
ARRAY = TEMPLATE["output_array"]
RING = TEMPLATE["guard_ring"]

spec = importlib.util.spec_from_file_location("array_cells", ROOT / "tests" / "cases" / "array_cells.py")
array_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array_cells)

CLEAN = array_cells.clean(TEMPLATE)
INNER = "nmos inner ptap ring at 22.400 18.400 32.280 31.600"
OUTER = "nmos outer ntap ring at 20.300 16.300 34.380 33.700"
CELL = "cell rota_out2_dfg"


def gds(tmp_path, name="case", **changes):
    return array_cells.write(tmp_path / f"{name}.gds", dataclasses.replace(CLEAN, **changes))


def passes(tmp_path, **changes):
    return arrays.check(gds(tmp_path, **changes), LIMITS)


def fails(tmp_path, message, **changes):
    with pytest.raises(arrays.ArrayError, match=message) as caught:
        arrays.check(gds(tmp_path, **changes), LIMITS)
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
    fails(tmp_path, rf"{CELL}: output_array.drain_contact_gate: nmos drain strip at x 25.825 has a contact at "
                    rf"\(25.825, 20.150\) {least - 0.005:.3f} um from a gate, needs {least:.3f}",
          drain_gap=least - 0.005)
    report = passes(tmp_path, drain_gap=least)
    assert report.arrays[0].drain_gap == pytest.approx(least)


def test_source_contact_near_the_gate_fails(tmp_path):
    least = ARRAY["source_contact_gate"]
    error = fails(tmp_path, rf"output_array.source_contact_gate: nmos source strip at x 27.335 has a contact at "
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


# INPUT FAULTS

def test_missing_file_fails(tmp_path):
    with pytest.raises(arrays.ArrayError, match="absent.gds: GDS file does not exist"):
        arrays.check(tmp_path / "absent.gds", LIMITS)


def test_garbled_file_fails(tmp_path):
    path = gds(tmp_path)
    path.write_bytes(path.read_bytes()[:600])
    with pytest.raises(arrays.ArrayError, match="case.gds: GDS cannot be read"):
        arrays.check(path, LIMITS)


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
    assert lines[6].split() == ["nmos", "2", "3", f"{ARRAY['drain_contact_gate']:.3f}",
                                f"{ARRAY['source_contact_gate']:.3f}", f"{ARRAY['drain_line']:.3f}"]
    assert "FAIL" not in clean.stdout

    narrow = gds(tmp_path, "narrow", inner_via1=RING["via1"] - 1)
    failed = run(gds(tmp_path, "clean"), narrow, tmp_path / "absent.gds")
    assert failed.returncode == 1
    fail_lines = [line for line in failed.stdout.splitlines() if line.startswith("FAIL")]
    assert len(fail_lines) == 2
    assert f"narrow.gds: {CELL}: guard_ring.via1: {INNER}" in fail_lines[0]
    assert "absent.gds: GDS file does not exist" in fail_lines[1]

    assert run().returncode == 2


# DRAWN CELLS

def test_drawn_cells_pass(drawn_gds):
    for path in drawn_gds.values():
        report = arrays.check(path, LIMITS)
        assert [array.kind for array in report.arrays] == ["nmos", "pmos"]
        assert [(ring.array, ring.position, ring.net) for ring in report.rings] == [
            ("nmos", "inner", "iovss"), ("nmos", "outer", "iovdd"),
            ("pmos", "inner", "iovdd"), ("pmos", "outer", "iovss"),
        ]
