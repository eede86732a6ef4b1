import pathlib
import re
import subprocess
import sys

import pytest

from rota.char import datasheet, tables, verilog

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TT = CASES / "two_cells_tt.lib"
SS = CASES / "two_cells_ss.lib"
BENCH = CASES / "pad_follows.v"
LEF = ROOT / "lef" / "rota.lef"
CELLS = ROOT / "cells.toml"

# Case figures at 0.5 ns and 10 pF. rota_out2_dfg rises faster than it
# falls and rota_out2_gc the other way round, so a swapped edge shows.
DELAYS_TT = {"rota_out2_dfg": (3.2, 4.4), "rota_out2_gc": (5.0, 2.8)}
DELAYS_SS = {"rota_out2_dfg": (5.2, 7.0), "rota_out2_gc": (8.0, 4.5)}
GC_OPENS = "    }\n  }\n  cell (rota_out2_gc) {\n"


def edited(tmp_path, old, new, case=TT):
    text = case.read_text()
    assert old in text
    path = tmp_path / case.name
    path.write_text(text.replace(old, new, 1))
    return path


def run(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# READER

def test_case_library_reads():
    library = tables.read(TT)
    assert library.name == "case_tt_1p2V_3p3V_25C"
    assert library.voltages == {"vdd": 1.2, "iovdd": 3.3, "iovss": 0.0, "vss": 0.0}
    assert library.attribute("time_unit") == "1ns"
    assert library.complex_one("capacitive_load_unit") == ["1", "pf"]
    assert list(library.cells) == ["rota_out2_dfg", "rota_out2_gc"]

    cell = library.cell("rota_out2_dfg")
    assert list(cell.pg_pins) == ["iovdd", "iovss", "vdd", "vss"]
    assert cell.pg_pins["iovss"]["pg_type"] == "primary_ground"
    assert cell.number("area") == 14400
    assert [(leakage.when, leakage.related_pg_pin, leakage.value) for leakage in cell.leakage] == [
        ("!c2p&!pad", "iovdd", 40), ("!c2p&!pad", "vdd", 300), ("c2p&pad", "iovdd", 60),
        ("c2p&pad", "vdd", 500), ("", "iovdd", 50), ("", "vdd", 400)]

    pad = cell.pin("pad")
    assert pad.attribute("function") == "c2p"
    assert pad.number("drive_current") == 2
    rise = pad.timing("c2p").table("cell_rise")
    assert rise.index_1 == (0.05, 0.5, 2.0)
    assert rise.index_2 == (1, 3, 10, 30)
    assert rise.values[2] == (1.3, 1.8, 3.6, 7.6)
    assert pad.power("c2p", "vdd").table("fall_power").values[1] == (0.06,) * 4

    c2p = cell.pin("c2p")
    assert [c2p.number(name) for name in ("capacitance", "rise_capacitance", "fall_capacitance")] == [0.05, 0.048, 0.052]


def test_missing_file_fails(tmp_path):
    with pytest.raises(tables.LibertyError, match="does not exist"):
        tables.read(tmp_path / "absent.lib")


def test_missing_closing_brace_fails(tmp_path):
    path = tmp_path / "short.lib"
    path.write_text(TT.read_text().rstrip().removesuffix("}"))
    with pytest.raises(tables.LibertyError, match=r"library \(case_tt_1p2V_3p3V_25C\) has no closing brace"):
        tables.read(path)


def test_missing_closing_brace_of_a_cell_fails(tmp_path):
    path = edited(tmp_path, GC_OPENS, "    }\n  cell (rota_out2_gc) {\n")
    with pytest.raises(tables.LibertyError, match="has no closing brace"):
        tables.read(path)


def test_extra_closing_brace_fails(tmp_path):
    path = tmp_path / "long.lib"
    path.write_text(TT.read_text() + "}\n")
    with pytest.raises(tables.LibertyError, match=r"long.lib:338: '}' after the library's closing brace"):
        tables.read(path)


@pytest.mark.parametrize("old, new", (
    ('"1.1, 1.6, 3.2, 7.2"', '"1.1, 1.6, 3.2"'),
    ('"1.1, 1.6, 3.2, 7.2"', '"1.1, 1.6, 3.2, 7.2, 8"'),
    ('"1.1, 1.6, 3.2, 7.2", \\\n', ""),
    ('index_2 ("1, 3, 10, 30");\n          values ( \\\n            "1, 1.5, 3, 7"',
     'index_2 ("1, 3, 10");\n          values ( \\\n            "1, 1.5, 3, 7"'),
))
def test_table_that_does_not_match_its_indices_fails(tmp_path, old, new):
    with pytest.raises(tables.LibertyError, match="rows of .* values against index_1 of 3 and index_2 of"):
        tables.read(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", (
    ('"1.1, 1.6, 3.2, 7.2"', '"1.1, 1.6, 3.2x, 7.2"', "is '3.2x', not a number"),
    ('index_1 ("0.05, 0.5, 2.0");\n          index_2 ("1, 3, 10, 30");\n          values ( \\\n            "1, 1.5',
     'index_1 ("0.05, 2.0, 0.5");\n          index_2 ("1, 3, 10, 30");\n          values ( \\\n            "1, 1.5',
     "does not rise"),
    ("cell_rise (delay_3x4)", "cell_rise (delay_9x9)", "template 'delay_9x9', which the library does not define"),
    ("  delay_model : table_lookup;", "  delay_model : table_lookup", "'(' in the value of delay_model"),
    ('function : "c2p";', 'function : "c2p;', "string does not close on its line"),
    ("no run made them */", "no run made them", "comment never closes"),
    ("      value : 40;", "      value : 40;\n      value : 41;", "has value twice"),
    ("  cell (rota_out2_gc) {", "  cell (rota_out2_dfg) {", "has cell rota_out2_dfg twice"),
))
def test_garbled_library_fails(tmp_path, old, new, message):
    with pytest.raises(tables.LibertyError, match=re.escape(message)):
        tables.read(edited(tmp_path, old, new))


def test_cell_pin_arc_or_table_asked_for_and_absent_fails():
    library = tables.read(TT)
    with pytest.raises(tables.LibertyError, match="has no cell rota_out4_dfg"):
        library.cell("rota_out4_dfg")
    cell = library.cell("rota_out2_dfg")
    with pytest.raises(tables.LibertyError, match="has no pin c2p_en"):
        cell.pin("c2p_en")
    with pytest.raises(tables.LibertyError, match="has 0 timing from c2p_en groups"):
        cell.pin("pad").timing("c2p_en")
    with pytest.raises(tables.LibertyError, match="has 0 internal_power from c2p on iovss groups"):
        cell.pin("pad").power("c2p", "iovss")
    with pytest.raises(tables.LibertyError, match="has no rise_constraint table"):
        cell.pin("pad").timing("c2p").table("rise_constraint")
    with pytest.raises(tables.LibertyError, match="has no max_capacitance"):
        cell.pin("pad").number("max_capacitance")


# LOOKUP

def rise_table():
    return tables.read(TT).cell("rota_out2_dfg").pin("pad").timing("c2p").table("cell_rise")


def test_lookup_at_every_grid_point_gives_the_grid_value():
    table = rise_table()
    for row, transition in enumerate(table.index_1):
        for column, load in enumerate(table.index_2):
            assert table.lookup(transition, load) == table.values[row][column]


def test_lookup_between_points_interpolates_bilinearly():
    table = rise_table()

    # Halfway between 0.05 and 0.5 ns and between 1 and 3 pF: mean of 1.0, 1.5, 1.1 and 1.6
    assert table.lookup(0.275, 2.0) == pytest.approx(1.3, abs=1e-12)

    # A quarter of the way from 0.5 to 2.0 ns, halfway from 3 to 10 pF
    by_hand = 0.75 * 0.5 * 1.6 + 0.75 * 0.5 * 3.2 + 0.25 * 0.5 * 1.8 + 0.25 * 0.5 * 3.6
    assert by_hand == pytest.approx(2.475)
    assert table.lookup(0.875, 6.5) == pytest.approx(by_hand, abs=1e-12)

    # On a grid line in one axis only
    assert table.lookup(0.5, 6.5) == pytest.approx(2.4, abs=1e-12)
    assert table.lookup(1.25, 10.0) == pytest.approx(3.4, abs=1e-12)


@pytest.mark.parametrize("transition, load", ((0.05, 1.0), (2.0, 30.0), (0.05, 30.0), (2.0, 1.0)))
def test_lookup_at_the_grid_edges_passes(transition, load):
    assert rise_table().lookup(transition, load) > 0


@pytest.mark.parametrize("transition, load", ((0.0499, 10.0), (2.0001, 10.0), (0.5, 0.999), (0.5, 30.001),
                                              (float("nan"), 10.0)))
def test_lookup_just_past_the_grid_fails(transition, load):
    with pytest.raises(tables.LibertyError, match="lies outside"):
        rise_table().lookup(transition, load)


def test_lookup_over_swapped_variables_fails(tmp_path):
    path = edited(tmp_path, "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                  "    variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    table = tables.read(path).cell("rota_out2_dfg").pin("pad").timing("c2p").table("cell_rise")
    with pytest.raises(tables.LibertyError, match="not input transition and load"):
        table.lookup(0.5, 10.0)


# VERILOG

def written_verilog(tmp_path, liberty=TT):
    out = tmp_path / "rota.v"
    result = run("rota.char.verilog", "--out", out, liberty)
    assert result.returncode == 0, result.stderr
    return out


def specify_delays(text):
    found = {}
    for name, body in re.findall(r"^module (\w+) \(.*?\);(.*?)^endmodule", text, re.MULTILINE | re.DOTALL):
        (rise, fall), = re.findall(r"\(c2p => pad\) = \(([\d.]+), ([\d.]+)\);", body)
        found[name] = (float(rise), float(fall))
    return found


def test_verilog_names_its_generator_and_source(tmp_path):
    first = written_verilog(tmp_path).read_text().splitlines()[0]
    assert first == ("// Generated by rota/char/verilog.py from the tt Liberty, library case_tt_1p2V_3p3V_25C; "
                     "do not edit")


def test_verilog_ports_in_the_kit_order(tmp_path):
    text = written_verilog(tmp_path).read_text()
    headers = re.findall(r"^module (\w+) \((.*)\);$", text, re.MULTILINE)
    assert headers == [(name, "iovdd, iovss, vdd, vss, pad, c2p") for name in DELAYS_TT]
    declarations = ["\tinout iovdd;", "\tinout iovss;", "\tinout vdd;", "\tinout vss;", "\toutput pad;", "\tinput c2p;"]
    for name in DELAYS_TT:
        body = text.split(f"module {name} ", 1)[1].split("endmodule", 1)[0].splitlines()
        assert body[1:7] == declarations
        assert "\tassign pad = c2p;" in body
    assert text.count("`timescale 1ns/10ps") == 2
    assert text.count("`celldefine") == text.count("`endcelldefine") == 2


def test_verilog_delays_are_the_tt_tables_at_the_specify_point(tmp_path):
    assert specify_delays(written_verilog(tmp_path).read_text()) == DELAYS_TT
    library = tables.read(TT)
    for name, delays in DELAYS_TT.items():
        arc = library.cell(name).pin("pad").timing("c2p")
        assert tuple(arc.table(edge).lookup(0.5, 10.0) for edge in ("cell_rise", "cell_fall")) == delays


def test_verilog_of_the_ss_file_gives_its_own_delays(tmp_path):
    assert specify_delays(written_verilog(tmp_path, SS).read_text()) == DELAYS_SS


def test_verilog_is_the_same_bytes_twice(tmp_path):
    first = written_verilog(tmp_path).read_bytes()
    assert written_verilog(tmp_path).read_bytes() == first


def test_verilog_compiles(tmp_path):
    path = written_verilog(tmp_path)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "cells.vvp"), str(path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


def simulate(tmp_path, text):
    cells = tmp_path / "cells.v"
    cells.write_text(text)
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(binary), str(cells), str(BENCH)],
                   check=True, capture_output=True, text=True, timeout=60)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=60)
    edges = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[0] == "edge":
            edges.setdefault(words[1], []).append((words[2], float(words[3])))
        else:
            assert "$finish called at 6000" in line, line
    return edges


def after_the_first_toggle(edges):
    return {name: [(level, time) for level, time in found if time > 20.0] for name, found in edges.items()}


def test_pad_follows_c2p_after_the_specify_delay(tmp_path):
    edges = after_the_first_toggle(simulate(tmp_path, written_verilog(tmp_path).read_text()))
    assert edges == {name: [("1", pytest.approx(20.0 + rise, abs=0.005)), ("0", pytest.approx(40.0 + fall, abs=0.005))]
                     for name, (rise, fall) in DELAYS_TT.items()}


def test_swapped_specify_edges_show_in_simulation(tmp_path):
    text = written_verilog(tmp_path).read_text()
    swapped = text.replace("(3.200, 4.400)", "(4.400, 3.200)").replace("(5.000, 2.800)", "(2.800, 5.000)")
    assert swapped.count("(4.400, 3.200)") == swapped.count("(2.800, 5.000)") == 1
    edges = after_the_first_toggle(simulate(tmp_path, swapped))
    assert edges == {name: [("1", pytest.approx(20.0 + fall, abs=0.005)), ("0", pytest.approx(40.0 + rise, abs=0.005))]
                     for name, (rise, fall) in DELAYS_TT.items()}


@pytest.mark.parametrize("old, new, message", (
    ('function : "c2p";', 'function : "!c2p";', "not 'c2p'"),
    ('      direction : "output";', '      direction : "inout";', "not output"),
    ("    pin (c2p) {", "    pin (c2p_en) {\n      direction : \"input\";\n    }\n    pin (c2p) {",
     "where the Verilog writer takes"),
    ("    pg_pin (vss) {", "    pg_pin (vss_core) {", "where the Verilog writer takes"),
    ("        cell_fall (delay_3x4)", "        cell_fall_removed (delay_3x4)", "has no cell_fall table"),
    ('"1.3, 2, 4.4, 9.4"', '"1.3, 2, 0, 9.4"', "gives 0.0 ns at the specify point"),
    ('"1.3, 2, 4.4, 9.4"', '"1.3, 2, -0.001, 9.4"', "gives -0.001 ns at the specify point"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "not the 1ns of the timescale"),
))
def test_verilog_writer_fails_and_writes_nothing(tmp_path, old, new, message):
    out = tmp_path / "rota.v"
    result = run("rota.char.verilog", "--out", out, edited(tmp_path, old, new))
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


def test_verilog_writer_fails_on_a_library_without_cells(tmp_path):
    text = TT.read_text()
    path = tmp_path / "empty.lib"
    path.write_text(text[:text.index("  cell (rota_out2_dfg)")] + "}\n")
    with pytest.raises(verilog.VerilogError, match="has no cell"):
        verilog.write(path, tmp_path / "rota.v")


def test_verilog_writer_fails_on_a_missing_file(tmp_path):
    result = run("rota.char.verilog", "--out", tmp_path / "rota.v", tmp_path / "absent.lib")
    assert result.returncode == 1
    assert "does not exist" in result.stderr


# DATASHEET

def sections(text):
    lines = text.splitlines()
    found, title = {}, None
    for number, line in enumerate(lines):
        following = lines[number + 1] if number + 1 < len(lines) else ""
        if line and following and len(following) == len(line) and set(following) <= set("=-~"):
            title = line
            found[title] = []
        elif line.startswith(".. list-table::"):
            found[title].append([])
        elif line.startswith("   * - "):
            found[title][-1].append([line[7:]])
        elif line.startswith("     - "):
            found[title][-1][-1].append(line[7:])
    return found


def written_datasheet(tmp_path, *liberty, cells=CELLS, lef=LEF):
    out = tmp_path / "datasheet.rst"
    result = run("rota.char.datasheet", "--out", out, "--cells", cells, "--lef", lef, *(liberty or (TT, SS)))
    assert result.returncode == 0, result.stderr
    return out.read_text()


def datasheet_fails(tmp_path, message, *liberty, cells=CELLS, lef=LEF):
    out = tmp_path / "datasheet.rst"
    result = run("rota.char.datasheet", "--out", out, "--cells", cells, "--lef", lef, *(liberty or (TT, SS)))
    assert result.returncode == 1
    assert message in result.stderr, result.stderr
    assert not out.exists()


def case_figures(path, name):
    cell = tables.read(path).cell(name)
    pad, c2p = cell.pin("pad"), cell.pin("c2p")
    timing = pad.timing("c2p")
    figures = {
        "delay, pad rising": timing.table("cell_rise").lookup(0.5, 10.0),
        "delay, pad falling": timing.table("cell_fall").lookup(0.5, 10.0),
        "transition, pad rising": timing.table("rise_transition").lookup(0.5, 10.0),
        "transition, pad falling": timing.table("fall_transition").lookup(0.5, 10.0),
        "c2p capacitance": c2p.number("capacitance"),
        "c2p capacitance, rising": c2p.number("rise_capacitance"),
        "c2p capacitance, falling": c2p.number("fall_capacitance"),
    }
    for leakage in cell.leakage:
        state = f"``{leakage.when}``" if leakage.when else "default"
        figures[f"leakage from {leakage.related_pg_pin}, {state}"] = leakage.value
    for supply in ("iovdd", "vdd"):
        power = pad.power("c2p", supply)
        figures[f"internal energy from {supply}, pad rising"] = power.table("rise_power").lookup(0.5, 10.0)
        figures[f"internal energy from {supply}, pad falling"] = power.table("fall_power").lookup(0.5, 10.0)
    return figures


def test_datasheet_names_its_generator_and_is_the_same_bytes_twice(tmp_path):
    text = written_datasheet(tmp_path)
    assert text.splitlines()[0] == (".. Generated by rota/char/datasheet.py from the Liberty files, the kit's sg13g2_io "
                                    "Liberty, cells.toml and lef/rota.lef; do not edit.")
    assert written_datasheet(tmp_path) == text


def test_datasheet_holds_each_cell(tmp_path):
    (cells,) = sections(written_datasheet(tmp_path))["Cells"]
    assert cells == [
        ["cell", "grade", "undriven fingers tied by", "driven fingers", "size um"],
        ["rota_out2_dfg", "2 mA", "dfg network", "2 NMOS, 5 PMOS", "80 x 180"],
        ["rota_out2_gc", "2 mA", "gc tie", "2 NMOS, 5 PMOS", "80 x 180"],
    ]


def test_datasheet_ports_in_the_kit_verilog_order(tmp_path):
    (ports,) = sections(written_datasheet(tmp_path))["Ports"]
    assert [row[:3] for row in ports] == [
        ["port", "direction", "supply domain"],
        ["iovdd", "inout", "iovdd"], ["iovss", "inout", "iovss"], ["vdd", "inout", "vdd"], ["vss", "inout", "vss"],
        ["pad", "output", "iovdd and iovss"], ["c2p", "input", "vdd and vss"],
    ]


def test_datasheet_function_and_grades(tmp_path):
    text = written_datasheet(tmp_path)
    assert "\npad = c2p.\n" in text
    (grades,) = sections(text)["Grades"]
    states = {row[0]: (row[1], row[4], row[5]) for row in grades[1:]}
    assert states == {
        "rota_out2_dfg": ("2 mA", "1", "built"), "rota_out2_gc": ("2 mA", "1", "built"),
        "rota_out4_dfg": ("4 mA", "2", "planned"), "rota_out8_dfg": ("8 mA", "2", "planned"),
        "rota_out12_dfg": ("12 mA", "2", "planned"), "rota_out24": ("24 mA", "2", "planned"),
        "rota_out8_tri": ("8 mA", "2", "planned"),
    }


def test_datasheet_holds_each_figure_of_the_case_files(tmp_path):
    found = sections(written_datasheet(tmp_path))
    (corners,) = found["Figures"]
    assert corners[1:] == [["case_tt_1p2V_3p3V_25C", "1.2", "3.3", "25"], ["case_ss_1p08V_3p0V_125C", "1.08", "3", "125"]]
    for name in DELAYS_TT:
        (rows,) = found[name]
        assert rows[0] == ["figure", "unit", "case_tt_1p2V_3p3V_25C", "case_ss_1p08V_3p0V_125C"]
        typical, slow = case_figures(TT, name), case_figures(SS, name)
        assert len(typical) == 17
        assert {row[0]: row[2:] for row in rows[1:]} == {
            label: [f"{typical[label]:g}", f"{slow[label]:g}"] for label in typical}
        assert rows[1][2:] == [f"{DELAYS_TT[name][0]:g}", f"{DELAYS_SS[name][0]:g}"]
        assert rows[2][2:] == [f"{DELAYS_TT[name][1]:g}", f"{DELAYS_SS[name][1]:g}"]


# The committed LEF less some of its cells
def lef_without(tmp_path, names):
    text = LEF.read_text()
    for name in names:
        text = text[:text.index(f"MACRO {name}\n")] + text[text.index(f"END {name}\n") + len(f"END {name}\n"):]
    path = tmp_path / "less.lef"
    path.write_text(text)
    return path


def test_datasheet_gives_thresholds_and_placement(tmp_path):
    text = written_datasheet(tmp_path, lef=lef_without(tmp_path, ["rota_fill", "rota_corner"]))
    assert "Delay runs from 50% of vdd on c2p to 50% of iovdd on pad, and transition from 10% to 90% of iovdd." in text
    placement = text.split("Placement\n---------\n", 1)[1]
    assert "one rota_padSite of 80 x 180 um" in placement
    assert "break Cnt.b" in placement and "0.175 um" in placement
    assert "Keep a ROTA output cell between any two kit cells." in placement
    assert "TM1.a" in placement and "TM2.a" in placement and "no 1 um gap" in placement


def test_datasheet_names_a_fill_that_the_lef_carries(tmp_path):
    placement = written_datasheet(tmp_path, lef=lef_without(tmp_path, ["rota_corner"])).split("Placement\n---------\n", 1)[1]
    assert "Keep a ROTA output cell or rota_fill between any two kit cells." in placement
    assert "cells.toml lists rota_corner, which lef/rota.lef does not carry yet." in placement


def test_datasheet_fails_on_a_missing_liberty_file(tmp_path):
    datasheet_fails(tmp_path, "does not exist", TT, tmp_path / "absent.lib")


@pytest.mark.parametrize("order", ("tt first", "ss first"))
def test_datasheet_fails_when_one_library_lacks_a_cell(tmp_path, order):
    short = tmp_path / "short"
    short.mkdir()
    path = edited(short, "  cell (rota_out2_gc) {", "  cell (rota_out2_xx) {", SS)
    datasheet_fails(tmp_path, "has cells", *((TT, path) if order == "tt first" else (path, TT)))


@pytest.mark.parametrize("order", ("tt first", "ss first"))
def test_datasheet_fails_when_one_library_lacks_a_figure(tmp_path, order):
    short = tmp_path / "short"
    short.mkdir()
    path = edited(short, '    leakage_power () {\n      value : 1300;\n      when : "c2p&pad";\n      related_pg_pin : iovdd;\n    }\n', "", SS)
    datasheet_fails(tmp_path, "in only one of", *((TT, path) if order == "tt first" else (path, TT)))


def test_datasheet_fails_on_a_figure_given_twice(tmp_path):
    path = edited(tmp_path, '      when : "c2p&pad";\n      related_pg_pin : iovdd;', '      when : "!c2p&!pad";\n      related_pg_pin : iovdd;')
    datasheet_fails(tmp_path, "more than once", path, SS)


@pytest.mark.parametrize("current", ("1.999", "2.001", "4"))
def test_datasheet_fails_when_drive_current_is_not_the_grade(tmp_path, current):
    path = edited(tmp_path, "drive_current : 2;", f"drive_current : {current};", SS)
    datasheet_fails(tmp_path, f"has drive_current {current} against grade 2 mA", TT, path)


def test_datasheet_fails_on_a_cell_missing_from_the_lef(tmp_path):
    text = LEF.read_text()
    lef = tmp_path / "short.lef"
    lef.write_text(text[:text.index("MACRO rota_out2_gc\n")] + "END LIBRARY\n")
    datasheet_fails(tmp_path, "cell rota_out2_gc of case_tt_1p2V_3p3V_25C is not in", lef=lef)


def test_datasheet_fails_on_a_cell_off_the_site(tmp_path):
    text = LEF.read_text()
    lef = tmp_path / "wide.lef"
    assert "FOREIGN rota_out2_gc 0.000 0.000 ;\n    SIZE 80.000 BY 180.000" in text
    lef.write_text(text.replace("FOREIGN rota_out2_gc 0.000 0.000 ;\n    SIZE 80.000 BY 180.000",
                                "FOREIGN rota_out2_gc 0.000 0.000 ;\n    SIZE 80.001 BY 180.000"))
    datasheet_fails(tmp_path, "cell rota_out2_gc is 80.001 x 180 um", lef=lef)


def test_datasheet_fails_on_a_cell_missing_from_the_grade_table(tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text(CELLS.read_text().replace('name = "rota_out2_gc"', 'name = "rota_out2_other"'))
    datasheet_fails(tmp_path, "cell rota_out2_gc of case_tt_1p2V_3p3V_25C is no output cell", cells=cells)


@pytest.mark.parametrize("old, new, message", (
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", "reads (1, pf) only"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";', "reads 1pW only"),
    ("slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall : 80;", "and the datasheet gives one"),
    ("  voltage_map (iovdd, 3.3);\n", "", "has no voltage_map for iovdd"),
    ("  nom_temperature : 25;\n", "", "has no nom_temperature"),
))
def test_datasheet_fails_on_a_library_it_cannot_read_as_written(tmp_path, old, new, message):
    datasheet_fails(tmp_path, message, edited(tmp_path, old, new), SS)


def test_datasheet_fails_on_thresholds_that_differ_between_libraries(tmp_path):
    path = edited(tmp_path, "input_threshold_pct_fall : 50;\n  input_threshold_pct_rise : 50;",
                  "input_threshold_pct_fall : 40;\n  input_threshold_pct_rise : 40;", SS)
    datasheet_fails(tmp_path, "input_threshold_pct_rise 40 against 50", TT, path)


def test_datasheet_fails_without_a_liberty_file():
    with pytest.raises(datasheet.DatasheetError, match="no Liberty file given"):
        datasheet.text([], CELLS, LEF)


# KIT BESIDE OURS

def test_kit_libraries_are_found_by_corner():
    names = [datasheet.corner_name(tables.read(path)) for path in (TT, SS)]
    assert names == ["1p2V_3p3V_25C", "1p08V_3p0V_125C"]
    kit = datasheet.kit_libraries([tables.read(TT), tables.read(SS)], "ihp-sg13g2")
    assert [library.name for library in kit] == ["sg13g2_io_typ_1p2V_3p3V_25C", "sg13g2_io_slow_1p08V_3p0V_125C"]


# The kit's column is its own Liberty at 0.5 ns and 10 pF, read again here
def test_datasheet_puts_the_kit_figures_beside_ours(tmp_path):
    text = datasheet.text([TT, SS], datasheet.REPOSITORY / "cells.toml", datasheet.REPOSITORY / "lef" / "rota.lef")
    section = text[text.index("Beside sg13g2_IOPadOut4mA"):text.index("Placement")]
    for library in datasheet.kit_libraries([tables.read(TT), tables.read(SS)], "ihp-sg13g2"):
        timing = library.cell("sg13g2_IOPadOut4mA").pin("pad").timing("c2p")
        for name in ("cell_rise", "cell_fall"):
            assert f"- {datasheet.figure(timing.table(name).lookup(0.5, 10.0))}\n" in section
        assert "sg13g2_IOPadOut4mA, " + library.name in section


def test_wrong_kit_fails():
    with pytest.raises(datasheet.DatasheetError, match="nokit"):
        datasheet.kit_libraries([tables.read(TT)], "nokit")


def test_datasheet_lists_the_fill_and_corner_of_the_lef(tmp_path):
    text = datasheet.text([TT, SS], datasheet.REPOSITORY / "cells.toml", datasheet.REPOSITORY / "lef" / "rota.lef")
    section = text[text.index("Fill and corner"):text.index("Placement")]
    assert "   * - rota_fill\n     - spacer\n     - 80 x 180\n" in section
    assert "   * - rota_corner\n     - corner\n     - 180 x 180\n" in section
    assert "rota_ring_sample" not in text
