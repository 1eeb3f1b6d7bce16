# ---------------------------------------------------------------------------
# capacitance.py   Input pin capacitance definitions
# ---------------------------------------------------------------------------
from .characterise import (LEAD_S, PIN_WEIGHT, REFERENCE_WEIGHT, SETTLE_S_V_PER_F, SETTLE_TOLERANCE, SLOTS, cell_grid,
                           cell_output, ramp_per_slew, read_point, shares, spare, units)
from .corners import Corner, kit_file
from .errors import ScanError
from .spice import Deck, fill

DRIVER = "sg13g2_inv_1"     # reference driver of the delay-matched capacitance
REFERENCE_FF = [0.5 * step for step in range(1, 33)]    # 0.5 to 16 fF
STEPS_PER_RAMP = 100
DEFINITIONS = ("window", "ramp", "switch", "matched")
PIN_MEASURES = ("cross_mid", "cross_lo", "cross_hi", "initial", "final")
EDGES = {1: "fall", 2: "rise"}  # the pin's direction on each driver input edge


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def driver_values(corner: Corner, header: dict, slew: float, kit_cells: dict) -> tuple[dict, dict]:
    """Values both decks share: the driver's ramp at a slew of the grid, its
    thresholds, one window and one step."""
    time_scale, load_scale = units(header)
    share = shares(header["thresholds"])
    ramp = slew * ramp_per_slew(time_scale, header["thresholds"]["slew_derate_from_library"], share)
    tstop = LEAD_S + 2 * ramp + LEAD_S + SETTLE_S_V_PER_F * REFERENCE_FF[-1] * 1e-15 / corner.vdd
    try:
        driver_ports = kit_cells[DRIVER]["ports"]
    except KeyError:
        raise ScanError(460, f"the kit data holds no {DRIVER}, the reference driver") from None
    nodes = {"A": "zz_drive", "Y": "zz_pin", "VDD": "zz_vdd", "VSS": "zz_vss"}
    values = {
        "corner": corner.name, "section": corner.section, "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
        "models": kit_file("models"), "netlist": kit_file("netlist"), "driver": DRIVER,
        "driver_ports": " ".join(nodes[port] for port in driver_ports),
        "ramp": f"{ramp:g}", "lead": f"{LEAD_S:g}", "tstop": f"{tstop:g}", "tend": f"{tstop + LEAD_S:g}",
        "tstep": f"{ramp / STEPS_PER_RAMP:g}",
        "pin_mid": f"{share['output_threshold_pct_rise']:g}",
        "pin_lower": f"{share['slew_lower_threshold_pct_rise']:g}",
        "pin_upper": f"{share['slew_upper_threshold_pct_rise']:g}",
    }
    context = {"corner": corner, "share": share, "ramp": ramp, "tstop": tstop, "time_scale": time_scale,
               "load_scale": load_scale, "derate": header["thresholds"]["slew_derate_from_library"]}
    return values, context


def reference_deck(corner: Corner, header: dict, slew: float, kit_cells: dict) -> Deck:
    values, context = driver_values(corner, header, slew, kit_cells)
    values["caps"] = spare(f"{value:g}f" for value in REFERENCE_FF)
    text = fill("driver_reference.sp", values)
    label = f"{DRIVER} into reference capacitors at {corner.name}, slew {slew:g}"
    return Deck(name=label, text=text, check=lambda measured: reduce_reference(measured, context, label),
                weight=REFERENCE_WEIGHT)


def pin_states(cell_arcs: dict, pin: str) -> list[dict]:
    """Side levels of every arc of a pin, each once, in the arcs stage's order."""
    found = []
    for arc in cell_arcs["arcs"]:
        if arc["related_pin"] != pin:
            continue
        for state in arc["states"]:
            if state["side"] not in found:
                found.append(state["side"])
    if not found:
        raise ScanError(461, f"pin {pin} has no arc, so it has no side state to drive it under")
    return found


def first_point(name: str, cell: dict, cell_arcs: dict, grid: tuple[list[float], list[float]] | None) -> tuple:
    """First slew and first simulated load of the cell's grid."""
    slews, loads = grid or cell_grid(name, cell, cell_output(name, cell_arcs))
    return slews[0], loads[0]


def pin_deck(name: str, cell: dict, cell_arcs: dict, pin: str, corner: Corner, header: dict,
             grid: tuple[list[float], list[float]] | None, kit_cells: dict) -> Deck:
    """The pin on the reference driver under each of its side states, the
    output loaded with the first load of the grid."""
    output = cell_output(name, cell_arcs)
    slew, load = first_point(name, cell, cell_arcs, grid)
    values, context = driver_values(corner, header, slew, kit_cells)
    inputs = [item for item in cell_arcs["inputs"] if item != pin]
    if len(inputs) > SLOTS:
        raise ScanError(405, f"{name} has {len(inputs) + 1} inputs; the capacitance deck holds {SLOTS} others")
    nodes = {output: "zz_out", pin: "zz_pin", "VDD": "zz_vdd", "VSS": "zz_vss"}
    nodes.update({item: f"zz_in{slot}" for slot, item in enumerate(inputs)})
    states = pin_states(cell_arcs, pin)
    for slot in range(SLOTS):
        levels = [str(state[inputs[slot]]) if slot < len(inputs) else "0" for state in states]
        values[f"level{slot}"] = spare(levels)
    values.update({"cell": name, "pin": pin, "ports": " ".join(nodes[port] for port in cell["ports"]),
                   "load": f"{load * context['load_scale']:g}"})
    text = fill("input_capacitance.sp", values)
    label = f"{name} pin {pin} on {DRIVER} at {corner.name}"
    context.update({"states": states, "label": label})
    return Deck(name=label, text=text, check=lambda measured: reduce_pin(measured, context), weight=PIN_WEIGHT)


def cell_decks(name: str, cell: dict, cell_arcs: dict, corner: Corner, header: dict,
               grid: tuple[list[float], list[float]] | None, kit_cells: dict) -> list[Deck]:
    return [pin_deck(name, cell, cell_arcs, pin, corner, header, grid, kit_cells) for pin in cell_arcs["inputs"]]


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def pin_edge(values: dict, edge: int, context: dict, label: str) -> dict:
    """Delay and slew of the driven node on one edge, in seconds."""
    vdd = context["corner"].vdd
    start, final = (vdd, 0.0) if EDGES[edge] == "fall" else (0.0, vdd)
    tolerance = SETTLE_TOLERANCE * vdd
    if abs(values[f"initial_{edge}"] - start) > tolerance or abs(values[f"final_{edge}"] - final) > tolerance:
        raise ScanError(462, f"{label}: the driven node does not run from rail to rail on its {EDGES[edge]} "
                             f"edge ({values[f'initial_{edge}']:.4g} V to {values[f'final_{edge}']:.4g} V)")
    for level in ("mid", "lo", "hi"):
        if not LEAD_S < values[f"cross_{level}_{edge}"] < context["tstop"]:
            raise ScanError(463, f"{label}: the driven node crosses its {level} level outside its window")
    # the driver's input edge runs the other way
    threshold = context["share"]["input_threshold_pct_rise"] if edge == 1 else \
        1 - context["share"]["input_threshold_pct_fall"]
    return {"delay": values[f"cross_mid_{edge}"] - (LEAD_S + context["ramp"] * threshold),
            "slew": abs(values[f"cross_hi_{edge}"] - values[f"cross_lo_{edge}"]) / context["derate"]}


def edge_values(measured: dict, index: int, k: int, context: dict, label: str) -> dict:
    names = [f"{name}_{edge}" for name in PIN_MEASURES for edge in EDGES]
    values = read_point(measured, index, k, 0, names, label)
    return {EDGES[edge]: pin_edge(values, edge, context, label) for edge in EDGES}


def reduce_reference(measured: dict, context: dict, label: str) -> dict:
    """Delay and slew of the driver against its load, per pin edge."""
    curves = {"rise": [], "fall": []}
    for k, value in enumerate(REFERENCE_FF):
        edges = edge_values(measured, 0, k, context, f"{label}, {value:g} fF")
        for edge in curves:
            curves[edge].append({"load_ff": value, **edges[edge]})
    for edge, points in curves.items():
        for before, after in zip(points, points[1:]):
            if not (after["delay"] > before["delay"] and after["slew"] > before["slew"]):
                raise ScanError(464, f"{label}: {edge} delay or slew does not grow from {before['load_ff']:g} "
                                     f"to {after['load_ff']:g} fF")
    return curves


def reduce_pin(measured: dict, context: dict) -> list[dict]:
    return [{"side": state, **edge_values(measured, index, 0, context, f"{context['label']}, side {state}")}
            for index, state in enumerate(context["states"])]


# ---------------------------------------------------------------------------
# Delay and slew matching
# ---------------------------------------------------------------------------
def crossing(points: list[dict], key: str, target: float, label: str) -> float:
    """The load at which the reference curve's key reaches the target."""
    for before, after in zip(points, points[1:]):
        if before[key] <= target <= after[key]:
            share = (target - before[key]) / (after[key] - before[key])
            return before["load_ff"] + share * (after["load_ff"] - before["load_ff"])
    raise ScanError(465, f"{label}: {key} {target:.4g} s lies outside the reference driver's "
                         f"{points[0]['load_ff']:g} to {points[-1]['load_ff']:g} fF")


def matched_load(points: list[dict], delay: float, slew: float, label: str) -> float:
    """The load that gives the reference driver the pin's delay and slew in
    the least-squares sense of their relative errors. On each interval both
    curves are straight, so the error is a parabola in the load."""
    crossing(points, "delay", delay, label)
    crossing(points, "slew", slew, label)
    best = None
    for before, after in zip(points, points[1:]):
        span = after["load_ff"] - before["load_ff"]
        terms = [((before[key] - target) / target, (after[key] - before[key]) / span / target)
                 for key, target in (("delay", delay), ("slew", slew))]
        offset = -sum(start * slope for start, slope in terms) / sum(slope * slope for _, slope in terms)
        offset = min(max(offset, 0.0), span)
        error = sum((start + slope * offset) ** 2 for start, slope in terms)
        if best is None or error < best[0]:
            best = (error, before["load_ff"] + offset)
    return best[1]


def matched_capacitance(pin_results: list[dict], curves: dict, load_scale: float, label: str) -> dict:
    """Per pin edge, the mean over side states of the matched load in library
    units, with each state's loads in fF that match delay alone and slew alone."""
    values, states = {}, []
    for result in pin_results:
        entry = {"side": result["side"]}
        for edge in ("rise", "fall"):
            where = f"{label}, side {result['side']}, {edge}"
            delay, slew = result[edge]["delay"], result[edge]["slew"]
            entry[edge] = {"delay_ps": delay * 1e12, "slew_ps": slew * 1e12,
                           "delay_ff": crossing(curves[edge], "delay", delay, where),
                           "slew_ff": crossing(curves[edge], "slew", slew, where),
                           "matched_ff": matched_load(curves[edge], delay, slew, where)}
        states.append(entry)
    for edge in ("rise", "fall"):
        values[edge] = sum(state[edge]["matched_ff"] for state in states) / len(states) * 1e-15 / load_scale
    values["capacitance"] = (values["rise"] + values["fall"]) / 2
    values["states"] = states
    return values


# ---------------------------------------------------------------------------
# Written definition
# ---------------------------------------------------------------------------
def with_matched(result: dict, pin_sessions: list[list[dict]], pins: list[str], curves: dict, load_scale: float,
                 label: str) -> dict:
    """The cell's result with the matched capacitance of each input pin beside its charges."""
    found = {pin: {**result["input_capacitance"][pin],
                   "matched": matched_capacitance(sessions, curves, load_scale, f"{label} pin {pin}")}
             for pin, sessions in zip(pins, pin_sessions)}
    return {**result, "input_capacitance": found}


def written(result: dict, definition: str) -> dict:
    """The cell's result with each input pin's capacitance taken from one definition."""
    if definition not in DEFINITIONS:
        raise ScanError(466, f"unknown input capacitance definition '{definition}' (known: {', '.join(DEFINITIONS)})")
    chosen = {}
    for pin, definitions in result["input_capacitance"].items():
        if definition not in definitions:
            raise ScanError(467, f"pin {pin} has no {definition} capacitance")
        chosen[pin] = {key: definitions[definition][key] for key in ("rise", "fall", "capacitance")}
    return {**result, "capacitance": chosen, "capacitance_definition": definition}
