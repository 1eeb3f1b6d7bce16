# ---------------------------------------------------------------------------
# grids.py   Index refinement against direct midpoint runs
# ---------------------------------------------------------------------------
from concurrent.futures import Executor
from pathlib import Path

from . import __version__
from .characterise import cell_grid, cell_result, units
from .corners import LIMITS, ROOT, Corner, read_toml
from .errors import ScanError
from .files import read_json, write_json
from .kit import TABLES
from .runner import run_groups
from .threestate import timing_decks

GRIDS = ROOT / "grids"
TARGET = 0.75       # refine until interpolation is within three quarters of the arc bound
MAX_ADDED = 12      # added points per axis
EXTENSIONS = 4      # most rounds of lengthening the slew axis at a corner the kit does not ship


def arc_bound(limits: Path = LIMITS) -> tuple[float, float]:
    values = read_toml(limits).get("limits", {})
    try:
        return float(values["arc_error_pct"]), float(values["arc_error_ps"])
    except KeyError as error:
        raise ScanError(420, f"{limits} has no limit {error}") from None


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------
def interpolate(slews: list, loads: list, values: list, slew: float, load: float) -> float:
    """Bilinear interpolation, extrapolating linearly past the last interval."""
    def bracket(axis, value):
        if len(axis) < 2:
            raise ScanError(421, "an axis needs two points to interpolate")
        index = 0
        while index < len(axis) - 2 and value > axis[index + 1]:
            index += 1
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    i, x = bracket(slews, slew)
    j, y = bracket(loads, load)
    low = values[i][j] + (values[i][j + 1] - values[i][j]) * y
    high = values[i + 1][j] + (values[i + 1][j + 1] - values[i + 1][j]) * y
    return low + (high - low) * x


def midpoints(axis: list) -> list:
    return [(axis[index] + axis[index + 1]) / 2 for index in range(len(axis) - 1)]


def miss(interpolated: float, direct: float, bound: tuple[float, float], time_scale_ps: float) -> float:
    """Interpolation error as a share of the arc bound (more than 1 misses)."""
    pct, ps = bound
    allowed = max(abs(direct) * pct / 100, ps / time_scale_ps)
    return abs(interpolated - direct) / allowed


def tables_of(result: dict) -> list[tuple[str, dict]]:
    """Every state table and default table of a cell, labelled."""
    found = []
    for arc in result["arcs"]:
        for index, tables in enumerate(arc["state_tables"]):
            found.append((f"{arc['related_pin']}#{index}", tables))
        found.append((f"{arc['related_pin']}#default", arc["default"]))
    return found


# ---------------------------------------------------------------------------
# Refinement
# ---------------------------------------------------------------------------
def interval_misses(base: dict, probe: dict, bound, time_scale_ps: float) -> dict:
    """Worst miss of each (slew, load) probe point against the base tables."""
    worst = {}
    for (label, base_tables), (_, probe_tables) in zip(tables_of(base), tables_of(probe)):
        for kind in TABLES:
            for i, slew in enumerate(probe["slews"]):
                for j, load in enumerate(probe["loads"]):
                    value = interpolate(base["slews"], base["loads"], base_tables[kind], slew, load)
                    share = miss(value, probe_tables[kind][i][j], bound, time_scale_ps)
                    if share > worst.get((slew, load), (0, ""))[0]:
                        worst[(slew, load)] = (share, f"{label} {kind}")
    return worst


def split_intervals(slew_misses: dict, load_misses: dict, centre_misses: dict) -> tuple[set, set]:
    """Midpoints to add on each axis. A miss at an interval's edge midpoint names
    its axis. A miss at a centre whose edges pass names both axes."""
    split_slews = {slew for (slew, _), (share, _) in slew_misses.items() if share > TARGET}
    split_loads = {load for (_, load), (share, _) in load_misses.items() if share > TARGET}
    for (slew, load), (share, _) in centre_misses.items():
        if share > TARGET and slew not in split_slews and load not in split_loads:
            split_slews.add(slew)
            split_loads.add(load)
    return split_slews, split_loads


# ---------------------------------------------------------------------------
# Slew axis at a corner the kit does not ship
# ---------------------------------------------------------------------------
def greatest_transition(result: dict) -> float:
    """The greatest output transition of any table of a cell result."""
    return max(value for _, tables in tables_of(result) for kind in ("rise_transition", "fall_transition")
               if kind in tables for row in tables[kind] for value in row)


def extended(slews: list[float], reach: float) -> list[float]:
    """The slew axis continued at the ratio of its last two points until its
    last point reaches at least reach."""
    axis = list(slews)
    ratio = axis[-1] / axis[-2]
    if ratio <= 1:
        raise ScanError(425, f"slew axis {slews} does not rise at its end")
    while axis[-1] < reach:
        axis.append(round(axis[-1] * ratio, 4))
    return axis


def extend_slews(name: str, cell: dict, cell_arcs: dict, corner: Corner, header: dict, slews: list[float],
                 loads: list[float], workers: int | None, executor: Executor | None = None) -> list[float]:
    """Slews that reach past the greatest output transition that the cell
    gives over its loads, so that a chain of the cell stays in its table.
    The transition grows with the input slew, so the axis is measured again
    at each new end."""
    for _ in range(EXTENSIONS):
        decks = timing_decks(name, cell, cell_arcs, corner, header, (slews, loads))
        greatest = greatest_transition(cell_result(cell_arcs, run_groups([decks], workers, executor=executor)[0]))
        if greatest <= slews[-1]:
            return slews
        slews = extended(slews, greatest)
    raise ScanError(426, f"{name} at {corner.name}: the slew axis still ends below the greatest output "
                         f"transition after {EXTENSIONS} extensions")


def refine_cell(name: str, cell: dict, cell_arcs: dict, corner: Corner, header: dict,
                workers: int | None = None, executor: Executor | None = None) -> dict:
    """The cell's grid refined until bilinear interpolation meets the target
    share of the arc bound. Cells refined side by side share one executor."""
    output = cell_arcs["arcs"][0]["output"]
    kit_slews, kit_loads = cell_grid(name, cell, output)
    slews, loads = list(kit_slews), list(kit_loads)
    if not corner.shipped:
        slews = extend_slews(name, cell, cell_arcs, corner, header, slews, loads, workers, executor)
    start_slews = list(slews)
    bound = arc_bound()
    time_scale_ps = units(header)[0] * 1e12
    history = []
    while True:
        grids = [(slews, loads), (midpoints(slews), loads), (slews, midpoints(loads)),
                 (midpoints(slews), midpoints(loads))]
        decks = [timing_decks(name, cell, cell_arcs, corner, header, grid) for grid in grids]
        base, slew_probe, load_probe, centre_probe = [cell_result(cell_arcs, sessions)
                                                      for sessions in run_groups(decks, workers, executor=executor)]
        slew_misses = interval_misses(base, slew_probe, bound, time_scale_ps)
        load_misses = interval_misses(base, load_probe, bound, time_scale_ps)
        centre_misses = interval_misses(base, centre_probe, bound, time_scale_ps)
        split_slews, split_loads = split_intervals(slew_misses, load_misses, centre_misses)
        worst_share, worst_label = max({**slew_misses, **load_misses, **centre_misses}.values())
        history.append({"slews": len(slews), "loads": len(loads),
                        "worst_share_of_bound": round(worst_share, 3), "worst_table": worst_label})
        added_slews = len(slews) - len(start_slews)
        added_loads = len(loads) - len(kit_loads)
        if not split_slews and not split_loads:
            break
        if added_slews + len(split_slews) > MAX_ADDED or added_loads + len(split_loads) > MAX_ADDED:
            history[-1]["stopped"] = f"more than {MAX_ADDED} added points per axis"
            break
        slews = sorted(set(slews) | split_slews)
        loads = sorted(set(loads) | split_loads)
    return {"cell": name, "corner": corner.name, "output": output,
            "kit_index_1": kit_slews, "kit_index_2": kit_loads, "extended_index_1": start_slews,
            "index_1": [round(value, 6) for value in slews],
            "index_2": [round(value, 6) for value in loads],
            "target_share_of_bound": TARGET, "passes": history}


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
def grid_path(cell: str, corner_name: str) -> Path:
    return GRIDS / f"{cell}.{corner_name}.json"


def write_grid(grid: dict) -> Path:
    note = (f"Generated by impact-scan {__version__} (impact-scan grids --corner {grid['corner']} "
            f"--cells {grid['cell']}) from midpoint runs against bilinear interpolation. Do not edit.")
    return write_json(grid_path(grid["cell"], grid["corner"]), {"generated": note, **grid})


def load_grid(cell: str, cell_data: dict, corner_name: str) -> tuple[list, list] | None:
    path = grid_path(cell, corner_name)
    if not path.is_file():
        return None
    grid = read_json(path, 422, "rerun impact-scan grids")
    try:
        slews, loads = grid["index_1"], grid["index_2"]
        kit_slews, kit_loads = grid["kit_index_1"], grid["kit_index_2"]
    except KeyError as error:
        raise ScanError(422, f"cannot read {path}: no {error}") from None
    output = next(pin for pin, data in cell_data["pins"].items() if data["direction"] == "output")
    if (kit_slews, kit_loads) != tuple(cell_grid(cell, cell_data, output)):
        raise ScanError(423, f"{path} was refined from another kit grid; rerun impact-scan grids")
    if not set(kit_slews) <= set(slews) or not set(kit_loads) <= set(loads) \
            or slews != sorted(slews) or loads != sorted(loads):
        raise ScanError(424, f"{path} does not hold the kit grid in order")
    return slews, loads
