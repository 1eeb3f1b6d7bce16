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
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "100ps": 1e-10, "10ps": 1e-11}
CAP_UNITS = {"pf": 1e-12, "ff": 1e-15}
MEASURES = tuple(f"{name}_{edge}" for edge in (1, 2) for name in
                 ("t1", "tstop", "ramp", "cross_mid", "cross_lo", "cross_hi", "initial", "final", "charge"))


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
def flat_states(arcs: list[dict]) -> list[tuple[int, int, dict]]:
    return [(arc_index, state_index, state) for arc_index, arc in enumerate(arcs)
            for state_index, state in enumerate(arc["states"])]


def cell_grid(name: str, cell: dict, output: str) -> tuple[list[float], list[float]]:
    tables = cell["grids"].get(output, {}).get("combinational", {})
    grids = {(tuple(tables[table]["index_1"]), tuple(tables[table]["index_2"]))
             for table in TABLES if table in tables}
    if len(grids) != 1 or set(tables) != set(TABLES):
        raise ScanError(404, f"{name} pin {output}: the kit's delay and transition grids are missing or differ")
    slews, loads = grids.pop()
    return list(slews), list(loads)


def spare(items) -> str:
    return " ".join(list(items) + ["0"])


def arc_deck(name: str, cell: dict, cell_arcs: dict, corner: Corner, header: dict,
             grid: tuple[list[float], list[float]] | None = None) -> Deck:
    inputs = cell_arcs["inputs"]
    arcs = cell_arcs["arcs"]
    if len(inputs) > SLOTS:
        raise ScanError(405, f"{name} has {len(inputs)} inputs; the arc deck drives {SLOTS}")
    outputs = {arc["output"] for arc in arcs}
    if len(outputs) != 1:
        raise ScanError(406, f"{name} has arcs to {sorted(outputs)}; the arc deck loads one output")
    output = outputs.pop()
    slews, loads = grid or cell_grid(name, cell, output)
    time_scale, load_scale = units(header)
    share = shares(header["thresholds"])
    derate = header["thresholds"]["slew_derate_from_library"]

    nodes = {output: "zz_out", "VDD": "zz_vdd", "VSS": "zz_vss"}
    nodes.update({pin: f"zz_in{slot}" for slot, pin in enumerate(inputs)})
    states = flat_states(arcs)
    levels = [[0] * len(states) for _ in range(SLOTS)]
    switches = [[0] * len(states) for _ in range(SLOTS)]
    rises = []
    for index, (arc_index, _, state) in enumerate(states):
        switches[inputs.index(arcs[arc_index]["related_pin"])][index] = 1
        for pin, level in state["side"].items():
            levels[inputs.index(pin)][index] = level
        rises.append(1 if state["sense"] == "positive_unate" else 0)

    values = {
        "cell": name, "corner": corner.name, "section": corner.section, "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:g}", "models": kit_file("models"), "netlist": kit_file("netlist"),
        "ports": " ".join(nodes[port] for port in cell["ports"]),
        "slews": spare(f"{slew:g}" for slew in slews),
        "loads": spare(f"{load * load_scale:g}" for load in loads),
        "rises": spare(map(str, rises)),
        "output_rise": f"{share['output_threshold_pct_rise']:g}",
        "output_fall": f"{share['output_threshold_pct_fall']:g}",
        "lower_rise": f"{share['slew_lower_threshold_pct_rise']:g}",
        "upper_rise": f"{share['slew_upper_threshold_pct_rise']:g}",
        "lower_fall": f"{share['slew_lower_threshold_pct_fall']:g}",
        "upper_fall": f"{share['slew_upper_threshold_pct_fall']:g}",
        "ramp_per_slew": f"{time_scale * derate / (share['slew_upper_threshold_pct_rise'] - share['slew_lower_threshold_pct_rise']):g}",
        "lead": f"{LEAD_S:g}", "settle": f"{SETTLE_S_V_PER_F:g}", "points_per_window": POINTS_PER_WINDOW,
        "steps_per_edge": STEPS_PER_EDGE,
    }
    for slot in range(SLOTS):
        values[f"level{slot}"] = spare(map(str, levels[slot]))
        values[f"switch{slot}"] = spare(map(str, switches[slot]))
    text = fill("arc.sp", values)
    context = {"cell": name, "corner": corner, "arcs": arcs, "states": states, "slews": slews,
               "loads": loads, "time_scale": time_scale, "load_scale": load_scale,
               "share": share, "derate": derate}
    return Deck(name=f"{name} at {corner.name}", text=text,
                check=lambda measured: reduce_session(measured, context))


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def edge_result(values: dict, edge: int, output_rises: bool, vdd: float, context: dict, label: str) -> dict:
    """Delay, slew and input charge of one edge from its own transient, in seconds and farads.
    Edge 1 is the input rising, edge 2 the input falling."""
    share = context["share"]
    t1, tstop, ramp = values[f"t1_{edge}"], values[f"tstop_{edge}"], values[f"ramp_{edge}"]
    threshold = share["input_threshold_pct_rise"] if edge == 1 else 1 - share["input_threshold_pct_fall"]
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
    return {"delay": values[f"cross_mid_{edge}"] - (t1 + ramp * threshold),
            "slew": abs(values[f"cross_hi_{edge}"] - values[f"cross_lo_{edge}"]) / context["derate"]}


def point_edges(values: dict, rises: bool, vdd: float, context: dict, label: str) -> dict:
    """Both edges of one point, keyed by the output's direction, and the input
    capacitance keyed by the input's direction."""
    output_first, output_second = ("rise", "fall") if rises else ("fall", "rise")
    return {output_first: edge_result(values, 1, rises, vdd, context, label),
            output_second: edge_result(values, 2, not rises, vdd, context, label),
            "capacitance": {"rise": -values["charge_1"] / vdd, "fall": values["charge_2"] / vdd}}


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
        capacitance = {"rise": [row[:] for row in empty], "fall": [row[:] for row in empty]}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                label = (f"{context['cell']} at {context['corner'].name}, arc {arc['related_pin']} "
                         f"{state['when'] or '(no side inputs)'}, slew {slew:g} load {load:g}")
                values = {}
                for name in MEASURES:
                    key = f"point/{index}/{i}/{j}/{name}"
                    if key not in measured:
                        raise ScanError(413, f"{label}: missing measurement {name}")
                    if not math.isfinite(measured[key]):
                        raise ScanError(414, f"{label}: {name} is not finite")
                    values[name] = measured[key]
                edges = point_edges(values, rises, vdd, context, label)
                for edge in ("rise", "fall"):
                    if edges[edge]["slew"] <= 0:
                        raise ScanError(415, f"{label}: {edge} slew is not positive")
                    state_tables[f"cell_{edge}"][i][j] = edges[edge]["delay"] / time_scale
                    state_tables[f"{edge}_transition"][i][j] = edges[edge]["slew"] / time_scale
                    charge_capacitance = edges["capacitance"][edge]
                    if charge_capacitance <= 0:
                        raise ScanError(416, f"{label}: input charge of the {edge} edge is not positive")
                    capacitance[edge][i][j] = charge_capacitance / load_scale
        tables.append({"arc": arc_index, "state": state_index, "tables": state_tables,
                       "capacitance": capacitance})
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


def pin_capacitance(states: list[dict]) -> dict:
    """Mean over side states of charge over swing at the first grid point."""
    values = {edge: sum(state["capacitance"][edge][0][0] for state in states) / len(states)
              for edge in ("rise", "fall")}
    values["capacitance"] = (values["rise"] + values["fall"]) / 2
    return values


# ---------------------------------------------------------------------------
# Cell results
# ---------------------------------------------------------------------------
def cell_result(cell_arcs: dict, session: dict) -> dict:
    arcs = []
    by_arc: dict[int, list] = {}
    for entry in session["states"]:
        by_arc.setdefault(entry["arc"], []).append(entry)
    capacitance_states: dict[str, list] = {}
    for arc_index, arc in enumerate(cell_arcs["arcs"]):
        entries = sorted(by_arc[arc_index], key=lambda entry: entry["state"])
        states = [entry["tables"] for entry in entries]
        capacitance_states.setdefault(arc["related_pin"], []).extend(entries)
        arcs.append({**arc, "state_tables": states, "default": default_tables(states)})
    capacitances = {pin: pin_capacitance(entries) for pin, entries in capacitance_states.items()}
    return {"slews": session["slews"], "loads": session["loads"], "arcs": arcs,
            "capacitance": capacitances}

