# ---------------------------------------------------------------------------
# corners.py   Corners of the specification and kit paths
# ---------------------------------------------------------------------------
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ScanError

ROOT = Path(os.environ.get("IMPACT_SCAN_ROOT", Path(__file__).resolve().parents[2]))
LIMITS = ROOT / "signoff" / "impact_scan.limits.toml"
KIT_DATA = ROOT / "data" / "kit.toml"
LIBRARY_DATA = ROOT / "data" / "library.toml"
BUILD = ROOT / "build"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    section: str
    shipped: bool


def read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise ScanError(100, f"missing file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise ScanError(100, f"cannot read {path}: {error}") from None


def kit_data() -> dict:
    return read_toml(KIT_DATA)


def library_data() -> dict:
    return read_toml(LIBRARY_DATA)


@dataclass(frozen=True)
class CellSet:
    name: str
    cells: list[str]
    folder: Path
    corners: list[str]
    left_out: dict[str, list[str]] = field(default_factory=dict)

    def cells_at(self, corner_name: str) -> list[str]:
        """The set's cells at one corner, without those left out there."""
        return [name for name in self.cells if corner_name not in self.left_out.get(name, [])]


def cell_set(name: str, data: dict | None = None, limits: Path = LIMITS) -> CellSet:
    """Cells of one written library, the corners it is built at and the folder they go to."""
    data = data or library_data()
    sets = data.get("sets", {})
    if name not in sets:
        raise ScanError(106, f"unknown cell set '{name}' (known: {', '.join(sets)})")
    entry = sets[name]
    cells = data["cells"] if entry["cells"] == "all" else entry["cells"]
    strangers = [cell for cell in cells if cell not in data["cells"]]
    if strangers:
        raise ScanError(107, f"cell set '{name}' names {strangers}, which the full build does not hold")
    corner_names = expand(entry.get("corners", ["shipped"]), limits)
    left_out = {}
    for cell, item in entry.get("left_out", {}).items():
        try:
            left_out[cell] = expand(item["corners"], limits)
            reason = str(item["reason"])
        except (KeyError, TypeError):
            raise ScanError(108, f"cell set '{name}': {cell} is left out without corners and a reason") from None
        if cell not in cells or not reason or not set(left_out[cell]) <= set(corner_names):
            raise ScanError(108, f"cell set '{name}' leaves out {cell} at {left_out[cell]}, which it does not build")
    return CellSet(name, list(cells), BUILD / entry["folder"], corner_names, left_out)


def library_name(corner_name: str) -> str:
    return library_data()["name"].format(corner=corner_name)


def kit_root(kit: str | None = None) -> Path:
    data = kit_data()
    kit = kit or data["kit"]
    if kit != data["kit"]:
        raise ScanError(101, f"kit '{kit}' is not served; impact-scan reads {data['kit']} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ScanError(102, "PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise ScanError(103, f"kit folder {root} is missing")
    return root


def kit_file(key: str, kit: str | None = None, **fields) -> Path:
    return kit_root(kit) / kit_data()[key].format(**fields)


def corners(limits: Path = LIMITS) -> dict[str, Corner]:
    data = read_toml(limits)
    sections = kit_data()["sections"]
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(
                name=entry["name"],
                process=entry["process"],
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                section=sections[entry["process"]],
                shipped="unlike_kit" not in entry,
            )
        except KeyError as error:
            raise ScanError(104, f"corner entry in {limits} lacks {error}") from None
    return found


def expand(names: list[str], limits: Path = LIMITS) -> list[str]:
    """Corner names, where 'shipped' stands for every corner with a kit Liberty."""
    known = corners(limits)
    found = []
    for name in names:
        for one in ([known_name for known_name, entry in known.items() if entry.shipped] if name == "shipped"
                    else [corner(name, limits).name]):
            if one not in found:
                found.append(one)
    return found


def corner(name: str, limits: Path = LIMITS) -> Corner:
    known = corners(limits)
    if name not in known:
        raise ScanError(105, f"unknown corner '{name}' (known: {', '.join(known)})")
    return known[name]
