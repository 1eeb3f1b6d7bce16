# ---------------------------------------------------------------------------
# worst.py   Worst reduced-supply corner per arc
# ---------------------------------------------------------------------------
from pathlib import Path

from .errors import ScanError
from .grids import interpolate
from .kit import TABLES
from .liberty import read_library
from .sweep import delays_at

COLD, HOT = "low_power_cold", "low_power_hot"
TIE = "tie"
SWEEP_VDD, SWEEP_PROCESS = 0.90, "ss"
SWEEP_TEMPS = {COLD: -40.0, HOT: 125.0}


# ---------------------------------------------------------------------------
# Written tables
# ---------------------------------------------------------------------------
def written_groups(path: Path, cell: str) -> list[dict]:
    """Every timing group of the cell's output pins, with its when, its
    tables and the pin's own capacitance where the pin is three-state."""
    found = read_library(path).get_groups("cell", cell)
    if not found:
        raise ScanError(1240, f"cell {cell} is not in {path}")
    groups = []
    for pin in found[0].get_groups("pin"):
        if str(pin.get("direction")).strip('"') != "output":
            continue
        own = {edge: float(pin[f"{edge}_capacitance"]) if "three_state" in pin else 0.0 for edge in ("rise", "fall")}
        for timing in pin.get_groups("timing"):
            if str(timing.get("timing_type", "combinational")) != "combinational":
                continue
            tables = {}
            for kind in TABLES:
                table = timing.get_group(kind)
                tables[kind] = {"index_1": table.get_array("index_1")[0].tolist(),
                                "index_2": table.get_array("index_2")[0].tolist(),
                                "values": table.get_array("values").tolist()}
            groups.append({"related_pin": str(timing["related_pin"]).strip('"'),
                           "when": str(timing["when"]).strip('"') if "when" in timing else "",
                           "own": own, "tables": tables})
    return groups


def arc_delay(groups: list[dict], arc: dict, slew: float, load: float, label: str) -> float:
    """The arc's delay of its output edge at (slew, load), looked up bilinearly
    in its own when group, or in the pin's only group where it has one state."""
    pins = [group for group in groups if group["related_pin"] == arc["pin"]]
    chosen = [group for group in pins if group["when"] == arc["when"]] if len(pins) > 1 else pins
    if len(chosen) != 1:
        raise ScanError(1241, f"{label}: {len(chosen)} timing groups of {arc['pin']} match '{arc['when']}'")
    table = chosen[0]["tables"][f"cell_{arc['edge']}"]
    return interpolate(table["index_1"], table["index_2"], table["values"], slew, load + chosen[0]["own"][arc["edge"]])


# ---------------------------------------------------------------------------
# Naming
# ---------------------------------------------------------------------------
def slower(cold: float, hot: float) -> str:
    """The corner of the greater delay, or a tie where they are equal."""
    if cold > hot:
        return COLD
    if hot > cold:
        return HOT
    return TIE


def swept_slower(arc: dict, supplies: list[float]) -> str:
    """The corner whose temperature is slower in the slow-process sweep at 0.90 V."""
    return slower(*(delays_at(arc, supplies, SWEEP_TEMPS[corner])[SWEEP_VDD] for corner in (COLD, HOT)))


def disagrees(named: str, swept: str) -> bool:
    """A named corner other than the sweep's, or a tie where the sweep has a
    strict order."""
    return named != swept


def library_worst(named: dict[str, str]) -> str:
    """The corner that is slower for most arcs, or a tie."""
    cold = sum(1 for corner in named.values() if corner == COLD)
    hot = sum(1 for corner in named.values() if corner == HOT)
    return COLD if cold > hot else HOT if hot > cold else TIE


def reference_delays(sweep_data: dict, libraries: dict[str, Path], names: list[str]) -> dict:
    """Each named arc's delay at its reference point in each corner's written
    library, every library's cell read once."""
    found, groups = {}, {}
    for name in names:
        arc = sweep_data["arcs"][name]
        reference = sweep_data["reference"][arc["cell"]]
        found[name] = {}
        for corner, path in libraries.items():
            if (corner, arc["cell"]) not in groups:
                groups[(corner, arc["cell"])] = written_groups(path, arc["cell"])
            found[name][corner] = arc_delay(groups[(corner, arc["cell"])], arc, reference["slew"], reference["load"],
                                            f"{name} at {corner}")
    return found


def name_arcs(sweep_data: dict, libraries: dict[str, Path], cells: list[str]) -> dict:
    """Per slow-process arc of the sweep whose cell both libraries hold, its
    delay at both corners, the corner named worst and the sweep's slower one."""
    names = [name for name, arc in sweep_data["arcs"].items()
             if arc["process"] == SWEEP_PROCESS and arc["cell"] in cells]
    if not names:
        raise ScanError(1242, "the sweep holds no arc of the slow process to name a worst corner for")
    found = {}
    for name, delays in reference_delays(sweep_data, libraries, names).items():
        named = slower(delays[COLD], delays[HOT])
        swept = swept_slower(sweep_data["arcs"][name], sweep_data["supplies"])
        found[name] = {"delays": delays, "named": named, "swept": swept, "disagrees": disagrees(named, swept)}
    return found


def figures(named: dict) -> dict:
    return {"worst_corner_disagreements": sum(1 for entry in named.values() if entry["disagrees"]),
            "arcs": len(named), "library_worst": library_worst({name: entry["named"] for name, entry in named.items()})}
