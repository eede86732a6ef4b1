import pytest

from rota import netlist, spice
from rota.bench import timing
from rota.bench import beside, decks, figures

TEMPLATE = netlist.load(netlist.REPOSITORY / "template.toml")
CELLS = netlist.load(netlist.REPOSITORY / "cells.toml")
TT = timing.corners()["tt"]


def run(deck_text, models, folder):
    spice.run(beside.prepared(deck_text, beside.header(TT, models)), folder, timeout_s=120)
    return folder


def test_models_run_gives_figures_in_range(tmp_path):
    folder = run(decks.models_deck(TEMPLATE["finger"]), spice.corner_lib_lines("tt"), tmp_path / "models")
    values = figures.models(folder)
    assert 0.5 < values["vth_n"] < 0.8 and 0.5 < values["vth_p"] < 0.8
    assert 9.0 < values["bv_n"] < 13.0 and 9.0 < values["bv_p"] < 13.0
    assert values["ramp_to_bv"] == pytest.approx(decks.RAMP_V / min(values["bv_n"], values["bv_p"]))


# The schematic stands in for the extracted cell, which pytest does not build
@pytest.mark.parametrize("source_ohms", (0, 50))
def test_only_an_ideal_pad_source_passes_the_swing_check(tmp_path, source_ohms):
    cell = netlist.find_cell(CELLS, "rota_out2_dfg")
    models = spice.corner_lib_lines("tt") + timing.schematic(cell, TEMPLATE, 0.0)
    deck_text = decks.tri_deck(cell["name"], decks.OUR_GATES, TEMPLATE["finger"], source_ohms=source_ohms)
    folder = run(deck_text, models, tmp_path / f"tri_{source_ohms}")
    if source_ohms:
        # two driven NMOS fingers hold the pad well short of IOVDD through 50 Ohm
        with pytest.raises(figures.BenchError, match="short of 0.01 and 0.99"):
            figures.tri(folder)
    else:
        values = figures.tri(folder)
        assert values["pad_high"] >= 0.99 and values["pad_low"] <= 0.01
