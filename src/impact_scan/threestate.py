# ---------------------------------------------------------------------------
# threestate.py   Enable, disable and floating-output decks
# ---------------------------------------------------------------------------
from .characterise import (CHARGE_MEASURES, CHARGES, DISABLE_WEIGHT_SHARE, ENABLE_WEIGHT_SHARE, SETTLE_TOLERANCE, SLOTS,
                           arc_deck, deck_setup, deck_weight, edge_result, input_crossing, point_label, read_point,
                           spare)
from .corners import Corner
from .errors import ScanError
from .spice import Deck, fill

ENABLE = ("three_state_enable",)
DISABLE = ("three_state_disable",)
HOLD_SHARE = 0.5            # disable: output held at this share of the supply
DISABLE_SHARE = 0.10        # disable: share of the driven current left at release
RELEASE_UPPER = 0.90        # disable: share that starts the release, for its step
RELEASE_S = 1e-9            # disable window after the input ramp
PULL_OHMS = 10e3            # voltage definition: pull toward the other rail
AC_HZ = 100e6               # second method: small-signal frequency
OUTPUT_SETTLE_S = 200e-12   # floating-output window after its ramp

EDGE_MEASURES = ("t1", "tstop", "ramp", "cross_mid", "cross_lo", "cross_hi", "initial", "final") + CHARGE_MEASURES
DISABLE_MEASURES = ("t1", "tstop", "ramp", "cross_share", "initial", "final") + CHARGE_MEASURES


def three_state(cell_arcs: dict) -> bool:
    return any(arc["timing_type"] in ENABLE + DISABLE for arc in cell_arcs["arcs"])


def input_edge(arc: dict, state: dict) -> int:
    """1 where the three_state pin rises in this arc, 2 where it falls. An
    enable arc leaves the floating level, a disable arc goes to it."""
    if arc["timing_type"] == ENABLE[0]:
        return 1 + state["floating"]
    return 2 - state["floating"]


def edge_values(values: dict, context: dict) -> dict:
    froms = []
    rises = []
    for arc_index, _, state in context["states"]:
        froms.append(input_edge(context["arcs"][arc_index], state) - 1)
        rises.append(1 if state["edge"] == "rise" else 0)
    values["froms"] = spare(map(str, froms))
    values["rises"] = spare(map(str, rises))
    return values


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def enable_deck(name: str, cell: dict, cell_arcs: dict, corner: Corner, header: dict,
                grid: tuple[list[float], list[float]] | None = None) -> Deck:
    values, context = deck_setup(name, cell, cell_arcs, corner, header, grid, ENABLE)
    text = fill("enable.sp", edge_values(values, context))
    return Deck(name=f"{name} enable at {corner.name}", text=text,
                check=lambda measured: reduce_enable(measured, context),
                weight=deck_weight(context, ENABLE_WEIGHT_SHARE))


def disable_values(values: dict, context: dict, current: str, saved: str) -> dict:
    values.update({"hold": f"{HOLD_SHARE:g}", "share": f"{DISABLE_SHARE:g}", "upper": f"{RELEASE_UPPER:g}",
                   "release": f"{RELEASE_S:g}", "current": current, "saved": saved})
    return edge_values(values, context)


def disable_deck(name: str, cell: dict, cell_arcs: dict, corner: Corner, header: dict,
                 grid: tuple[list[float], list[float]] | None = None) -> Deck:
    values, context = deck_setup(name, cell, cell_arcs, corner, header, grid, DISABLE)
    text = fill("disable.sp", disable_values(values, context, "i(Vzz_hold)", "all"))
    return Deck(name=f"{name} disable at {corner.name}", text=text,
                check=lambda measured: reduce_disable(measured, context),
                weight=deck_weight(context, DISABLE_WEIGHT_SHARE))


def floating_values(name: str, values: dict, context: dict, cell_arcs: dict) -> dict:
    """Every input's level in each state under which the output floats."""
    floating = cell_arcs.get("floating", [])
    if not floating:
        raise ScanError(430, f"{name}: the arcs stage gives no input levels under which the output floats")
    inputs = context["inputs"]
    for slot in range(SLOTS):
        pin = inputs[slot] if slot < len(inputs) else None
        values[f"level{slot}"] = spare(str(levels[pin]) if pin else "0" for levels in floating)
    context["floating"] = floating
    return values


def output_deck(name: str, cell: dict, cell_arcs: dict, corner: Corner, header: dict,
                grid: tuple[list[float], list[float]] | None = None) -> Deck:
    """Charge over swing into the floating output, at the first slew of the grid."""
    values, context = deck_setup(name, cell, cell_arcs, corner, header, grid, ENABLE)
    ramp = context["slews"][0] * float(values["ramp_per_slew"])
    values.update({"ramp": f"{ramp:g}", "settle": f"{OUTPUT_SETTLE_S:g}"})
    text = fill("output_capacitance.sp", floating_values(name, values, context, cell_arcs))
    return Deck(name=f"{name} floating output at {corner.name}", text=text,
                check=lambda measured: reduce_output(measured, context))


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def input_capacitance(values: dict, edge: int, vdd: float, measure: str = "charge") -> tuple[str, float]:
    """The enabling pin's charge over swing, keyed by its own direction."""
    if edge == 1:
        return "rise", -values[f"{measure}_1"] / vdd
    return "fall", values[f"{measure}_2"] / vdd


def pin_charges(values: dict, edge: int, vdd: float, load_scale: float, label: str) -> tuple[str, dict]:
    """Both charges of the enabling pin over the supply, in library units."""
    found = {}
    for kind, measure in zip(CHARGES, CHARGE_MEASURES):
        pin_direction, charge = input_capacitance(values, edge, vdd, measure)
        if charge <= 0:
            raise ScanError(416, f"{label}: input charge of the {pin_direction} edge is not positive")
        found[kind] = charge / load_scale
    return pin_direction, found


def reduce_enable(measured: dict, context: dict) -> dict:
    """Each enable state gives the tables of its own output edge."""
    vdd = context["corner"].vdd
    slews, loads = context["slews"], context["loads"]
    entries = []
    for index, (arc_index, state_index, state) in enumerate(context["states"]):
        arc = context["arcs"][arc_index]
        edge, pin_edge = state["edge"], input_edge(arc, state)
        delay = [[None] * len(loads) for _ in slews]
        slew_table = [[None] * len(loads) for _ in slews]
        capacitance = {kind: [[None] * len(loads) for _ in slews] for kind in CHARGES}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                label = point_label(context, arc, state, slew, load)
                names = [f"{name}_{pin_edge}" for name in EDGE_MEASURES]
                values = read_point(measured, index, i, j, names, label)
                result = edge_result(values, pin_edge, edge == "rise", vdd, context, label)
                if result["slew"] <= 0:
                    raise ScanError(415, f"{label}: {edge} slew is not positive")
                delay[i][j] = result["delay"] / context["time_scale"]
                slew_table[i][j] = result["slew"] / context["time_scale"]
                pin_direction, charges = pin_charges(values, pin_edge, vdd, context["load_scale"], label)
                for kind in CHARGES:
                    capacitance[kind][i][j] = charges[kind]
        entries.append({"arc": arc_index, "state": state_index,
                        "tables": {f"cell_{edge}": delay, f"{edge}_transition": slew_table},
                        **{kind: {pin_direction: capacitance[kind]} for kind in CHARGES}})
    return {"slews": slews, "loads": loads, "states": entries}


def release_delay(values: dict, pin_edge: int, context: dict, label: str) -> float:
    """Delay from the three_state pin's threshold to the share crossing."""
    suffix = f"_{pin_edge}"
    t1, tstop, ramp = values["t1" + suffix], values["tstop" + suffix], values["ramp" + suffix]
    if not t1 < values["cross_share" + suffix] < tstop:
        raise ScanError(412, f"{label}: output crosses its share level outside its window")
    return values["cross_share" + suffix] - input_crossing(t1, ramp, pin_edge, context["share"])


def disable_point(values: dict, pin_edge: int, rises: bool, context: dict, label: str) -> float:
    """Delay until the driven current has fallen to the set share, for an
    output that was driven and lets go completely in the window."""
    initial, final = values[f"initial_{pin_edge}"], values[f"final_{pin_edge}"]
    # a driven 0 sinks the holding source's current, a driven 1 sources it
    if (initial < 0) != rises or initial == 0:
        raise ScanError(431, f"{label}: output is not driven before the disabling edge "
                             f"({initial:.4g} A from the holding source)")
    if abs(final / initial) > SETTLE_TOLERANCE:
        raise ScanError(411, f"{label}: output stage still carries {abs(final / initial):.1%} of its "
                             "driven current at the window's end")
    return release_delay(values, pin_edge, context, label)


def reduce_disable(measured: dict, context: dict) -> dict:
    """Each disable state gives one column of its own edge's delay and transition."""
    vdd = context["corner"].vdd
    slews = context["slews"]
    entries = []
    for index, (arc_index, state_index, state) in enumerate(context["states"]):
        arc = context["arcs"][arc_index]
        edge, pin_edge = state["edge"], input_edge(arc, state)
        delay, slew_table = [], []
        capacitance = {kind: [] for kind in CHARGES}
        for i, slew in enumerate(slews):
            label = point_label(context, arc, state, slew, None)
            names = [f"{name}_{pin_edge}" for name in DISABLE_MEASURES]
            values = read_point(measured, index, i, 0, names, label)
            result = disable_point(values, pin_edge, edge == "rise", context, label)
            # Z has no edge of its own once released, and OpenSTA gives Z the greatest
            # slew over all its arcs on every path through it. The transition therefore
            # repeats the delay, as the kit's does, and must be positive.
            if result <= 0:
                raise ScanError(415, f"{label}: disable delay {result:.4g} s is not positive, so it "
                                     "cannot stand as its transition")
            delay.append([result / context["time_scale"]])
            slew_table.append([result / context["time_scale"]])
            pin_direction, charges = pin_charges(values, pin_edge, vdd, context["load_scale"], label)
            for kind in CHARGES:
                capacitance[kind].append([charges[kind]])
        entries.append({"arc": arc_index, "state": state_index,
                        "tables": {f"cell_{edge}": delay, f"{edge}_transition": slew_table},
                        **{kind: {pin_direction: capacitance[kind]} for kind in CHARGES}})
    return {"slews": slews, "loads": context["loads"], "states": entries}


def reduce_output(measured: dict, context: dict) -> dict:
    vdd = context["corner"].vdd
    levels = []
    for index, state in enumerate(context["floating"]):
        label = f"{context['cell']} at {context['corner'].name}, floating output with {state}"
        values = read_point(measured, index, 0, 0, ("charge_1", "charge_2"), label)
        entry = {"levels": state, "rise": -values["charge_1"] / vdd / context["load_scale"],
                 "fall": values["charge_2"] / vdd / context["load_scale"]}
        for edge in ("rise", "fall"):
            if entry[edge] <= 0:
                raise ScanError(416, f"{label}: charge of the {edge} edge is not positive")
        levels.append(entry)
    return {"output": output_capacitance(levels)}


def output_capacitance(levels: list[dict]) -> dict:
    """The greater capacitance over the input levels per edge, their mean, and every level."""
    if not levels:
        raise ScanError(432, "no floating-output level was measured")
    values = {edge: max(level[edge] for level in levels) for edge in ("rise", "fall")}
    values["capacitance"] = (values["rise"] + values["fall"]) / 2
    values["levels"] = levels
    return values


# ---------------------------------------------------------------------------
# Second methods, each compared with the written figure at one point
# ---------------------------------------------------------------------------
def one_state(cell_arcs: dict, timing_type: str, edge: str) -> dict:
    """The cell's arcs with one arc of a timing type cut down to the state of one edge."""
    arcs = []
    for arc in cell_arcs["arcs"]:
        if arc["timing_type"] == timing_type:
            arc = {**arc, "states": [state for state in arc["states"] if state["edge"] == edge]}
        arcs.append(arc)
    return {**cell_arcs, "arcs": arcs}


def channel_deck(name: str, cell: dict, cell_arcs: dict, corner: Corner, header: dict, slew: float,
                 edge: str, device: str) -> Deck:
    """Disable delay of one edge from the drain current of the output transistor
    that drives it, named as ngspice names the device (n.xzz_dut.xn2.nsg13_lv_nmos)."""
    cut = one_state(cell_arcs, DISABLE[0], edge)
    values, context = deck_setup(name, cell, cut, corner, header, ([slew], [0.0]), DISABLE)
    probe = f"@{device}[ids]"
    text = fill("disable.sp", disable_values(values, context, probe, f"all {probe}"))
    return Deck(name=f"{name} disable from {device} at {corner.name}", text=text,
                check=lambda measured: reduce_release(measured, context))


def pull_deck(name: str, cell: dict, cell_arcs: dict, corner: Corner, header: dict, slew: float) -> Deck:
    """The voltage definition that was not kept: the time until the output,
    pulled through PULL_OHMS toward the other rail, has moved DISABLE_SHARE
    of the swing."""
    values, context = deck_setup(name, cell, cell_arcs, corner, header, ([slew], [0.0]), DISABLE)
    values.update({"rpull": f"{PULL_OHMS:g}", "share": f"{DISABLE_SHARE:g}", "release": f"{RELEASE_S:g}"})
    text = fill("disable_pull.sp", edge_values(values, context))
    return Deck(name=f"{name} disable through a pull at {corner.name}", text=text,
                check=lambda measured: reduce_release(measured, context))


def reduce_release(measured: dict, context: dict) -> dict:
    """Delay per edge, in library units, to the share crossing of each state."""
    delays = {}
    for index, (arc_index, _, state) in enumerate(context["states"]):
        arc = context["arcs"][arc_index]
        pin_edge = input_edge(arc, state)
        label = point_label(context, arc, state, context["slews"][0], None)
        values = read_point(measured, index, 0, 0, [f"{name}_{pin_edge}" for name in DISABLE_MEASURES], label)
        delays[state["edge"]] = release_delay(values, pin_edge, context, label) / context["time_scale"]
    return delays


def ac_deck(name: str, cell: dict, cell_arcs: dict, corner: Corner, header: dict) -> Deck:
    """Small-signal capacitance of the floating output at half the supply."""
    values, context = deck_setup(name, cell, cell_arcs, corner, header, None, ENABLE)
    values["frequency"] = f"{AC_HZ:g}"
    text = fill("output_ac.sp", floating_values(name, values, context, cell_arcs))

    def reduce(measured: dict) -> list[dict]:
        label = f"{name} at {corner.name}, floating output"
        return [{"levels": state, "capacitance": read_point(measured, index, 0, 0, ("capacitance",), label)
                 ["capacitance"] / context["load_scale"]}
                for index, state in enumerate(context["floating"])]
    return Deck(name=f"{name} floating output, small signal at {corner.name}", text=text, check=reduce)


# ---------------------------------------------------------------------------
# Every deck of a cell
# ---------------------------------------------------------------------------
def timing_decks(name: str, cell: dict, cell_arcs: dict, corner: Corner, header: dict,
                 grid: tuple[list[float], list[float]] | None = None) -> list[Deck]:
    """The decks of every timing table: the arc deck, and for a three-state
    output its enable and disable decks."""
    decks = [arc_deck(name, cell, cell_arcs, corner, header, grid)]
    if three_state(cell_arcs):
        decks += [enable_deck(name, cell, cell_arcs, corner, header, grid),
                  disable_deck(name, cell, cell_arcs, corner, header, grid)]
    return decks


def cell_decks(name: str, cell: dict, cell_arcs: dict, corner: Corner, header: dict,
               grid: tuple[list[float], list[float]] | None = None) -> list[Deck]:
    """Every deck of a written cell: its timing decks and, for a three-state
    output, its floating-output deck."""
    decks = timing_decks(name, cell, cell_arcs, corner, header, grid)
    if three_state(cell_arcs):
        decks.append(output_deck(name, cell, cell_arcs, corner, header, grid))
    return decks
