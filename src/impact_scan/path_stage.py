# ---------------------------------------------------------------------------
# path_stage.py   OpenSTA paths against transistor-level runs
# ---------------------------------------------------------------------------
from dataclasses import asdict, dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import capacitance, characterise, corners, kit, liberty, mapping, paths, runner, sta
from .compare import shown
from .corners import BUILD, ROOT, Corner
from .errors import ScanError
from .files import read_json

EDGES = ("rise", "fall")
STAGE_MISS = 0.05           # a stage off by more than this share is named
VECTOR_LIMIT = 16           # transistor-level vectors per start edge
SDF_TOLERANCE_PS = 0.01     # SDF against report: both are rounded, the SDF to 1e-6 ns
KIT = "kit"
STUDY_LIMITS = ROOT / "signoff" / "impact_scan.study.limits.toml"


# ---------------------------------------------------------------------------
# Libraries
# ---------------------------------------------------------------------------
def libraries(corner: Corner, cell_set: corners.CellSet, kit_data: dict, folder: Path) -> tuple[Path, dict]:
    """The written library, a copy of it under each capacitance definition, and
    the kit's library of the corner cut to the written cells."""
    name = corners.library_name(corner.name)
    written = cell_set.folder / corner.name / f"{name}.lib"
    tables = cell_set.folder / corner.name / f"{name}.tables.json"
    remedy = f"run `impact-scan lib --sets {cell_set.name} --corners {corner.name}` first"
    if not written.is_file():
        raise ScanError(1070, f"missing {written}; {remedy}")
    results = read_json(tables, 1070, remedy)
    found = {}
    for definition in capacitance.DEFINITIONS:
        cells = {cell: capacitance.written(result, definition) for cell, result in results.items()}
        found[definition] = liberty.write_library(corner, name, kit_data, cells, folder / definition)
    # the kit's library stands beside only where it ships one for the corner
    if corner.shipped:
        found[KIT] = sta.cut_library(kit_data["liberty"], list(results), folder / KIT / Path(kit_data["liberty"]).name)
    return written, found


def written_definition(written: Path, variants: dict) -> str:
    """The definition whose copy equals the written library."""
    text = written.read_text()
    same = [definition for definition in capacitance.DEFINITIONS if variants[definition].read_text() == text]
    if len(same) != 1:
        raise ScanError(1071, f"{written} equals {len(same)} of the capacitance definitions' copies, not one")
    return same[0]


# ---------------------------------------------------------------------------
# One design
# ---------------------------------------------------------------------------
@dataclass
class Timing:
    """What every OpenSTA run of one mapped design's path takes."""
    netlist: Path
    top: str
    sdc: Path
    start: str
    end: str
    through: list[str]

    def request(self, label: str, edge: str, case: dict | None = None) -> sta.Request:
        return sta.Request(label, self.start, edge, self.end, self.through, case or {})

    def run(self, library: Path, requests: list, folder: Path):
        return sta.run_sta(library, self.netlist, self.top, self.sdc, requests, folder)


def class_delays(library: Path, timing: Timing, classes: list, folder: Path) -> dict[str, list[float]]:
    """OpenSTA's path delay under case analysis for each class, per start edge."""
    requests = [timing.request(f"class{index}_{edge}", edge, item.vector)
                for edge in EDGES for index, item in enumerate(classes)]
    _, reports = timing.run(library, requests, folder)
    return {edge: [reports[f"class{index}_{edge}"].arrival_ps for index in range(len(classes))] for edge in EDGES}


def moving_pins(item: paths.VectorClass) -> list[str]:
    """Side pins of the path that the start edge also moves."""
    return [f"{instance}/{pin}" for instance, levels in item.side for pin, level in levels
            if isinstance(level, tuple)]


def transistor_paths(netlist, kit_data: dict, corner: Corner, constraints, stages, kept: dict,
                     workers: int | None) -> dict[str, dict]:
    """Every kept vector of each start edge simulated, and the slowest kept per edge."""
    decks = [(edge, paths.path_deck(netlist, kit_data, corner, constraints, stages, item.vector, edge))
             for edge in EDGES for item in kept[edge]]
    results = runner.run_all([deck for _, deck in decks], workers=workers)
    found = {}
    for edge in EDGES:
        runs = [result for (deck_edge, _), result in zip(decks, results) if deck_edge == edge]
        vector = paths.slowest(runs)
        found[edge] = {"slowest": next(run for run in runs if run["vector"] == vector),
                       "runs": [{"vector": run["vector"], "path_ps": run["path"]} for run in runs],
                       "moving": moving_pins(next(item for item in kept[edge] if item.vector == vector))}
    return found


def timed(library: Path, timing: Timing, vectors: dict, folder: Path) -> dict:
    """OpenSTA's path per start edge, with default groups and with case analysis,
    and the library's own worst path of the design."""
    requests = [request for edge in EDGES for request in
                (timing.request(f"default_{edge}", edge), timing.request(f"case_{edge}", edge, vectors[edge]))]
    library_worst, reports = timing.run(library, requests, folder)
    return {"worst": asdict(library_worst), **{label: asdict(path) for label, path in reports.items()}}


def time_design(design: Path, corner: Corner, written: Path, variants: dict, kit_data: dict, folder: Path,
                workers: int | None) -> dict:
    sdc = design.with_suffix(".sdc")
    constraints = paths.read_constraints(sdc)
    mapped = mapping.map_design(mapping.hashed_copy(written, folder / "map"), design, folder / "map")
    netlist = paths.read_netlist(mapped.netlist, kit_data["cells"])
    worst, _ = sta.run_sta(written, mapped.netlist, netlist.top, sdc, [], folder / "sta" / "worst")
    stages = [(stage.instance, stage.input_pin, stage.output_pin) for stage in worst.stages]
    found = paths.sensitise(netlist, kit_data["cells"], stages)
    timing = Timing(mapped.netlist, netlist.top, sdc, found.start, found.end, worst.through)

    delays = class_delays(written, timing, found.classes, folder / "sta" / "classes")
    kept = paths.select_vectors(found.classes, delays, VECTOR_LIMIT)
    transistor = transistor_paths(netlist, kit_data, corner, constraints, stages, kept, workers)
    vectors = {edge: transistor[edge]["slowest"]["vector"] for edge in EDGES}
    libraries_timed = {label: timed(library, timing, vectors, folder / "sta" / label)
                       for label, library in variants.items()}
    sdf = sdf_check(written, mapped.netlist, netlist.top, sdc, worst, kit_data["header"], folder / "sdf")
    return {"design": design.name, "top": netlist.top, "cells": mapped.cells, "start": found.start,
            "end": found.end, "worst": asdict(worst), "classes": len(found.classes),
            "vectors": sum(item.count for item in found.classes), "reconvergent": found.reconvergent,
            "masking": found.excluded,
            "simulated": {edge: len(kept[edge]) for edge in EDGES}, "transistor": transistor,
            "libraries": libraries_timed, "sdf": sdf}


def sdf_check(written: Path, netlist: Path, top: str, sdc: Path, worst: sta.Path, header: dict,
              folder: Path) -> dict:
    """The SDF round trip, and the SDF's delay of the worst path's first stage
    against OpenSTA's report of that stage. The SDF holds one delay per arc,
    taken at the worst slew that reaches its input, so the stage is the one
    that an input port drives, whose slew is the port's own."""
    sdf = sta.sdf_round_trip(written, netlist, top, sdc, folder)
    stage = worst.stages[0]
    sdf_ps = sta.sdf_stage_ps(sta.read_sdf(sdf.read_text()), stage, characterise.units(header)[0] * 1e12)
    if abs(sdf_ps - stage.delay_ps) > SDF_TOLERANCE_PS:
        raise ScanError(1076, f"the SDF gives {stage.instance} {stage.input_pin}-{stage.output_pin} "
                              f"{sdf_ps:.3f} ps where OpenSTA reports {stage.delay_ps:.3f} ps")
    return {"file": str(sdf), "instance": stage.instance, "arc": f"{stage.input_pin}-{stage.output_pin}",
            "edge": stage.output_edge, "sdf_ps": sdf_ps, "sta_ps": stage.delay_ps}


# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------
def error_pct(timed_ps: float, transistor_ps: float) -> float:
    if transistor_ps <= 0:
        raise ScanError(1072, f"transistor-level path delay {transistor_ps:g} ps is not positive")
    return (timed_ps - transistor_ps) / transistor_ps * 100


def stage_errors(path: dict, transistor: dict) -> list[dict]:
    """Each stage of an OpenSTA path against the same stage at transistor level."""
    stages = path["stages"]
    if len(stages) != len(transistor["stages"]):
        raise ScanError(1073, f"OpenSTA's path has {len(stages)} stages and the transistor-level path "
                              f"{len(transistor['stages'])}")
    return [{"instance": stage["instance"], "cell": stage["cell"], "arc": f"{stage['input_pin']}-{stage['output_pin']}",
             "edges": f"{stage['input_edge']}/{stage['output_edge']}", "timed_ps": stage["delay_ps"],
             "transistor_ps": own, "error_pct": error_pct(stage["delay_ps"], own)}
            for stage, own in zip(stages, transistor["stages"])]


def figures(design: dict) -> list[dict]:
    """Path and stage errors of every library and mode, per start edge."""
    rows = []
    for edge in EDGES:
        transistor = design["transistor"][edge]["slowest"]
        for label, reports in design["libraries"].items():
            for mode in ("default", "case"):
                path = reports[f"{mode}_{edge}"]
                stages = stage_errors(path, transistor)
                rows.append({"set": design["set"], "design": design["design"], "edge": edge, "library": label,
                             "mode": mode,
                             "timed_ps": path["arrival_ps"], "transistor_ps": transistor["path"],
                             "error_pct": error_pct(path["arrival_ps"], transistor["path"]), "stages": stages,
                             "misses": [stage for stage in stages if abs(stage["error_pct"]) > STAGE_MISS * 100]})
    return rows


def ranking(rows: list[dict]) -> list[dict]:
    """Each capacitance definition's greatest and mean error magnitude under
    case analysis, least greatest first."""
    found = []
    for definition in capacitance.DEFINITIONS:
        errors = [abs(row["error_pct"]) for row in rows if row["library"] == definition and row["mode"] == "case"]
        if not errors:
            raise ScanError(1074, f"no path was timed with the {definition} capacitance")
        found.append({"definition": definition, "worst_pct": max(errors), "mean_pct": sum(errors) / len(errors)})
    return sorted(found, key=lambda entry: (entry["worst_pct"], entry["mean_pct"]))


def pin_capacitances(tables: Path, kit_library: Path, load_scale: float) -> list[dict]:
    """Rise and fall capacitance of every input pin in fF under each definition
    and in the kit's library."""
    kit_cells = parse_liberty(kit_library.read_text())
    found = []
    for cell, result in read_json(tables, 1070, "rerun the lib stage").items():
        kit_cell = kit_cells.get_group("cell", cell)
        for pin, definitions in result["input_capacitance"].items():
            kit_pin = kit_cell.get_group("pin", pin)
            entry = {"cell": cell, "pin": pin,
                     KIT: tuple(float(kit_pin[f"{edge}_capacitance"]) * load_scale / 1e-15 for edge in EDGES)}
            for definition in capacitance.DEFINITIONS:
                entry[definition] = tuple(definitions[definition][edge] * load_scale / 1e-15 for edge in EDGES)
            found.append(entry)
    return found


def accepted(ranked: list[dict], refused: dict[str, str]) -> dict:
    """The best-ranked definition that signoff's capacitance check did not refuse."""
    unknown = sorted(set(refused) - set(capacitance.DEFINITIONS))
    if unknown:
        raise ScanError(1075, f"refused capacitance definitions {unknown} are not defined")
    for entry in ranked:
        if entry["definition"] not in refused:
            return entry
    raise ScanError(1075, "signoff's capacitance check refused every capacitance definition")


# ---------------------------------------------------------------------------
# Stage
# ---------------------------------------------------------------------------
def run_set(corner: Corner, set_name: str, designs: list[Path], kit_data: dict, workers: int | None) -> dict:
    cell_set = corners.cell_set(set_name)
    folder = BUILD / "paths" / corner.name / cell_set.name
    written, variants = libraries(corner, cell_set, kit_data, folder / "libraries")
    results = [{"set": cell_set.name, **time_design(design, corner, written, variants, kit_data,
                                                    folder / design.stem, workers)}
               for design in designs]
    load_scale = characterise.units(kit_data["header"])[1]
    pins = pin_capacitances(written.with_suffix(".tables.json"), variants[KIT], load_scale) if KIT in variants else []
    return {"library": shown(written), "definition": written_definition(written, variants), "designs": results,
            "pins": pins}


def run(corner_name: str, set_names: list[str], designs: list[Path], workers: int | None = None) -> dict:
    """Every design on the written library of each cell set, and the
    capacitance definitions ranked over all of them."""
    corner = corners.corner(corner_name)
    kit_data = kit.load_kit(corner.name)
    sets = {name: run_set(corner, name, designs, kit_data, workers) for name in set_names}
    definitions = {entry["definition"] for entry in sets.values()}
    if len(definitions) != 1:
        raise ScanError(1071, f"the written libraries hold different capacitance definitions {sorted(definitions)}")
    results = [design for entry in sets.values() for design in entry["designs"]]
    rows = [row for design in results for row in figures(design)]
    pins = {}
    for entry in sets.values():
        for pin in entry["pins"]:
            pins.setdefault((pin["cell"], pin["pin"]), pin)
    refused = corners.library_data().get("refused_capacitance", {})
    ranked = ranking(rows)
    return {"corner": corner.name, "sets": set_names, "libraries": {name: entry["library"] for name, entry in sets.items()},
            "definition": definitions.pop(), "designs": results, "rows": rows, "ranking": ranked,
            "refused": refused, "accepted": accepted(ranked, refused)["definition"], "pins": list(pins.values()),
            "kit": corner.shipped}


# ---------------------------------------------------------------------------
# Figure
# ---------------------------------------------------------------------------
def written_rows(stage: dict) -> list[dict]:
    """Paths of the written library with its default groups."""
    return [row for row in stage["rows"] if row["library"] == stage["definition"] and row["mode"] == "default"]


def worst_path_error(stage: dict, designs: list[str] | None = None) -> dict:
    """OpenSTA's worst path on the written library, with its default groups,
    against the transistor-level path: the row of greatest error magnitude,
    over the designs named or over every design."""
    rows = [row for row in written_rows(stage) if designs is None or row["design"] in designs]
    if not rows:
        raise ScanError(1077, "no path was timed on the written library")
    return max(rows, key=lambda row: abs(row["error_pct"]))


def path_misses(error_pct_value: float, bound_pct: float) -> bool:
    return abs(error_pct_value) > bound_pct


def path_key(row: dict, corner: str) -> str:
    """A path's item on the pending list: DESIGN/SET/CORNER/EDGE."""
    return f"{Path(row['design']).stem}/{row['set']}/{corner}/{row['edge']}"


def judge_paths(stages: list[dict], listed: set[str], bound_pct: float) -> dict:
    """Every path of the written libraries with their default groups against
    the bound. A listed path must still miss, and the figure is the greatest
    error magnitude over the paths that are not listed."""
    paths = {}
    for stage in stages:
        for row in written_rows(stage):
            paths[path_key(row, stage["corner"])] = row
    problems = [f"{key} is listed but was not timed" for key in sorted(listed - set(paths))]
    problems += [f"{key} is listed but lies within {bound_pct:g} % ({paths[key]['error_pct']:+.1f} %)"
                 for key in sorted(listed & set(paths)) if not path_misses(paths[key]["error_pct"], bound_pct)]
    if problems:
        raise ScanError(1079, "the timed paths and the pending list disagree:\n  " + "\n  ".join(problems))
    judged = [key for key in paths if key not in listed]
    if not judged:
        raise ScanError(1079, "every timed path is listed, so the figure would be taken over none")
    worst = max(judged, key=lambda key: abs(paths[key]["error_pct"]))
    return {"paths": paths, "judged": judged, "listed": sorted(listed), "worst": worst,
            "worst_pct": abs(paths[worst]["error_pct"]),
            "misses": [key for key in judged if path_misses(paths[key]["error_pct"], bound_pct)]}


def listed_paths(rows: list, set_name: str) -> set[str]:
    """Items of the pending list's path rows for one cell set."""
    found = set()
    for row in rows:
        configuration, check, item = row.parts
        fields = item.split("/")
        if (configuration, check) != ("study", "path"):
            continue
        if len(fields) != 4 or fields[3] not in EDGES or "*" in item:
            raise ScanError(1079, f"pending row {row.key} names no DESIGN/SET/CORNER/EDGE of a timed path")
        if fields[1] == set_name:
            found.add(item)
    return found


def timed_paths() -> tuple[list[str], list[Path], dict]:
    """Corners and designs that the path stage times, and the locked row's
    corner and design names, which lie among them."""
    data = corners.library_data()
    try:
        entry, locked = data["timed_paths"], data["timed_path"]
        names, designs = list(entry["corners"]), [Path(name) for name in entry["designs"]]
        locked_corner, locked_designs = locked["corner"], [Path(name) for name in locked["designs"]]
    except (KeyError, TypeError) as error:
        raise ScanError(1078, f"data/library.toml gives no corners and designs of the timed paths ({error})") from None
    for name in names:
        corners.corner(name)
    if locked_corner not in names or not set(locked_designs) <= set(designs):
        raise ScanError(1078, f"the locked row's path ({locked_corner}) is not among the timed paths")
    return names, designs, {"corner": locked_corner, "designs": [design.name for design in locked_designs]}


def timed_path_bound(limits: Path = STUDY_LIMITS) -> float:
    """The locked bound of the row timed_path, in per cent."""
    for entry in corners.read_toml(limits).get("spec", []):
        if entry.get("name") == "timed_path":
            try:
                return float(entry["max"])
            except (KeyError, TypeError, ValueError):
                break
    raise ScanError(1078, f"{limits} holds no bound of the row timed_path")
