import pytest

from rota.bench import rails

CLEAN = """* rota_fill, extracted by Magic
.subckt rota_fill vss vdd iovss iovdd
Cw0 iovdd iovss 5.13818e-14
Cw1 vdd vss
+ 9.21822e-14
C2 iovss 0 1e-15
.ends rota_fill
"""


def test_clean_extraction_has_no_device_and_no_stray_net():
    assert rails.figures(CLEAN, "rota_fill") == {"devices": 0, "stray_nets": 0}


def test_one_device_and_one_stray_net_are_counted():
    text = CLEAN.replace("C2 iovss 0 1e-15", "M1 iovss vss iovss iovss sg13_hv_nmos w=1u l=1u\nCw3 a_100_200# vdd 1e-16")
    assert rails.figures(text, "rota_fill") == {"devices": 1, "stray_nets": 1}


def test_the_cell_is_found_among_others():
    other = CLEAN.replace("rota_fill", "rota_corner").replace("Cw1 vdd vss", "Cw1 vdd a_1#")
    assert rails.figures(other + CLEAN, "rota_fill") == {"devices": 0, "stray_nets": 0}
    assert rails.figures(other + CLEAN, "rota_corner") == {"devices": 0, "stray_nets": 1}


@pytest.mark.parametrize(
    "old, new, message",
    [
        (".ends rota_fill\n", "", "subcircuit rota_fill has no .ends"),
        (".subckt rota_fill vss vdd iovss iovdd", ".subckt rota_fill vss vdd iovdd iovss", "has the ports vss vdd iovdd iovss"),
        ("Cw0 iovdd iovss 5.13818e-14", "Cw0 iovdd iovss", "capacitor line 'Cw0 iovdd iovss' has no value"),
        ("rota_fill", "rota_fil", "the netlist has 0 subcircuits rota_fill, not one"),
        ("* rota_fill, extracted by Magic", "+ rota_fill", "opens with a continuation line"),
    ],
)
def test_garbled_extraction_fails(old, new, message):
    with pytest.raises(rails.RailsError, match=message):
        rails.figures(CLEAN.replace(old, new), "rota_fill")


def test_the_same_cell_twice_fails():
    with pytest.raises(rails.RailsError, match="2 subcircuits rota_fill"):
        rails.figures(CLEAN + CLEAN, "rota_fill")


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(rails.RailsError, match="cells.spice does not exist"):
        rails.read(tmp_path / "cells.spice", "rota_fill")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rails.main(["rota_fill"]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells.spice").write_text(CLEAN)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rails.main(["rota_fill"]) == 0
    assert capsys.readouterr().out == "devices = 0\nstray_nets = 0\n"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert rails.main(["rota_fill"]) == 2
