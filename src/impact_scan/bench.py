# ---------------------------------------------------------------------------
# bench.py   Arc session, build and paired timing against CharLib
# ---------------------------------------------------------------------------
import datetime
import re
import tempfile
import time
from pathlib import Path

from . import __version__, arcs, characterise, corners, kit, libraries, spice
from .errors import ScanError

# A is CharLib's launcher, B is impact-scan bench; each row holds min, median and max
FIGURES = ("A cpu s", "A wall s", "B cpu s", "B wall s", "A/B cpu", "A/B wall")
ROW = re.compile(r"^(A/B \w+|[AB] \w+ \w+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)$")
HEADER = re.compile(r"^\s+min\s+median\s+max\b")


def read_paired(path: Path) -> dict:
    """Figure rows of a paired run, and the comment lines that name it."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ScanError(1150, f"missing paired timing {path}") from None
    notes, rows = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            notes.append(line.lstrip("# ").rstrip())
            continue
        if not line.strip() or HEADER.match(line):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise ScanError(1151, f"{path}:{number}: unparsed line '{line.strip()}'")
        rows[match[1]] = tuple(float(value) for value in match.groups()[1:])
    missing = [name for name in FIGURES if name not in rows]
    if missing:
        raise ScanError(1152, f"{path} lacks the rows {missing}")
    return {"notes": notes, "rows": rows}


def written_groups(cell_arcs: dict) -> int:
    """Timing groups written for a cell: one per side state, and a default
    group beside an arc's conditional groups."""
    return sum(len(arc["states"]) + (len(arc["states"]) > 1) for arc in cell_arcs["arcs"])


def speed_per_point(ratio: float, peer_points: int, own_points: int) -> float:
    """CharLib's time per table point over impact-scan's, from the ratio of
    CharLib's whole-process time to impact-scan's."""
    if ratio <= 0 or peer_points <= 0 or own_points <= 0:
        raise ScanError(1153, "a paired ratio and both point counts must be positive")
    return ratio * own_points / peer_points


def paired_text(paired: dict, cell: str, peer_points: int, own_points: int) -> str:
    rows = paired["rows"]
    lines = ["", "## Paired against CharLib", "",
             "The figures below come from this run.", "",
             *[f"- {note}" for note in paired["notes"]], "",
             "The two commands ran in turn, one process each, uncached, and each ratio is taken pair by pair.",
             "CharLib's process also runs its input-capacitance analyses, where impact-scan bench runs the",
             f"arc session alone. A table point is one slew and load of one written timing group of {cell}. CharLib",
             f"writes one group per related pin ({peer_points} points), impact-scan its conditional and default",
             f"groups ({own_points} points). Figures are medians, with the least and greatest in brackets. The kit",
             "agreement of both on the same cell is in section 4 of `reports/charlib_typ_1p20V_25C.md`.", "",
             "| Figure | CharLib | impact-scan | CharLib / impact-scan | The same per table point |",
             "|---|---|---|---|---|"]
    for kind, label in (("cpu", "core seconds"), ("wall", "wall seconds")):
        a, b, ratio = rows[f"A {kind} s"], rows[f"B {kind} s"], rows[f"A/B {kind}"]
        lines.append(f"| {label} | {a[1]:.1f} ({a[0]:.1f} to {a[2]:.1f}) | {b[1]:.1f} ({b[0]:.1f} to {b[2]:.1f}) | "
                     f"{ratio[1]:.2f} ({ratio[0]:.2f} to {ratio[2]:.2f}) | "
                     f"{speed_per_point(ratio[1], peer_points, own_points):.1f} |")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Own timings
# ---------------------------------------------------------------------------
def processor() -> str:
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return "unknown"


def arc_session(corner_name: str, cell: str) -> dict:
    """One uncached ngspice session of every side state of a cell on its kit grid."""
    corner = corners.corner(corner_name)
    kit_data = kit.load_kit(corner.name)
    cell_arcs = arcs.load_arcs()[cell]
    deck = characterise.arc_deck(cell, kit_data["cells"][cell], cell_arcs, corner, kit_data["header"])
    states = sum(len(arc["states"]) for arc in cell_arcs["arcs"])
    slews, loads = characterise.cell_grid(cell, kit_data["cells"][cell], cell_arcs["arcs"][0]["output"])
    usage = spice.Usage()
    with tempfile.TemporaryDirectory() as folder:
        spice.run_deck(deck, Path(folder) / "cache", Path(folder) / "runs", usage)
    return {"corner": corner.name, "states": states, "slews": len(slews), "loads": len(loads),
            "points": states * len(slews) * len(loads), "core": usage.core, "wall": usage.wall, "arcs": cell_arcs}


def run_folders(runs: Path) -> int:
    return sum(1 for _ in runs.iterdir()) if runs.is_dir() else 0


def build_times(corner_names: list[str], cells: list[str], workers: int, arc_data: dict | None = None,
                kits: dict[str, dict] | None = None) -> dict:
    """The characterisation of every corner from an empty cache of its own,
    then again unchanged. Each uncached session makes one run folder."""
    saved = spice.CACHE, spice.RUNS
    with tempfile.TemporaryDirectory() as folder:
        spice.CACHE, spice.RUNS = Path(folder) / "cache", Path(folder) / "runs"
        try:
            started = time.time()
            wanted = {name: cells for name in corner_names}
            _, spent = libraries.characterise_cells(wanted, workers, arc_data, kits)
            cold = time.time() - started
            core = sum(corner["core"] for corner in spent.values())
            sessions = run_folders(spice.RUNS)
            started = time.time()
            libraries.characterise_cells(wanted, workers, arc_data, kits)
            warm = time.time() - started
            rerun = run_folders(spice.RUNS) - sessions
        finally:
            spice.CACHE, spice.RUNS = saved
    return {"corners": len(corner_names), "cells": len(cells), "workers": workers, "cold": cold, "core": core,
            "sessions": sessions, "warm": warm, "rerun": rerun, "spent": spent}


def report_text(command: str, sessions: list[dict], cell: str, build: dict | None) -> str:
    first = sessions[0]
    lines = ["# Benchmark of the arc deck and the build", "",
             f"This file is generated by `make benchmark` (impact-scan {__version__} {command}).",
             f"It times one uncached ngspice session of every side state of {cell} on the kit grid of each",
             "corner. Each grid point is two transients, one for each input edge, each from its own operating",
             "point.", "",
             "| Figure | Value |", "|---|---|",
             f"| run | {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC |",
             f"| processor | {processor()} |",
             f"| ngspice | {spice.ngspice_version()} |",
             f"| side states | {first['states']} |",
             f"| grid | {first['slews']} slews by {first['loads']} loads |",
             f"| points | {first['points']} |", "",
             "## Arc session per corner", "",
             "The session's seconds per corner follow.", "",
             "| Corner | Core seconds | Wall seconds | Core seconds per point |", "|---|---|---|---|"]
    for session in sessions:
        lines.append(f"| {session['corner']} | {session['core']:.1f} | {session['wall']:.1f} | "
                     f"{session['core'] / session['points']:.3f} |")
    if build:
        lines += ["", "## Build", "",
                  f"Every session of the full build's {build['cells']} cells at {build['corners']} corners ran in one "
                  f"pool of {build['workers']} workers on the committed grids, first from an empty cache and then",
                  "unchanged, from the cache that the first run filled. Kit and arcs stages and the Liberty writer",
                  "are not timed.", "",
                  "| Figure | Value |", "|---|---|",
                  f"| wall seconds from an empty cache | {build['cold']:.1f} |",
                  f"| core seconds of its ngspice sessions | {build['core']:.0f} |",
                  f"| sessions run | {build['sessions']} |",
                  f"| wall seconds of the unchanged rerun | {build['warm']:.1f} |",
                  f"| sessions run again | {build['rerun']} |"]
    return "\n".join(lines)
