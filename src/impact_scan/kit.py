# ---------------------------------------------------------------------------
# kit.py   Header, grids, pins and areas read from the kit
# ---------------------------------------------------------------------------
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from .corners import BUILD, Corner, kit_data, kit_file
from .errors import ScanError
from .files import read_json, write_json

# Header attributes that the written library sets itself or leaves out.
# Wire-load models are kit tables, so they are not carried over.
OWN_HEADER = {"comment", "date", "revision", "nom_voltage", "nom_temperature", "nom_process",
              "default_operating_conditions", "default_wire_load", "default_wire_load_mode",
              "default_wire_load_selection", "default_wire_load_area",
              "default_wire_load_capacitance", "default_wire_load_resistance"}
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
NODE_PREFIX = "zz_"


# ---------------------------------------------------------------------------
# Attribute values
# ---------------------------------------------------------------------------
def encode(value):
    """Keep an attribute value with the way it is written."""
    if isinstance(value, EscapedString):
        return {"string": str(value.value)}
    if isinstance(value, WithUnit):
        return {"unit": [value.value, value.unit]}
    if isinstance(value, bool):
        return {"word": str(value).lower()}
    if isinstance(value, (int, float)):
        return {"number": value}
    if isinstance(value, list):
        return {"list": [encode(item) for item in value]}
    return {"word": str(value)}


def plain(encoded):
    kind, value = next(iter(encoded.items()))
    if kind == "list":
        return [plain(item) for item in value]
    return value


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
def read_text(path: Path) -> str:
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ScanError(110, f"missing kit file {path}") from None


def read_liberty(path: Path):
    text = read_text(path)
    try:
        return parse_liberty(text)
    except Exception as error:
        raise ScanError(111, f"cannot parse kit Liberty {path}: {type(error).__name__}") from None


def lef_areas(path: Path) -> dict[str, float]:
    areas = {}
    macro = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            match = re.fullmatch(r"SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", line.strip())
            if not match:
                raise ScanError(112, f"{path}:{number}: unreadable SIZE line")
            areas[macro] = float(match[1]) * float(match[2])
    if not areas:
        raise ScanError(112, f"{path}: no MACRO with a SIZE")
    return areas


def subckt_ports(path: Path) -> dict[str, dict]:
    cells = {}
    name = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 3:
                raise ScanError(113, f"{path}:{number}: .subckt line without ports")
            name = words[1]
            cells[name] = {"ports": words[2:], "nets": set(words[2:])}
        elif keyword == ".ends":
            name = None
        elif name and words[0][0] in "XxMm":
            cells[name]["nets"].update(word for word in words[1:5] if "=" not in word)
    if not cells:
        raise ScanError(113, f"{path}: no .subckt")
    return cells


# ---------------------------------------------------------------------------
# Liberty contents
# ---------------------------------------------------------------------------
def header(library) -> dict:
    attributes = []
    for attribute in library.attributes:
        if attribute.name not in OWN_HEADER:
            attributes.append([attribute.name, encode(attribute.value)])
    names = {name for name, _ in attributes}
    missing = [name for name in THRESHOLDS + ("time_unit", "capacitive_load_unit") if name not in names]
    if missing:
        raise ScanError(114, f"kit Liberty header lacks {', '.join(missing)}")
    templates = []
    for group in library.get_groups("lu_table_template"):
        variables = {attribute.name: plain(encode(attribute.value)) for attribute in group.attributes
                     if attribute.name.startswith("variable_")}
        indices = {key: group.get_array(key)[0].tolist() for key in ("index_1", "index_2") if key in group}
        templates.append({"name": str(group.args[0]), "variables": variables, "indices": indices})
    thresholds = {name: float(plain(value)) for name, value in attributes if name in THRESHOLDS}
    return {"attributes": attributes, "templates": templates, "thresholds": thresholds}


def cell_grids(cell) -> dict:
    """Index grids of each output pin, per timing type and table."""
    grids = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            timing_type = str(timing.get("timing_type", "combinational"))
            for table in TABLES:
                if not timing.get_groups(table):
                    continue
                group = timing.get_group(table)
                grid = {"template": str(group.args[0]),
                        "index_1": group.get_array("index_1")[0].tolist(),
                        "index_2": group.get_array("index_2")[0].tolist()}
                key = grids.setdefault(str(pin.args[0]), {}).setdefault(timing_type, {})
                if table in key and key[table] != grid:
                    raise ScanError(115, f"{cell.args[0]} pin {pin.args[0]}: {timing_type} {table} "
                                         "grids differ between timing groups")
                key[table] = grid
    return grids


def cell_pins(cell) -> dict:
    pins = {}
    for pin in cell.get_groups("pin"):
        entry = {"direction": str(pin.get("direction")).strip('"')}
        for key in ("function", "three_state"):
            if key in pin:
                entry[key] = str(plain(encode(pin[key])))
        if "three_state" in entry:
            # the kit's index of a three-state output holds these, so they are read
            # to recover its external loads
            try:
                entry["kit_capacitance"] = {edge: float(pin[f"{edge}_capacitance"]) for edge in ("rise", "fall")}
            except (KeyError, TypeError, ValueError):
                raise ScanError(123, f"{cell.args[0]} pin {pin.args[0]}: three-state output without "
                                     "rise_capacitance and fall_capacitance") from None
        pins[str(pin.args[0])] = entry
    return pins


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------
def header_corner(corner: Corner) -> str:
    """The shipped corner whose Liberty gives this corner's header and grids."""
    if corner.shipped:
        return corner.name
    source = kit_data().get("header_from", {}).get(corner.name)
    if not source:
        raise ScanError(116, f"corner {corner.name} has no shipped Liberty, and data/kit.toml names none "
                             "to take its header from")
    return source


def read_kit(corner: Corner, cells: list[str], kit: str | None = None) -> dict:
    source = header_corner(corner)
    liberty_path = kit_file("liberty", kit, corner=source)
    library = read_liberty(liberty_path)
    areas = lef_areas(kit_file("lef", kit))
    netlist = subckt_ports(kit_file("netlist", kit))

    result = {"kit": kit or kit_data()["kit"], "corner": corner.__dict__, "header_from": source,
              "liberty": str(liberty_path), "header": header(library), "cells": {}}
    for name in cells:
        found = library.get_groups("cell", name)
        if not found:
            raise ScanError(117, f"cell {name} is not in {liberty_path}")
        if name not in areas:
            raise ScanError(118, f"cell {name} has no SIZE in the LEF")
        if name not in netlist:
            raise ScanError(119, f"cell {name} has no .subckt in the netlist")
        clash = sorted(net for net in netlist[name]["nets"] if net.lower().startswith(NODE_PREFIX))
        if clash:
            raise ScanError(120, f"cell {name} has nets {clash} with the generated prefix {NODE_PREFIX}")
        cell = found[0]
        pins = cell_pins(cell)
        ports = netlist[name]["ports"]
        signal_ports = [port for port in ports if port not in kit_data()["supplies"]]
        if sorted(signal_ports) != sorted(pins):
            raise ScanError(121, f"cell {name}: netlist ports {signal_ports} differ from Liberty pins {sorted(pins)}")
        result["cells"][name] = {"area": round(areas[name], 6), "ports": ports,
                                 "pins": pins, "grids": cell_grids(cell)}
    return result


def kit_path(corner_name: str) -> Path:
    return BUILD / "kit" / f"{corner_name}.json"


def write_kit(data: dict, path: Path) -> None:
    write_json(path, data)


def load_kit(corner_name: str, path: Path | None = None) -> dict:
    return read_json(path or kit_path(corner_name), 122, f"run 'impact-scan kit --corner {corner_name}'")
