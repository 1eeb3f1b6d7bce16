# ---------------------------------------------------------------------------
# second_method.py   Sigma from one-sigma moves summed in quadrature
# ---------------------------------------------------------------------------
import dataclasses
import math
import re

from . import chains, corners, statistical
from .characterise import shares
from .corners import kit_file
from .distribution import moments
from .errors import ScanError
from .mc import (EDGES, Instance, Plan, arc_key, chain_layout, chain_set, instance_lines, instances, measure_lines,
                 reduce_samples, times)
from .spice import Deck, fill

GATE = "gate"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


# ---------------------------------------------------------------------------
# Devices of the cell
# ---------------------------------------------------------------------------
def spice_number(text: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise ScanError(1330, f"cannot read {text!r} as a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def cell_devices(netlist: str, cell: str) -> list[dict]:
    """Transistors of one subcircuit: instance, model, and w, l and m."""
    devices, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            if inside:
                break
            continue
        if inside and words[0][0] in "Xx":
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = next(word for word in reversed(words[1:]) if "=" not in word)
            try:
                devices.append({"name": words[0], "model": model, "w": spice_number(values["w"]),
                                "l": spice_number(values["l"]), "m": spice_number(values.get("m", "1"))})
            except KeyError as error:
                raise ScanError(1330, f"{cell} {words[0]} gives no {error}") from None
    if not devices:
        raise ScanError(1330, f"the netlist holds no transistor of {cell}")
    return devices


# ---------------------------------------------------------------------------
# Moves
# ---------------------------------------------------------------------------
def both_ways(name: str, command: str, reset: bool, nominal: float, sigma: float) -> list[dict]:
    """One parameter one sigma up and one sigma down. The change of a move is
    half the difference of the two, because the delay is not linear in the
    wider spreads (nmos dphibl moves inv_1's fall by +1.1 ps up and less down)."""
    return [{"name": name, "sign": sign, "set": command, "reset": reset, "nominal": nominal,
             "value": nominal + sign * sigma} for sign in (1, -1)]


def global_moves(parameters: list) -> list[dict]:
    """Each varying section parameter one sigma either side of its nominal."""
    found = []
    for item in parameters:
        if item.kind == "gauss" and item.varies:
            found += both_ways(item.name, f"alterparam {item.sets} = {{value}}", True, item.nominal_value,
                               item.sigma())
    return found


def local_moves(parameters: list, devices: list[dict], instance: str = "xzz_a0", prefix: str = "") -> list[dict]:
    """Each device's own varying parameters one sigma either side of their
    nominal, in one cell instance of the deck, named with the prefix."""
    found = []
    for device in devices:
        target = f"@n.{instance}.{device['name'].lower()}.n{device['model'].lower()}"
        own = {"w": device["w"], "l": device["l"], "m": device["m"]}
        for item in parameters:
            if item.kind != "agauss" or not item.varies or item.device != device["model"]:
                continue
            nominal = own[item.sets] if item.sets in own else item.nominal_value
            if nominal is None:
                raise ScanError(1331, f"{item.name} has no nominal for {device['name']}")
            found += both_ways(f"{prefix}{device['name']}.{item.sets}", f"alter {target}[{item.sets}] = {{value}}",
                               False, nominal, item.sigma(own))
    if not found:
        raise ScanError(1331, "no device parameter of the cell varies")
    return found


def move_lines(index: int, move: dict, measures: list[str], at: dict, step: float) -> list[str]:
    lines = [f"* move {index}: {move['name']} {'up' if move['sign'] > 0 else 'down'}",
             move["set"].format(value=f"{move['value']:.9g}")]
    if move["reset"]:
        lines.append("reset")
    lines += [f"let sample = {index}", f"tran {step / 2:g} {at['tend']:g} 0 {step:g}"]
    lines += [line.strip() for line in measures]
    lines += ["destroy all", move["set"].format(value=f"{move['nominal']:.9g}")]
    if move["reset"]:
        lines.append("reset")
    return lines + [""]


def moves_text(title: str, instances: list[str], measures: list[str], moves: list[dict], section: str,
               plan: Plan, at: dict, step: float) -> str:
    body = []
    for index, move in enumerate(moves, 1):
        body += move_lines(index, move, measures, at, step)
    values = {"models": kit_file("models"), "netlist": kit_file("netlist"), "section": section, "title": title,
              "temp": f"{plan.temp:g}", "vdd": f"{plan.vdd:g}", "t1": f"{at['t1']:g}", "t2": f"{at['t2']:g}",
              "tend": f"{at['tend']:g}", "step": f"{step / 2:g}", "max_step": f"{step:g}",
              "instances": "\n".join(instances), "measures": "\n".join(line.strip() for line in measures),
              "moves": "\n".join(body).rstrip()}
    return fill("mc_moves.sp", values)


def moves_deck(instance: Instance, moves: list[dict], section: str, plan: Plan, kit_data: dict,
               output: str, label: str) -> Deck:
    """The moves on one arc instance."""
    share = shares(kit_data["header"]["thresholds"])
    at = times(plan)
    text = moves_text(f"{instance.cell} {instance.pin}", instance_lines(0, instance, output),
                      measure_lines(0, instance, plan, share), moves, section, plan, at, plan.max_step)
    name = f"{label} moves of {instance.name}"
    return Deck(name=name, text=text, weight=len(moves) + 1,
                check=lambda measured: reduce_samples(measured, [instance], 0, len(moves), plan, name))


def chain_moves_deck(chain_set: chains.ChainSet, moves: list[dict], section: str, plan: Plan, label: str) -> Deck:
    """The moves on a chain of one measured stage, whose stage delay per
    input edge is the gate delay."""
    at = times(plan, chain_set.window)
    text = moves_text(f"{chain_set.cell} 1-stage chain", chains.chain_lines(chain_set),
                      chains.measure_lines(chain_set, plan.vdd, (at["t1"], at["t2"])), moves, section, plan, at,
                      chain_set.max_step)
    name = f"{label} moves of the {chain_set.cell} gate"

    def check(measured: dict) -> list[list[dict]]:
        rows = chains.reduce_chains(measured, chain_set, 0, len(moves), chain_set.window, name)
        return [[dict(zip(chains.EDGE_NAMES, (row["n1"][1][edge] - row["n1"][0][edge] for edge in (0, 1))))]
                for row in rows]

    return Deck(name=name, text=text, weight=len(moves) + 1, check=check)


# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------
def quadrature(changes: dict[str, dict[str, float]]) -> dict[str, float]:
    """Per output edge, the root sum of squares of the changes."""
    return {edge: math.sqrt(sum(change[edge] ** 2 for change in changes.values())) for edge in EDGES}


def predict(rows: list[list[dict]], moves: list[dict]) -> dict:
    """Each parameter's change per one sigma, from its up and down runs, and
    the sigma that their quadrature sum predicts."""
    base, moved = rows[0][0], [row[0] for row in rows[1:]]
    if len(moved) != len(moves):
        raise ScanError(1332, f"{len(moved)} moved runs for {len(moves)} moves")
    runs: dict[str, dict[int, dict]] = {}
    for move, row in zip(moves, moved):
        runs.setdefault(move["name"], {})[move["sign"]] = row
    unpaired = [name for name, signs in runs.items() if set(signs) != {1, -1}]
    if unpaired:
        raise ScanError(1332, f"moves {unpaired} lack their up or down run")
    changes = {name: {edge: (signs[1][edge] - signs[-1][edge]) / 2 for edge in EDGES} for name, signs in runs.items()}
    return {"typical_s": base, "sigma_s": quadrature(changes), "changes_s": changes}


def agreement(predicted: float, sampled: float) -> float:
    """The predicted sigma against the Monte Carlo's, in per cent."""
    if sampled <= 0:
        raise ScanError(1333, f"Monte Carlo sigma {sampled:g} is not positive")
    return 100 * (predicted / sampled - 1)


def decks(kit_data: dict, arc_data: dict, parameters: dict[str, list], plan: Plan) -> dict[str, tuple]:
    """The global and the local moves deck of the second method's arc."""
    chosen = [item for item in instances([plan.second_cell], kit_data, arc_data, plan) if item.pin == plan.second_pin]
    if len(chosen) != 1:
        raise ScanError(1334, f"{plan.second_cell} {plan.second_pin} has {len(chosen)} side states; the second "
                              "method takes an arc of exactly one")
    instance = chosen[0]
    output = next(arc["output"] for arc in arc_data[instance.cell]["arcs"])
    typical = corners.kit_data()["sections"]["tt"]
    devices = cell_devices(kit_file("netlist").read_text(), instance.cell)
    found = {}
    for variation, moves in (("global", global_moves(parameters["global"])),
                             ("local", local_moves(parameters["local"], devices))):
        found[variation] = (moves, moves_deck(instance, moves, typical, plan, kit_data, output,
                                              f"second method, {variation}"))
    found[GATE] = gate_deck(kit_data, arc_data, parameters["local"], plan, typical)
    return {"instance": instance, "devices": devices, "decks": found}


def gate_deck(kit_data: dict, arc_data: dict, parameters: list, plan: Plan, section: str) -> tuple:
    """The local moves of every device of a 1-stage chain of the chain cell:
    the driver, whose slew the stage sees, the stage and its load."""
    lead = chain_set(plan.chains.cell, dataclasses.replace(plan, chains=dataclasses.replace(
        plan.chains, stages=(1,), singles=0)), kit_data, arc_data, plan.vdd)
    devices = cell_devices(kit_file("netlist").read_text(), lead.cell)
    moves = []
    for stage in ("xzz_c0_d", "xzz_c0_1", "xzz_c0_l"):
        moves += local_moves(parameters, devices, stage, f"{stage}.")
    return moves, chain_moves_deck(lead, moves, section, plan, "second method, local")


def compare(predictions: dict, data: dict, instance: Instance, plan: Plan) -> dict:
    """Each variation's predicted sigma per edge against the first seed's,
    and the predicted gate sigma of the chain cell against the chains'."""
    first = str(data["seeds"][0])
    found = {}
    for variation, prediction in predictions.items():
        if variation == GATE:
            found[f"local/{GATE}"] = gate_agreement(prediction, data, plan)
            continue
        for edge in EDGES:
            arc = arc_key(instance, edge)
            sampled = moments(data["runs"][variation][first][arc])["sigma"]
            predicted = prediction["sigma_s"][edge]
            error = agreement(predicted, sampled)
            found[f"{variation}/{edge}"] = {"arc": arc, "predicted_ps": predicted * 1e12,
                                            "sampled_ps": sampled * 1e12, "error_pct": error,
                                            "misses": abs(error) > plan.second_bound_pct}
    return found


def gate_agreement(prediction: dict, data: dict, plan: Plan) -> dict:
    """sqrt((sigma_rise^2 + sigma_fall^2) / 2) predicted against the gate
    sigma of the first seed's local chains."""
    predicted = math.sqrt(sum(prediction["sigma_s"][edge] ** 2 for edge in EDGES) / 2)
    lead = next(entry for entry in data["chains"].values() if entry["primary"])
    sampled = chains.law(lead["crossings"], chain_layout(plan))["gate_sigma"]
    error = agreement(predicted, sampled)
    return {"arc": f"{lead['cell']}/{GATE}", "predicted_ps": predicted * 1e12, "sampled_ps": sampled * 1e12,
            "error_pct": error, "misses": abs(error) > plan.second_bound_pct}


def parameter_records(parameters: dict[str, list], devices: list[dict]) -> dict[str, list[dict]]:
    """Every parameter of each section as stored, with its sigma: a section
    parameter's own, a device parameter's at each transistor of the cell."""
    found = {}
    for variation, items in parameters.items():
        found[variation] = []
        for item in items:
            record = statistical.as_record(item)
            record["sigma"] = item.sigma() if item.kind == "gauss" else None
            record["device_sigmas"] = {}
            if item.kind == "agauss":
                record["device_sigmas"] = {device["name"]: item.sigma({"w": device["w"], "l": device["l"],
                                                                          "m": device["m"]})
                                           for device in devices if device["model"] == item.device}
            found[variation].append(record)
    return found
