# ---------------------------------------------------------------------------
# arcs.py   Side states and senses from cell functions
# ---------------------------------------------------------------------------
import itertools
from pathlib import Path

from .corners import BUILD
from .errors import ScanError
from .files import read_json, write_json
from .function import Function

ARCS_PATH = BUILD / "arcs.json"


def when_string(side: dict[str, int]) -> str:
    return "(" + " * ".join(pin if level else f"!{pin}" for pin, level in side.items()) + ")"


def sdf_cond_string(side: dict[str, int]) -> str:
    return "(" + " && ".join(f"{pin} == 1'b{level}" for pin, level in side.items()) + ")"


def side_states(function: Function, inputs: list[str], pin: str) -> list[dict]:
    """Every assignment of the other inputs under which the output follows pin."""
    others = [name for name in inputs if name != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        low = function({**side, pin: 0})
        high = function({**side, pin: 1})
        if low == high:
            continue
        sense = "positive_unate" if high else "negative_unate"
        states.append({"side": side, "sense": sense,
                       "when": when_string(side) if side else "",
                       "sdf_cond": sdf_cond_string(side) if side else ""})
    return states


def default_sense(states: list[dict]) -> str:
    senses = {state["sense"] for state in states}
    return senses.pop() if len(senses) == 1 else "non_unate"


def written_states(arc: dict) -> list[int]:
    """Side states that get a timing group of their own besides the default group.
    A pin with a single side state keeps only the default group, as the kit does.
    A three-state arc is one group, whose states are its two output edges."""
    if arc["timing_type"] != "combinational" or len(arc["states"]) < 2:
        return []
    return list(range(len(arc["states"])))


# ---------------------------------------------------------------------------
# Three-state outputs
# ---------------------------------------------------------------------------
def enabled_states(function: Function, floats: Function, inputs: list[str], pin: str) -> list[dict]:
    """Side states of a data pin, kept only where the output is driven."""
    return [state for state in side_states(function, inputs, pin)
            if not floats({**state["side"], pin: 0}) and not floats({**state["side"], pin: 1})]


def edge_states(function: Function, floats: Function, inputs: list[str], pin: str,
                timing_type: str) -> list[dict]:
    """Assignments of the other inputs under which pin alone floats or drives
    the output, each named by its table's edge. An enable arc rises to a
    driven 1 (Z to 1), a disable arc rises from a driven 0 (0 to Z)."""
    others = [name for name in inputs if name != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        low, high = floats({**side, pin: 0}), floats({**side, pin: 1})
        if low == high:
            continue
        floating = 1 if high else 0
        driven = function({**side, pin: 1 - floating})
        rises = driven == 1 if timing_type == "three_state_enable" else driven == 0
        states.append({"side": side, "edge": "rise" if rises else "fall", "floating": floating,
                       "when": when_string(side) if side else "",
                       "sdf_cond": sdf_cond_string(side) if side else ""})
    return states


def three_state_arcs(name: str, output: str, floats: Function, function: Function,
                     inputs: list[str]) -> list[dict]:
    """An enable and a disable arc for every pin of the three_state condition.
    Enabling moves the pin from its floating level to its driving level."""
    arcs = []
    for related in floats.pins():
        for timing_type in ("three_state_enable", "three_state_disable"):
            states = edge_states(function, floats, inputs, related, timing_type)
            if sorted(state["edge"] for state in states) != ["fall", "rise"]:
                raise ScanError(214, f"{name} pin {output}: {related} needs one side state for each "
                                     f"edge of its {timing_type} arc")
            enables_rising = states[0]["floating"] == 0
            if timing_type == "three_state_enable":
                sense = "positive_unate" if enables_rising else "negative_unate"
            else:
                sense = "negative_unate" if enables_rising else "positive_unate"
            arcs.append({"output": output, "related_pin": related, "timing_type": timing_type,
                         "timing_sense": sense, "states": states})
    return arcs


def output_states(floats: Function, inputs: list[str]) -> list[dict]:
    """Levels of every input with the output floating, one for each
    assignment of the pins outside the three_state condition."""
    enable_pins = floats.pins()
    others = [name for name in inputs if name not in enable_pins]
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        for enable_bits in itertools.product((0, 1), repeat=len(enable_pins)):
            levels = {**side, **dict(zip(enable_pins, enable_bits))}
            if floats(levels):
                found.append(levels)
                break
    return found


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
def cell_arcs(name: str, cell: dict) -> list[dict]:
    inputs = [port for port in cell["ports"]
              if cell["pins"].get(port, {}).get("direction") == "input"]
    arcs = []
    for output, pin in cell["pins"].items():
        if pin["direction"] != "output" or "function" not in pin:
            continue
        function = Function(pin["function"])
        floats = Function(pin["three_state"]) if "three_state" in pin else Function("0")
        unknown = [used for used in function.pins() + floats.pins() if used not in inputs]
        if unknown:
            raise ScanError(211, f"{name} pin {output}: function names {unknown}, not inputs of the cell")
        for related in inputs:
            states = enabled_states(function, floats, inputs, related)
            if not states:
                continue
            arcs.append({"output": output, "related_pin": related,
                         "timing_type": "combinational",
                         "timing_sense": default_sense(states), "states": states})
        if "three_state" in pin:
            arcs += three_state_arcs(name, output, floats, function, inputs)
    if not arcs:
        raise ScanError(212, f"{name} has no timing arc")
    return arcs


def build_arcs(kit: dict) -> dict:
    found = {}
    for name, cell in kit["cells"].items():
        inputs = [port for port in cell["ports"] if cell["pins"].get(port, {}).get("direction") == "input"]
        found[name] = {"inputs": inputs, "arcs": cell_arcs(name, cell)}
        three_state = [pin["three_state"] for pin in cell["pins"].values() if "three_state" in pin]
        if three_state:
            found[name]["floating"] = output_states(Function(three_state[0]), inputs)
    return found


def write_arcs(arcs: dict, path: Path = ARCS_PATH) -> None:
    write_json(path, arcs)


def load_arcs(path: Path = ARCS_PATH) -> dict:
    return read_json(path, 213, "run 'impact-scan arcs'")
