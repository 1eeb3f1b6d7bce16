# ---------------------------------------------------------------------------
# bench.py   Paired whole-process timing against CharLib
# ---------------------------------------------------------------------------
import re
from pathlib import Path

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
             "| Figure | CharLib | impact-scan | CharLib / impact-scan | The same per table point |", "|---|---|---|---|---|"]
    for kind, label in (("cpu", "core seconds"), ("wall", "wall seconds")):
        a, b, ratio = rows[f"A {kind} s"], rows[f"B {kind} s"], rows[f"A/B {kind}"]
        lines.append(f"| {label} | {a[1]:.1f} ({a[0]:.1f} to {a[2]:.1f}) | {b[1]:.1f} ({b[0]:.1f} to {b[2]:.1f}) | "
                     f"{ratio[1]:.2f} ({ratio[0]:.2f} to {ratio[2]:.2f}) | "
                     f"{speed_per_point(ratio[1], peer_points, own_points):.1f} |")
    return "\n".join(lines)
