import subprocess

import pytest

from rota import netlist

DRAWN = ("rota_out2_dfg", "rota_out2_gc")
SPACERS = ("rota_fill", "rota_corner")


def built(folder, names):
    paths = {}
    for name in names:
        out = folder / f"{name}.gds"
        subprocess.run(["klayout", "-b", "-r", "layout/rota.rb", "-rd", f"cell={name}", "-rd", f"out={out}"],
                       cwd=netlist.REPOSITORY, check=True, timeout=300)
        paths[name] = out
    return paths


# Each layout run takes about 12 s, so the drawn cells are built once per session
@pytest.fixture(scope="session")
def drawn_gds(tmp_path_factory):
    return built(tmp_path_factory.mktemp("gds"), DRAWN)


@pytest.fixture(scope="session")
def spacer_gds(tmp_path_factory):
    return built(tmp_path_factory.mktemp("spacers"), SPACERS)
