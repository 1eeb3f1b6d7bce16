# ---------------------------------------------------------------------------
# conftest.py   Shared kit data and one-point decks
# ---------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import pytest

from impact_scan import arcs, characterise, corners, kit

CASES = Path(__file__).parent / "cases"
CELLS = ["sg13g2_inv_1", "sg13g2_a21oi_1", "sg13g2_buf_8"]


def function_cell(function, inputs, output="Y"):
    """Kit data of a made-up cell: its function and pins, no tables."""
    pins = {output: {"direction": "output", "function": function}}
    pins.update({pin: {"direction": "input"} for pin in inputs})
    return {"ports": [output, *inputs, "VDD", "VSS"], "pins": pins}


@pytest.fixture(scope="session")
def typ():
    return corners.corner("typ_1p20V_25C")


@pytest.fixture(scope="session")
def kit_typ(typ):
    return kit.read_kit(typ, CELLS)


@pytest.fixture(scope="session")
def arcs_typ(kit_typ):
    return arcs.build_arcs(kit_typ)


@pytest.fixture
def one_point(kit_typ, arcs_typ):
    """A deck of one cell at one grid point, at a corner that a test may change."""
    def make(corner, cell="sg13g2_inv_1", slew=0.0966, load=0.0234, **changes):
        corner = dataclasses.replace(corner, **changes) if changes else corner
        return characterise.arc_deck(cell, kit_typ["cells"][cell], arcs_typ[cell], corner,
                                     kit_typ["header"], ([slew], [load]))
    return make


@pytest.fixture
def own_cache(tmp_path, monkeypatch):
    """Cache and run folders of the test's own."""
    from impact_scan import spice
    monkeypatch.setattr(spice, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")
    return tmp_path
