# ---------------------------------------------------------------------------
# direct.py   Written three-state tables against direct runs
# ---------------------------------------------------------------------------
import hashlib
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from .characterise import cell_result, units
from .corners import Corner
from .errors import ScanError
from .files import read_json, write_json
from .grids import arc_bound, interpolate
from .kit import TABLES
from .liberty import DIGITS, read_library
from .runner import run_groups
from .threestate import timing_decks

REPORT = "direct.json"


@dataclass(frozen=True)
class Item:
    name: str
    table_ps: float
    direct_ps: float
    allowed_ps: float

    @property
    def passed(self) -> bool:
        return abs(self.table_ps - self.direct_ps) <= self.allowed_ps


# ---------------------------------------------------------------------------
# Written tables
# ---------------------------------------------------------------------------
def written_cell(path: Path, cell: str) -> dict:
    """The three-state output of one written cell: its capacitances and the
    tables of every timing group, each with its own index."""
    found = read_library(path).get_groups("cell", cell)
    if not found:
        raise ScanError(442, f"cell {cell} is not in {path}")
    pins = [pin for pin in found[0].get_groups("pin") if "three_state" in pin]
    if len(pins) != 1:
        raise ScanError(443, f"{cell} in {path} has {len(pins)} three-state outputs, not one")
    pin = pins[0]
    try:
        own = {edge: float(pin[f"{edge}_capacitance"]) for edge in ("rise", "fall")}
    except (KeyError, TypeError, ValueError):
        raise ScanError(444, f"{cell} pin {pin.args[0]} has no rise and fall capacitance") from None
    groups = []
    for timing in pin.get_groups("timing"):
        entry = {"related_pin": str(timing["related_pin"]).strip('"'),
                 "timing_type": str(timing.get("timing_type", "combinational")),
                 "when": str(timing["when"]).strip('"') if "when" in timing else "", "tables": {}}
        for kind in TABLES:
            if not timing.get_groups(kind):
                raise ScanError(445, f"{cell} {entry['timing_type']} group of {entry['related_pin']} has no {kind}")
            table = timing.get_group(kind)
            entry["tables"][kind] = {"index_1": table.get_array("index_1")[0].tolist(),
                                     "index_2": table.get_array("index_2")[0].tolist(),
                                     "values": table.get_array("values").tolist()}
        groups.append(entry)
    return {"output": str(pin.args[0]), "capacitance": own, "groups": groups}


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------
def check_points(index_1: list, index_2: list) -> list[tuple[str, float, float]]:
    """Three grid points (first, middle, last) and three points between them
    (the centres of the first, middle and last intervals), on a table's own
    index."""
    def on(axis, where):
        return axis[{"first": 0, "middle": len(axis) // 2, "last": len(axis) - 1}[where]]

    def between(axis, where):
        low = {"first": 0, "middle": (len(axis) - 1) // 2, "last": len(axis) - 2}[where]
        return (axis[low] + axis[low + 1]) / 2

    points = []
    for where in ("first", "middle", "last"):
        points.append((f"on/{where}", on(index_1, where), on(index_2, where)))
        points.append((f"between/{where}", between(index_1, where), between(index_2, where)))
    return points


def external(load: float, edge: str, own: dict) -> float:
    value = load - own[edge]
    if value <= 0:
        raise ScanError(446, f"index load {load:g} less the written {edge} capacitance {own[edge]:g} "
                             "leaves no external load")
    return value


def group_of(result: dict, group: dict) -> dict:
    """The measured default tables of the arc that a written group holds."""
    for arc in result["arcs"]:
        if (arc["related_pin"], arc["timing_type"]) == (group["related_pin"], group["timing_type"]):
            return arc["default"]
    raise ScanError(447, f"written {group['timing_type']} group of {group['related_pin']} has no measured arc")


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------
def same(first: float, second: float) -> bool:
    return abs(first - second) <= 1e-6 * max(abs(first), abs(second))


def written_unit(value: float) -> float:
    """Unit of the last significant digit that the Liberty writer keeps."""
    return 10.0 ** (math.floor(math.log10(abs(value))) - (DIGITS - 1)) if value else 0.0


def same_load(external_load: float, run_load: float, index_load: float, own: dict) -> bool:
    """A table's external load and its run's are each a written index less a
    written capacitance, so they may part by a unit of each."""
    return abs(external_load - run_load) <= written_unit(index_load) + max(map(written_unit, own.values()))


def compare(written: dict, runs: dict, bound: tuple[float, float], time_scale_ps: float) -> list[Item]:
    """Every written table at every check point against the direct run there.
    runs maps each point name to its slew, its external load and the result
    measured there, and each table's point must lie at that slew and load."""
    pct, ps = bound
    items = []
    for group in written["groups"]:
        if group["when"]:
            raise ScanError(448, f"{group['timing_type']} group of {group['related_pin']} has a condition; "
                                 "the direct check reads default groups only")
        label = f"{group['related_pin']}-{written['output']}/{group['timing_type']}"
        for kind, table in group["tables"].items():
            edge = "rise" if kind in ("cell_rise", "rise_transition") else "fall"
            for name, slew, load in check_points(table["index_1"], table["index_2"]):
                if name not in runs:
                    raise ScanError(449, f"no direct run at {name}")
                run = runs[name]
                load_there = external(load, edge, written["capacitance"])
                if not same(slew, run["slew"]) or not same_load(load_there, run["load"], load, written["capacitance"]):
                    raise ScanError(450, f"{label} {kind} {name} lies at slew {slew:g} and external load "
                                         f"{load_there:g}, its run at {run['slew']:g} and {run['load']:g}")
                value = interpolate(table["index_1"], table["index_2"], table["values"], slew, load) * time_scale_ps
                direct = group_of(run["result"], group)[kind][0][0] * time_scale_ps
                items.append(Item(f"{label}/{kind}/{name}", value, direct, max(abs(direct) * pct / 100, ps)))
    return items


def run_points(name: str, kit_cell: dict, cell_arcs: dict, corner: Corner, header: dict,
               written: dict, workers: int | None = None) -> dict:
    """One direct run of every arc at each check point's slew and external
    load, taken from the first group's rise table. The comparison holds every
    other table's points to the same slews and loads."""
    table = written["groups"][0]["tables"]["cell_rise"]
    points = {point: (slew, external(load, "rise", written["capacitance"]))
              for point, slew, load in check_points(table["index_1"], table["index_2"])}
    decks = {point: timing_decks(name, kit_cell, cell_arcs, corner, header, ([slew], [load]))
             for point, (slew, load) in points.items()}
    return {point: {"slew": points[point][0], "load": points[point][1], "result": cell_result(cell_arcs, sessions)}
            for point, sessions in zip(decks, run_groups(list(decks.values()), workers))}


def check_library(path: Path, cells: list[str], kit: dict, arcs: dict, corner: Corner,
                  workers: int | None = None) -> dict:
    bound = arc_bound()
    time_scale_ps = units(kit["header"])[0] * 1e12
    report = {"library": str(path), "digest": digest(path), "corner": corner.name, "bound": list(bound),
              "cells": {}}
    for name in cells:
        written = written_cell(path, name)
        runs = run_points(name, kit["cells"][name], arcs[name], corner, kit["header"], written, workers)
        items = compare(written, runs, bound, time_scale_ps)
        report["cells"][name] = {"passed": all(item.passed for item in items),
                                 "items": [{**asdict(item), "passed": item.passed} for item in items]}
    report["passed"] = all(cell["passed"] for cell in report["cells"].values())
    write_json(path.parent / REPORT, report)
    return report


def digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def read_report(folder: Path) -> dict | None:
    path = folder / REPORT
    return read_json(path, 451, "run 'impact-scan direct'") if path.is_file() else None
