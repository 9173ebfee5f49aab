import subprocess

import pytest

from beamlay import tech
from blocks.driver import netlist as schematic


@pytest.fixture
def new_layout():
    """Makes fresh layouts that live as long as the test, so that the cells drawn in them stay valid."""
    made = []

    def make():
        layout = tech.new_layout()
        made.append(layout)
        return layout

    yield make


@pytest.fixture(scope="session")
def driver_netlist(tmp_path_factory):
    """The driver's netlist at the committed sizes."""
    return schematic.write(tmp_path_factory.mktemp("netlist") / "driver.spice")


@pytest.fixture
def extract(tmp_path):
    """Runs signoff extract on cells given as {name: (layout, subcircuit)} in a project folder of
    their own, and returns the extracted netlist of each by name."""

    def run(cells, parasitics="c"):
        for folder in ("gds", "netlists"):
            (tmp_path / folder).mkdir(exist_ok=True)
        for name, (layout, subcircuit) in cells.items():
            layout.write(str(tmp_path / "gds" / f"{name}.gds"))
            (tmp_path / "netlists" / f"{name}.spice").write_text(subcircuit)
        listed = "".join(f'[[cell]]\nname = "{name}"\nparasitics = "{parasitics}"\n' for name in cells)
        (tmp_path / "extract.toml").write_text(f'kind = "analog"\nkit = "{tech.KIT}"\n\n[library]\n'
                                               'layout = "gds/{cell}.gds"\nschematic = "netlists/{cell}.spice"\n'
                                               f"cells = []\n{listed}")
        done = subprocess.run(["signoff", "extract", "extract.toml"], cwd=tmp_path, capture_output=True, text=True,
                              timeout=600)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
        return {name: tmp_path / "build" / "extracted" / f"{name}.spice" for name in cells}

    return run
