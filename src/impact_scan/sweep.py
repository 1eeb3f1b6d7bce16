# ---------------------------------------------------------------------------
# sweep.py   Supply and temperature sweep per arc
# ---------------------------------------------------------------------------
import datetime
import math
from dataclasses import dataclass
from pathlib import Path

from . import corners, grids, runner
from .characterise import MEASURES, SETTLE_TOLERANCE, deck_setup, edge_result, flat_states, read_point, spare
from .corners import BUILD, ROOT, Corner, read_toml
from .errors import ScanError
from .files import read_json, write_json
from .spice import Deck, fill

STUDY = ROOT / "data" / "study.toml"
EDGES = ("rise", "fall")
SWEEP_MEASURES = tuple(name for name in MEASURES if not name.startswith("charge"))
LEVELS = ("final_1", "final_2", "extensions_1", "extensions_2")


# ---------------------------------------------------------------------------
# Study data
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Study:
    reference_corner: str
    processes: tuple[str, ...]
    temperatures: tuple[float, ...]
    supplies: tuple[float, ...]
    fit_supplies: tuple[float, ...]
    fit_temperatures: tuple[float, ...]
    held_out_pct: float
    held_out_ps: float
    window_growth: float
    window_extensions: int
    steps_per_edge: int
    m_search: tuple[float, float, int]

    @property
    def domain(self) -> dict:
        return {"vdd": [min(self.supplies), max(self.supplies)],
                "temp": [min(self.temperatures), max(self.temperatures)]}


def steps(bottom: float, top: float, step: float) -> list[float]:
    count = round((top - bottom) / step)
    if count < 1 or abs(bottom + count * step - top) > 1e-9:
        raise ScanError(1210, f"{step:g} V steps do not lead from {bottom:g} to {top:g} V")
    return [round(bottom + index * step, 6) for index in range(count + 1)]


def study(path: Path = STUDY) -> Study:
    data = read_toml(path)
    try:
        bottom, top = float(data["supply_bottom"]), float(data["supply_top"])
        supplies = set(steps(bottom, top, float(data["supply_step"])))
        supplies |= {round(float(value), 6) for value in data["between_steps"]}
        found = Study(
            reference_corner=str(data["reference_corner"]),
            processes=tuple(str(name) for name in data["processes"]),
            temperatures=tuple(sorted(float(value) for value in data["temperatures"])),
            supplies=tuple(sorted(supplies, reverse=True)),
            fit_supplies=tuple(steps(bottom, top, float(data["fit_step"]))),
            fit_temperatures=tuple(sorted(float(value) for value in data["fit_temperatures"])),
            held_out_pct=float(data["held_out_pct"]), held_out_ps=float(data["held_out_ps"]),
            window_growth=float(data["window_growth"]), window_extensions=int(data["window_extensions"]),
            steps_per_edge=int(data["steps_per_edge"]),
            m_search=(float(data["m_first"]), float(data["m_step"]), int(data["m_count"])))
    except (KeyError, TypeError, ValueError) as error:
        raise ScanError(1210, f"{path}: missing or unreadable {error}") from None
    if not set(found.fit_temperatures) <= set(found.temperatures):
        raise ScanError(1210, f"{path}: fit temperatures {found.fit_temperatures} are not all swept")
    if any(not bottom < value < top for value in data["between_steps"]):
        raise ScanError(1210, f"{path}: a supply between the steps lies outside {bottom:g} to {top:g} V")
    sections = corners.kit_data()["sections"]
    strangers = [name for name in found.processes if name not in sections]
    if strangers:
        raise ScanError(1210, f"{path}: processes {strangers} have no section in the kit's model file")
    return found


# ---------------------------------------------------------------------------
# Arcs
# ---------------------------------------------------------------------------
def side_text(state: dict) -> str:
    return ",".join(f"{pin}={level}" for pin, level in sorted(state["side"].items())) or "-"


def arc_name(cell: str, pin: str, state: dict, edge: str, process: str) -> str:
    """A swept arc: one side state, output edge and process."""
    return f"{cell}/{pin}/{side_text(state)}/{edge}/{process}"


def reference_point(name: str, cell: dict, reference_corner: str) -> tuple[float, float]:
    """The middle slew and load of the cell's committed grid at the reference corner."""
    grid = grids.load_grid(name, cell, reference_corner)
    if grid is None:
        raise ScanError(1211, f"{name} has no committed grid at {reference_corner}; run impact-scan grids")
    slews, loads = grid
    return slews[len(slews) // 2], loads[len(loads) // 2]


def sweep_corner(process: str, temp: float, top: float) -> Corner:
    section = corners.kit_data()["sections"][process]
    return Corner(f"{process}_{temp:g}C", process, top, temp, section, shipped=False)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def sweep_deck(name: str, cell: dict, cell_arcs: dict, process: str, temp: float, header: dict,
               plan: Study) -> Deck:
    corner = sweep_corner(process, temp, plan.supplies[0])
    slew, load = reference_point(name, cell, plan.reference_corner)
    values, context = deck_setup(name, cell, cell_arcs, corner, header, ([slew], [load]), ("combinational",))
    rises = [1 if state["sense"] == "positive_unate" else 0 for _, _, state in context["states"]]
    values.update({"rises": spare(map(str, rises)), "slew": f"{slew:g}",
                   "load": f"{load * context['load_scale']:g}",
                   "supplies": spare(f"{vdd:g}" for vdd in plan.supplies),
                   "growth": f"{plan.window_growth:g}", "extensions": plan.window_extensions,
                   "steps_per_edge": plan.steps_per_edge})
    text = fill("sweep.sp", values)
    context.update(supplies=plan.supplies, process=process, temp=temp)
    return Deck(name=f"{name} sweep at {process} {temp:g} C", text=text,
                check=lambda measured: reduce_sweep(measured, context),
                weight=2 * len(context["states"]) * len(plan.supplies))


def reduce_sweep(measured: dict, context: dict) -> list[dict]:
    """Each side state's delay per output edge at each supply, in seconds."""
    found = []
    for index, (arc_index, state_index, state) in enumerate(context["states"]):
        arc = context["arcs"][arc_index]
        rises = state["sense"] == "positive_unate"
        delays = {edge: [] for edge in EDGES}
        for k, vdd in enumerate(context["supplies"]):
            label = (f"{context['cell']} {arc['related_pin']} {side_text(state)} at {context['process']}, "
                     f"{context['temp']:g} C and {vdd:g} V")
            levels = read_point(measured, index, k, 0, LEVELS, label)
            for edge, name in ((1, "rising"), (2, "falling")):
                target = vdd if (edge == 1) == rises else 0.0
                # the deck measures crossings only within half the tolerance
                if abs(levels[f"final_{edge}"] - target) > SETTLE_TOLERANCE * vdd / 2:
                    raise ScanError(411, f"{label}: output does not settle in the {name}-input window "
                                         f"({levels[f'final_{edge}']:.4g} V at its end, after "
                                         f"{levels[f'extensions_{edge}']:g} extensions)")
            values = read_point(measured, index, k, 0, SWEEP_MEASURES, label)
            first, second = ("rise", "fall") if rises else ("fall", "rise")
            delays[first].append(edge_result(values, 1, rises, vdd, context, label)["delay"])
            delays[second].append(edge_result(values, 2, not rises, vdd, context, label)["delay"])
        for edge in EDGES:
            if any(delay <= 0 for delay in delays[edge]):
                raise ScanError(1212, f"{context['cell']} {arc['related_pin']} {side_text(state)} {edge}: "
                                      "a delay is not positive")
        found.append({"arc": arc_index, "state": state_index, "delays": delays})
    return found


# ---------------------------------------------------------------------------
# Stage
# ---------------------------------------------------------------------------
def swept_states(cell_arcs: dict) -> list[tuple[int, int, dict]]:
    return flat_states(cell_arcs["arcs"])


def left_out(cells: list[str], arc_data: dict) -> list[str]:
    """Arcs of the cells that the sweep does not run: three-state enable and disable."""
    return [f"{name}/{arc['related_pin']}/{arc['timing_type']}" for name in cells
            for arc in arc_data[name]["arcs"] if arc["timing_type"] != "combinational"]


def run(cells: list[str], kit_data: dict, arc_data: dict, plan: Study, workers: int | None = None) -> dict:
    """Every swept arc's delay at each process, temperature and supply."""
    missing = [name for name in cells if name not in kit_data["cells"] or name not in arc_data]
    if missing:
        raise ScanError(600, f"cells {missing} are not in the kit or arcs stage; rerun those stages")
    sessions = [(name, process, temp) for name in cells for process in plan.processes for temp in plan.temperatures]
    decks = [sweep_deck(name, kit_data["cells"][name], arc_data[name], process, temp, kit_data["header"], plan)
             for name, process, temp in sessions]
    results = runner.run_all(decks, workers=workers)
    arcs = {}
    for (name, process, temp), states in zip(sessions, results):
        for entry in states:
            arc = arc_data[name]["arcs"][entry["arc"]]
            state = arc["states"][entry["state"]]
            for edge in EDGES:
                key = arc_name(name, arc["related_pin"], state, edge, process)
                item = arcs.setdefault(key, {"cell": name, "pin": arc["related_pin"], "side": state["side"],
                                             "when": state["when"], "edge": edge, "process": process,
                                             "delay_s": {}})
                item["delay_s"][f"{temp:g}"] = entry["delays"][edge]
    reference = {name: dict(zip(("slew", "load"), reference_point(name, kit_data["cells"][name],
                                                                  plan.reference_corner))) for name in cells}
    return {"generated": "impact-scan sweep",
            "run": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
            "cells": cells, "reference": reference,
            "supplies": list(plan.supplies), "temperatures": list(plan.temperatures),
            "processes": list(plan.processes), "left_out": left_out(cells, arc_data), "arcs": arcs}


def sweep_path(set_name: str) -> Path:
    return BUILD / "sweep" / set_name / "sweep.json"


def write(data: dict, path: Path) -> Path:
    return write_json(path, data)


def read(path: Path) -> dict:
    """The sweep file, each arc's delays complete and positive."""
    data = read_json(path, 1213, "run 'impact-scan sweep'")
    try:
        supplies, temperatures = [float(vdd) for vdd in data["supplies"]], [float(t) for t in data["temperatures"]]
        arcs = data["arcs"]
        for name, arc in arcs.items():
            for temp in temperatures:
                delays = arc["delay_s"][f"{temp:g}"]
                if len(delays) != len(supplies):
                    raise ScanError(1214, f"{path}: {name} at {temp:g} C holds {len(delays)} delays "
                                          f"for {len(supplies)} supplies")
                if not all(isinstance(delay, float) and math.isfinite(delay) and delay > 0 for delay in delays):
                    raise ScanError(1214, f"{path}: {name} at {temp:g} C holds a delay that is not positive")
            absent = [key for key in ("cell", "pin", "edge", "process") if key not in arc]
            if absent:
                raise ScanError(1214, f"{path}: {name} lacks {absent}")
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ScanError(1214, f"{path}: missing or unreadable {error}") from None
    if not arcs:
        raise ScanError(1214, f"{path} holds no arc")
    return {**data, "supplies": supplies, "temperatures": temperatures}


def delays_at(arc: dict, supplies: list[float], temp: float) -> dict[float, float]:
    return dict(zip(supplies, arc["delay_s"][f"{temp:g}"]))
