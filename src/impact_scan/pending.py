# ---------------------------------------------------------------------------
# pending.py   Guard on the list of unmet items
# ---------------------------------------------------------------------------
import fnmatch
import glob
from dataclasses import dataclass
from pathlib import Path

from . import direct
from .corners import ROOT, corners, read_toml
from .errors import ScanError

PENDING = ROOT / "signoff" / "pending"
STUDY_LIMITS = ROOT / "signoff" / "impact_scan.study.limits.toml"

# Accuracy gates never stand on the list once built. A locked spec row of a
# gate may stand only as not built yet, while no bench prints its figure.
GATE_CHECKS = ("arcs", "reference")
GATE_SPEC_ROWS = ("fit_held_out", "inversion_supply", "timed_path")
NOT_BUILT = "not built yet"


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def parts(self) -> tuple[str, str, str]:
        """Configuration name, check and item of the key. A key without an
        item covers every item of its check."""
        fields = self.key.split(":", 2)
        return tuple(fields + ["", "*"][len(fields) - 1:])

    @property
    def tool(self) -> bool:
        return self.reason.startswith("tool:")


def read_rows(path: Path = PENDING) -> list[Row]:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ScanError(700, f"missing pending list {path}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or parts[0].count(":") < 1:
            raise ScanError(701, f"{path}:{number}: a row needs a key and a reason")
        rows.append(Row(parts[0], parts[1], number))
    return rows


def built_corners(config: Path) -> set[str]:
    """Corners whose Liberty the configuration names and the build holds."""
    data = read_toml(config)
    built = set()
    for entry in data.get("corner", []):
        patterns = entry.get("lib", [])
        if patterns and all(glob.glob(str(ROOT / pattern)) for pattern in patterns):
            built.add(entry["name"])
    return built


def stand_ins(config: Path) -> dict[tuple[str, str], bool]:
    """Verdicts of the direct-run check per cell and corner, for the libraries
    that the configuration names, where the report is of the library as built."""
    found = {}
    for entry in read_toml(config).get("corner", []):
        for pattern in entry.get("lib", []):
            for library in glob.glob(str(ROOT / pattern)):
                report = direct.read_report(Path(library).parent)
                if not report or report.get("digest") != direct.digest(Path(library)):
                    continue
                for cell, verdict in report.get("cells", {}).items():
                    found[(cell, report["corner"])] = verdict.get("passed") is True
    return found


def tool_row_stands(row: Row, check: str, item: str, checks: dict[tuple[str, str], bool]) -> bool:
    """A 'tool:' row on signoff's arcs check stands while the project's own
    direct check of the same cell and corner passes. The kit median has no
    stand-in, so a row on it never stands."""
    parts = item.split("/")
    if check != "arcs" or not row.tool or len(parts) < 2 or "*" in parts[0] + parts[1]:
        return False
    return checks.get((parts[0], parts[1]), False)


def spec_benches(limits: Path = STUDY_LIMITS) -> dict[str, str]:
    """The bench whose figure each locked spec row judges."""
    found = {}
    for entry in read_toml(limits).get("spec", []):
        try:
            found[entry["name"]] = entry["figure"].split(".", 1)[0]
        except (KeyError, AttributeError) as error:
            raise ScanError(703, f"{limits}: a spec row lacks {error}") from None
    return found


def config_benches(config: Path) -> set[str]:
    return {entry.get("name", "") for entry in read_toml(config).get("bench", [])}


def gate_spec_violations(row: Row, item: str, benches: set[str], row_benches: dict[str, str]) -> list[str]:
    found = []
    for gate in GATE_SPEC_ROWS:
        if not fnmatch.fnmatch(gate, item):
            continue
        if gate not in row_benches:
            found.append(f"line {row.line}: {row.key} names the accuracy gate '{gate}', which the locked "
                         "study limits do not hold")
        elif row.reason != NOT_BUILT:
            found.append(f"line {row.line}: {row.key} names the accuracy gate '{gate}' of the specification, "
                         f"which may stand only as '{NOT_BUILT}'")
        elif row_benches[gate] in benches:
            found.append(f"line {row.line}: {row.key} names the accuracy gate '{gate}', whose bench "
                         f"'{row_benches[gate]}' the configuration defines")
    return found


def violations(rows: list[Row], name: str, built: set[str], shipped: set[str],
               checks: dict[tuple[str, str], bool] | None = None, benches: set[str] | None = None,
               row_benches: dict[str, str] | None = None) -> list[str]:
    found = []
    for row in rows:
        configuration, check, item = row.parts
        if not fnmatch.fnmatch(name, configuration):
            continue
        at_built = "*" in item or any(corner in item for corner in built)
        if check in GATE_CHECKS and at_built and row.tool:
            if not tool_row_stands(row, check, item, checks or {}):
                found.append(f"line {row.line}: {row.key} is a 'tool:' row without a passing direct-run "
                             "check of its cell and corner on the library as built")
        elif check in GATE_CHECKS and at_built:
            found.append(f"line {row.line}: {row.key} names the accuracy gate '{check}' at a built corner")
        if check == "spec":
            found += gate_spec_violations(row, item, benches or set(), row_benches or {})
        if check == "liberty" and item.endswith("/present"):
            target = item[: -len("/present")]
            if target in shipped and target in built:
                found.append(f"line {row.line}: {row.key} lists shipped corner {target}, whose Liberty is built")
    return found


def check(config: Path, path: Path = PENDING) -> list[Row]:
    rows = read_rows(path)
    name = read_toml(config).get("name", config.stem)
    shipped = {corner.name for corner in corners().values() if corner.shipped}
    found = violations(rows, name, built_corners(config), shipped, stand_ins(config), config_benches(config),
                       spec_benches())
    if found:
        raise ScanError(702, f"{path} holds rows that may not stand there:\n  " + "\n  ".join(found))
    return rows


# ---------------------------------------------------------------------------
# Study results against their listed misses
# ---------------------------------------------------------------------------
def listed_items(rows: list[Row], check: str, cells: list[str]) -> set[str]:
    """Items that stand on the list as study:CHECK:ITEM for one of cells. Rows
    of other cells belong to another cell set."""
    return {row.parts[2] for row in rows if row.parts[:2] == ("study", check)
            and row.parts[2].split("/")[0] in cells}


def coverage(kept: set[str], listed: set[str], swept: set[str], what: str) -> list[str]:
    """Every swept arc is either kept in the results or listed, never both and
    never neither, and nothing else is kept or listed."""
    problems = [f"{name} is both in {what} and on the pending list" for name in sorted(kept & listed)]
    problems += [f"{name} is neither in {what} nor on the pending list" for name in sorted(swept - kept - listed)]
    problems += [f"{name} is in {what} or listed but was not swept" for name in sorted((kept | listed) - swept)]
    return problems
