import dataclasses

import pytest

from rota import spice
from rota.study import supply_order

OURS, KIT_OUT, KIT_TRI = supply_order.study_cells()


def lines_of(cell, state):
    return supply_order.deck(cell, state).splitlines()


def good_output(**changes):
    values = {"pad_v_early": 0.015, "pad_ma_early": 0.1635, "pad_v_late": 0.015, "pad_ma_late": 0.1635,
              "iovdd_ma_early": 0.02, "iovdd_ma_late": 0.0}
    for time in ("early", "late"):
        values.update({f"high0_{time}": 3.3, f"low0_{time}": 1.2})
    values.update({"high0_start": 0.3, "low0_start": 0.0})
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


# DECKS

def test_our_deck_ports_and_steering():
    assert "x1 vss vdd iovss iovdd c2p pad rota_out2_dfg" in lines_of(OURS, 0)
    assert ".ic v(x1.lsa)=0.3 v(x1.lsb)=0" in lines_of(OURS, 0)
    assert ".ic v(x1.lsb)=0.3 v(x1.lsa)=0" in lines_of(OURS, 1)
    assert not any(line.startswith("M") for line in lines_of(OURS, 0))


def test_kit_deck_ports_and_steering():
    lines = lines_of(KIT_TRI, 0)
    assert "x1 vss vdd iovss iovdd c2p c2p_en pad sg13g2_IOPadTriOut4mA" in lines
    assert f".include {spice.kit_io_netlist()}" in lines
    assert ".lib cornerDIO.lib dio_tt" in lines
    assert ".options method=gear" in lines
    for shifter in ("xngate_levelup", "xpgate_levelup"):
        node = f"x1.xgatedec.{shifter}"
        assert f".ic v({node}.lvld)=0.3 v({node}.lvld_n)=0" in lines
        assert f".ic v({node}.lvld_n)=0.3 v({node}.lvld)=0" in lines_of(KIT_TRI, 1)
    assert "x1 vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA" in lines_of(KIT_OUT, 0)
    assert ".ic v(x1.xgatelu.xngate_levelup.lvld)=0.3 v(x1.xgatelu.xngate_levelup.lvld_n)=0" in lines_of(KIT_OUT, 0)


# WORST STATE

@pytest.mark.parametrize("currents, worst", (
    ({"lsa": 0.1, "lsb": -0.4}, ("lsb", -0.4)),
    ({"lsb": -0.4, "lsa": 0.1}, ("lsb", -0.4)),
    ({"lsa": -0.1, "lsb": 0.4}, ("lsb", 0.4)),
    ({"lsb": 0.4, "lsa": -0.1}, ("lsb", 0.4)),
))
def test_worst_state_takes_larger_magnitude(currents, worst):
    assert supply_order.worst_state(currents) == worst


# FAILURES

def test_missing_netlist_fails(tmp_path):
    cell = dataclasses.replace(OURS, netlist=tmp_path / "rota_out2_dfg.cdl")
    with pytest.raises(supply_order.StudyError, match="cannot read"):
        supply_order.deck(cell, 0)


def test_wrong_kit_fails():
    _, cell, _ = supply_order.study_cells("nokit")
    with pytest.raises(supply_order.StudyError, match="cannot read .*nokit"):
        supply_order.deck(cell, 0)


def test_missing_subckt_fails():
    cell = dataclasses.replace(OURS, name="rota_out9_dfg")
    with pytest.raises(supply_order.StudyError, match="has no subckt rota_out9_dfg"):
        supply_order.deck(cell, 0)


def test_good_output_reads():
    assert supply_order.figures(good_output(), 1)["pad_ma_early"] == 0.1635


@pytest.mark.parametrize("changes, message", (
    ({"pad_ma_early": "0.16.3"}, "garbled"),
    ({"low0_late": "failed"}, "garbled"),
    ({"pad_v_late": None}, "lacks pad_v_late"),
    ({"iovdd_ma_early": None}, "lacks iovdd_ma_early"),
    ({"high0_start": None}, "lacks high0_start"),
    ({"high0_start": 0.0}, "did not take"),
))
def test_bad_output_fails(changes, message):
    with pytest.raises((spice.SpiceError, supply_order.StudyError), match=message):
        supply_order.figures(good_output(**changes), 1)


# SIMULATION AGAINST THE HAND VALUE

def test_sinking_state_matches_hand_value(tmp_path):
    # With lsa high the NMOS fingers are on, and the pad sits a few mV above iovss
    values = supply_order.simulate(OURS, 0, tmp_path / "run")
    for time in ("early", "late"):
        pad_v = values[f"pad_v_{time}"]
        assert 0 <= pad_v < 0.1

        # volts over kOhm give mA
        hand_ma = 0.165 - pad_v / 10
        assert values[f"pad_ma_{time}"] == pytest.approx(hand_ma, rel=0.05)
