import copy
import math
import re
import shutil
import subprocess

import pytest

from rota import netlist, spice
from rota.bench import measure, timing
from rota.char import characterise, liberty

CASES = netlist.REPOSITORY / "tests" / "cases"
LIB = netlist.REPOSITORY / "lib"
TT = timing.corners()["tt"]
STUB = (CASES / "rc_stub.sp").read_text()
FALL_FIRST = (("fall", 2.0), ("rise", 122.0))

# rc_stub: 100 and 200 Ohm behind switches of 1 Ohm, onto 0.5 pF and the load
UP_OHM = 101.0
DOWN_OHM = 201.0
PAD_PF = 0.5
C2P_PF = 0.02
VDD_LEAK_PW = TT.vdd ** 2 / 12e3 * 1e12
RC_TOLERANCE = 0.01


# SYNTHETIC WAVEFORMS

STEP_NS = 0.01
# c2p ramps over 0.5 ns from each edge's start. The pad starts 1.0 ns after
# it and rises over 2.0 ns, or starts 1.5 ns after and falls over 3.0 ns.
RAMP_NS = 0.5
PAD_RAMPS = {"rise": (1.0, 2.0), "fall": (1.5, 3.0)}
RISE = {"delay_ns": 1.0 + 2.0 / 2 - RAMP_NS / 2, "transition_ns": 0.8 * 2.0}
FALL = {"delay_ns": 1.5 + 3.0 / 2 - RAMP_NS / 2, "transition_ns": 0.8 * 3.0}


def piecewise(points, at):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return points[-1][1]


def ramps(schedule, targets, shift, length):
    level = 0.0 if schedule[0][0] == "rise" else targets["rise"]
    points = [(0.0, level)]
    for sense, start in schedule:
        points += [(start + shift(sense), level), (start + shift(sense) + length(sense), targets[sense])]
        level = targets[sense]
    return points + [(characterise.STOP_NS, level)]


# c2p rises to c2p_top of vdd, the pad rises to pad_top of vddio and falls
# to pad_floor
def synthetic(schedule=characterise.SCHEDULE, c2p_top=1.0, pad_top=1.0, pad_floor=0.0, pad_ramps=PAD_RAMPS):
    c2p_points = ramps(schedule, {"rise": c2p_top, "fall": 0.0}, lambda sense: 0.0, lambda sense: RAMP_NS)
    pad_points = ramps(schedule, {"rise": pad_top, "fall": pad_floor}, lambda sense: pad_ramps[sense][0],
                       lambda sense: pad_ramps[sense][1])
    times = [k * STEP_NS for k in range(round(characterise.STOP_NS / STEP_NS) + 1)]
    zeros = [0.0] * len(times)
    return characterise.Wave([t * 1e-9 for t in times], [TT.vdd * piecewise(c2p_points, t) for t in times],
                             [TT.vddio * piecewise(pad_points, t) for t in times], {"vdd": zeros, "iovdd": zeros}, zeros)


# EDGES

@pytest.mark.parametrize("schedule", (characterise.SCHEDULE, FALL_FIRST))
def test_straight_ramps_give_their_delay_and_transition_in_either_order(schedule):
    found = characterise.edges(synthetic(schedule), TT, schedule)
    for sense, expected in (("rise", RISE), ("fall", FALL)):
        for name, value in expected.items():
            assert found[sense][name] == pytest.approx(value, abs=1e-6)


# Each level as a share of its supply, the sense of the edge, the share the
# curve stops at, and the level the failure names (None: the edge passes)
CROSSINGS = (
    ("c2p", 0.5, "rise", 0.5001, None),
    ("c2p", 0.5, "rise", 0.4999, "c2p on its rise never crosses 0.6 V"),
    ("pad", 0.5, "rise", 0.5001, "pad on its rise never crosses 2.97 V"),
    ("pad", 0.5, "rise", 0.4999, "pad on its rise never crosses 1.65 V"),
    ("pad", 0.9, "rise", 0.9001, "pad ends its rise"),
    ("pad", 0.9, "rise", 0.8999, "pad on its rise never crosses 2.97 V"),
    ("pad", 0.5, "fall", 0.4999, "pad on its fall never crosses 0.33 V"),
    ("pad", 0.5, "fall", 0.5001, "pad on its fall never crosses 1.65 V"),
    ("pad", 0.1, "fall", 0.0999, "pad ends its fall"),
    ("pad", 0.1, "fall", 0.1001, "pad on its fall never crosses 0.33 V"),
)


@pytest.mark.parametrize("port, share, sense, stop, message", CROSSINGS)
def test_crossing_just_past_each_level_fires(port, share, sense, stop, message):
    assert share in (characterise.DELAY_SHARE, characterise.SLEW_LOW, characterise.SLEW_HIGH)
    if port == "c2p":
        wave = synthetic(c2p_top=stop)
    elif sense == "rise":
        wave = synthetic(pad_top=stop)
    else:
        wave = synthetic(pad_floor=stop)
    if message is None:
        characterise.edges(wave, TT)
    else:
        with pytest.raises(characterise.CharError, match=re.escape(message)):
            characterise.edges(wave, TT)


@pytest.mark.parametrize("pad_top, pad_floor, message", (
    (1 - 0.99e-4, 0.0, None), (1 - 1.01e-4, 0.0, "pad ends its rise"),
    (1.0, 0.99e-4, None), (1.0, 1.01e-4, "pad ends its fall")))
def test_pad_just_short_of_its_rail_at_the_end_of_a_half_fails(pad_top, pad_floor, message):
    wave = synthetic(pad_top=pad_top, pad_floor=pad_floor)
    if message is None:
        characterise.edges(wave, TT)
    else:
        with pytest.raises(characterise.CharError, match=message):
            characterise.edges(wave, TT)


@pytest.mark.parametrize("sense", ("rise", "fall"))
def test_pad_ahead_of_c2p_gives_a_negative_delay_and_fails(sense):
    # the pad passes half its swing 0.05 ns before c2p does
    pad_ramps = dict(PAD_RAMPS, **{sense: (0.1, 0.2)})
    with pytest.raises(characterise.CharError, match=f"{sense} delay -0.05 ns is not positive"):
        characterise.edges(synthetic(pad_ramps=pad_ramps), TT)


def test_ramp_spans_the_transition_over_its_10_to_90_share():
    assert characterise.ramp_points(TT, 0.5) == "0 0 2n 0 2.625n 1.2 122n 1.2 122.625n 0"
    assert characterise.ramp_points(TT, 2.0, FALL_FIRST) == "0 1.2 2n 1.2 4.5n 0 122n 0 124.5n 1.2"


def test_integral_interpolates_both_ends():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 4.0, 6.0]
    # y = 2t from 0.5 to 2.5
    assert characterise.integral(times, values, 0.5, 2.5) == pytest.approx(6.0)


# TABLE CHECKS

def timing_tables(**changes):
    tables = {name: [[1.0 + column for column in range(len(characterise.LOADS_PF))] for _ in characterise.TRANSITIONS_NS]
              for name in characterise.TIMING_TABLES}
    for name, (row, column, value) in changes.items():
        tables[name][row][column] = value
    return tables


@pytest.mark.parametrize("column, value, count", ((1, 1.0, 1), (1, 1.0001, 0), (3, 3.0, 1), (3, 3.0001, 0), (2, 0.5, 1), (1, 3.5, 1)))
@pytest.mark.parametrize("name", characterise.TIMING_TABLES)
def test_entry_not_above_its_lighter_neighbour_fails(name, column, value, count):
    problems = characterise.judge_monotonic("cell", timing_tables(**{name: (1, column, value)}))
    assert len(problems) == count
    assert all(name in problem for problem in problems)


def ngspice_results(tables, share=1.0, name=None):
    results = {}
    for row, transition in enumerate(characterise.TRANSITIONS_NS):
        for column, load in enumerate(characterise.LOADS_PF):
            results[characterise.key("cell", "tt", transition, load)] = {
                f"{table}_ngspice": tables[table][row][column] * 1e-9 * (share if table == name else 1.0)
                for table in characterise.TIMING_TABLES}
    return results


@pytest.mark.parametrize("share, count", ((0.98999, 12), (0.99001, 0), (1.00999, 0), (1.01001, 12), (0.5, 12)))
def test_table_off_ngspice_s_own_measure_fails(share, count):
    tables = timing_tables()
    problems = characterise.judge_ngspice("cell", TT, tables, ngspice_results(tables, 1 / share, "cell_fall"))
    assert len(problems) == count
    assert all("cell_fall" in problem for problem in problems)


# LEAKAGE

LEAKAGE_VALUES = {"iovdd_low": -5.9e-11, "vdd_low": -1.9e-10, "pad_low": 5e-9,
                  "iovdd_high": -1.0e-11, "vdd_high": -1.9e-10, "pad_high": 3.3}


def test_leakage_is_supply_power_in_picowatts():
    found = characterise.leakage(LEAKAGE_VALUES, TT)
    assert found["low"]["iovdd"] == pytest.approx(5.9e-11 * 3.3e12)
    assert found["high"]["vdd"] == pytest.approx(1.9e-10 * 1.2e12)


@pytest.mark.parametrize("name", ("iovdd_low", "vdd_high"))
def test_leakage_into_a_supply_fails(name):
    with pytest.raises(characterise.CharError, match="is not drawn from the supply"):
        characterise.leakage(dict(LEAKAGE_VALUES, **{name: 1e-11}), TT)


@pytest.mark.parametrize("name, value, fails", (
    ("pad_low", 0.99e-4 * 3.3, False), ("pad_low", 1.01e-4 * 3.3, True),
    ("pad_high", 3.3 * (1 - 0.99e-4), False), ("pad_high", 3.3 * (1 - 1.01e-4), True)))
def test_operating_point_with_the_pad_off_its_rail_fails(name, value, fails):
    values = dict(LEAKAGE_VALUES, **{name: value})
    if fails:
        with pytest.raises(characterise.CharError, match="pad sits at"):
            characterise.leakage(values, TT)
    else:
        characterise.leakage(values, TT)


def test_garbled_or_missing_operating_point_fails():
    text = "\n".join(f"{name} = {value:g}" for name, value in LEAKAGE_VALUES.items())
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.measures(text.replace("-1e-11", "-1e-11x"))
    with pytest.raises(spice.SpiceError, match="lacks pad_high"):
        characterise.leakage(spice.measures(text.replace("pad_high = 3.3", "")), TT)


# INPUTS

def test_missing_netlist_fails(tmp_path):
    (tmp_path / "rota_out2_dfg.spice").write_text("* present\n")
    with pytest.raises(timing.TimingError, match="rota_out2_gc.spice is missing"):
        characterise.plan_corner(TT, characterise.CELLS, tmp_path)


def test_plan_runs_every_grid_point_and_the_operating_point(tmp_path):
    for cell in characterise.CELLS:
        (tmp_path / f"{cell}.spice").write_text("* present\n")
    jobs = characterise.plan_corner(TT, characterise.CELLS, tmp_path)
    assert len(jobs) == 2 * (1 + 12)
    assert len({job.key for job in jobs}) == len(jobs)
    deck = next(job.deck for job in jobs if job.key == characterise.key("rota_out2_gc", "tt", 0.05, 30.0))
    assert "cload pad 0 30p" in deck and "pwl(0 0 2n 0 2.0625n 1.2 122n 1.2 122.0625n 0)" in deck
    assert characterise.OPTIONS in deck and "tran 0.01n 242n 0 1n" in deck


@pytest.mark.parametrize("text, message", (
    ("time v(c2p) v(pad) i(vvdd) i(viovdd) i(vc2p)\n0 0 0 0 0 0\n1e-9 0.1 nan 0 0 0\n", "not finite"),
    ("time v(c2p) v(pad) i(vvdd) i(viovdd) i(vc2p)\n0 0 0 0 0 0\n1e-9 0.1 0.2x 0 0 0\n", "is not a number"),
    ("time v(c2p) v(pad) i(vvdd) i(viovdd)\n0 0 0 0 0\n1e-9 0.1 0.2 0 0\n", "no column i\\(vc2p\\)"),
    ("", "is empty"),
))
def test_garbled_waveform_fails(tmp_path, text, message):
    (tmp_path / characterise.WAVE_FILE).write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        characterise.read_wave(tmp_path)


def test_missing_waveform_names_its_run(tmp_path):
    with pytest.raises(characterise.CharError, match="tran_cell_tt_0.05ns_1pf: cannot read"):
        characterise.cell_tables("cell", TT, tmp_path, {})


def test_failed_run_ends_the_characterisation(monkeypatch, tmp_path):
    def run(deck, folder, timeout_s):
        raise spice.SpiceError("ngspice exited with 1")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        timing.run_all(characterise.cell_jobs("rc_stub", TT, STUB), tmp_path, workers=2)


def test_measure_that_does_not_fire_fails_the_run(tmp_path):
    # through 100 kOhm the pad takes 150 ns per time constant and never
    # reaches 90% in its half
    slow = STUB.replace("rup up pad 100", "rup up pad 100k")
    deck = characterise.transient_deck("slow stand-in", slow, "rc_stub", TT, 0.5, 1.0)
    with pytest.raises(spice.SpiceError, match="rise_transition_ngspice"):
        spice.run(deck, tmp_path / "slow", timeout_s=120)


def test_drive_current_is_the_grade_of_cells_toml():
    assert characterise.grades(characterise.CELLS) == {"rota_out2_dfg": 2, "rota_out2_gc": 2}
    with pytest.raises(characterise.CharError, match="rota_fill no grade_ma"):
        characterise.grades(("rota_fill",))
    with pytest.raises(netlist.NetlistError, match="no cell rota_nocell"):
        characterise.grades(("rota_nocell",))


# NGSPICE ON THE STAND-IN CELL

@pytest.fixture(scope="module")
def stub(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stub")
    results = timing.run_all(characterise.cell_jobs("rc_stub", TT, STUB), folder, workers=4)
    return characterise.corner_results(TT, {"rc_stub": 2}, results, folder)


def test_stub_meets_every_check(stub):
    found, problems = stub
    assert problems == []
    assert found["cells"]["rc_stub"]["drive_current_ma"] == 2


@pytest.mark.parametrize("edge, ohm", (("rise", UP_OHM), ("fall", DOWN_OHM)))
def test_stub_delay_and_transition_are_its_rc(stub, edge, ohm):
    tables = stub[0]["cells"]["rc_stub"]["tables"]
    delay, slew = characterise.DELAY_NAMES[edge]
    for row in range(len(characterise.TRANSITIONS_NS)):
        for column, load in enumerate(characterise.LOADS_PF):
            rc_ns = ohm * (load + PAD_PF) * 1e-3
            assert tables[delay][row][column] == pytest.approx(rc_ns * math.log(2), rel=RC_TOLERANCE)
            assert tables[slew][row][column] == pytest.approx(rc_ns * math.log(9), rel=RC_TOLERANCE)


def test_stub_energy_is_its_own_pad_charge_on_the_rising_edge(stub):
    tables = stub[0]["cells"]["rc_stub"]["tables"]
    own_pj = PAD_PF * TT.vddio ** 2
    for row in tables["rise_power_iovdd"]:
        assert row == pytest.approx([own_pj] * len(row), rel=0.01)
    # what is left of 0.1 mA from vdd over each 120 ns half, 14.4 pJ, once
    # the leakage is taken off
    for name in ("fall_power_iovdd", "rise_power_vdd", "fall_power_vdd"):
        for row in tables[name]:
            assert row == pytest.approx([0.0] * len(row), abs=0.01)


def test_stub_pin_capacitance_and_leakage(stub):
    values = stub[0]["cells"]["rc_stub"]
    assert values["capacitance_pf"] == pytest.approx({"rise": C2P_PF, "fall": C2P_PF}, rel=0.01)
    for state in characterise.STATES:
        assert values["leakage_pw"][state]["vdd"] == pytest.approx(VDD_LEAK_PW, rel=1e-4)
        # 3.3 V across the open switch's 1 TOhm
        assert values["leakage_pw"][state]["iovdd"] == pytest.approx(TT.vddio ** 2 / 1e12 * 1e12, rel=0.01)


# LIBERTY

def group(text, head):
    start = text.find(head + " {")
    assert start >= 0, f"no group {head}"
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start:index + 1]
    raise AssertionError(f"group {head} does not close")


def groups(text, head):
    found, start = [], 0
    while (at := text.find(head + " {", start)) >= 0:
        found.append(group(text[at:], head))
        start = at + 1
    return found


LIBRARY_LINES = (
    'capacitive_load_unit (1, pf);', 'current_unit : "1uA";', 'leakage_power_unit : "1pW";', 'time_unit : "1ns";',
    'voltage_unit : "1V";', "input_threshold_pct_rise : 50;", "input_threshold_pct_fall : 50;",
    "output_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;", "slew_lower_threshold_pct_rise : 10;",
    "slew_lower_threshold_pct_fall : 10;", "slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_fall : 90;",
    "voltage_map (vss, 0);", "voltage_map (iovss, 0);", "nom_process : 1;",
)


def check_library(text, corner, cells):
    assert text.splitlines()[0].startswith("/* Generated by rota/char/characterise.py and rota/char/liberty.py")
    assert "do not edit" in text.splitlines()[0]
    name = liberty.library_name(corner)
    assert text.splitlines()[1] == f"library ({name}) {{"
    for line in LIBRARY_LINES:
        assert line in text
    assert f"voltage_map (vdd, {corner['vdd']:g});" in text and f"voltage_map (iovdd, {corner['vddio']:g});" in text
    assert f"nom_voltage : {corner['vdd']:g};" in text and f"nom_temperature : {corner['temp']:g};" in text
    conditions = group(text, f"operating_conditions ({name})")
    assert f"temperature : {corner['temp']:g};" in conditions and f"voltage : {corner['vdd']:g};" in conditions
    assert f"vih : {corner['vdd']:g};" in group(text, "input_voltage (core)")
    assert f"voh : {corner['vddio']:g};" in group(text, "output_voltage (pad)")
    for template in (group(text, "lu_table_template (delay_3x4)"), group(text, "power_lut_template (energy_3x4)")):
        assert 'index_1 ("0.05, 0.5, 2");' in template and 'index_2 ("1, 3, 10, 30");' in template

    for cell in cells:
        body = group(text, f"cell ({cell})")
        for line in ("pad_cell : true;", "area : 14400;", "dont_touch : true;", "dont_use : true;"):
            assert line in body
        for pin, kind in (("iovdd", "primary_power"), ("iovss", "primary_ground"), ("vdd", "primary_power"), ("vss", "primary_ground")):
            assert f"pg_type : {kind};" in group(body, f"pg_pin ({pin})")
        leaks = groups(body, "leakage_power ()")
        pairs = {(re.search(r'when : "(.*)";', leak).group(1), re.search(r"related_pg_pin : (\w+);", leak).group(1)) for leak in leaks}
        assert len(leaks) == 4 and pairs == {(when, pin) for when in ("!c2p&!pad", "c2p&pad") for pin in ("iovdd", "vdd")}
        assert all(re.search(r"value : [-+0-9.e]+;", leak) for leak in leaks)

        pad = group(body, "pin (pad)")
        for line in ("direction : output;", "is_pad : true;", 'function : "c2p";', "drive_current : 2;", "output_voltage : pad;",
                     "related_power_pin : iovdd;", "related_ground_pin : iovss;", "max_capacitance : 30;"):
            assert line in pad
        arc = group(pad, "timing ()")
        for line in ('related_pin : "c2p";', "timing_sense : positive_unate;", "timing_type : combinational;"):
            assert line in arc
        for name in characterise.TIMING_TABLES:
            assert len(re.findall(r'"[^"]*"', group(arc, f"{name} (delay_3x4)").split("values")[1])) == 3
        powers = groups(pad, "internal_power ()")
        assert sorted(re.search(r"related_pg_pin : (\w+);", power).group(1) for power in powers) == ["iovdd", "vdd"]
        for power in powers:
            assert 'related_pin : "c2p";' in power
            group(power, "rise_power (energy_3x4)")
            group(power, "fall_power (energy_3x4)")

        c2p = group(body, "pin (c2p)")
        for line in ("direction : input;", "input_voltage : core;", "related_power_pin : vdd;", "related_ground_pin : vss;",
                     "max_transition : 2;"):
            assert line in c2p
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert re.search(rf"^\s*{name} : [-+0-9.e]+;$", c2p, re.MULTILINE)


def tools_read(path, folder):
    for tool in ("yosys", "sta"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    assert yosys.returncode == 0 and yosys.stdout + yosys.stderr == ""
    script = folder / f"{path.stem}.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    assert sta.returncode == 0 and sta.stderr == ""
    return sta.stdout


@pytest.fixture(scope="module")
def written(stub):
    # the stand-in's figures under the names of both drawn cells
    results = copy.deepcopy(stub[0])
    values = results["cells"].pop("rc_stub")
    for cell in characterise.CELLS:
        results["cells"][cell] = copy.deepcopy(values)
    return results, liberty.library(results, liberty.areas(characterise.CELLS))


def test_writer_holds_every_group_for_both_cells(written):
    results, text = written
    check_library(text, results["corner"], characterise.CELLS)


def test_writer_output_reads_cleanly_in_yosys_and_opensta(written, tmp_path):
    path = tmp_path / "written.lib"
    path.write_text(written[1])
    assert tools_read(path, tmp_path).strip() == "cells 2"


@pytest.mark.parametrize("corner", ("tt", "ss"))
def test_committed_library_holds_every_group_and_reads_cleanly(corner, tmp_path):
    found = timing.corners()[corner]
    details = {"name": corner, "vdd": found.vdd, "vddio": found.vddio, "temp": found.temp}
    path = LIB / f"{liberty.library_name(details)}.lib"
    check_library(path.read_text(), details, characterise.CELLS)
    assert tools_read(path, tmp_path).strip() == "cells 2"


def test_library_names_carry_the_corner():
    assert liberty.library_name({"name": "tt", "vdd": 1.2, "vddio": 3.3, "temp": 25}) == "rota_tt_1p2V_3p3V_25C"
    assert liberty.library_name({"name": "ss", "vdd": 1.08, "vddio": 3.0, "temp": 125}) == "rota_ss_1p08V_3p0V_125C"


def test_missing_or_short_results_fail(written, tmp_path):
    with pytest.raises(liberty.LibertyError, match="tt.json is missing"):
        liberty.write(tmp_path, tmp_path / "lib")
    results = copy.deepcopy(written[0])
    results["cells"]["rota_out2_gc"]["tables"]["cell_fall"].pop()
    with pytest.raises(liberty.LibertyError, match="rota_out2_gc cell_fall is not 3 by 4"):
        liberty.library(results, {cell: 14400 for cell in characterise.CELLS})
    results = copy.deepcopy(written[0])
    del results["cells"]["rota_out2_dfg"]["leakage_pw"]["high"]["vdd"]
    with pytest.raises(liberty.LibertyError, match="leakage with c2p high lacks vdd"):
        liberty.library(results, {cell: 14400 for cell in characterise.CELLS})


def test_cell_missing_from_the_lef_fails():
    with pytest.raises(liberty.LibertyError, match="no MACRO rota_nocell"):
        liberty.areas(("rota_out2_dfg", "rota_nocell"))
