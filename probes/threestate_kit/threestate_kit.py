#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# threestate_kit.py   Three-state definitions against the kit's tables
# ---------------------------------------------------------------------------
import argparse
import datetime
import math
import statistics
import sys
from pathlib import Path

from impact_scan import arcs, compare, corners, kit, runner, spice, threestate
from impact_scan.characterise import deck_setup
from impact_scan.errors import ScanError
from impact_scan.files import read_json, write_json
from impact_scan.spice import Deck, fill

CELL    = "sg13g2_ebufn_2"
CORNER  = "typ_1p20V_25C"
OUTPUT  = "Z"
FOLDER  = corners.BUILD / "probes" / "threestate_kit"
RESULTS = FOLDER / "results.json"
REPORT  = Path(__file__).with_name("report.md")

GROUPS = {"enable": threestate.ENABLE[0], "disable": threestate.DISABLE[0]}

# Each variant changes one value of the project's own deck. The written
# definitions are the first of each arc and edge.
VARIANTS = (
    ("enable",  "fall", "written",     "Z crosses 50 % of the supply",             {}),
    ("enable",  "fall", "crossing_20", "Z crosses 20 % of the supply",             {"output_fall": "0.2"}),
    ("enable",  "rise", "written",     "Z crosses 50 % of the supply",             {}),
    ("disable", "fall", "written",     "Z held at half the supply",                {}),
    ("disable", "fall", "hold_0v",     "Z held at 0 V",                            {"hold": "0"}),
    ("disable", "rise", "written",     "Z held at half the supply",                {}),
    ("disable", "rise", "hold_vdd",    "Z held at VDD",                            {"hold": "1"}),
)
POINT_KEYS = ("slew_ns", "load_pf", "own_ps", "kit_ps")
FALL_KEYS  = ("slew_ns", "load_pf", "combinational_delay_ps", "combinational_transition_ps",
              "three_state_enable_delay_ps", "three_state_enable_transition_ps")


# ---------------------------------------------------------------------------
# Kit tables
# ---------------------------------------------------------------------------
def picked(count: int) -> list[int]:
    return sorted({0, count // 2, count - 1})


def kit_library(corner_name: str) -> tuple[object, float]:
    """The kit's Liberty of the corner and its time unit in ps."""
    library = kit.read_liberty(corners.kit_file("liberty", corner=corner_name))
    return library, compare.time_scale_ps(library, f"kit Liberty at {corner_name}")


def kit_group(library, related: str, timing_type: str):
    groups = compare.default_groups(library, CELL, {timing_type})
    if (OUTPUT, related, timing_type) not in groups:
        raise ScanError(960, f"the kit has no {timing_type} group of {related} to {OUTPUT} in {CELL}")
    return groups[OUTPUT, related, timing_type]


def kit_tables(library, scale: float) -> dict:
    """The kit's enable and disable tables of the cell, per arc and edge, at its
    first, middle and last slew and load, in ps."""
    tables = {}
    for arc, timing_type in GROUPS.items():
        group = kit_group(library, "TE_B", timing_type)
        for edge in ("rise", "fall"):
            slews, loads, values = compare.table_of(group, f"cell_{edge}", f"kit {CELL} {timing_type}")
            rows, columns = picked(len(slews)), picked(len(loads))
            tables[arc, edge] = {"slews": [slews[i] for i in rows], "loads": [loads[j] for j in columns],
                                 "values": [[values[i][j] * scale for j in columns] for i in rows]}
    return tables


def kit_falls(library, scale: float) -> dict:
    """The kit's data fall (A to Z) and enable fall at the first slew and the
    last load, where both are driven by the same pull-down."""
    found = {}
    for related, timing_type in (("A", "combinational"), ("TE_B", GROUPS["enable"])):
        group = kit_group(library, related, timing_type)
        for kind, name in (("cell_fall", "delay"), ("fall_transition", "transition")):
            slews, loads, values = compare.table_of(group, kind, f"kit {CELL} {related}-{OUTPUT}")
            found[f"{timing_type}_{name}_ps"] = values[0][-1] * scale
            found["slew_ns"], found["load_pf"] = slews[0], loads[-1]
    return found


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def variant_deck(kit_data: dict, cell_arcs: dict, corner, arc: str, edge: str, changes: dict,
                 slews: list, loads: list) -> Deck:
    """The project's enable or disable deck cut to one edge, with one value changed."""
    timing_type = GROUPS[arc]
    cut = threestate.one_state(cell_arcs, timing_type, edge)
    cell = kit_data["cells"][CELL]
    grid = (slews, loads if arc == "enable" else [0.0])
    values, context = deck_setup(CELL, cell, cut, corner, kit_data["header"], grid, (timing_type,))
    if arc == "enable":
        values = threestate.edge_values(values, context)
        template, reduce = "enable.sp", threestate.reduce_enable
    else:
        values = threestate.disable_values(values, context, "i(Vzz_hold)", "all")
        template, reduce = "disable.sp", threestate.reduce_disable
    unknown = [name for name in changes if name not in values]
    if unknown:
        raise ScanError(961, f"variant changes {unknown}, which the {template} deck does not take")
    values.update(changes)
    return Deck(name=f"{CELL} {arc} {edge} {changes or 'written'} at {corner.name}",
                text=fill(template, values), check=lambda measured: reduce(measured, context))


def run(workers: int | None) -> Path:
    corner = corners.corner(CORNER)
    kit_data = kit.read_kit(corner, [CELL])
    cell_arcs = arcs.build_arcs(kit_data)[CELL]
    z_capacitance = kit_data["cells"][CELL]["pins"][OUTPUT]["kit_capacitance"]
    library, scale = kit_library(CORNER)
    tables = kit_tables(library, scale)

    decks, plans = [], []
    for arc, edge, name, about, changes in VARIANTS:
        table = tables[arc, edge]
        # the kit's index holds Z's own capacitance, so the deck takes the external load
        loads = [float(f"{load - z_capacitance[edge]:.5g}") for load in table["loads"]]
        decks.append(variant_deck(kit_data, cell_arcs, corner, arc, edge, changes, table["slews"], loads))
        plans.append((arc, edge, name, about, table))
    spice.CACHE = FOLDER / "cache"
    spice.RUNS = FOLDER / "runs"
    sessions = runner.run_all(decks, workers=workers)

    # the decks' tables are in the kit header's time unit, that of the kit's Liberty
    results = []
    for (arc, edge, name, about, table), session in zip(plans, sessions):
        own_table = session["states"][0]["tables"][f"cell_{edge}"]
        points = []
        for i, slew in enumerate(table["slews"]):
            for j, load in enumerate(table["loads"]):
                value = own_table[i][j if arc == "enable" else 0] * scale
                points.append({"slew_ns": slew, "load_pf": load, "own_ps": value, "kit_ps": table["values"][i][j]})
        results.append({"arc": arc, "edge": edge, "variant": name, "about": about, "points": points})
    return write_json(RESULTS, {"cell": CELL, "corner": CORNER, "ngspice": spice.ngspice_version(),
                                "commit": compare.project_commit(),
                                "made": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
                                "kit_falls": kit_falls(library, scale), "tables": results})


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def finite(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def read_results(path: Path) -> dict:
    data = read_json(path, 962, "run the probe with 'run' first")
    where = str(path)
    if not isinstance(data, dict) or not isinstance(data.get("tables"), list) or not data["tables"]:
        raise ScanError(963, f"{where} holds no tables")
    for key in ("cell", "corner", "ngspice", "commit", "made"):
        if not isinstance(data.get(key), str):
            raise ScanError(963, f"{where} has no {key}")
    falls = data.get("kit_falls")
    if not isinstance(falls, dict) or not all(finite(falls.get(key)) for key in FALL_KEYS):
        raise ScanError(963, f"{where} lacks a finite value of the kit's falls")
    for number, table in enumerate(data["tables"]):
        label = f"{where} table {number}"
        if not all(isinstance(table.get(key), str) for key in ("arc", "edge", "variant", "about")):
            raise ScanError(963, f"{label} lacks its arc, edge, variant or description")
        if table["edge"] not in ("rise", "fall") or table["arc"] not in GROUPS:
            raise ScanError(963, f"{label}: unknown arc {table['arc']!r} or edge {table['edge']!r}")
        points = table.get("points")
        if not isinstance(points, list) or not points:
            raise ScanError(964, f"{label} holds no points")
        for point in points:
            for key in POINT_KEYS:
                if not isinstance(point, dict) or not finite(point.get(key)):
                    raise ScanError(964, f"{label}: point {point!r} has no finite {key}")
            if point["kit_ps"] == 0:
                raise ScanError(964, f"{label}: the kit's value is zero at {point['slew_ns']:g} ns, "
                                     f"{point['load_pf']:g} pF, so no relative error exists")
    return data


def error_pct(point: dict) -> float:
    return (point["own_ps"] - point["kit_ps"]) / abs(point["kit_ps"]) * 100


def summary(points: list[dict]) -> tuple[float, float, dict]:
    """Median magnitude, signed median and the worst point of the kit error."""
    errors = [error_pct(point) for point in points]
    worst = max(points, key=lambda point: abs(error_pct(point)))
    return statistics.median(abs(error) for error in errors), statistics.median(errors), worst


def point_key(point: dict) -> tuple[float, float]:
    return point["slew_ns"], point["load_pf"]


def points_table(tables: list[dict]) -> list[str]:
    """One row per point of an arc and edge, with every variant's value and error."""
    kit = {point_key(point): point["kit_ps"] for point in tables[0]["points"]}
    header = "| Slew (ns) | Load (pF) | Kit | " + " | ".join(f"{table['variant']} | %" for table in tables) + " |"
    lines = [header, "|---" * (3 + 2 * len(tables)) + "|"]
    for table in tables:
        if len(table["points"]) != len(kit):
            raise ScanError(965, f"{table['arc']} {table['edge']} {table['variant']} holds {len(table['points'])} "
                                 f"points, the written definition {len(kit)}")
    for key, kit_ps in kit.items():
        cells = []
        for table in tables:
            found = [point for point in table["points"] if point_key(point) == key]
            if len(found) != 1 or found[0]["kit_ps"] != kit_ps:
                raise ScanError(965, f"{table['arc']} {table['edge']} {table['variant']}: the point at "
                                     f"{key[0]:g} ns, {key[1]:g} pF is not that of the written definition")
            cells.append(f"{found[0]['own_ps']:.1f} | {error_pct(found[0]):+.1f}")
        lines.append(f"| {key[0]:g} | {key[1]:g} | {kit_ps:.1f} | " + " | ".join(cells) + " |")
    return lines


def report_text(data: dict, source: str) -> str:
    lines = [
        "# Three-state definitions against the kit",
        "",
        "This file is generated by `probes/threestate_kit/threestate_kit.py report` from",
        f"`{source}`, which the probe's run wrote on {data['made']}",
        f"at commit {data['commit']} (`{data['ngspice']}`).",
        "",
        f"Each variant is the project's own enable or disable deck for {data['cell']} at {data['corner']}",
        "with one value changed, run at the kit's first, middle and last slew and load. The deck takes",
        "the external load, the kit's index less the kit's Z capacitance of the edge. The error is",
        "(own - kit) / kit at the kit's own table point.",
        "",
        "The table below gives each variant's kit error over the nine points.",
        "",
        "| Arc | Edge | Variant | Definition | Median magnitude (%) | Signed median (%) | Worst (%) | Worst at (ns, pF) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for table in data["tables"]:
        median, signed, worst = summary(table["points"])
        lines.append(f"| {table['arc']} | {table['edge']} | {table['variant']} | {table['about']} | {median:.1f} | "
                     f"{signed:+.1f} | {error_pct(worst):+.1f} | {worst['slew_ns']:g}, {worst['load_pf']:g} |")
    falls = data["kit_falls"]
    lines += ["", f"The kit's own falls at {falls['slew_ns']:g} ns and {falls['load_pf']:g} pF follow, in ps. The data",
              "fall and the enable fall end in the same pull-down of Z.", "",
              "| Kit group | Delay | Transition |", "|---|---|---|",
              f"| A to Z | {falls['combinational_delay_ps']:.1f} | {falls['combinational_transition_ps']:.1f} |",
              f"| TE_B to Z, enable | {falls['three_state_enable_delay_ps']:.1f} | "
              f"{falls['three_state_enable_transition_ps']:.1f} |"]
    groups: dict[tuple[str, str], list] = {}
    for table in data["tables"]:
        groups.setdefault((table["arc"], table["edge"]), []).append(table)
    for (arc, edge), tables in groups.items():
        lines += ["", f"The points of the {arc} {edge} follow, in ps.", ""] + points_table(tables)
    return "\n".join(lines) + "\n"


def write_report(results: Path = RESULTS, report: Path = REPORT) -> Path:
    data = read_results(results)
    report.write_text(report_text(data, f"build/probes/threestate_kit/{results.name}"))
    return report


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="threestate_kit")
    parser.add_argument("step", choices=("run", "report"))
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "run":
            print(f"threestate_kit: results -> {run(arguments.jobs)}")
        print(f"threestate_kit: report -> {write_report()}")
    except ScanError as error:
        print(f"threestate_kit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
