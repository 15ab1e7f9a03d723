# ============================================================================
# test_liberty.py  Committed Liberty read back against the other views
# ============================================================================

import re
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from vaultflop.characterize.cells import FUNCTIONS

ROOT = Path(__file__).resolve().parent.parent
LIMITS = tomllib.loads((ROOT / "signoff" / "vaultflop.limits.toml").read_text())
CORNERS = {corner["name"]: corner for corner in LIMITS["corner"]}


def cells_of(library):
    return {str(group.args[0]).strip('"'): group for group in library.groups if group.group_name == "cell"}


def lef_area(name):
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    width, height = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text).groups()
    return float(width) * float(height)


@pytest.fixture(scope="module", params=sorted(CORNERS))
def library(request):
    path = ROOT / "lib" / f"vaultflop_{request.param}.lib"
    assert path.is_file(), f"no committed Liberty for {request.param}"
    return request.param, parse_liberty(path.read_text())


def test_conditions_are_the_corner(library):
    name, parsed = library
    conditions = [group for group in parsed.groups if group.group_name == "operating_conditions"][0]
    assert float(conditions["voltage"]) == pytest.approx(CORNERS[name]["vdd"])
    assert float(conditions["temperature"]) == pytest.approx(CORNERS[name]["temp"])


def test_every_characterised_cell_is_present_with_the_lef_area(library):
    _, parsed = library
    cells = cells_of(parsed)
    assert sorted(cells) == sorted(FUNCTIONS)
    for name, cell in cells.items():
        assert float(cell["area"]) == pytest.approx(lef_area(name), abs=1e-4), name


def test_inputs_carry_a_capacitance(library):
    _, parsed = library
    for name, cell in cells_of(parsed).items():
        for pin in (group for group in cell.groups if group.group_name == "pin"):
            if str(pin["direction"]) == "input":
                assert 0.001 < float(pin["capacitance"]) < 0.1, f"{name}/{pin.args[0]}"
