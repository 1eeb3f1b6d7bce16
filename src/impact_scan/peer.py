# ---------------------------------------------------------------------------
# peer.py   CharLib as a peer characteriser
# ---------------------------------------------------------------------------
import datetime
import functools
import itertools
import json
import os
import shutil
import statistics
import time
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import corners, runner
from .characterise import CAP_UNITS, TABLES, cell_grid, ramp_per_slew, shares, units
from .compare import table_of, time_scale_ps
from .corners import BUILD, Corner, kit_file
from .errors import ScanError
from .function import Function
from .spice import Deck, Usage, fill, run_deck, run_process

PEER_DATA = corners.ROOT / "data" / "peer.toml"
FOLDER = BUILD / "peer"
VENV_PYTHON = FOLDER / "venv" / "bin" / "python"
PACKAGE_ROOT = Path(__file__).resolve().parents[1]
TIME_NAMES = {1e-9: "ns", 1e-12: "ps"}
LOAD_NAMES = {1e-12: "pF", 1e-15: "fF"}

# A shunt from every node to ground silences ngspice's gmin-stepping note,
# which PySpice 1.5 takes as an error. It moves delays, so the launcher takes
# the note as a note instead, and the shunt's effect is only measured.
RSHUNT = ".options rshunt = 1e9"


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
def charlib_function(function: Function) -> str:
    """A Liberty function in CharLib's operators (! & | ^), fully bracketed.
    CharLib evaluates '!' as Python's 'not', which binds looser than '&', so a
    negation inside an expression is bracketed too."""
    def text(node, top=False):
        kind = node[0]
        if kind == "pin":
            return node[1]
        if kind == "const":
            return str(node[1])
        if kind == "not":
            return f"!{text(node[1])}" if top else f"(!{text(node[1])})"
        symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
        inner = f"{text(node[1])}{symbol}{text(node[2])}"
        return inner if top else f"({inner})"

    return text(function.tree, top=True)


def peer_slew(index: float, time_scale: float, derate: float, share: dict) -> float:
    """CharLib's ramp runs rail to rail over its slew value, so a kit index of
    20 to 80 % slew is fed as the whole ramp, in library time units."""
    return index * ramp_per_slew(time_scale, derate, share) / time_scale


def slew_factor(header: dict) -> float:
    """CharLib's slew value per kit index value."""
    time_scale, _ = units(header)
    thresholds = header["thresholds"]
    return peer_slew(1.0, time_scale, thresholds["slew_derate_from_library"], shares(thresholds))


def peer_cells(kit_data: dict, cells: list[str]) -> tuple[list[str], dict[str, str]]:
    """Cells CharLib can run, and those it cannot with the reason."""
    runnable, refused = [], {}
    for name in cells:
        pins = kit_data["cells"][name]["pins"]
        if any("three_state" in pin for pin in pins.values()):
            refused[name] = "CharLib 1.0.0 has no three-state support"
        else:
            runnable.append(name)
    return runnable, refused


def cell_entry(name: str, cell: dict, header: dict) -> dict:
    outputs = [pin for pin, entry in cell["pins"].items() if entry["direction"] == "output"]
    inputs = [pin for pin, entry in cell["pins"].items() if entry["direction"] == "input"]
    if len(outputs) != 1:
        raise ScanError(1120, f"{name} has outputs {outputs}; the peer runs cells with one output")
    output = outputs[0]
    factor = slew_factor(header)
    slews, loads = cell_grid(name, cell, output)
    function = Function(cell["pins"][output]["function"])
    return {"netlist": f"{name}.spice", "area": cell["area"], "inputs": inputs, "outputs": [output],
            "functions": [f"{output}={charlib_function(function)}"],
            "slews": [float(f"{slew * factor:.6g}") for slew in slews], "loads": list(loads)}


def configuration(kit_data: dict, name: str, corner: Corner) -> dict:
    header = kit_data["header"]
    time_scale, load_scale = units(header)
    if time_scale not in TIME_NAMES or load_scale not in LOAD_NAMES:
        raise ScanError(1121, f"kit units of {time_scale:g} s and {load_scale:g} F have no CharLib name")
    share = shares(header["thresholds"])
    delay_shares = {share["input_threshold_pct_rise"], share["input_threshold_pct_fall"],
                    share["output_threshold_pct_rise"], share["output_threshold_pct_fall"]}
    if len(delay_shares) != 1:
        raise ScanError(1122, "CharLib takes one delay threshold per edge for input and output alike")
    models = kit_file("models")
    return {
        "settings": {
            "lib_name": f"charlib_{corner.name}",
            "simulator": "ngspice-shared",
            "results_dir": "results",
            "units": {"time": TIME_NAMES[time_scale], "voltage": "V", "current": "uA",
                      "capacitive_load": LOAD_NAMES[load_scale], "leakage_power": "nW", "energy": "fJ"},
            "named_nodes": {"vdd": {"name": "VDD", "voltage": corner.vdd},
                            "vss": {"name": "VSS", "voltage": 0}},
            "logic_thresholds": {"low": share["slew_lower_threshold_pct_rise"],
                                 "high": share["slew_upper_threshold_pct_rise"],
                                 "low_to_high": share["input_threshold_pct_rise"],
                                 "high_to_low": share["input_threshold_pct_fall"]},
            "temperature": corner.temp,
            "cell_defaults": {"models": [f"{models} {corner.section}"], "plots": "none"},
        },
        "cells": {name: cell_entry(name, kit_data["cells"][name], header)},
    }


def subckt(name: str, netlist: str) -> str:
    """The cell's own .subckt, so that CharLib's search by name finds no other."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1:2] == [name]:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    raise ScanError(1123, f"no .subckt {name} in the kit netlist")


def write_run_folder(folder: Path, kit_data: dict, name: str, corner: Corner) -> Path:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # YAML reads JSON, which keeps yaml out of impact-scan's own dependencies
    (folder / "charlib.yml").write_text(json.dumps(configuration(kit_data, name, corner), indent=1) + "\n")
    (folder / f"{name}.spice").write_text(subckt(name, kit_file("netlist").read_text()))
    shutil.copy(kit_file("spiceinit"), folder / ".spiceinit")
    return folder


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def settings(path: Path = PEER_DATA) -> dict:
    data = corners.read_toml(path)
    try:
        probe = data["rshunt_probe"]
        found = {"hash_seed": int(data["hash_seed"]), "pct": float(data["disagreement_pct"]),
                 "ps": float(data["disagreement_ps"]),
                 "probe": {"cell": str(probe["cell"]), "pin": str(probe["pin"]), "edge": str(probe["edge"]),
                           "slew": float(probe["slew"]), "load": float(probe["load"])}}
    except (KeyError, TypeError, ValueError) as error:
        raise ScanError(1125, f"{path}: missing or unreadable {error}") from None
    if found["hash_seed"] < 0 or found["pct"] <= 0 or found["ps"] <= 0:
        raise ScanError(1125, f"{path}: the seed and both limits must be positive")
    if found["probe"]["edge"] not in ("rise", "fall"):
        raise ScanError(1125, f"{path}: probe edge '{found['probe']['edge']}' is neither rise nor fall")
    return found


def launch(folder: Path, usage: Usage, python: Path = VENV_PYTHON) -> int:
    """One CharLib process on a run folder. Its CPU seconds hold those of the
    ngspice processes that it started and waited for."""
    if not python.is_file():
        raise ScanError(1124, f"missing {python}; run 'make peer-venv'")
    environment = {**os.environ, "PYTHONHASHSEED": str(settings()["hash_seed"]), "PYTHONPATH": str(PACKAGE_ROOT),
                   "PDK": corners.kit_data()["kit"], "OMP_NUM_THREADS": "1"}
    return run_process([str(python), "-m", "impact_scan.charlib_launch", str(folder)], folder, environment,
                       folder / "charlib.out", usage)


def run_cells(kit_data: dict, cells: list[str], corner: Corner, workers: int | None = None,
              root: Path | None = None) -> dict[str, dict]:
    """One CharLib process per cell, each in a run folder of its own."""
    root = root or FOLDER / corner.name
    folders = {name: write_run_folder(root / name, kit_data, name, corner) for name in cells}

    def one(name):
        usage = Usage()
        returncode = launch(folders[name], usage)
        library = folders[name] / "results" / f"charlib_{corner.name}.lib"
        if returncode != 0 or not library.is_file():
            lines = (folders[name] / "charlib.out").read_text().strip().splitlines()
            return {"error": f"exit {returncode}: " + (lines[-1] if lines else "no output")}, usage, None
        return {"library": str(library)}, usage, None

    jobs = [functools.partial(one, name) for name in cells]
    outcomes = runner.run_pool(jobs, [f"charlib {name}" for name in cells], [1] * len(cells), workers=workers)
    return {name: result for name, (result, _, _) in zip(cells, outcomes)}


def run_stage(kit_data: dict, cells: list[str], corner: Corner, workers: int | None = None) -> dict:
    """CharLib's results on the cells it can run, and the others with their reason."""
    runnable, refused = peer_cells(kit_data, cells)
    started = time.time()
    results = run_cells(kit_data, runnable, corner, workers)
    return {"corner": corner.name, "seconds": round(time.time() - started, 1),
            "run": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
            "cells": results, "refused": refused}


# ---------------------------------------------------------------------------
# CharLib's Liberty
# ---------------------------------------------------------------------------
def same_axis(written: list[float], expected: list[float]) -> bool:
    return len(written) == len(expected) and all(
        abs(a - b) <= 1e-4 * max(abs(a), abs(b)) for a, b in zip(written, expected))


def load_peer(path: Path):
    if not path.is_file():
        raise ScanError(1130, f"missing CharLib Liberty {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise ScanError(1131, f"cannot parse CharLib Liberty {path}: {type(error).__name__}") from None


def read_peer(path: Path, cell: str, slews: list[float], loads: list[float], slew_factor: float) -> dict:
    return peer_tables(load_peer(path), path, cell, slews, loads, slew_factor)


def peer_tables(library, path: Path, cell: str, slews: list[float], loads: list[float], slew_factor: float) -> dict:
    """CharLib's group per related pin, each table in ps on the kit grid.

    CharLib writes the whole ramp as index_1, so it is divided by the factor
    it was fed with and then must equal the kit's 20 to 80 % index.
    """
    found = [group for group in library.get_groups("cell") if str(group.args[0]).lower() == cell.lower()]
    if len(found) != 1:
        raise ScanError(1132, f"{path} holds {len(found)} cells named {cell}, not one")
    scale = time_scale_ps(library, str(path))
    groups = {}
    for pin in found[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            key = (str(pin.args[0]), str(timing["related_pin"]).strip('"'))
            where = f"{path} {cell} {key[1]}-{key[0]}"
            if key in groups:
                raise ScanError(1133, f"{where}: two timing groups")
            tables = {}
            for kind in TABLES:
                index_1, index_2, values = table_of(timing, kind, where)
                fed = [value / slew_factor for value in index_1]
                if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
                    raise ScanError(1134, f"{where} {kind}: table of {len(values)} rows differs from the "
                                          f"{len(slews)} by {len(loads)} grid")
                if not same_axis(fed, slews) or not same_axis(index_2, loads):
                    raise ScanError(1135, f"{where} {kind}: index differs from the grid CharLib was fed")
                tables[kind] = [[value * scale for value in row] for row in values]
            groups[key] = tables
    if not groups:
        raise ScanError(1133, f"{path} {cell}: no timing group")
    return groups


def pin_capacitances(library, cell: str, where: str) -> dict[str, float]:
    """Each input pin's capacitance attribute in fF."""
    scale = load_scale_ff(library, where)
    found = [group for group in library.get_groups("cell") if str(group.args[0]).lower() == cell.lower()]
    if len(found) != 1:
        raise ScanError(1132, f"{where} holds {len(found)} cells named {cell}, not one")
    values = {}
    for pin in found[0].get_groups("pin"):
        if str(pin.get("direction")).strip('"') != "input":
            continue
        try:
            values[str(pin.args[0])] = float(pin["capacitance"]) * scale
        except (KeyError, TypeError, ValueError):
            raise ScanError(1143, f"{where} {cell} pin {pin.args[0]} has no readable capacitance") from None
    return values


# ---------------------------------------------------------------------------
# impact-scan's and the kit's tables at the kit grid
# ---------------------------------------------------------------------------
def load_scale_ff(library, where: str) -> float:
    unit = library.get("capacitive_load_unit")
    try:
        if isinstance(unit, list):
            return float(unit[0]) * CAP_UNITS[str(unit[1]).lower()] * 1e15
        text = str(unit).strip('"').lower()
        number = text.rstrip("pf")
        return float(number) * CAP_UNITS[text[len(number):]] * 1e15
    except (KeyError, ValueError, TypeError, IndexError):
        raise ScanError(1136, f"{where} has no known capacitive_load_unit ('{unit}')") from None


def on_grid(slews: list, loads: list, values: list, at_slews: list[float], at_loads: list[float],
            where: str) -> list[list[float]]:
    """A table's values at grid points it holds; the refined grids hold the kit's."""
    def positions(axis, wanted, name):
        found = []
        for value in wanted:
            matches = [i for i, x in enumerate(axis) if abs(x - value) <= 1e-6 * max(abs(x), abs(value))]
            if not matches:
                raise ScanError(1137, f"{where}: {name} {value:g} is not on the written grid")
            found.append(matches[0])
        return found

    rows, columns = positions(slews, at_slews, "slew"), positions(loads, at_loads, "load")
    return [[values[i][j] for j in columns] for i in rows]


def library_groups(library, cell: str, scale: float, slews: list[float], loads: list[float],
                   where: str) -> dict:
    """Every timing group of a cell at the kit grid, by output, related pin and condition."""
    groups = {}
    for group in library.get_groups("cell", cell):
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if str(timing.get("timing_type", "combinational")) != "combinational":
                    continue
                when = str(timing["when"]).strip('"') if "when" in timing else ""
                key = (str(pin.args[0]), str(timing["related_pin"]).strip('"'), when)
                label = f"{where} {cell} {key[1]}-{key[0]}"
                if key in groups:
                    condition = f"when {when}" if when else "without a condition"
                    raise ScanError(1138, f"{label}: two combinational groups {condition}")
                groups[key] = {kind: [[value * scale for value in row] for row in
                                      on_grid(*table_of(timing, kind, label), slews, loads, label)]
                               for kind in TABLES}
    if not groups:
        raise ScanError(1138, f"{where} has no combinational group of {cell}")
    return groups


def repeated_groups(groups: dict) -> dict[str, str]:
    """Arcs whose group without a condition holds exactly the tables of one of
    its conditional groups, with that group's condition."""
    found = {}
    for (output, related, when), tables in sorted(groups.items()):
        default = groups.get((output, related, ""))
        if when and default is not None and tables == default:
            found.setdefault(f"{related}-{output}", when)
    return found


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    cell: str
    arc: str
    table: str
    slew: float
    load: float
    peer_ps: float
    own_ps: float
    kit_ps: float
    cause: str = ""


def difference_pct(value: float, reference: float) -> float:
    if reference == 0:
        raise ScanError(1139, "a reference value of zero has no relative difference")
    return (value - reference) / abs(reference) * 100


def disagrees(peer_ps: float, own_ps: float, limits: dict) -> bool:
    """More than both limits apart, relative to impact-scan's value."""
    return abs(peer_ps - own_ps) > limits["ps"] and abs(difference_pct(peer_ps, own_ps)) > limits["pct"]


def cause_of(peer_ps: float, own_states: dict[str, float], limits: dict) -> str:
    """A known cause of a disagreement, or none. CharLib writes one group per
    related pin from the side state of greatest mean delay, where impact-scan's
    default group takes the slowest state point by point."""
    near = [when for when, value in sorted(own_states.items()) if not disagrees(peer_ps, value, limits)]
    if near:
        return f"one group per pin: CharLib's value is that of impact-scan's group when {near[0]}"
    return ""


def cell_points(cell: str, peer_groups: dict, own_groups: dict, kit_groups: dict, slews: list[float],
                loads: list[float], limits: dict) -> list[Point]:
    points = []
    for (output, related), tables in sorted(peer_groups.items()):
        arc = f"{related}-{output}"
        if (output, related, "") not in own_groups or (output, related, "") not in kit_groups:
            raise ScanError(1140, f"{cell} {arc}: impact-scan or the kit has no default group")
        own = own_groups[(output, related, "")]
        kit = kit_groups[(output, related, "")]
        states = {when: group for (out, rel, when), group in own_groups.items()
                  if (out, rel) == (output, related) and when}
        for kind in TABLES:
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    peer_ps, own_ps = tables[kind][i][j], own[kind][i][j]
                    cause = ""
                    if disagrees(peer_ps, own_ps, limits):
                        cause = cause_of(peer_ps, {when: group[kind][i][j] for when, group in states.items()},
                                         limits)
                    points.append(Point(cell, arc, kind, slew, load, peer_ps, own_ps, kit[kind][i][j], cause))
    return points


def table_figures(points: list[Point]) -> dict:
    """Median magnitude and worst signed difference against the kit, of CharLib and of impact-scan."""
    peer = [difference_pct(point.peer_ps, point.kit_ps) for point in points]
    own = [difference_pct(point.own_ps, point.kit_ps) for point in points]
    return {"peer_median": statistics.median(abs(value) for value in peer),
            "peer_worst": max(peer, key=abs), "own_median": statistics.median(abs(value) for value in own),
            "own_worst": max(own, key=abs)}


# ---------------------------------------------------------------------------
# Effect of .options rshunt on CharLib's circuits
# ---------------------------------------------------------------------------
def probe_nodes(cell: dict, pin: str, others: dict[str, str]) -> list[str]:
    """Nodes of the cell's ports: the pin, the supplies and the others' nodes."""
    supplies = corners.kit_data()["supplies"]
    return ["zz_pin" if port == pin else f"zz_{port.lower()}" if port in supplies else others[port]
            for port in cell["ports"]]


def capacitance_deck(name: str, cell: dict, pin: str, corner: Corner, shunt: bool) -> Deck:
    """CharLib's input-capacitance circuit: every other signal port on 1 pF and 10 GOhm."""
    others = {port: f"zz_{port.lower()}" for port in cell["pins"] if port != pin}
    loads = [line for node in others.values() for line in (f"C{node}    {node}   0   1p",
                                                            f"R{node}    {node}   0   10g")]
    values = {"cell": name, "pin": pin, "corner": corner.name, "models": kit_file("models"),
              "section": corner.section, "netlist": kit_file("netlist"), "temp": corner.temp,
              "vdd": corner.vdd, "ports": " ".join(probe_nodes(cell, pin, others)), "loads": "\n".join(loads),
              "options": RSHUNT if shunt else "* no shunt"}
    return Deck(name=f"{name} {pin} AC fit {'with' if shunt else 'without'} rshunt at {corner.name}",
                text=fill("peer_input_ac.sp", values))


def side_levels(cell: dict, pin: str, output: str) -> dict[str, int] | None:
    """The first side levels, in pin order, at which the pin alone moves the output."""
    function = Function(cell["pins"][output]["function"])
    sides = [port for port in cell["pins"] if cell["pins"][port]["direction"] == "input" and port != pin]
    for levels in itertools.product((0, 1), repeat=len(sides)):
        values = dict(zip(sides, levels))
        if function({**values, pin: 0}) != function({**values, pin: 1}):
            return values
    return None


def delay_deck(name: str, cell: dict, header: dict, corner: Corner, probe: dict, shunt: bool) -> Deck:
    """CharLib's delay trial at one kit grid point, its step taken from the cell's fed grid."""
    pin, rises = probe["pin"], probe["edge"] == "rise"
    output = next(port for port, entry in cell["pins"].items() if entry["direction"] == "output")
    sides = side_levels(cell, pin, output)
    if sides is None:
        raise ScanError(1142, f"{name} {pin} never moves {output}")
    function = Function(cell["pins"][output]["function"])
    output_rises = function({**sides, pin: int(rises)}) == 1
    time_scale, load_scale = units(header)
    share = shares(header["thresholds"])
    factor = ramp_per_slew(time_scale, header["thresholds"]["slew_derate_from_library"], share)
    slews, _ = cell_grid(name, cell, output)
    ramp = probe["slew"] * factor
    others = {port: "zz_out" if port == output else "zz_high" if sides.get(port) else "zz_low"
              for port in cell["pins"] if port != pin}
    low, high = share["slew_lower_threshold_pct_rise"] * corner.vdd, share["slew_upper_threshold_pct_rise"] * corner.vdd
    values = {"cell": name, "pin": pin, "direction": probe["edge"], "corner": corner.name,
              "models": kit_file("models"), "section": corner.section, "netlist": kit_file("netlist"),
              "temp": corner.temp, "vdd": corner.vdd, "options": RSHUNT if shunt else "* no shunt",
              "ports": " ".join(probe_nodes(cell, pin, others)),
              "start": 0 if rises else corner.vdd, "end": corner.vdd if rises else 0,
              "t_start": f"{ramp:.6g}", "t_end": f"{2 * ramp:.6g}",
              "load": f"{probe['load'] * load_scale:.6g}",
              "step": f"{min(slews) * factor / 4:.6g}", "t_stop": f"{10000 * ramp:.6g}",
              "input_level": share["input_threshold_pct_rise"] * corner.vdd,
              "output_level": share["output_threshold_pct_rise"] * corner.vdd,
              "input_edge": probe["edge"], "output_edge": "rise" if output_rises else "fall",
              "first_level": low if output_rises else high, "second_level": high if output_rises else low}
    return Deck(name=f"{name} {pin} {probe['edge']} delay {'with' if shunt else 'without'} rshunt at "
                     f"{corner.name}", text=fill("peer_delay.sp", values))


def rshunt_effect(kit_data: dict, corner: Corner) -> dict:
    """Delay, transition and pin capacitance of CharLib's circuits at the probe
    point, with and without the shunt, in seconds and farads."""
    probe = settings()["probe"]
    cell = kit_data["cells"][probe["cell"]]
    found = {"probe": probe}
    for shunt in (True, False):
        key = "with" if shunt else "without"
        delay = run_deck(delay_deck(probe["cell"], cell, kit_data["header"], corner, probe, shunt))
        capacitance = run_deck(capacitance_deck(probe["cell"], cell, probe["pin"], corner, shunt))
        found[key] = {"delay": delay["session/delay"], "transition": delay["session/transition"],
                      "capacitance": capacitance["session/capacitance"]}
    return found
