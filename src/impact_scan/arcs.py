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
    A pin with a single side state keeps only the default group, as the kit does."""
    return list(range(len(arc["states"]))) if len(arc["states"]) > 1 else []


def cell_arcs(name: str, cell: dict) -> list[dict]:
    inputs = [port for port in cell["ports"]
              if cell["pins"].get(port, {}).get("direction") == "input"]
    arcs = []
    for output, pin in cell["pins"].items():
        if pin["direction"] != "output" or "function" not in pin:
            continue
        if "three_state" in pin:
            raise ScanError(210, f"{name} pin {output}: three-state outputs are not built yet")
        function = Function(pin["function"])
        unknown = [used for used in function.pins() if used not in inputs]
        if unknown:
            raise ScanError(211, f"{name} pin {output}: function names {unknown}, not inputs of the cell")
        for related in inputs:
            states = side_states(function, inputs, related)
            if not states:
                continue
            arcs.append({"output": output, "related_pin": related,
                         "timing_type": "combinational",
                         "timing_sense": default_sense(states), "states": states})
    if not arcs:
        raise ScanError(212, f"{name} has no timing arc")
    return arcs


def build_arcs(kit: dict) -> dict:
    return {name: {"inputs": [port for port in cell["ports"]
                              if cell["pins"].get(port, {}).get("direction") == "input"],
                   "arcs": cell_arcs(name, cell)}
            for name, cell in kit["cells"].items()}


def write_arcs(arcs: dict, path: Path = ARCS_PATH) -> None:
    write_json(path, arcs)


def load_arcs(path: Path = ARCS_PATH) -> dict:
    return read_json(path, 213, "run 'impact-scan arcs'")
