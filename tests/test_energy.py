import pytest

from rota import netlist, spice
from rota.bench import energy, timing

CASES = netlist.REPOSITORY / "tests" / "cases"
TT = timing.corners()["tt"]
CV2_PJ = 10.0 * TT.vddio ** 2
STUB = (CASES / "energy_stub.sp").read_text()


# Figures of one run, every check met
def passing_results():
    results = {}
    for cell in energy.OUR_CELLS + (energy.KIT_CELL,):
        for load, iovdd in ((0.0, 21.0), (10.0, 21.0 + CV2_PJ)):
            results[energy.energy_key(cell, load)] = {
                "iovdd_pj": iovdd, "vdd_pj": 0.16, "pad_min_v": -0.02, "pad_max_v": 3.35,
                "iovdd_pj_ngspice": iovdd, "vdd_pj_ngspice": 0.16}
        for state, pad in (("high", 1.1), ("low", 1.0)):
            results[f"ac_{cell}_{state}"] = {"pad_pf": pad, "c2p_ff": 50.0}
            results[f"charge_{cell}_{state}"] = {"pad_pf": pad, "c2p_ff": 50.0}
    return results


def problems_of(results):
    return energy.report(results, TT)[1]


def test_passing_run_reports_no_problem():
    lines, problems = energy.report(passing_results(), TT)
    assert problems == []
    assert "split.rota_out2_dfg.pad_pj = 11.43" in lines
    assert "check.rota_out2_gc.iovdd_10pf_over_0pf_plus_cv2 = 1.00000" in lines


# 10 PF AGAINST NO LOAD

@pytest.mark.parametrize("share, count", ((0.9799, 1), (0.9801, 0), (1.0199, 0), (1.0201, 1), (0.5, 1)))
def test_iovdd_at_10_pf_just_past_its_tolerance_fails(share, count):
    results = passing_results()
    results[energy.energy_key("rota_out2_dfg", 10.0)]["iovdd_pj"] *= share
    results[energy.energy_key("rota_out2_dfg", 10.0)]["iovdd_pj_ngspice"] *= share
    problems = problems_of(results)
    assert len(problems) == count
    assert all("iovdd_10pf_over_0pf_plus_cv2" in problem for problem in problems)


def test_iovdd_at_10_pf_without_the_no_load_term_fails():
    results = passing_results()
    for key in ("iovdd_pj", "iovdd_pj_ngspice"):
        results[energy.energy_key("rota_out2_gc", 10.0)][key] = CV2_PJ
    assert len(problems_of(results)) == 1


@pytest.mark.parametrize("share, count", ((0.9499, 1), (0.9501, 0), (1.0499, 0), (1.0501, 1)))
def test_vdd_at_10_pf_just_past_its_tolerance_fails(share, count):
    results = passing_results()
    for key in ("vdd_pj", "vdd_pj_ngspice"):
        results[energy.energy_key("rota_out2_gc", 10.0)][key] *= share
    problems = problems_of(results)
    assert len(problems) == count
    assert all("vdd_10pf_over_0pf" in problem for problem in problems)


@pytest.mark.parametrize("share, count", ((0.9899, 1), (0.9901, 0), (1.0099, 0), (1.0101, 1)))
def test_energy_off_ngspice_s_own_integral_fails(share, count):
    results = passing_results()
    results[energy.energy_key("rota_out2_dfg", 0.0)]["vdd_pj_ngspice"] /= share
    problems = problems_of(results)
    assert len(problems) == count
    assert all("0pf.vdd_over_ngspice" in problem for problem in problems)


# CAPACITANCE

@pytest.mark.parametrize("share, count", ((0.8999, 1), (0.9001, 0), (1.0999, 0), (1.1001, 1), (2.0, 1)))
@pytest.mark.parametrize("state, name", (("high", "pad_pf"), ("low", "c2p_ff")))
def test_step_just_past_its_tolerance_against_ac_fails(state, name, share, count):
    results = passing_results()
    results[f"charge_rota_out2_gc_{state}"][name] *= share
    problems = problems_of(results)
    assert len(problems) == count
    assert all(f"{state}.{name}_step_over_ac" in problem for problem in problems)


def test_step_of_resistor_alone_is_no_capacitance():
    # 1 mA after a 0.1 V step, half the 0.1 ns ramp at the old level
    window_s = energy.WINDOW_NS * 1e-9
    charge = -(1e-3 * (window_s - energy.STEP_EDGE_NS * 1e-9 / 2))
    assert energy.step_capacitance(charge, 0.0, -1e-3, 0.1) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("step", (0.1, -0.1))
def test_step_gives_the_capacitance_in_both_senses(step):
    # 2 pF beside 0.5 mA that flows before and after the step, and 1 mA more
    window_s = energy.WINDOW_NS * 1e-9
    held, added = 0.5e-3, 1e-3 * step / 0.1
    into = 2e-12 * step + held * window_s + added * (window_s - energy.STEP_EDGE_NS * 1e-9 / 2)
    farad = energy.step_capacitance(-into, -held, -(held + added), step)
    assert farad == pytest.approx(2e-12, rel=1e-9)


# SPLIT AND SWING

@pytest.mark.parametrize("high, low", ((1.2, 0.9), (0.9, 1.2)))
def test_pad_share_is_the_mean_of_both_states(high, low):
    pad_pj, rest_pj = energy.split(20.0, high, low, 3.3)
    assert pad_pj == pytest.approx(1.05 * 3.3 ** 2)
    assert rest_pj == pytest.approx(20.0 - 1.05 * 3.3 ** 2)


@pytest.mark.parametrize("light, count", ((11.435, 0), (11.434, 1)))
def test_pad_share_over_the_whole_energy_fails(light, count):
    # the mean of 1.1 and 1.0 pF at 3.3 V is 11.4345 pJ
    assert len(energy.judge_split("cell", *energy.split(light, 1.1, 1.0, 3.3))) == count


@pytest.mark.parametrize("low, high, count", ((0.329, 2.971, 0), (0.331, 2.971, 1), (0.329, 2.969, 1), (0.331, 2.969, 2)))
def test_pad_short_of_either_rail_fails(low, high, count):
    assert len(energy.judge_swing("cell", low, high, 3.3)) == count


# INPUTS

def test_unknown_state_fails():
    with pytest.raises(energy.EnergyError, match="unknown state 'off'"):
        energy.ac_deck("cell", STUB, "energy_stub", TT, "off")


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "rota_out2_dfg.spice").write_text("* present\n")
    with pytest.raises(timing.TimingError, match="rota_out2_gc.spice is missing"):
        energy.plan_jobs(TT, tmp_path)


def test_plan_runs_the_kit_beside_with_its_settings(tmp_path):
    for cell in energy.OUR_CELLS:
        (tmp_path / f"{cell}.spice").write_text("* present\n")
    jobs = {job.key: job for job in energy.plan_jobs(TT, tmp_path)}
    assert len(jobs) == 16
    assert [key for key, job in jobs.items() if job.beside] == [
        "energy_sg13g2_IOPadOut4mA_0pf", "energy_sg13g2_IOPadOut4mA_10pf", "ac_sg13g2_IOPadOut4mA_high", "ac_sg13g2_IOPadOut4mA_low"]
    kit = jobs["energy_sg13g2_IOPadOut4mA_10pf"].deck
    assert timing.KIT_OPTIONS in kit and "tran 0.05n 205n 0 1n" in kit and "cload pad 0 10p" in kit
    assert "cload" not in jobs["energy_rota_out2_dfg_0pf"].deck
    assert "tran 0.05n 205n 0 0.05n" in jobs["energy_rota_out2_dfg_0pf"].deck


ENERGY_OUTPUT = """iovdd_charge = -6.4e-12
vdd_charge = -1.3e-13
pad_min = -0.02
pad_max = 3.36
iovdd_energy_ngspice = 2.1e-11
vdd_energy_ngspice = 1.6e-13
"""


def test_energy_output_is_read_in_picojoules():
    figures = energy.energy_figures(ENERGY_OUTPUT, TT)
    assert figures["iovdd_pj"] == pytest.approx(6.4 * 3.3)
    assert figures["vdd_pj"] == pytest.approx(0.13 * 1.2)


def test_garbled_or_missing_measure_fails():
    with pytest.raises(spice.SpiceError, match="garbled"):
        energy.energy_figures(ENERGY_OUTPUT.replace("-1.3e-13", "nan"), TT)
    with pytest.raises(spice.SpiceError, match="lacks pad_max"):
        energy.energy_figures(ENERGY_OUTPUT.replace("pad_max = 3.36\n", ""), TT)
    with pytest.raises(spice.SpiceError, match="garbled"):
        energy.ac_figures("pad_farad = 1.1e-12\nc2p_farad = 5.4e-14x\n")
    with pytest.raises(spice.SpiceError, match="lacks c2p_after"):
        energy.charge_figures("pad_charge = 1\npad_before = 0\npad_after = 0\nc2p_charge = 1\nc2p_before = 0\n", "low")


def test_energy_returned_to_the_supply_fails():
    with pytest.raises(energy.EnergyError, match="iovdd_pj"):
        energy.energy_figures(ENERGY_OUTPUT.replace("-6.4e-12", "6.4e-12"), TT)


def test_negative_capacitance_fails():
    with pytest.raises(energy.EnergyError, match="c2p_ff"):
        energy.ac_figures("pad_farad = 1.1e-12\nc2p_farad = -5.4e-14\n")


# RUNS

def fake_run(outcome):
    def run(deck, folder, timeout_s):
        if isinstance(outcome, Exception):
            raise outcome
        return outcome
    return run


@pytest.mark.parametrize("outcome", (spice.SpiceError("exited with 1"), "pad_farad = 1.1e-12\nc2p_farad = garbled\n"))
def test_failed_run_of_our_cell_ends_the_run(monkeypatch, tmp_path, outcome):
    monkeypatch.setattr(energy.spice, "run", fake_run(outcome))
    with pytest.raises(energy.EnergyError, match="ac_rota_out2_dfg_high"):
        energy.run_job(energy.Job("ac_rota_out2_dfg_high", "", energy.ac_figures), tmp_path)


def test_failed_run_of_the_kit_is_written_down(monkeypatch, tmp_path):
    monkeypatch.setattr(energy.spice, "run", fake_run(spice.SpiceError("timestep too small")))
    key, values = energy.run_job(energy.Job("ac_kit_high", "", energy.ac_figures, beside=True), tmp_path)
    assert values == {"failed": ["timestep too small"]}
    results = passing_results()
    results[energy.energy_key(energy.KIT_CELL, 10.0)] = values
    lines, problems = energy.report(results, TT)
    assert problems == []
    assert "energy.sg13g2_IOPadOut4mA.10pf.iovdd_pj = not measured" in lines
    assert "energy.sg13g2_IOPadOut4mA.10pf failed: timestep too small" in lines


def test_time_out_of_the_kit_ends_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(energy.spice, "run", fake_run(spice.SpiceTimeout("timed out after 600 s")))
    with pytest.raises(spice.SpiceTimeout):
        energy.run_job(energy.Job("ac_kit_high", "", energy.ac_figures, beside=True), tmp_path)


# NGSPICE ON THE STAND-IN CELL

@pytest.mark.parametrize("load_pf", (0.0, 10.0))
def test_stub_energy_is_its_capacitance_times_vddio_squared(tmp_path, load_pf):
    deck = energy.energy_deck("stand-in cell", STUB, "energy_stub", TT, load_pf)
    figures = energy.energy_figures(spice.run(deck, tmp_path / "run"), TT)
    assert figures["iovdd_pj"] == pytest.approx((1.0 + load_pf) * TT.vddio ** 2, rel=0.01)
    # 0.1 mA at 1.2 V for 100 ns
    assert figures["vdd_pj"] == pytest.approx(12.0, rel=0.01)
    assert energy.judge_swing("stub", figures["pad_min_v"], figures["pad_max_v"], TT.vddio) == []


@pytest.mark.parametrize("state", energy.STATES)
def test_stub_capacitance_by_ac_and_by_step(tmp_path, state):
    ac = energy.ac_figures(spice.run(energy.ac_deck("stand-in cell", STUB, "energy_stub", TT, state), tmp_path / "ac"))
    step = energy.charge_figures(spice.run(energy.charge_deck("stand-in cell", STUB, "energy_stub", TT, state), tmp_path / "step"), state)
    for figures in (ac, step):
        assert figures["pad_pf"] == pytest.approx(1.0, rel=0.01)
        assert figures["c2p_ff"] == pytest.approx(20.0, rel=0.01)
