import concurrent.futures
import importlib.util
import os
import pathlib
import re
import subprocess
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from rota import netlist

ROOT = netlist.REPOSITORY
DECK = ROOT / "qa" / "rota_qa.drc"

spec = importlib.util.spec_from_file_location("qa_cells", ROOT / "tests" / "cases" / "qa_cells.py")
qa_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(qa_cells)


TIE_REACH = float(re.search(r"^TIE_REACH = ([\d.]+)$", DECK.read_text(), re.MULTILINE).group(1))

# KLayout takes about 4 s to start, so every case runs once, at most four at
# a time, since the build machine is shared
WORKERS = min(4, os.cpu_count())


def deck(folder, gds=None, report=True, cell=None):
    command = ["klayout", "-b", "-r", str(DECK)]
    if gds is not None:
        command += ["-rd", f"input={gds}"]
    if cell is not None:
        command += ["-rd", f"cell={cell}"]
    if report:
        command += ["-rd", f"report={folder / 'qa.lyrdb'}"]
    run = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


RING_RULES = {("nmos", 0): "nmos_inner_ring", ("nmos", 1): "nmos_outer_ring",
              ("pmos", 0): "pmos_inner_ring", ("pmos", 1): "pmos_outer_ring"}
RAILS = ["iovss", "iovdd", "vss", "vdd"]

CASES = {
    "clean": {},
    "nmos_gate_joined": {"gate_labels": (("nmos", None),)},
    "pmos_gate_joined": {"gate_labels": (("pmos", None),)},
    "signal_gates": {"gate_labels": (("nmos", "ngate"), ("pmos", "pgate"))},
    "nmos_swapped": {"nmos_rings": ("ntap", "ptap")},
    "pmos_swapped": {"pmos_rings": ("ptap", "ntap")},
    "two_ptap": {"nmos_rings": ("ptap", "ptap")},
    "unlabelled_pad": {"pad_label": False},
    "no_gates": {"gates": False},
}
CASES.update({f"gate_{rail}": {"gate_labels": (("nmos", rail),)} for rail in RAILS})
CASES.update({f"cut_{kind}_{index}": {"gap": ((kind, index), qa_cells.GRID)} for kind, index in RING_RULES})
CASES.update({f"closed_{kind}_{index}": {"gap": ((kind, index), 0.0)} for kind, index in RING_RULES})

# A contact-free stretch of twice the reach leaves its middle one reach from
# the contacts on either side
CASES.update({f"bare_{kind}_{index}": {"bare": ((kind, index), 2 * TIE_REACH + 2 * qa_cells.GRID)} for kind, index in RING_RULES})
CASES.update({f"near_{kind}_{index}": {"bare": ((kind, index), 2 * TIE_REACH - 2 * qa_cells.GRID)} for kind, index in RING_RULES})

# Cuts of 2.0 and 1.4 um in the strap leave three and two contacts on each
# side of the middle uncovered, and put the middle 1.18 and 0.82 um from a
# covered one
CASES.update({
    "strap_cut": {"strap_cut": (("nmos", 0), 2.0)},
    "strap_nicked": {"strap_cut": (("nmos", 0), 1.4)},
    "strap_island": {"strap_cut": (("pmos", 1), 2.0), "island": True},
    "ptap_on_ntie": {"body_tap": ("nmos", "ptap", True)},
    "ptap_beside_ntie": {"body_tap": ("nmos", "ptap", False)},
    "ntap_on_ptie": {"body_tap": ("pmos", "ntap", True)},
    "ntap_on_ntie_own_well": {"body_tap": ("nmos", "ntap", True)},
    "gateless_short": {"gateless": "short"},
    "gateless_diode": {"gateless": "diode"},
    "butted_ptap_on_ntie": {"gateless": "butted"},
})


def run_case(folder, name):
    folder.mkdir()
    if name == "missing":
        return deck(folder, folder / "absent.gds")
    if name == "garbled":
        garbled = folder / "garbled.gds"
        garbled.write_text("not a layout\n")
        return deck(folder, garbled)
    if name == "no_input":
        return deck(folder)
    if name == "two_tops":
        layout = db.Layout()
        layout.read(str(qa_cells.write(folder / "case.gds", qa_cells.Case())))
        layout.create_cell("spare")
        layout.write(str(folder / "two.gds"))
        return deck(folder, folder / "two.gds")
    if name == "absent_cell":
        return deck(folder, qa_cells.write(folder / "case.gds", qa_cells.Case()), cell="absent")
    gds = qa_cells.write(folder / "case.gds", qa_cells.Case(**CASES.get(name, {})))
    return deck(folder, gds, report=name != "no_report")


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    root = tmp_path_factory.mktemp("qa")
    names = list(CASES) + ["missing", "garbled", "no_input", "no_report", "two_tops", "absent_cell"]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(names, pool.map(lambda name: run_case(root / name, name), names)))
    return {name: (code, output, root / name) for name, (code, output) in results.items()}


def failures(output):
    return re.findall(r"^rota_qa: FAIL (\w+) in", output, re.MULTILINE)


def test_clean_stage_passes(verdicts):
    code, output, _ = verdicts["clean"]
    assert code == 0, output
    assert "rota_qa: PASS qa_case" in output
    assert "2 sg13_hv_nmos ntie, 2 sg13_hv_pmos ptie" in output
    assert output.count("is inside a closed") == 2
    assert output.count("is tied within") == 4


# Each case and the rules it must fail, with a phrase of its message
FAILING = {
    "nmos_gate_joined": (["gate_on_rail", "gate_on_rail"], "gate of an output sg13_hv_nmos is on iovss"),
    "pmos_gate_joined": (["gate_on_rail", "gate_on_rail"], "gate of an output sg13_hv_pmos is on iovdd"),
    **{f"gate_{rail}": (["gate_on_rail", "gate_on_rail"], f"gate of an output sg13_hv_nmos is on {rail}") for rail in RAILS},
    **{f"cut_{kind}_{index}": ([rule], "is not inside a closed") for (kind, index), rule in RING_RULES.items()},
    "nmos_swapped": (["nmos_outer_ring"], "ptap ring is not inside a closed ntap ring on iovdd"),
    "pmos_swapped": (["pmos_outer_ring"], "ntap ring is not inside a closed ptap ring on iovss"),
    "two_ptap": (["nmos_outer_ring"], "ptap ring is not inside a closed ntap ring on iovdd"),
    "missing": (["input"], "does not exist"),
    "garbled": (["input"], "is not a readable layout"),
    "no_input": (["input"], "no input given"),
    "no_report": (["input"], "no report file given"),
    "two_tops": (["input"], "has 2 top cells"),
    "absent_cell": (["input"], "has no cell absent"),
    "unlabelled_pad": (["pad_label"], "no net carries the pad label"),
    "no_gates": (["diffusion_short", "diffusion_short", "output_array", "output_array"], "no PMOS output array"),
    **{f"bare_{kind}_{index}": ([rule], f"is closed, but a stretch of 0.010 x 0.600 um lies farther than {TIE_REACH:.3f} um")
       for (kind, index), rule in RING_RULES.items()},
    "strap_cut": (["nmos_inner_ring"], "ptap ring on iovss is closed, but a stretch of 0.360 x 0.600 um"),
    "strap_island": (["pmos_outer_ring"], "ptap ring on iovss is closed, but a stretch of 0.360 x 0.600 um"),
    "ptap_on_ntie": (["gate_on_body"], "gate net ntie of an output finger has a ptap, which ties it to the substrate"),
    "ntap_on_ptie": (["gate_on_body"], "gate net ptie of an output finger has an ntap in an NWell that holds a tap on iovdd"),
    "gateless_short": (["gate_on_rail", "gate_on_rail", "diffusion_short"], "diffusion with no gate joins iovss and ntie"),
}
PASSING = (["signal_gates", "strap_nicked", "ptap_beside_ntie", "ntap_on_ntie_own_well", "gateless_diode"]
           + [f"{name}_{kind}_{index}" for name in ("closed", "near") for kind, index in RING_RULES])


@pytest.mark.parametrize("name", list(FAILING))
def test_case_fails(verdicts, name):
    code, output, _ = verdicts[name]
    rules, message = FAILING[name]
    assert code == 1
    assert failures(output) == rules
    assert message in output


@pytest.mark.parametrize("name", PASSING)
def test_case_passes(verdicts, name):
    code, output, _ = verdicts[name]
    assert code == 0, output


# Without gates each array's Activ joins its source strips to the pad
def test_stage_without_gates_names_the_short(verdicts):
    _, output, _ = verdicts["no_gates"]
    assert "diffusion with no gate joins iovss, iovss and pad" in output
    assert "diffusion with no gate joins iovdd, iovdd and pad" in output


# LISTED MISS: a ptap butted to n+ diffusion on ntie joins ntie to the
# substrate through the silicide, but the deck joins a tap only through its
# own contacts, so this case passes
def test_listed_miss_butted_ptap_on_ntie_passes(verdicts):
    code, output, _ = verdicts["butted_ptap_on_ntie"]
    assert code == 0, output


def test_missing_file_still_writes_its_report(verdicts):
    _, _, folder = verdicts["missing"]
    assert (folder / "qa.lyrdb").exists()


# REPORT

def test_report_names_rule_cell_and_place(verdicts):
    code, _, folder = verdicts["cut_nmos_1"]
    assert code == 1
    tree = ElementTree.parse(folder / "qa.lyrdb")
    assert [name.text for name in tree.findall("./categories/category/name")] == ["nmos_outer_ring"]
    item = tree.find("./items/item")
    assert item.find("cell").text == "qa_case"
    values = [value.text for value in item.findall("./values/value")]
    assert any(value.startswith("box:") for value in values)
    assert any("not inside a closed ntap ring on iovdd" in value for value in values)


# DRAWN CELLS

KIT_GDS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
NMOS_ARRAY = (40.0, 13.0)
PMOS_ARRAY = (40.0, 80.0)
# inside the Activ of Mdn, and under the ntie bus left of the first NMOS finger
MDN = (7.3, 123.0)
NTIE_BUS = (17.15, 18.38)
MUTATIONS = {
    "ring_cut": lambda source, path: qa_cells.mutate(source, path, *NMOS_ARRAY, 0, 2.0),
    "pmos_outer_deleted": lambda source, path: qa_cells.mutate(source, path, *PMOS_ARRAY, 1, None),
    "mdn_without_gate": lambda source, path: qa_cells.strip_gate(source, path, *MDN),
    "ptap_on_ntie": lambda source, path: qa_cells.add_tap(source, path, *NTIE_BUS),
    "nmos_inner_side_bare": lambda source, path: qa_cells.bare_side(source, path, *NMOS_ARRAY, 0),
}


def run_drawn(folder, name, drawn_gds):
    folder.mkdir()
    if name in drawn_gds:
        return deck(folder, drawn_gds[name])
    if name == "kit":
        return deck(folder, KIT_GDS, cell="sg13g2_IOPadOut4mA")
    return deck(folder, MUTATIONS[name](drawn_gds["rota_out2_dfg"], folder / f"{name}.gds"))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, drawn_gds):
    root = tmp_path_factory.mktemp("drawn")
    names = list(drawn_gds) + list(MUTATIONS) + ["kit"]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = pool.map(lambda name: run_drawn(root / name, name, drawn_gds), names)
    return dict(zip(names, results))


# The deck's finger counts by gate net are a second reading of the layout,
# set here beside the multiplicities of the schematic.
@pytest.mark.parametrize("name", ["rota_out2_dfg", "rota_out2_gc"])
def test_drawn_cells_pass_with_schematic_counts(drawn, name):
    code, output = drawn[name]
    assert code == 0, output
    assert output.count("is inside a closed") == 3
    schematic = (ROOT / "cdl" / f"{name}.cdl").read_text()
    counts = re.search(r"fingers on pad by kind and gate net: (.*)", output).group(1)
    for instance, gate in (("MNDRV", "ngate"), ("MNOFF", "ntie"), ("MPDRV", "pgate"), ("MPOFF", "ptie")):
        line = re.search(rf"^{instance} pad {gate} \S+ \S+ (\S+) .* m=(\d+)$", schematic, re.MULTILINE)
        assert f"{line.group(2)} {line.group(1)} {gate}" in counts


# Each drawn case, the rules it must fail and a phrase of its message. Mdn
# without its poly joins ntie to iovss through its Activ, so every undriven
# NMOS finger's gate is on iovss.
DRAWN_FAILING = {
    "ring_cut": (["nmos_inner_ring"], "NMOS output array is not inside a closed ptap ring on iovss"),
    "pmos_outer_deleted": (["pmos_outer_ring"] * 2, "PMOS output array's ntap ring is not inside a closed ptap ring on iovss"),
    "mdn_without_gate": (["gate_on_rail"] * 27 + ["diffusion_short"],
                         "rota_qa: FAIL diffusion_short in rota_out2_dfg at (7.325, 122.980): diffusion with no gate joins iovss and ntie"),
    "ptap_on_ntie": (["gate_on_body"], "gate net ntie of an output finger has a ptap"),
    "nmos_inner_side_bare": (["nmos_inner_ring"], "ptap ring on iovss is closed, but a stretch of 0.600 x 11.460 um"),
}


@pytest.mark.parametrize("name", list(DRAWN_FAILING))
def test_drawn_case_fails(drawn, name):
    code, output = drawn[name]
    rules, message = DRAWN_FAILING[name]
    assert code == 1
    assert failures(output) == rules
    assert message in output


# The kit's NMOS outer ntap ring runs in Metal1 to both cell edges with no
# Via1, so alone it reaches no iovdd label and the deck fails it (doc/qa.rst).
def test_kit_cell_beside_ours(drawn):
    code, output = drawn["kit"]
    assert code == 1
    assert failures(output) == ["nmos_outer_ring"]
    assert "2 sg13_hv_nmos gate,ngate,o, 4 sg13_hv_pmos gate,o,pgate" in output
    assert output.count("PMOS array") == 2


def reaches(output):
    return [float(value) for value in re.findall(r"ring on \w+ at \(.*\) is tied within ([\d.]+) um", output)]


# The widest reach of every ring the deck accepts, the figures that
# TIE_REACH in the deck rests on
def test_widest_ring_reaches(drawn):
    for name in ("rota_out2_dfg", "rota_out2_gc"):
        assert reaches(drawn[name][1]) == [0.22, 0.22, 0.22, 0.23]
    assert reaches(drawn["kit"][1]) == [0.21, 0.21, 0.783]
