# ---------------------------------------------------------------------------
# characterise.py   Arc decks, measurements and tables of one corner
# ---------------------------------------------------------------------------
import math
from pathlib import Path

from .corners import Corner, kit_file
from .errors import ScanError
from .kit import TABLES
from .spice import Deck, fill

SLOTS = 6
SETTLE_TOLERANCE = 0.01     # share of the supply at each window's end
LEAD_S = 100e-12            # quiet time before the first edge
SETTLE_S_V_PER_F = 36e-9 / 1e-12    # window per unit of load, 36 ns V per pF
POINTS_PER_WINDOW = 250
STEPS_PER_EDGE = 20         # least time steps in the output's slew band
EXTENSIONS = 4              # most doublings of a window whose output has not settled
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "100ps": 1e-10, "10ps": 1e-11}
CAP_UNITS = {"pf": 1e-12, "ff": 1e-15}
# input charge over the whole window, while the input ramps, and until the
# output crosses its threshold or the ramp ends, whichever is later
CHARGES = ("capacitance", "ramp_capacitance", "switch_capacitance")
CHARGE_MEASURES = ("charge", "charge_ramp", "charge_switch")
MEASURES = tuple(f"{name}_{edge}" for edge in (1, 2) for name in
                 ("t1", "tstop", "ramp", "cross_mid", "cross_lo", "cross_hi", "initial", "final")
                 + CHARGE_MEASURES)


# ---------------------------------------------------------------------------
# Units and thresholds
# ---------------------------------------------------------------------------
def header_value(header: dict, name: str):
    for key, value in header["attributes"]:
        if key == name:
            return next(iter(value.values()))
    raise ScanError(400, f"kit header has no {name}")


def units(header: dict) -> tuple[float, float]:
    time_unit = header_value(header, "time_unit")
    load_unit = header_value(header, "capacitive_load_unit")
    try:
        time_scale = TIME_UNITS[time_unit]
        load_scale = load_unit[0]["number"] * CAP_UNITS[load_unit[1]["word"].lower()]
    except (KeyError, TypeError, IndexError):
        raise ScanError(401, f"unknown units {time_unit!r} and {load_unit!r}") from None
    return time_scale, load_scale


def shares(thresholds: dict) -> dict:
    share = {key: value / 100 for key, value in thresholds.items() if key.endswith("_pct_rise")
             or key.endswith("_pct_fall")}
    for edge in ("rise", "fall"):
        if not 0 < share[f"slew_lower_threshold_pct_{edge}"] < share[f"slew_upper_threshold_pct_{edge}"] < 1:
            raise ScanError(402, f"slew thresholds of the {edge} edge are out of order")
    if (share["slew_lower_threshold_pct_rise"], share["slew_upper_threshold_pct_rise"]) != \
            (share["slew_lower_threshold_pct_fall"], share["slew_upper_threshold_pct_fall"]):
        raise ScanError(403, "rise and fall slew thresholds differ, so one input ramp cannot serve both edges")
    return share


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def flat_states(arcs: list[dict], kinds: tuple[str, ...] = ("combinational",)) -> list[tuple[int, int, dict]]:
    return [(arc_index, state_index, state) for arc_index, arc in enumerate(arcs)
            if arc["timing_type"] in kinds for state_index, state in enumerate(arc["states"])]


def cell_grid(name: str, cell: dict, output: str) -> tuple[list[float], list[float]]:
    """Slews and the loads that are simulated. A three-state output's kit index
    holds its own capacitance, so its loads are the kit's index less the kit's
    capacitance of that edge (the external loads)."""
    tables = cell["grids"].get(output, {}).get("combinational", {})
    if set(tables) != set(TABLES):
        raise ScanError(404, f"{name} pin {output}: the kit's delay and transition grids are missing or differ")
    own = cell["pins"][output].get("kit_capacitance")
    grids = set()
    for table in TABLES:
        index_2 = tables[table]["index_2"]
        if own:
            edge = "rise" if "rise" in table else "fall"
            index_2 = [float(f"{load - own[edge]:.5g}") for load in index_2]
        grids.add((tuple(tables[table]["index_1"]), tuple(index_2)))
    if len(grids) != 1:
        raise ScanError(404, f"{name} pin {output}: the kit's delay and transition grids are missing or differ")
    slews, loads = grids.pop()
    if loads[0] <= 0:
        raise ScanError(407, f"{name} pin {output}: first external load {loads[0]:g} is not positive")
    return list(slews), list(loads)


def spare(items) -> str:
    return " ".join(list(items) + ["0"])


def cell_output(name: str, cell_arcs: dict) -> str:
    outputs = {arc["output"] for arc in cell_arcs["arcs"]}
    if len(outputs) != 1:
        raise ScanError(406, f"{name} has arcs to {sorted(outputs)}; the decks load one output")
    return outputs.pop()


def deck_setup(name: str, cell: dict, cell_arcs: dict, corner: Corner, header: dict,
               grid: tuple[list[float], list[float]] | None, kinds: tuple[str, ...]) -> tuple[dict, dict]:
    """Values that every arc template takes, and the context its reduction needs."""
    inputs = cell_arcs["inputs"]
    arcs = cell_arcs["arcs"]
    if len(inputs) > SLOTS:
        raise ScanError(405, f"{name} has {len(inputs)} inputs; the arc decks drive {SLOTS}")
    output = cell_output(name, cell_arcs)
    slews, loads = grid or cell_grid(name, cell, output)
    time_scale, load_scale = units(header)
    share = shares(header["thresholds"])
    derate = header["thresholds"]["slew_derate_from_library"]

    nodes = {output: "zz_out", "VDD": "zz_vdd", "VSS": "zz_vss"}
    nodes.update({pin: f"zz_in{slot}" for slot, pin in enumerate(inputs)})
    states = flat_states(arcs, kinds)
    levels = [[0] * len(states) for _ in range(SLOTS)]
    switches = [[0] * len(states) for _ in range(SLOTS)]
    for index, (arc_index, _, state) in enumerate(states):
        switches[inputs.index(arcs[arc_index]["related_pin"])][index] = 1
        for pin, level in state["side"].items():
            levels[inputs.index(pin)][index] = level

    values = {
        "cell": name, "corner": corner.name, "section": corner.section, "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:g}", "models": kit_file("models"), "netlist": kit_file("netlist"),
        "ports": " ".join(nodes[port] for port in cell["ports"]),
        "slews": spare(f"{slew:g}" for slew in slews),
        "loads": spare(f"{load * load_scale:g}" for load in loads),
        "output_rise": f"{share['output_threshold_pct_rise']:g}",
        "output_fall": f"{share['output_threshold_pct_fall']:g}",
        "lower_rise": f"{share['slew_lower_threshold_pct_rise']:g}",
        "upper_rise": f"{share['slew_upper_threshold_pct_rise']:g}",
        "lower_fall": f"{share['slew_lower_threshold_pct_fall']:g}",
        "upper_fall": f"{share['slew_upper_threshold_pct_fall']:g}",
        "ramp_per_slew": f"{ramp_per_slew(time_scale, derate, share):g}",
        "lead": f"{LEAD_S:g}", "settle": f"{SETTLE_S_V_PER_F:g}", "points_per_window": POINTS_PER_WINDOW,
        "steps_per_edge": STEPS_PER_EDGE, "settle_tolerance": f"{SETTLE_TOLERANCE:g}", "extensions": EXTENSIONS,
    }
    for slot in range(SLOTS):
        values[f"level{slot}"] = spare(map(str, levels[slot]))
        values[f"switch{slot}"] = spare(map(str, switches[slot]))
    context = {"cell": name, "corner": corner, "arcs": arcs, "states": states, "slews": slews,
               "loads": loads, "time_scale": time_scale, "load_scale": load_scale,
               "share": share, "derate": derate, "nodes": nodes, "inputs": inputs}
    return values, context


# Pool weights are in arc-deck transients (0.124 core-s each in the full
# build of make benchmark at 43451f3). There an enable transient took 0.070
# core-s, a disable transient 0.0033, a pin deck about 2 core-s and a
# reference deck about 8.5.
PIN_WEIGHT = 16
REFERENCE_WEIGHT = 70
ENABLE_WEIGHT_SHARE = 0.5
DISABLE_WEIGHT_SHARE = 0.03


def deck_weight(context: dict, share: float = 1.0) -> int:
    """Transients of a session, as arc-deck transients, so that a pool can
    start the longest first and estimate the time left."""
    return max(1, round(share * 2 * len(context["states"]) * len(context["slews"]) * len(context["loads"])))


def ramp_per_slew(time_scale: float, derate: float, share: dict) -> float:
    """Seconds of rail-to-rail ramp per library unit of 20 to 80 % slew."""
    return time_scale * derate / (share["slew_upper_threshold_pct_rise"] - share["slew_lower_threshold_pct_rise"])


def arc_deck(name: str, cell: dict, cell_arcs: dict, corner: Corner, header: dict,
             grid: tuple[list[float], list[float]] | None = None) -> Deck:
    values, context = deck_setup(name, cell, cell_arcs, corner, header, grid, ("combinational",))
    rises = [1 if state["sense"] == "positive_unate" else 0 for _, _, state in context["states"]]
    values["rises"] = spare(map(str, rises))
    text = fill("arc.sp", values)
    return Deck(name=f"{name} at {corner.name}", text=text,
                check=lambda measured: reduce_session(measured, context), weight=deck_weight(context))


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def input_crossing(t1: float, ramp: float, edge: int, share: dict) -> float:
    """Time at which the input ramp of edge 1 (rising) or 2 (falling) crosses its threshold."""
    threshold = share["input_threshold_pct_rise"] if edge == 1 else 1 - share["input_threshold_pct_fall"]
    return t1 + ramp * threshold


def edge_result(values: dict, edge: int, output_rises: bool, vdd: float, context: dict, label: str) -> dict:
    """Delay, slew and input charge of one edge from its own transient, in seconds and farads.
    Edge 1 is the input rising, edge 2 the input falling."""
    t1, tstop, ramp = values[f"t1_{edge}"], values[f"tstop_{edge}"], values[f"ramp_{edge}"]
    start, final = (0.0, vdd) if output_rises else (vdd, 0.0)
    tolerance = SETTLE_TOLERANCE * vdd
    name = "rising" if edge == 1 else "falling"
    if abs(values[f"initial_{edge}"] - start) > tolerance:
        raise ScanError(410, f"{label}: output starts the {name}-input edge at "
                             f"{values[f'initial_{edge}']:.4g} V, not at {start:g} V")
    if abs(values[f"final_{edge}"] - final) > tolerance:
        raise ScanError(411, f"{label}: output does not settle in the {name}-input window "
                             f"({values[f'final_{edge}']:.4g} V at its end)")
    for level in ("mid", "lo", "hi"):
        if not t1 < values[f"cross_{level}_{edge}"] < tstop:
            raise ScanError(412, f"{label}: {name}-input edge crosses its {level} level outside its window")
    return {"delay": values[f"cross_mid_{edge}"] - input_crossing(t1, ramp, edge, context["share"]),
            "slew": abs(values[f"cross_hi_{edge}"] - values[f"cross_lo_{edge}"]) / context["derate"]}


def point_edges(values: dict, rises: bool, vdd: float, context: dict, label: str) -> dict:
    """Both edges of one point, keyed by the output's direction, and the input
    capacitances of each charge over the supply, keyed by the input's direction."""
    output_first, output_second = ("rise", "fall") if rises else ("fall", "rise")
    edges = {output_first: edge_result(values, 1, rises, vdd, context, label),
             output_second: edge_result(values, 2, not rises, vdd, context, label)}
    for kind, measure in zip(CHARGES, CHARGE_MEASURES):
        edges[kind] = {"rise": -values[f"{measure}_1"] / vdd, "fall": values[f"{measure}_2"] / vdd}
    return edges


def read_point(measured: dict, index: int, i: int, j: int, names, label: str) -> dict:
    values = {}
    for name in names:
        key = f"point/{index}/{i}/{j}/{name}"
        if key not in measured:
            raise ScanError(413, f"{label}: missing measurement {name}")
        if not math.isfinite(measured[key]):
            raise ScanError(414, f"{label}: {name} is not finite")
        values[name] = measured[key]
    return values


def point_label(context: dict, arc: dict, state: dict, slew: float, load: float | None) -> str:
    where = f"slew {slew:g}" + ("" if load is None else f" load {load:g}")
    kind = "" if arc["timing_type"] == "combinational" else f"{arc['timing_type']} "
    return (f"{context['cell']} at {context['corner'].name}, {kind}arc {arc['related_pin']} "
            f"{state['when'] or '(no side inputs)'}, {where}")


def reduce_session(measured: dict, context: dict) -> dict:
    """Tables per side state in library units from one session's measurements."""
    vdd = context["corner"].vdd
    slews, loads = context["slews"], context["loads"]
    time_scale, load_scale = context["time_scale"], context["load_scale"]
    tables = []
    for index, (arc_index, state_index, state) in enumerate(context["states"]):
        arc = context["arcs"][arc_index]
        rises = state["sense"] == "positive_unate"
        empty = [[None] * len(loads) for _ in slews]
        state_tables = {table: [row[:] for row in empty] for table in TABLES}
        capacitance = {kind: {"rise": [row[:] for row in empty], "fall": [row[:] for row in empty]}
                       for kind in CHARGES}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                label = point_label(context, arc, state, slew, load)
                values = read_point(measured, index, i, j, MEASURES, label)
                edges = point_edges(values, rises, vdd, context, label)
                for edge in ("rise", "fall"):
                    if edges[edge]["slew"] <= 0:
                        raise ScanError(415, f"{label}: {edge} slew is not positive")
                    state_tables[f"cell_{edge}"][i][j] = edges[edge]["delay"] / time_scale
                    state_tables[f"{edge}_transition"][i][j] = edges[edge]["slew"] / time_scale
                    for kind in CHARGES:
                        charge_capacitance = edges[kind][edge]
                        if charge_capacitance <= 0:
                            raise ScanError(416, f"{label}: input charge of the {edge} edge is not positive")
                        capacitance[kind][edge][i][j] = charge_capacitance / load_scale
        tables.append({"arc": arc_index, "state": state_index, "tables": state_tables, **capacitance})
    return {"slews": slews, "loads": loads, "states": tables}


# ---------------------------------------------------------------------------
# Default group and pin capacitance
# ---------------------------------------------------------------------------
def default_tables(states: list[dict]) -> dict:
    """Per point, the slowest state's delay and the greatest transition over the
    states. Both are continuous across the grid, also where two states tie on
    delay and the slowest one changes between neighbouring points."""
    rows, columns = len(states[0]["cell_rise"]), len(states[0]["cell_rise"][0])
    return {kind: [[max(state[kind][i][j] for state in states) for j in range(columns)]
                   for i in range(rows)]
            for kind in TABLES}


def pin_capacitance(states: list[dict], kind: str = "capacitance") -> dict:
    """Mean over side states of one charge over swing at the first grid point.
    An enabling pin moves one way in each kind of three-state arc, so each
    edge is the mean over the states that hold it."""
    values = {}
    for edge in ("rise", "fall"):
        found = [state[kind][edge][0][0] for state in states if edge in state[kind]]
        if not found:
            raise ScanError(417, f"no side state drives the {edge} edge of the pin, so it has no {edge} capacitance")
        values[edge] = sum(found) / len(found)
    values["capacitance"] = (values["rise"] + values["fall"]) / 2
    return values


def three_state_tables(arc: dict, entries: list[dict], columns: int) -> dict:
    """One group's tables from the state of each edge. A table of one column
    (the disable arc's, which does not depend on the load) fills every column."""
    tables = {}
    for entry in entries:
        edge = arc["states"][entry["state"]]["edge"]
        for kind in (f"cell_{edge}", f"{edge}_transition"):
            if kind in tables:
                raise ScanError(418, f"{arc['timing_type']} arc of {arc['related_pin']} has two states for {kind}")
            tables[kind] = [row * columns if len(row) == 1 else row for row in entry["tables"][kind]]
    missing = [kind for kind in TABLES if kind not in tables]
    if missing:
        raise ScanError(418, f"{arc['timing_type']} arc of {arc['related_pin']} has no state for {', '.join(missing)}")
    return {kind: tables[kind] for kind in TABLES}


# ---------------------------------------------------------------------------
# Cell results
# ---------------------------------------------------------------------------
def cell_result(cell_arcs: dict, sessions: list[dict]) -> dict:
    """Tables of every arc and the pin capacitances from a cell's sessions."""
    arcs = []
    by_arc: dict[int, list] = {}
    for session in sessions:
        for entry in session.get("states", []):
            by_arc.setdefault(entry["arc"], []).append(entry)
    loads = sessions[0]["loads"]
    capacitance_states: dict[str, list] = {}
    for arc_index, arc in enumerate(cell_arcs["arcs"]):
        entries = sorted(by_arc.get(arc_index, []), key=lambda entry: entry["state"])
        if [entry["state"] for entry in entries] != list(range(len(arc["states"]))):
            raise ScanError(419, f"{arc['timing_type']} arc of {arc['related_pin']}: sessions hold states "
                                 f"{[entry['state'] for entry in entries]} of {len(arc['states'])}")
        capacitance_states.setdefault(arc["related_pin"], []).extend(entries)
        if arc["timing_type"] == "combinational":
            states = [entry["tables"] for entry in entries]
            arcs.append({**arc, "state_tables": states, "default": default_tables(states)})
        else:
            arcs.append({**arc, "state_tables": [], "default": three_state_tables(arc, entries, len(loads))})
    result = {"slews": sessions[0]["slews"], "loads": loads, "arcs": arcs,
              "capacitance": {pin: pin_capacitance(entries) for pin, entries in capacitance_states.items()},
              "input_capacitance": {pin: {"window": pin_capacitance(entries),
                                          "ramp": pin_capacitance(entries, "ramp_capacitance"),
                                          "switch": pin_capacitance(entries, "switch_capacitance")}
                                    for pin, entries in capacitance_states.items()}}
    outputs = [session["output"] for session in sessions if "output" in session]
    if outputs:
        result["output_capacitance"] = outputs[0]
    return result
