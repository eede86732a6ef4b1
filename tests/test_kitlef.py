import copy
import json
import pathlib
import subprocess
import sys
import tomllib

import pytest

from rota import kitlef

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "sg13g2_io.lef"
CASES = ROOT / "tests" / "cases"
PAD_BLOCK = FIXTURE.read_text().split("MACRO sg13g2_IOPadOut4mA\n", 1)[1]
PAD_OBS = PAD_BLOCK[PAD_BLOCK.index("  OBS\n"):PAD_BLOCK.index("END sg13g2_IOPadOut4mA\n")]


@pytest.fixture
def template():
    with open(ROOT / "template.toml", "rb") as file:
        return tomllib.load(file)


def edited(tmp_path, head, old, new):
    text = FIXTURE.read_text()
    start = text.index(f"{head}\n")
    end = text.index(f"END {head.split()[1]}\n", start) + len(f"END {head.split()[1]}\n")
    block = text[start:end]
    assert old in block
    path = tmp_path / "edited.lef"
    path.write_text(text[:start] + block.replace(old, new) + text[end:])
    return path


# VALUES

def test_fixture_values(template):
    values = kitlef.read(template, FIXTURE)
    assert values["height"] == 180.0
    assert values["site_width"] == 1.0
    assert values["pad_width"] == 80.0
    assert values["pad_height"] == 180.0

    counts = {net: sum(rail["net"] == net for rail in values["rails"]) for net in template["kit"]["rail_nets"]}
    assert counts == {"iovss": 15, "iovdd": 10, "vss": 4, "vdd": 4}
    assert values["rails"][0] == {"net": "iovdd", "layer": "Metal3", "y0": 66.0, "y1": 91.5}

    assert [rectangle["layer"] for rectangle in values["pad"]] == [
        "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"
    ]
    assert values["pad"][0] == {"layer": "Metal2", "x0": 5.0, "y0": 0.0, "x1": 75.0, "y1": 3.0}
    assert values["c2p"] == [
        {"layer": "Metal2", "x0": 38.145, "y0": 167.0, "x1": 41.855, "y1": 180.0},
        {"layer": "Metal3", "x0": 38.145, "y0": 179.71, "x1": 41.855, "y1": 180.0},
    ]
    assert values["tri"] == {
        "c2p": [
            {"layer": "Metal2", "x0": 38.33, "y0": 178.09, "x1": 38.62, "y1": 180.0},
            {"layer": "Metal3", "x0": 38.225, "y0": 179.71, "x1": 38.725, "y1": 180.0},
        ],
        "c2p_en": [
            {"layer": "Metal2", "x0": 41.38, "y0": 174.045, "x1": 41.67, "y1": 180.0},
            {"layer": "Metal3", "x0": 41.275, "y0": 179.71, "x1": 41.775, "y1": 180.0},
        ],
    }


def test_fixture_obs_in_file_order(template):
    tops = {"Metal1": 180.0, "Metal2": 180.0, "Metal3": 178.0, "Metal4": 178.0, "Metal5": 178.0,
            "TopMetal1": 178.0, "TopMetal2": 132.5, "Via1": 180.0, "Via2": 180.0}
    expected = [{"layer": layer, "x0": 0.0, "y0": 0.0, "x1": 80.0, "y1": top} for layer, top in tops.items()]
    assert kitlef.read(template, FIXTURE)["obs"] == expected


def test_filler_and_corner_classes_sites_and_edges(template):
    values = kitlef.read(template, FIXTURE)
    assert values["filler"]["class"] == "PAD SPACER"
    assert values["filler"]["width"] == 1.0
    assert values["filler"]["obs"][-3] == {"layer": "TopMetal2", "x0": 0.0, "y0": 8.5, "x1": 1.0, "y1": 132.5}
    corner = values["corner"]
    assert (corner["class"], corner["site"], corner["site_size"], corner["size"]) == (
        "PAD SPACER", "sg13g2_cornerSite", [180.0, 180.0], [180.0, 180.0])
    assert corner["edges"] == ["right", "top"]
    assert corner["obs"][0] == {"layer": "Metal1", "x0": 0.0, "y0": 0.0, "x1": 180.0, "y1": 180.0}


def test_obs_shifts_by_origin(template, tmp_path):
    path = edited(tmp_path, "MACRO sg13g2_IOPadOut4mA", "ORIGIN 0.000 0.000 ;", "ORIGIN 1.000 -2.000 ;")
    values = kitlef.read(template, path)
    assert values["obs"][0] == {"layer": "Metal1", "x0": 1.0, "y0": -2.0, "x1": 81.0, "y1": 178.0}
    assert values["c2p"][1] == {"layer": "Metal3", "x0": 39.145, "y0": 177.71, "x1": 42.855, "y1": 178.0}


def test_tri_cell_needs_no_obs(template, tmp_path):
    text = FIXTURE.read_text()
    block = text.split("MACRO sg13g2_IOPadTriOut4mA\n", 1)[1]
    obs = block[block.index("  OBS\n"):block.index("END sg13g2_IOPadTriOut4mA\n")]
    path = edited(tmp_path, "MACRO sg13g2_IOPadTriOut4mA", obs, "")
    assert kitlef.read(template, path) == kitlef.read(template, FIXTURE)


def test_module_main_reads_installed_kit(template):
    run = subprocess.run(
        [sys.executable, "-m", "rota.kitlef"], cwd=ROOT, capture_output=True, text=True, check=True
    )
    assert json.loads(run.stdout) == kitlef.read(template, FIXTURE)


# FAILURES

def test_garbled_case_fails(template):
    with pytest.raises(kitlef.KitError, match=r"garbled_rect.lef:18: RECT has a non-number '9l.500'"):
        kitlef.read(template, CASES / "garbled_rect.lef")


@pytest.mark.parametrize(
    "head, old, new, message",
    [
        ("MACRO sg13g2_Filler200", "0.000 66.000 1.000", "0.000 66.000 0.999", "not across the width"),
        ("MACRO sg13g2_Filler200", "0.000 66.000 1.000", "0.000 66.000 1.001", "not across the width"),
        ("MACRO sg13g2_Filler200", "0.000 66.000 1.000", "0.001 66.000 1.000", "not across the width"),
        ("MACRO sg13g2_Filler200", " vdd\n", " vddx\n", "has no PIN vdd"),
        ("MACRO sg13g2_IOPadOut4mA", "LAYER TopMetal2 ;\n", "LAYER TopMetal2 ;\n POLYGON 5 0 75 0 75 3 ;\n",
         "cannot read 'POLYGON"),
        ("MACRO sg13g2_IOPadOut4mA", "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut4mX", "no MACRO sg13g2_IOPadOut4mA"),
        ("MACRO sg13g2_IOPadTriOut4mA", "c2p_en\n", "c2p_enable\n", "has no PIN c2p_en"),
        ("SITE sg13g2_ioSite", "sg13g2_ioSite", "sg13g2_ioSiteX", "no SITE sg13g2_ioSite"),
        ("MACRO sg13g2_IOPadOut4mA", PAD_OBS, "", "MACRO sg13g2_IOPadOut4mA has no OBS rectangle"),
        ("MACRO sg13g2_IOPadOut4mA", PAD_OBS, "  OBS\n  END\n", "MACRO sg13g2_IOPadOut4mA has no OBS rectangle"),
        ("MACRO sg13g2_IOPadOut4mA", PAD_OBS, PAD_OBS + PAD_OBS, "MACRO sg13g2_IOPadOut4mA has OBS twice"),
        ("MACRO sg13g2_IOPadOut4mA", "0.000 0.000 80.000 132.500", "0.000 0.000 80.000 132.5OO",
         "edited.lef:1809: RECT has a non-number '132.5OO'"),
        ("MACRO sg13g2_IOPadOut4mA", "LAYER Via2 ;", "LAYER Via2 Via1 ;",
         "cannot read 'LAYER Via2 Via1' in OBS of MACRO sg13g2_IOPadOut4mA"),
        ("MACRO sg13g2_IOPadOut4mA", "  OBS\n    LAYER Metal1 ;\n", "  OBS\n", "RECT before any LAYER in OBS"),
        ("MACRO sg13g2_Corner", "RECT 178.000 66.000 180.000 91.500", "RECT 178.000 66.000 179.999 91.500",
         "the Metal3 pin of MACRO sg13g2_Corner at 178.0 66.0 179.999 91.5 touches no edge"),
        ("MACRO sg13g2_Corner", "RECT 7.000 178.000 32.500 180.000", "RECT 0.000 178.000 32.500 180.000",
         "touch the edges left, right, top, not two edges that meet at a corner"),
        ("MACRO sg13g2_Corner", "RECT 93.500 178.000 119.000 180.000", "RECT 93.500 177.000 119.000 179.000",
         "at 93.5 177.0 119.0 179.0 touches no edge"),
        ("MACRO sg13g2_Corner", "    SITE sg13g2_cornerSite ;\n", "", "MACRO sg13g2_Corner has no SITE"),
        ("MACRO sg13g2_Corner", "    CLASS PAD SPACER ;\n", "", "MACRO sg13g2_Corner has no CLASS"),
        ("SITE sg13g2_cornerSite", "sg13g2_cornerSite", "sg13g2_cornerSiteX", "no SITE sg13g2_cornerSite"),
        ("MACRO sg13g2_Filler200", "    CLASS PAD SPACER ;\n", "", "MACRO sg13g2_Filler200 has no CLASS"),
        ("MACRO sg13g2_Corner", "sg13g2_Corner", "sg13g2_CornerX", "no MACRO sg13g2_Corner"),
    ],
)
def test_edited_fixture_fails(template, tmp_path, head, old, new, message):
    with pytest.raises(kitlef.KitError, match=message):
        kitlef.read(template, edited(tmp_path, head, old, new))


def test_missing_lef_fails(template, tmp_path):
    with pytest.raises(kitlef.KitError, match="absent.lef does not exist"):
        kitlef.read(template, tmp_path / "absent.lef")

    (tmp_path / template["kit"]["name"]).mkdir()
    with pytest.raises(kitlef.KitError, match=f"no IO LEF .*{template['kit']['io_lef']}"):
        kitlef.lef_path(template, str(tmp_path))


def test_kit_not_installed_fails(template):
    other = copy.deepcopy(template)
    other["kit"]["name"] = "nokit"
    with pytest.raises(kitlef.KitError, match="kit nokit .*PDK_ROOT"):
        kitlef.read(other)
