# ---------------------------------------------------------------------------
# stages.py   Channel-connected stages along an arc's path
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from .corners import kit_file
from .errors import ScanError
from .kit import read_text

SUPPLIES = {"VDD": 1, "VSS": 0}


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str       # nmos or pmos


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def device_kind(model: str, label: str) -> str:
    model = model.lower()
    if "nmos" in model:
        return "nmos"
    if "pmos" in model:
        return "pmos"
    raise ScanError(1250, f"{label}: model {model} is neither an nmos nor a pmos")


def read_cells(path: Path) -> dict[str, dict]:
    """Ports and device lines of every .subckt of a netlist."""
    cells, name = {}, None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "lines": []}
        elif keyword == ".ends":
            name = None
        elif name:
            cells[name]["lines"].append((number, words))
    return cells


def device(words: list[str], label: str) -> Device:
    nodes = [word for word in words[1:] if "=" not in word]
    if words[0][0] not in "XxMm" or len(nodes) != 5:
        raise ScanError(1250, f"{label}: a transistor needs drain, gate, source, bulk and model")
    drain, gate, source, _, model = nodes
    return Device(words[0], drain, gate, source, device_kind(model, label))


def cell_devices(cell: str, path: Path | None = None, cells: dict | None = None) -> dict:
    """Ports and transistors of one cell, from the netlist or its cells already read."""
    path = path or kit_file("netlist")
    cells = read_cells(path) if cells is None else cells
    if cell not in cells:
        raise ScanError(1251, f"cell {cell} has no .subckt in the netlist")
    missing = [supply for supply in SUPPLIES if supply not in cells[cell]["ports"]]
    if missing:
        raise ScanError(1251, f"cell {cell} has no supply port {missing}")
    devices = [device(words, f"{path}:{number}") for number, words in cells[cell]["lines"]]
    if not devices:
        raise ScanError(1251, f"cell {cell} holds no transistor")
    return {"ports": cells[cell]["ports"], "devices": devices}


# ---------------------------------------------------------------------------
# Channel-connected stages
# ---------------------------------------------------------------------------
def stages_of(devices: list[Device]) -> list[frozenset[str]]:
    """Nets joined by source and drain, the supplies apart, one set a stage."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        ends = [net for net in (device.drain, device.source) if net not in SUPPLIES]
        for net in ends:
            root(net)
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])
    groups = {}
    for net in parent:
        groups.setdefault(root(net), set()).add(net)
    return sorted((frozenset(group) for group in groups.values()), key=sorted)


def conducts(device: Device, levels: dict[str, int | None]) -> bool:
    gate = levels.get(device.gate)
    return gate == (1 if device.kind == "nmos" else 0)


def reaches(net: str, rail: str, devices: list[Device], levels: dict) -> bool:
    """A path of conducting devices from net to the rail."""
    seen, front = {net}, [net]
    while front:
        here = front.pop()
        for device in devices:
            if not conducts(device, levels) or here not in (device.drain, device.source):
                continue
            other = device.source if here == device.drain else device.drain
            if other == rail:
                return True
            if other not in SUPPLIES and other not in seen:
                seen.add(other)
                front.append(other)
    return False


def evaluate(cell: dict, inputs: dict[str, int], label: str) -> dict[str, int | None]:
    """Switch-level levels of every net: 1 or 0 where one rail alone is
    reached, None where neither or both are."""
    devices = cell["devices"]
    groups = stages_of(devices)
    levels = {**SUPPLIES, **inputs}
    # a stage settles once every stage before it has, so the count of stages
    # bounds the rounds of a cell without feedback
    for _ in range(len(groups) + 1):
        changed = False
        for group in groups:
            for net in group:
                up, down = reaches(net, "VDD", devices, levels), reaches(net, "VSS", devices, levels)
                level = 1 if up and not down else 0 if down and not up else None
                if levels.get(net) != level and net not in inputs:
                    levels[net] = level
                    changed = True
        if not changed:
            return levels
    raise ScanError(1252, f"{label}: the cell's levels do not settle")


def stage_count(cell: dict, pin: str, side: dict[str, int], output: str, label: str) -> int:
    """Stages on the longest path of nets that follow pin under side, from
    pin to output."""
    low = evaluate(cell, {**side, pin: 0}, label)
    high = evaluate(cell, {**side, pin: 1}, label)
    if None in (low.get(output), high.get(output)) or low[output] == high[output]:
        raise ScanError(1253, f"{label}: {output} does not follow {pin} at switch level")
    moving = {net for net in low if low[net] != high.get(net)}
    groups = stages_of(cell["devices"])
    depth = {pin: 0}
    for _ in range(len(groups)):
        for group in groups:
            gates = {device.gate for device in cell["devices"] if device.drain in group or device.source in group}
            before = [depth[net] for net in gates & moving if net in depth]
            if not before:
                continue
            for net in group & moving:
                depth[net] = max(depth.get(net, 0), 1 + max(before))
    if output not in depth:
        raise ScanError(1253, f"{label}: no path of moving nets leads from {pin} to {output}")
    return depth[output]


def terms(stages: int) -> int:
    """Terms of the stored fit: one for a one-stage path, two otherwise."""
    return 1 if stages == 1 else 2


def arc_stages(arcs: dict, path: Path | None = None) -> dict[str, int]:
    """Stage count of each swept arc (cell/pin/side), read from the netlist."""
    path = path or kit_file("netlist")
    netlist = read_cells(path)
    found, counted = {}, {}
    for name, arc in arcs.items():
        key = (arc["cell"], arc["pin"], tuple(sorted(arc["side"].items())))
        if key not in counted:
            cell = cell_devices(arc["cell"], path, netlist)
            output = [port for port in cell["ports"] if port not in SUPPLIES and port != arc["pin"]
                      and port not in arc["side"]]
            if len(output) != 1:
                raise ScanError(1253, f"{arc['cell']}: ports {output} leave no single output")
            counted[key] = stage_count(cell, arc["pin"], arc["side"], output[0], name)
        found[name] = counted[key]
    return found
