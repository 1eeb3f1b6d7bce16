# ---------------------------------------------------------------------------
# mapping.py   Small designs mapped onto written libraries
# ---------------------------------------------------------------------------
import hashlib
import json
import os
import re
import shutil
import string
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .corners import BUILD, ROOT, library_data
from .errors import ScanError

SCRIPT = ROOT / "yosys" / "map.ys"
MAPS = BUILD / "map"
ERROR_LINE = re.compile(r"\berror\b|assertion|segmentation fault", re.IGNORECASE)


@dataclass
class Mapped:
    design: str
    cells: dict[str, int]
    area: float
    netlist: Path


def designs() -> list[Path]:
    try:
        names = library_data()["mapping"]["designs"]
    except KeyError:
        raise ScanError(800, "data/library.toml names no [mapping] designs") from None
    return [ROOT / name for name in names]


# ---------------------------------------------------------------------------
# Library copy
# ---------------------------------------------------------------------------
def hashed_copy(library: Path, folder: Path) -> Path:
    """Copy named by the library's content hash. Yosys keeps a merged SCL copy
    of each Liberty file in the temporary folder, keyed by path and time, and
    maps a library rewritten within the same second from the stale copy."""
    try:
        data = library.read_bytes()
    except FileNotFoundError:
        raise ScanError(801, f"missing library {library}") from None
    digest = hashlib.sha256(data).hexdigest()[:16]
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{library.stem}-{digest}.lib"
    if not copy.is_file():
        partial = copy.with_suffix(".part")
        partial.write_bytes(data)
        partial.replace(copy)
    return copy


# ---------------------------------------------------------------------------
# One design
# ---------------------------------------------------------------------------
def script(library: Path, design: Path, top: str, stat: Path, netlist: Path) -> str:
    try:
        text = SCRIPT.read_text()
    except FileNotFoundError:
        raise ScanError(802, f"missing script template {SCRIPT}") from None
    try:
        return string.Template(text).substitute(liberty=library, design=design, top=top, stat=stat,
                                                      netlist=netlist)
    except (KeyError, ValueError) as error:
        raise ScanError(802, f"script template {SCRIPT} cannot be filled: {error}") from None


def mapped_cells(stat: Path, label: str) -> tuple[dict[str, int], float]:
    """Cells of the mapped design by type, and its area. Cells whose type
    starts with '$' are Yosys's own gates that ABC left unmapped."""
    try:
        design = json.loads(stat.read_text())["design"]
        cells = {str(name): int(count) for name, count in design["num_cells_by_type"].items()}
        area = float(design["area"])
    except FileNotFoundError:
        raise ScanError(805, f"{label}: Yosys wrote no cell counts") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise ScanError(805, f"{label}: cannot read the cell counts: {error}") from None
    unmapped = sorted(name for name in cells if name.startswith("$"))
    if unmapped:
        raise ScanError(806, f"{label}: cells {unmapped} are left unmapped")
    if not cells:
        raise ScanError(806, f"{label}: the mapped design holds no cell")
    return cells, area


def map_design(library: Path, design: Path, folder: Path) -> Mapped:
    top = design.stem
    label = f"{design.name} onto {library.name}"
    if not design.is_file():
        raise ScanError(803, f"missing design {design}")
    run = folder / top
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    stat = run / "stat.json"
    netlist = run / f"{top}.mapped.v"
    (run / "map.ys").write_text(script(library.resolve(), design.resolve(), top, stat.resolve(), netlist.resolve()))

    # abc hangs where TMPDIR is long
    environment = {**os.environ, "TMPDIR": "/tmp"}
    try:
        process = subprocess.run(["yosys", "-s", "map.ys"], cwd=run, env=environment,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise ScanError(804, "yosys is not on the path") from None
    (run / "yosys.log").write_text(process.stdout)
    errors = [line.strip() for line in process.stdout.splitlines() if ERROR_LINE.search(line)]
    if process.returncode != 0 or errors:
        reason = errors[-1] if errors else "no error line"
        raise ScanError(807, f"{label}: yosys exited with {process.returncode}: {reason} "
                             f"(log {run / 'yosys.log'})")
    cells, area = mapped_cells(stat, label)
    if not netlist.is_file():
        raise ScanError(808, f"{label}: Yosys wrote no netlist")
    return Mapped(design.name, cells, area, netlist)


# ---------------------------------------------------------------------------
# Libraries
# ---------------------------------------------------------------------------
def map_library(library: Path, design_paths: list[Path] | None = None, folder: Path | None = None) -> list[Mapped]:
    folder = folder or MAPS
    copy = hashed_copy(library, folder)
    run_folder = folder / copy.stem
    return [map_design(copy, design, run_folder) for design in design_paths or designs()]
