# ---------------------------------------------------------------------------
# paths.py   Mapped netlists, sensitising vectors and path decks
# ---------------------------------------------------------------------------
import functools
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise, corners
from .corners import Corner, kit_file
from .errors import ScanError
from .function import Function
from .kit import NODE_PREFIX
from .spice import Deck, fill

MAX_INPUTS = 12
SENSITISING = ("sensitising", "reconvergent")
EDGES = ("rise", "fall")
LEAD_S = characterise.LEAD_S
STAGE_S = 100e-12               # first window per path stage
SETTLE_S_PER_F = characterise.SETTLE_S_V_PER_F
EXTENSIONS = 4                  # window doublings before a path counts as unsettled
SETTLE_TOLERANCE = characterise.SETTLE_TOLERANCE
POINTS_PER_WINDOW = characterise.POINTS_PER_WINDOW
STEPS_PER_EDGE = characterise.STEPS_PER_EDGE
PS = 1e-12

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
MODULE = re.compile(rf"module ({IDENTIFIER})\(([^()]*)\)")
DECLARATION = re.compile(rf"(input|output|inout|wire)(?: |(?=\[))(?:\[(\d+):(\d+)\])? ?({IDENTIFIER})")
ASSIGN = re.compile(r"assign ([^=]+)=([^=]+)")
INSTANCE = re.compile(rf"({IDENTIFIER}) ({IDENTIFIER})\((.*)\)")
CONNECTION = re.compile(rf"\.({IDENTIFIER})\(([^()]*)\)")
CONNECTIONS = re.compile(rf"\.{IDENTIFIER}\([^()]*\)(?:,\.{IDENTIFIER}\([^()]*\))*")
BIT = re.compile(rf"({IDENTIFIER})(?:\[(\d+)\])?")
CONSTANT = re.compile(r"\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+")
PUNCTUATION = re.compile(r"\s*([\[\]:(),.=])\s*")
SDC_LINE = re.compile(r"(set_input_transition|set_load) (\S+) \[(all_inputs|all_outputs)\]")
SDC_TARGETS = {"set_input_transition": "all_inputs", "set_load": "all_outputs"}


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
@dataclass
class Instance:
    cell: str
    pins: dict[str, str]


@dataclass
class Netlist:
    top: str
    inputs: list[str]
    outputs: list[str]
    instances: dict[str, Instance]
    aliases: dict[str, str] = field(default_factory=dict)

    def net(self, name: str) -> str:
        """The net that drives a port or an alias."""
        seen = [name]
        while name in self.aliases:
            name = self.aliases[name]
            if name in seen:
                raise ScanError(1040, f"{self.top}: assignments form a loop through {' '.join(seen)}")
            seen.append(name)
        return name


def statements(text: str) -> tuple[list[tuple[int, str]], str]:
    """Statements with the line each starts on, comments blanked, and the text after the last one."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", lambda match: re.sub(r"[^\n]", " ", match[0]), text, flags=re.DOTALL)
    found, line, start, start_line = [], 1, 0, 1
    for position, character in enumerate(text):
        if character == ";":
            body = text[start:position]
            leading = body[:len(body) - len(body.lstrip())]
            found.append((start_line + leading.count("\n"), " ".join(PUNCTUATION.sub(r"\1", body).split())))
            start, start_line = position + 1, line
        if character == "\n":
            line += 1
    return found, text[start:]


def net_bits(name: str, bounds: tuple[int, int] | None) -> list[str]:
    if bounds is None:
        return [name]
    low, high = sorted(bounds)
    return [f"{name}[{index}]" for index in range(low, high + 1)]


def reference(text: str, declared: dict, where: str) -> str:
    if CONSTANT.fullmatch(text):
        raise ScanError(1037, f"{where}: constant {text} where a net is expected")
    match = BIT.fullmatch(text)
    if not match:
        raise ScanError(1031, f"{where}: unparsed net '{text}'")
    name, index = match[1], match[2]
    if name not in declared:
        raise ScanError(1034, f"{where}: undeclared net {name}")
    bounds = declared[name]
    if (bounds is None) != (index is None):
        raise ScanError(1034, f"{where}: {text} does not name one bit of {name}")
    bit = name if index is None else f"{name}[{int(index)}]"
    if bit not in net_bits(name, bounds):
        raise ScanError(1034, f"{where}: {text} lies outside the range of {name}")
    return bit


@dataclass
class Module:
    """Statements of one module, before its nets are linked."""
    path: Path
    top: str
    ports: list[str]
    declared: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)
    assigns: list = field(default_factory=list)


def parse_module(path: Path, text: str) -> Module:
    found, rest = statements(text)
    if rest.split() != ["endmodule"]:
        raise ScanError(1032, f"{path}: the netlist does not end in one endmodule")
    header = MODULE.fullmatch(found[0][1]) if found else None
    if not header:
        raise ScanError(1032, f"{path}: the netlist does not begin with a module header")
    module = Module(path, header[1], [port for port in header[2].split(",") if port])
    for number, statement in found[1:]:
        where = f"{path}:{number}"
        declaration = DECLARATION.fullmatch(statement)
        assign = ASSIGN.fullmatch(statement)
        instance = INSTANCE.fullmatch(statement)
        if declaration:
            declare(module, declaration, where)
        elif assign:
            module.assigns.append((where, assign[1].strip(), assign[2].strip()))
        elif instance and instance[1] not in ("module", "endmodule"):
            if instance[2] in module.cells:
                raise ScanError(1031, f"{where}: instance {instance[2]} appears twice")
            if not CONNECTIONS.fullmatch(instance[3]):
                raise ScanError(1031, f"{where}: unparsed connections of {instance[2]}")
            module.cells[instance[2]] = (where, instance[1], CONNECTION.findall(instance[3]))
        else:
            raise ScanError(1031, f"{where}: unparsed statement '{statement[:60]}'")
    missing = [port for port in module.ports if port not in module.directions]
    if missing:
        raise ScanError(1033, f"{path}: ports {missing} have no direction")
    return module


def declare(module: Module, declaration: re.Match, where: str) -> None:
    kind, name = declaration[1], declaration[4]
    bounds = (int(declaration[2]), int(declaration[3])) if declaration[2] else None
    if kind == "inout":
        raise ScanError(1033, f"{where}: inout port {name}")
    if name in module.declared and module.declared[name] != bounds:
        raise ScanError(1059, f"{where}: {name} is declared again with another range")
    module.declared[name] = bounds
    if kind == "wire":
        return
    if name in module.directions or name not in module.ports:
        raise ScanError(1033, f"{where}: {kind} {name} is no port of the header or has two directions")
    module.directions[name] = kind


def read_netlist(path: Path, kit_cells: dict) -> Netlist:
    """Netlist written by Yosys with write_verilog -noattr -noexpr. A net
    that nothing reads may stay undriven (an unused bit of a bus)."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ScanError(1030, f"missing netlist {path}") from None
    module = parse_module(path, text)
    bits = {kind: [bit for port in module.ports if module.directions[port] == kind
                   for bit in net_bits(port, module.declared[port])] for kind in ("input", "output")}
    if not bits["input"] or not bits["output"]:
        raise ScanError(1033, f"{path}: module {module.top} needs inputs and outputs")

    drivers = {bit: ["input port"] for bit in bits["input"]}
    instances = {}
    for name, (where, cell, pairs) in module.cells.items():
        instances[name] = instance_pins(name, cell, pairs, module.declared, kit_cells, where)
        for pin in pin_names(instances[name], kit_cells, "output"):
            drivers.setdefault(instances[name].pins[pin], []).append(f"{name}.{pin}")
    aliases = {}
    for where, left, right in module.assigns:
        target, source = reference(left, module.declared, where), reference(right, module.declared, where)
        aliases[target] = source
        drivers.setdefault(target, []).append(f"assign from {source}")
    doubled = sorted(net for net, sources in drivers.items() if len(sources) > 1)
    if doubled:
        raise ScanError(1039, f"{path}: net {doubled[0]} is driven by {', '.join(drivers[doubled[0]])}")

    netlist = Netlist(module.top, bits["input"], bits["output"], instances, aliases)
    for instance in instances.values():
        instance.pins = {pin: netlist.net(net) for pin, net in instance.pins.items()}
    readers = [(f"output port {port}", netlist.net(port)) for port in netlist.outputs]
    readers += [(f"{name}.{pin}", instance.pins[pin]) for name, instance in instances.items()
                for pin in pin_names(instance, kit_cells, "input")]
    for reader, net in readers:
        if net not in drivers:
            raise ScanError(1038, f"{path}: net {net} read by {reader} is not driven")
    return netlist


def pin_names(instance: Instance, kit_cells: dict, direction: str) -> list[str]:
    pins = kit_cells[instance.cell]["pins"]
    return [pin for pin in instance.pins if pins[pin]["direction"] == direction]


def instance_pins(name: str, cell: str, pairs: list, declared: dict, kit_cells: dict, where: str) -> Instance:
    if cell not in kit_cells:
        raise ScanError(1035, f"{where}: instance {name} of unknown cell {cell}")
    pins = kit_cells[cell]["pins"]
    connected = {}
    for pin, text in pairs:
        if pin not in pins:
            raise ScanError(1036, f"{where}: {cell} has no pin {pin} (instance {name})")
        if pin in connected:
            raise ScanError(1036, f"{where}: pin {pin} of {name} is connected twice")
        if not text.strip():
            raise ScanError(1036, f"{where}: pin {pin} of {name} is not connected")
        if pins[pin]["direction"] not in ("input", "output"):
            raise ScanError(1036, f"{where}: pin {pin} of {cell} is neither input nor output")
        connected[pin] = reference(text.strip(), declared, where)
    missing = sorted(set(pins) - set(connected))
    if missing:
        raise ScanError(1036, f"{where}: pins {missing} of {name} are not connected")
    return Instance(cell, connected)


# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------
@functools.lru_cache(maxsize=None)
def parsed(text: str) -> Function:
    return Function(text)


def cell_order(netlist: Netlist, kit_cells: dict) -> list[str]:
    """Instances, each after the instances that drive its inputs."""
    driver = {instance.pins[pin]: name for name, instance in netlist.instances.items()
              for pin in pin_names(instance, kit_cells, "output")}
    waiting = {name: {driver[instance.pins[pin]] for pin in pin_names(instance, kit_cells, "input")
                      if instance.pins[pin] in driver}
               for name, instance in netlist.instances.items()}
    order = []
    while waiting:
        ready = [name for name, needs in waiting.items() if not needs - set(order)]
        if not ready:
            raise ScanError(1040, f"{netlist.top}: combinational loop through {', '.join(sorted(waiting))}")
        for name in ready:
            order.append(name)
            del waiting[name]
    return order


def evaluate(netlist: Netlist, kit_cells: dict, values: dict[str, int]) -> dict[str, int]:
    """Level of every net, port and alias for one level of every input."""
    if set(values) != set(netlist.inputs) or any(value not in (0, 1) for value in values.values()):
        raise ScanError(1041, f"{netlist.top}: evaluation needs a level 0 or 1 for exactly the inputs "
                              f"{', '.join(netlist.inputs)}")
    levels = dict(values)
    for name in cell_order(netlist, kit_cells):
        instance = netlist.instances[name]
        inputs = {pin: levels[instance.pins[pin]] for pin in pin_names(instance, kit_cells, "input")}
        for pin in pin_names(instance, kit_cells, "output"):
            output = kit_cells[instance.cell]["pins"][pin]
            if "three_state" in output and parsed(output["three_state"])(inputs):
                raise ScanError(1042, f"{netlist.top}: output {pin} of {name} floats")
            levels[instance.pins[pin]] = parsed(output["function"])(inputs)
    for alias in netlist.aliases:
        if netlist.net(alias) in levels:
            levels[alias] = levels[netlist.net(alias)]
    return levels


# ---------------------------------------------------------------------------
# Sensitising vectors
# ---------------------------------------------------------------------------
@dataclass
class VectorClass:
    vector: dict[str, int]              # lowest vector of the class, every input but the start
    side: tuple                         # side pin levels per stage
    count: int
    edges: dict[str, tuple[str, ...]]   # edge of every path node per start edge


@dataclass
class Sensitisation:
    start: str
    end: str
    nets: list[str]
    classes: list[VectorClass]
    excluded: int                       # vectors with a side input that masks the path
    reconvergent: int                   # kept vectors with a side input that the start moves


def path_nets(netlist: Netlist, kit_cells: dict, stages: list[tuple[str, str, str]]) -> tuple[str, str, list[str]]:
    """Start port, end port and the nets of the path's nodes."""
    if not stages:
        raise ScanError(1043, f"{netlist.top}: the path has no stage")
    nets = []
    for instance_name, input_pin, output_pin in stages:
        instance = netlist.instances.get(instance_name)
        if instance is None:
            raise ScanError(1043, f"{netlist.top}: the path names unknown instance {instance_name}")
        pins = kit_cells[instance.cell]["pins"]
        if pins.get(input_pin, {}).get("direction") != "input" or \
                pins.get(output_pin, {}).get("direction") != "output":
            raise ScanError(1043, f"{netlist.top}: {instance.cell} {instance_name} has no arc "
                                  f"{input_pin} to {output_pin}")
        if not nets:
            nets.append(instance.pins[input_pin])
        elif instance.pins[input_pin] != nets[-1]:
            raise ScanError(1043, f"{netlist.top}: {instance_name}.{input_pin} is not driven by the stage before it")
        nets.append(instance.pins[output_pin])
    if nets[0] not in netlist.inputs:
        raise ScanError(1043, f"{netlist.top}: the path starts at {nets[0]}, which is no input port")
    ends = [port for port in netlist.outputs if netlist.net(port) == nets[-1]]
    if not ends:
        raise ScanError(1043, f"{netlist.top}: the path ends at {nets[-1]}, which drives no output port")
    return nets[0], ends[0], nets


def side_pins(netlist: Netlist, kit_cells: dict, stages: list) -> list[tuple[str, list[tuple[str, str]]]]:
    found = []
    for instance_name, input_pin, _ in stages:
        instance = netlist.instances[instance_name]
        cell = kit_cells[instance.cell]
        found.append((instance_name, [(pin, instance.pins[pin]) for pin in cell["ports"]
                                      if pin != input_pin and cell["pins"].get(pin, {}).get("direction") == "input"]))
    return found


def depends(function: Function, pin: str, levels: dict[str, int]) -> bool:
    return function({**levels, pin: 0}) != function({**levels, pin: 1})


def vector_state(netlist: Netlist, kit_cells: dict, stages: list, nets: list[str], start: str,
                 vector: dict[str, int]) -> tuple[str, tuple, dict]:
    """Whether one vector sensitises the path ('sensitising', 'reconvergent',
    'masking' or 'blocked'), its side levels per stage and the edge of every
    node. A side input that the start also moves (reconvergent) is kept only
    where the stage follows its path input at the side levels both before and
    after the edge, so the side input never masks the path."""
    low = evaluate(netlist, kit_cells, {**vector, start: 0})
    high = evaluate(netlist, kit_cells, {**vector, start: 1})
    if any(low[net] == high[net] for net in nets):
        return "blocked", (), {}
    side, moving = [], False
    for (instance_name, pins), (_, input_pin, output_pin) in zip(side_pins(netlist, kit_cells, stages), stages):
        cell = kit_cells[netlist.instances[instance_name].cell]
        function = parsed(cell["pins"][output_pin]["function"])
        before = {pin: low[net] for pin, net in pins}
        after = {pin: high[net] for pin, net in pins}
        if not (depends(function, input_pin, before) and depends(function, input_pin, after)):
            return "masking", (), {}
        moving = moving or before != after
        side.append((instance_name, tuple((pin, before[pin]) if before[pin] == after[pin]
                                          else (pin, (before[pin], after[pin])) for pin, _ in pins)))
    rising = tuple("rise" if high[net] else "fall" for net in nets)
    falling = tuple("fall" if high[net] else "rise" for net in nets)
    return ("reconvergent" if moving else "sensitising"), tuple(side), {"rise": rising, "fall": falling}


def sensitise(netlist: Netlist, kit_cells: dict, stages: list[tuple[str, str, str]]) -> Sensitisation:
    """Every vector of the other inputs that sensitises the path, in classes of equal side levels."""
    start, end, nets = path_nets(netlist, kit_cells, stages)
    if len(netlist.inputs) > MAX_INPUTS:
        raise ScanError(1044, f"{netlist.top} has {len(netlist.inputs)} inputs; vectors are searched "
                              f"for at most {MAX_INPUTS}")
    others = [bit for bit in netlist.inputs if bit != start]
    classes: dict[tuple, VectorClass] = {}
    excluded = reconvergent = 0
    for levels in itertools.product((0, 1), repeat=len(others)):
        vector = dict(zip(others, levels))
        state, side, edges = vector_state(netlist, kit_cells, stages, nets, start, vector)
        excluded += state == "masking"
        reconvergent += state == "reconvergent"
        if state not in SENSITISING:
            continue
        if side in classes:
            classes[side].count += 1
        else:
            classes[side] = VectorClass(vector, side, 1, edges)
    if not classes:
        raise ScanError(1045, f"{netlist.top}: no vector sensitises the path from {start} to {end} "
                              f"({excluded} excluded because a side input masks it), so it is a false path")
    return Sensitisation(start, end, nets, list(classes.values()), excluded, reconvergent)


def select_vectors(classes: list[VectorClass], sta_delay_ps: dict[str, list[float]],
                   limit: int = 16) -> dict[str, list[VectorClass]]:
    """At most limit classes per start edge, those of the greatest OpenSTA delay,
    ties and the result in the classes' own order."""
    if limit < 1:
        raise ScanError(1046, f"at least one class must be kept, not {limit}")
    kept = {}
    for edge in EDGES:
        delays = sta_delay_ps.get(edge)
        if delays is None or len(delays) != len(classes) or not all(map(math.isfinite, delays)):
            raise ScanError(1046, f"OpenSTA delays of the {edge} start must give one finite value "
                                  f"for each of the {len(classes)} classes")
        ranked = sorted(range(len(classes)), key=lambda index: (-delays[index], index))[:limit]
        kept[edge] = [classes[index] for index in sorted(ranked)]
    return kept


# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------
def read_constraints(sdc: Path) -> tuple[float, float]:
    """Input transition and output load of a design, in library units."""
    try:
        lines = Path(sdc).read_text().splitlines()
    except FileNotFoundError:
        raise ScanError(1048, f"missing constraints {sdc}") from None
    values = {}
    for number, line in enumerate(lines, 1):
        text = " ".join(line.split())
        if not text or text.startswith("#"):
            continue
        match = SDC_LINE.fullmatch(text)
        if not match or SDC_TARGETS[match[1]] != match[3]:
            raise ScanError(1049, f"{sdc}:{number}: unparsed constraint '{text}'")
        try:
            value = float(match[2])
        except ValueError:
            raise ScanError(1049, f"{sdc}:{number}: unparsed value '{match[2]}'") from None
        if not math.isfinite(value) or value <= 0 or match[1] in values:
            raise ScanError(1049, f"{sdc}:{number}: {match[1]} is repeated or not a positive value")
        values[match[1]] = value
    missing = [command for command in SDC_TARGETS if command not in values]
    if missing:
        raise ScanError(1049, f"{sdc}: {', '.join(missing)} missing")
    return values["set_input_transition"], values["set_load"]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def plain_name(name: str) -> str:
    return re.sub(r"\W", "_", name)


def distinct(names: dict[str, str], kind: str, top: str) -> dict[str, str]:
    """ngspice folds case, so two names that differ only in case, or in
    characters that a node name cannot hold, would meet in the deck."""
    seen = {}
    for item, name in names.items():
        if name.lower() in seen:
            raise ScanError(1051, f"{top}: {kind} {seen[name.lower()]} and {item} meet on deck name {name}")
        seen[name.lower()] = item
    return names


def node_names(netlist: Netlist) -> dict[str, str]:
    nets = set(netlist.inputs) | {netlist.net(port) for port in netlist.outputs}
    nets |= {net for instance in netlist.instances.values() for net in instance.pins.values()}
    return distinct({net: f"{NODE_PREFIX}n_{plain_name(net)}" for net in sorted(nets)}, "nets", netlist.top)


def vector_label(vector: dict[str, int]) -> str:
    return " ".join(f"{bit}={level}" for bit, level in vector.items()) or "(no other input)"


def deck_lines(netlist: Netlist, cells: dict, nodes: dict, start: str, start_edge: str, vector: dict,
               load: float) -> dict:
    """Stimulus, cell and load lines of the deck."""
    roles = {role: name for name, role in corners.kit_data()["supplies"].items()}
    rails = {roles["primary_power"]: "zz_vdd", roles["primary_ground"]: "zz_vss"}
    low, high = ("0", "{vdd}") if start_edge == "rise" else ("{vdd}", "0")
    stimulus = [f"V{nodes[start]:<14} {nodes[start]:<14} 0   pwl(0 {low} {{t1}} {low} {{t1+ramp}} {high})"]
    stimulus += [f"V{nodes[bit]:<14} {nodes[bit]:<14} 0   {'{vdd}' if level else '0'}"
                 for bit, level in vector.items()]
    names = distinct({name: f"X{NODE_PREFIX}{plain_name(name)}" for name in netlist.instances},
                     "instances", netlist.top)
    instances = []
    for name, instance in netlist.instances.items():
        ports = [rails.get(port) or nodes[instance.pins[port]] for port in cells[instance.cell]["ports"]]
        instances.append(f"{names[name]:<14} {' '.join(ports)}   {instance.cell}")
    capacitors = distinct({port: f"C{NODE_PREFIX}load_{plain_name(port)}" for port in netlist.outputs},
                          "output ports", netlist.top)
    loads = [f"{capacitors[port]:<14} {nodes[netlist.net(port)]:<14} 0   {load:g}" for port in netlist.outputs]
    return {"stimulus": "\n".join(stimulus), "cells": "\n".join(instances),
            "loads": "\n".join(loads)}


def thresholds(header: dict) -> dict:
    share = characterise.shares(header["thresholds"])
    for edge in EDGES:
        if share[f"input_threshold_pct_{edge}"] != share[f"output_threshold_pct_{edge}"]:
            raise ScanError(1050, f"input and output thresholds of the {edge} edge differ, so an inner "
                                  "node of a path has no one crossing")
    return share


def threshold_values(share: dict) -> dict:
    return {"output_rise": f"{share['output_threshold_pct_rise']:g}",
            "output_fall": f"{share['output_threshold_pct_fall']:g}",
            "lower_rise": f"{share['slew_lower_threshold_pct_rise']:g}",
            "upper_rise": f"{share['slew_upper_threshold_pct_rise']:g}",
            "lower_fall": f"{share['slew_lower_threshold_pct_fall']:g}",
            "upper_fall": f"{share['slew_upper_threshold_pct_fall']:g}"}


def path_deck(netlist: Netlist, kit_data: dict, corner: Corner, constraints: tuple[float, float],
              stages: list[tuple[str, str, str]], vector: dict[str, int], start_edge: str) -> Deck:
    """One transient of the path for one vector and one start edge."""
    cells, header = kit_data["cells"], kit_data["header"]
    if start_edge not in EDGES:
        raise ScanError(1058, f"start edge '{start_edge}' is neither rise nor fall")
    start, end, nets = path_nets(netlist, cells, stages)
    label = f"{netlist.top} path {start} to {end}, {start_edge} start at {corner.name}, vector {vector_label(vector)}"
    if set(vector) != set(netlist.inputs) - {start}:
        raise ScanError(1047, f"{label}: a vector gives a level to every input but {start}")
    state, _, edges = vector_state(netlist, cells, stages, nets, start, vector)
    if state not in SENSITISING:
        raise ScanError(1047, f"{label}: the vector does not sensitise the path ({state})")

    time_scale, load_scale = characterise.units(header)
    share = thresholds(header)
    ramp = constraints[0] * characterise.ramp_per_slew(time_scale, header["thresholds"]["slew_derate_from_library"],
                                                       share)
    load = constraints[1] * load_scale
    window = ramp + len(stages) * STAGE_S + SETTLE_S_PER_F * load / corner.vdd
    nodes = node_names(netlist)
    rises = [1 if edge == "rise" else 0 for edge in edges[start_edge]]
    values = {
        "design": netlist.top, "start": start, "start_edge": start_edge, "corner": corner.name,
        "vector": vector_label(vector), "models": kit_file("models"), "section": corner.section,
        "netlist": kit_file("netlist"), "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
        "ramp": f"{ramp:.6g}", "lead": f"{LEAD_S:g}", "window": f"{window:.6g}",
        "tolerance": f"{SETTLE_TOLERANCE:g}", "extensions": EXTENSIONS, "points_per_window": POINTS_PER_WINDOW,
        "steps_per_edge": STEPS_PER_EDGE, "nodes": " ".join(nodes[net] for net in nets),
        "rises": characterise.spare(map(str, rises)), **threshold_values(share),
        **deck_lines(netlist, cells, nodes, start, start_edge, vector, load),
    }
    context = {"label": label, "design": netlist.top, "start": start, "end": end, "start_edge": start_edge,
               "vector": dict(vector), "nets": nets, "edges": edges[start_edge], "vdd": corner.vdd,
               "share": share}
    return Deck(name=label, text=fill("path.sp", values), check=lambda measured: path_result(measured, context))


# ---------------------------------------------------------------------------
# Result
# ---------------------------------------------------------------------------
def measured_value(measured: dict, key: str, label: str) -> float:
    if key not in measured:
        raise ScanError(1052, f"{label}: missing measurement {key}")
    if not math.isfinite(measured[key]):
        raise ScanError(1052, f"{label}: {key} is not finite")
    return measured[key]


def node_levels(measured: dict, index: int, net: str, edge: str, context: dict) -> None:
    label, vdd = context["label"], context["vdd"]
    start, final = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    initial = measured_value(measured, f"point/{index}/0/0/initial", label)
    if abs(initial - start) > SETTLE_TOLERANCE * vdd:
        raise ScanError(1053, f"{label}: node {net} starts at {initial:.4g} V, not at {start:g} V")
    level = measured_value(measured, f"point/{index}/0/0/final", label)
    if abs(level - final) > SETTLE_TOLERANCE * vdd:
        raise ScanError(1054, f"{label}: node {net} has not settled at {final:g} V at the window's end "
                              f"({level:.4g} V after {measured.get('session/extension', 0):g} extensions)")


def node_crossing(measured: dict, index: int, net: str, edge: str, window: tuple, label: str) -> float:
    crossings = [measured_value(measured, f"point/{index}/0/0/cross_{level}", label) for level in ("lo", "mid", "hi")]
    if not all(window[0] < time < window[1] for time in crossings):
        raise ScanError(1055, f"{label}: node {net} crosses a threshold outside the window")
    if edge == "fall":
        crossings.reverse()
    if not crossings[0] <= crossings[1] <= crossings[2]:
        raise ScanError(1056, f"{label}: node {net} does not pass its thresholds in the {edge} order")
    return measured[f"point/{index}/0/0/cross_mid"]


def path_result(measured: dict, context: dict) -> dict:
    """Path delay, stage delays and window in ps from one deck's measurements.
    Every node's levels are judged before any crossing, because the deck
    measures no crossing when a node has not settled."""
    label = context["label"]
    t1, ramp, tstop = (measured_value(measured, f"session/{name}", label) for name in ("t1", "ramp", "tstop"))
    nodes = list(enumerate(zip(context["nets"], context["edges"])))
    for index, (net, edge) in nodes:
        node_levels(measured, index, net, edge, context)
    crossings = [node_crossing(measured, index, net, edge, (t1, tstop), label) for index, (net, edge) in nodes]
    share = context["share"]
    start = t1 + ramp * (share["input_threshold_pct_rise"] if context["start_edge"] == "rise"
                         else 1 - share["input_threshold_pct_fall"])
    return {"design": context["design"], "start": context["start"], "end": context["end"],
            "start_edge": context["start_edge"], "vector": context["vector"], "nets": context["nets"],
            "edges": list(context["edges"]), "path": (crossings[-1] - start) / PS,
            "stages": [(after - before) / PS for before, after in zip(crossings, crossings[1:])],
            "extensions": int(measured_value(measured, "session/extension", label)),
            "window": (tstop - t1) / PS}


def slowest(results: list[dict]) -> dict[str, int]:
    """Vector of the greatest transistor-level path delay, the first of equal ones."""
    if not results:
        raise ScanError(1057, "no path result to pick the slowest vector from")
    return max(results, key=lambda result: result["path"])["vector"]
