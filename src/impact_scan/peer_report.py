# ---------------------------------------------------------------------------
# peer_report.py   CharLib, impact-scan and the kit side by side
# ---------------------------------------------------------------------------
import itertools
from pathlib import Path

from . import corners, peer
from .characterise import TABLES, cell_grid
from .compare import project_commit, time_scale_ps
from .corners import kit_file
from .kit import read_liberty
from .liberty import read_library

CAUSE_NOTES = {
    "one group per pin": "CharLib writes one timing group per related pin, from the side state of greatest "
                         "mean delay over the grid, and no `when` groups. impact-scan's default group takes "
                         "the slowest state point by point.",
}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def compare_cells(stage: dict, kit_data: dict, own_path: Path) -> dict:
    limits = peer.settings()
    corner = stage["corner"]
    own_library = read_library(own_path)
    kit_library = read_liberty(kit_file("liberty", corner=corner))
    own_scale = time_scale_ps(own_library, str(own_path))
    kit_scale = time_scale_ps(kit_library, f"kit Liberty at {corner}")
    factor = peer.slew_factor(kit_data["header"])
    cells = {}
    for name, result in stage["cells"].items():
        if "error" in result:
            cells[name] = {"error": result["error"]}
            continue
        cell = kit_data["cells"][name]
        output = next(pin for pin, entry in cell["pins"].items() if entry["direction"] == "output")
        slews, loads = cell_grid(name, cell, output)
        path = Path(result["library"])
        kit_groups = peer.library_groups(kit_library, name, kit_scale, slews, loads, "kit Liberty")
        peer_library = peer.load_peer(path)
        points = peer.cell_points(
            name, peer.peer_tables(peer_library, path, name, slews, loads, factor),
            peer.library_groups(own_library, name, own_scale, slews, loads, str(own_path)),
            kit_groups, slews, loads, limits)
        cells[name] = {"points": points, "kit_repeats": peer.repeated_groups(kit_groups),
                       "capacitance": {"peer": peer.pin_capacitances(peer_library, name, str(path)),
                                       "own": peer.pin_capacitances(own_library, name, str(own_path)),
                                       "kit": peer.pin_capacitances(kit_library, name, "kit Liberty")}}
    return {"limits": limits, "factor": factor, "cells": cells}


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------
def signed(value: float) -> str:
    return f"{value:+.1f} %"


def run_section(stage: dict, command: str, factor: float, limits: dict) -> list[str]:
    return [
        "## 1. Run",
        "",
        "The figures below come from the run in this table.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| command | `{command}` |",
        f"| run | {stage['run']}, {stage['seconds']} s of wall time, one CharLib process per cell |",
        f"| project commit | {project_commit()} |",
        "| CharLib | 1.0.0 with PySpice 1.5, shared-library ngspice, `requirements-peer.lock` |",
        f"| hash seed | {limits['hash_seed']} (`data/peer.toml`); every cell's test vectors were checked against "
        "its function before its run |",
        f"| grid | the kit's index of each cell at {stage['corner']}, each slew fed to CharLib multiplied by "
        f"{factor:.4g} |",
        f"| disagreement | more than {limits['pct']:g} % and more than {limits['ps']:g} ps from impact-scan's "
        "value |",
        "",
    ]


def conventions_section(factor: float) -> list[str]:
    return [
        "## 2. Conventions",
        "",
        "CharLib and impact-scan differ in the conventions below, which this comparison treats as the table says.",
        "",
        "| Convention | CharLib | impact-scan | Treatment here |",
        "|---|---|---|---|",
        "| input ramp | linear, rail to rail over the slew value | linear, rail to rail over the 20 to 80 % "
        "index divided by 0.6 | each kit index is fed multiplied by "
        f"{factor:.4g} and the written index is relabelled |",
        "| timing groups | one per related pin, from the side state of greatest mean delay, without "
        "`timing_sense` | one per side state with `when`, and a default group of the slowest state per point "
        "| CharLib's group is set against the default group |",
        "| pin capacitance | slope of the AC admittance at the DC operating point, other ports on 1 pF "
        "| charge over swing of the switching input | listed side by side |",
        "| gmin-stepping notes | PySpice 1.5 takes them as errors | | the launcher takes them as notes "
        "(section 6) |",
        "| `.meas` results | PySpice 1.5 returns none from ngspice 45 | | the launcher reads ngspice's "
        "printed `name = value` lines in memory |",
        "| operand order | follows the hash seed | | the seed is pinned and each cell's vectors are checked |",
        "",
    ]


def cells_section(stage: dict, compared: dict) -> list[str]:
    lines = ["## 3. Cells", "", "Every cell of the full build is listed with the outcome of its CharLib run.", "",
             "| Cell | CharLib | Timing groups | Table points | Disagreements |", "|---|---|---|---|---|"]
    for name, entry in compared["cells"].items():
        if "error" in entry:
            lines.append(f"| {name} | failed: {entry['error']} | | | |")
            continue
        points = entry["points"]
        groups = len({point.arc for point in points})
        flagged = sum(1 for point in points if peer.disagrees(point.peer_ps, point.own_ps, compared["limits"]))
        lines.append(f"| {name} | run | {groups} | {len(points)} | {flagged} |")
    for name, reason in stage["refused"].items():
        lines.append(f"| {name} | not run: {reason} | | | |")
    return lines + [""]


def agreement_section(compared: dict) -> list[str]:
    lines = ["## 4. Kit agreement", "",
             "Each row is one table of one timing group at the kit's grid points. A difference is (value - kit) / kit,",
             "the median is of magnitudes and the worst is the signed difference of greatest magnitude. impact-scan's",
             "value is that of its default group, the kit's that of its group without a condition.", "",
             "| Cell | Arc | Table | CharLib median | CharLib worst | impact-scan median | impact-scan worst |",
             "|---|---|---|---|---|---|---|"]
    every = []
    for name, entry in compared["cells"].items():
        if "error" in entry:
            continue
        every += entry["points"]
        key = lambda point: (point.arc, TABLES.index(point.table))
        for (arc, _), group in itertools.groupby(sorted(entry["points"], key=key), key=key):
            group = list(group)
            figures = peer.table_figures(group)
            lines.append(f"| {name} | {arc} | {group[0].table} | {figures['peer_median']:.1f} % | "
                         f"{signed(figures['peer_worst'])} | {figures['own_median']:.1f} % | "
                         f"{signed(figures['own_worst'])} |")
    if every:
        figures = peer.table_figures(every)
        lines.append(f"| all | | | {figures['peer_median']:.1f} % | {signed(figures['peer_worst'])} | "
                     f"{figures['own_median']:.1f} % | {signed(figures['own_worst'])} |")
    repeats = [f"{name} {arc} (`when` {when})" for name, entry in compared["cells"].items() if "error" not in entry
               for arc, when in entry["kit_repeats"].items()]
    if repeats:
        lines += ["", "The kit's group without a condition repeats the tables of one of its `when` groups, where "
                  "impact-scan's default group takes the slowest state per point, for " + ", ".join(repeats) + "."]
    return lines + [""]


def capacitance_section(compared: dict) -> list[str]:
    limits = compared["limits"]
    lines = ["## 5. Pin capacitance", "",
             "CharLib writes `capacitance` from its AC fit and zero for `rise_capacitance` and `fall_capacitance`.",
             "impact-scan's `capacitance` is the mean of its two edges' charge over swing. The first two",
             "differences are against the kit's `capacitance`, the last is CharLib's against impact-scan's.", "",
             "| Cell | Pin | CharLib (fF) | impact-scan (fF) | Kit (fF) | CharLib | impact-scan "
             "| CharLib - impact-scan |", "|---|---|---|---|---|---|---|---|"]
    apart = 0
    for name, entry in compared["cells"].items():
        if "error" in entry:
            continue
        values = entry["capacitance"]
        for pin in sorted(values["peer"]):
            peer_ff, own_ff, kit_ff = values["peer"][pin], values["own"][pin], values["kit"][pin]
            between = peer.difference_pct(peer_ff, own_ff)
            apart += abs(between) > limits["pct"]
            lines.append(f"| {name} | {pin} | {peer_ff:.3f} | {own_ff:.3f} | {kit_ff:.3f} | "
                         f"{signed(peer.difference_pct(peer_ff, kit_ff))} | "
                         f"{signed(peer.difference_pct(own_ff, kit_ff))} | {signed(between)} |")
    lines += ["", f"{apart} pins differ by more than {limits['pct']:g} %. The likely cause is the definition: the AC "
              "fit sees the pin at one bias with the output at rest, where the charge over swing also holds the "
              "charge that the switching output draws through the gate-drain overlap."]
    return lines + [""]


def shunt_section(effect: dict) -> list[str]:
    probe = effect["probe"]
    rows = (("delay", "delay (ps)", 1e12), ("transition", "output transition (ps)", 1e12),
            ("capacitance", f"{probe['pin']} capacitance (fF)", 1e15))
    lines = ["## 6. Shunt option", "",
             "ngspice prints a note on stderr when the operating point of CharLib's input-capacitance circuit",
             "needs gmin stepping, and PySpice 1.5 takes every stderr line as an error. A `.options rshunt = 1e9`",
             "among CharLib's models silences the note, but it moves the delays, so CharLib runs without it and the",
             "launcher takes the two gmin-stepping notes as notes. CharLib's delay and capacitance circuits were run",
             f"in batch ngspice (`decks/peer_delay.sp`, `decks/peer_input_ac.sp`) on {probe['cell']} {probe['pin']}",
             f"{probe['edge']} at a slew of {probe['slew']:g} ns and a load of {probe['load']:g} pF, with CharLib's "
             "step, stop time and fit.", "",
             "| Figure | With the shunt | Without | Change |", "|---|---|---|---|"]
    for key, label, scale in rows:
        with_value, without_value = effect["with"][key] * scale, effect["without"][key] * scale
        lines.append(f"| {label} | {with_value:.3f} | {without_value:.3f} | "
                     f"{peer.difference_pct(with_value, without_value):+.2f} % |")
    return lines + [""]


def disagreement_section(compared: dict) -> list[str]:
    limits = compared["limits"]
    flagged = [point for entry in compared["cells"].values() if "error" not in entry
               for point in entry["points"] if peer.disagrees(point.peer_ps, point.own_ps, limits)]
    lines = ["## 7. Disagreements", "",
             f"Every table point where CharLib and impact-scan differ by more than {limits['pct']:g} % and "
             f"{limits['ps']:g} ps is listed. This list is not a gate.", ""]
    if not flagged:
        return lines + ["No point differs by more than both limits.", ""]
    lines += ["| Cell | Arc | Table | Slew (ns) | Load (pF) | CharLib (ps) | impact-scan (ps) | Kit (ps) | "
              "CharLib - impact-scan | Likely cause |", "|---|---|---|---|---|---|---|---|---|---|"]
    for point in flagged:
        lines.append(f"| {point.cell} | {point.arc} | {point.table} | {point.slew:g} | {point.load:g} | "
                     f"{point.peer_ps:.2f} | {point.own_ps:.2f} | {point.kit_ps:.2f} | "
                     f"{signed(peer.difference_pct(point.peer_ps, point.own_ps))} | {point.cause or 'not known'} |")
    causes = sorted({point.cause.split(":")[0] for point in flagged if point.cause})
    if causes:
        lines += ["", "The causes named above are these."]
        lines += [""] + [f"- {cause}: {CAUSE_NOTES[cause]}" for cause in causes]
    return lines + [""]


def report_text(stage: dict, kit_data: dict, own_path: Path, command: str) -> str:
    compared = compare_cells(stage, kit_data, own_path)
    effect = peer.rshunt_effect(kit_data, corners.corner(stage["corner"]))
    shown = own_path.relative_to(corners.ROOT) if own_path.is_relative_to(corners.ROOT) else own_path
    lines = [
        f"# CharLib as a peer at {stage['corner']}",
        "",
        "This file is generated by `make peer`. It sets CharLib's tables beside impact-scan's full build",
        f"(`{shown}`) and the kit's Liberty at the same corner, on the kit's",
        "grid of each cell. CharLib runs on the kit's models and netlist in an environment of its own, one",
        "process per cell. Its results are listed, not gated.",
        "",
    ]
    lines += run_section(stage, command, compared["factor"], compared["limits"])
    lines += conventions_section(compared["factor"])
    lines += cells_section(stage, compared)
    lines += agreement_section(compared)
    lines += capacitance_section(compared)
    lines += shunt_section(effect)
    lines += disagreement_section(compared)
    return "\n".join(lines).rstrip() + "\n"
