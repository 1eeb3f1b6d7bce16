# ---------------------------------------------------------------------------
# libraries.py   Cell sets characterised at corners in one pool
# ---------------------------------------------------------------------------
import sys
from dataclasses import dataclass
from pathlib import Path

from . import arcs, capacitance, characterise, corners, grids, kit, liberty, runner, threestate
from .errors import ScanError
from .files import write_json
from .spice import Deck


@dataclass
class CornerPlan:
    """Decks of one corner: each cell's timing and pin decks and the reference driver's."""
    corner: corners.Corner
    kit: dict
    cells: list[str]
    timing: list[list[Deck]]
    pins: list[list[Deck]]
    references: list[Deck]
    first_slews: dict[str, float]
    slews: list[float]

    @property
    def groups(self) -> list[list[Deck]]:
        return self.timing + self.pins + [self.references]


def plan_corner(corner_name: str, cells: list[str], arc_data: dict, kit_data: dict | None = None) -> CornerPlan:
    corner = corners.corner(corner_name)
    kit_data = kit_data or kit.load_kit(corner.name)
    missing = [name for name in cells if name not in kit_data["cells"] or name not in arc_data]
    if missing:
        raise ScanError(600, f"cells {missing} are not in the kit or arcs stage at {corner.name}; "
                             "rerun those stages")
    header = kit_data["header"]
    timing, pins, first_slews = [], [], {}
    for name in cells:
        cell = kit_data["cells"][name]
        grid = grids.load_grid(name, cell, corner.name)
        print(f"lib: {name} at {corner.name} on the {'refined' if grid else 'kit'} grid", file=sys.stderr)
        timing.append(threestate.cell_decks(name, cell, arc_data[name], corner, header, grid))
        pins.append(capacitance.cell_decks(name, cell, arc_data[name], corner, header, grid, kit_data["cells"]))
        first_slews[name] = capacitance.first_point(name, cell, arc_data[name], grid)[0]
    slews = sorted(set(first_slews.values()))
    references = [capacitance.reference_deck(corner, header, slew, kit_data["cells"]) for slew in slews]
    return CornerPlan(corner, kit_data, cells, timing, pins, references, first_slews, slews)


def corner_results(plan: CornerPlan, arc_data: dict, sessions: list[list[dict]]) -> dict:
    """Each cell's written tables and pin capacitance from its corner's sessions."""
    count = len(plan.cells)
    curves = dict(zip(plan.slews, sessions[-1]))
    load_scale = characterise.units(plan.kit["header"])[1]
    definition = corners.library_data()["input_capacitance"]
    results = {}
    for index, name in enumerate(plan.cells):
        result = characterise.cell_result(arc_data[name], sessions[index])
        result = capacitance.with_matched(result, sessions[count + index], arc_data[name]["inputs"],
                                          curves[plan.first_slews[name]], load_scale,
                                          f"{name} at {plan.corner.name}")
        results[name] = capacitance.written(result, definition)
    return results


def characterise_cells(wanted: dict[str, list[str]], workers: int | None = None, arc_data: dict | None = None,
                       kits: dict[str, dict] | None = None) -> tuple[dict, dict]:
    """Results per corner and cell for the cells wanted at each corner, and each
    corner's core and wall seconds summed over its sessions. Every session of
    every corner runs in one pool, so no corner waits for another's longest
    session. Arcs and kit data are the stages' files unless given."""
    arc_data = arc_data or arcs.load_arcs()
    kits = kits or {}
    plans = [plan_corner(name, cells, arc_data, kits.get(name)) for name, cells in wanted.items()]
    usages = []
    sessions = runner.run_groups([group for plan in plans for group in plan.groups], workers, usages)
    results, spent, start = {}, {}, 0
    for plan in plans:
        end = start + len(plan.groups)
        results[plan.corner.name] = corner_results(plan, arc_data, sessions[start:end])
        corner_usages = [usage for group in usages[start:end] for usage in group]
        spent[plan.corner.name] = {"core": round(sum(usage.core for usage in corner_usages), 1),
                                   "wall": round(sum(usage.wall for usage in corner_usages), 1)}
        start = end
    return results, spent


def build(sets: list[corners.CellSet], workers: int | None = None) -> tuple[list[tuple[Path, Path]], dict]:
    """Every set at each of its corners, and each corner's session seconds. A
    cell that several sets hold is characterised once per corner."""
    wanted = {}
    for cell_set in sets:
        for corner_name in cell_set.corners:
            cells = wanted.setdefault(corner_name, [])
            cells += [name for name in cell_set.cells_at(corner_name) if name not in cells]
    results, spent = characterise_cells(wanted, workers)
    written = [write_corner(corner_name, cell_set, {name: results[corner_name][name]
                                                    for name in cell_set.cells_at(corner_name)})
               for cell_set in sets for corner_name in cell_set.corners]
    return written, spent


def write_corner(corner_name: str, cell_set: corners.CellSet, results: dict) -> tuple[Path, Path]:
    """The corner's Liberty and its tables as JSON, in the cell set's folder."""
    corner = corners.corner(corner_name)
    name = corners.library_name(corner.name)
    folder = cell_set.folder / corner.name
    tables = write_json(folder / f"{name}.tables.json", results)
    path = liberty.write_library(corner, name, kit.load_kit(corner.name), results, folder)
    return path, tables
