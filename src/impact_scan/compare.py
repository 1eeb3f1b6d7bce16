# ---------------------------------------------------------------------------
# compare.py   Kit error per arc class from signoff's output
# ---------------------------------------------------------------------------
import csv
import datetime
import fnmatch
import itertools
import json
import math
import statistics
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .arcs import written_states
from .characterise import TIME_UNITS
from .corners import ROOT, kit_file, read_toml
from .errors import ScanError
from .function import Function
from .grids import interpolate
from .kit import read_liberty
from .liberty import read_library
from .pending import PENDING, Row, read_rows

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLE_EDGES = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
               "rise_transition": ("slew", "rise"), "fall_transition": ("slew", "fall")}
ITEM_KINDS = ("delay", "slew")
HISTOGRAM_BINS = 24


@dataclass(frozen=True, order=True)
class ArcClass:
    timing_type: str
    sense: str
    quantity: str
    edge: str

    @property
    def label(self) -> str:
        return f"{self.timing_type} {self.sense} {self.quantity} {self.edge}"

    @property
    def stem(self) -> str:
        return f"{self.timing_type}.{self.sense}.{self.quantity}.{self.edge}"


@dataclass
class Error:
    cell: str
    arc: str
    table: str
    index: str
    pct: float


@dataclass
class ClassErrors:
    groups: set = field(default_factory=set)
    reference: list = field(default_factory=list)
    direct: list = field(default_factory=list)
    tool: list = field(default_factory=list)
    source: str = "signoff"


# ---------------------------------------------------------------------------
# Arc labels and classes
# ---------------------------------------------------------------------------
SENSE_TAGS = {"pos": "positive_unate", "neg": "negative_unate", "non": "non_unate"}


def split_label(label: str) -> tuple[str, str, str, str]:
    """Related pin, output, sense tag and condition of a label such as
    B1-Y@(!A1&!A2). signoff tags a pin's arcs with their sense where the pin
    has two groups of different timing types (TE_B-Z~neg)."""
    arc, _, when = label.partition("@")
    arc, _, tag = arc.partition("~")
    related, _, output = arc.partition("-")
    if not related or not output or (tag and tag not in SENSE_TAGS):
        raise ScanError(903, f"unparsed arc label '{label}'")
    return related, output, tag, when


def arc_group(arcs: dict, cell: str, label: str, timing_type: str | None = None) -> tuple[str, str]:
    """Timing type and sense of the group that a label names: the default group
    without a condition, else the one side state that the condition holds for.
    A timing type, where the source gives one, parts a pin's enable and disable arcs."""
    related, output, tag, when = split_label(label)
    matches = [arc for arc in arcs.get(cell, {}).get("arcs", [])
               if arc["related_pin"] == related and arc["output"] == output
               and (not tag or arc["timing_sense"] == SENSE_TAGS[tag])]
    if len(matches) > 1 and timing_type:
        matches = [arc for arc in matches if arc["timing_type"] == timing_type]
    if len(matches) != 1:
        raise ScanError(904, f"{cell} has {len(matches)} arcs {related} to {output} that label {label} "
                             "can name in the arcs stage, not one")
    arc = matches[0]
    if not when:
        return arc["timing_type"], arc["timing_sense"]
    condition = Function(when)
    for index in written_states(arc):
        state = arc["states"][index]
        pins = list(state["side"])
        assignments = (dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins)))
        if set(condition.pins()) <= set(pins) and all(
                condition(values) == (values == state["side"]) for values in assignments):
            return arc["timing_type"], state["sense"]
    raise ScanError(904, f"{cell} arc {label}: the condition is not that of one written side state")


def arc_class(arcs: dict, cell: str, label: str, table: str, timing_type: str | None = None) -> ArcClass:
    if table not in TABLE_EDGES:
        raise ScanError(903, f"{cell} arc {label}: unknown table '{table}'")
    timing_type, sense = arc_group(arcs, cell, label, timing_type)
    return ArcClass(timing_type, sense, *TABLE_EDGES[table])


def library_classes(arcs: dict, cells: list[str]) -> dict[ArcClass, set]:
    """Every class that the cells' groups fall in, with their arc labels."""
    classes: dict[ArcClass, set] = {}
    for cell in cells:
        for arc in arcs[cell]["arcs"]:
            groups = [("", arc["timing_sense"])]
            groups += [(arc["states"][index]["when"], arc["states"][index]["sense"]) for index in written_states(arc)]
            for when, sense in groups:
                label = f"{arc['related_pin']}-{arc['output']}" + (f"@{when}" if when else "")
                for quantity, edge in TABLE_EDGES.values():
                    classes.setdefault(ArcClass(arc["timing_type"], sense, quantity, edge), set()) \
                        .add(f"{cell} {label}")
    return classes


# ---------------------------------------------------------------------------
# Signoff's files
# ---------------------------------------------------------------------------
def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ScanError(902, f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ScanError(902, f"{where}: '{text}' is not finite")
    return value


def read_reference(path: Path) -> list[dict]:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ScanError(900, f"missing {path}; run signoff first") from None
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    missing = [column for column in COLUMNS if column not in (header or [])]
    if missing:
        raise ScanError(901, f"{path} has no column {', '.join(missing)}")
    rows = []
    for line, fields in enumerate(reader, 2):
        where = f"{path}:{line}"
        if len(fields) != len(header):
            raise ScanError(902, f"{where}: {len(fields)} fields, the header has {len(header)}")
        row = dict(zip(header, fields))
        row["own_ps"] = number(row["own_ps"], where)
        row["kit_ps"] = number(row["kit_ps"], where)
        if row["kit_ps"] == 0:
            raise ScanError(902, f"{where}: the kit's value is zero, so no relative error exists")
        rows.append(row)
    if not rows:
        raise ScanError(902, f"{path} holds no rows")
    return rows


def read_report(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise ScanError(900, f"missing {path}; run signoff first") from None
    except json.JSONDecodeError as error:
        raise ScanError(902, f"cannot read {path}: {error}") from None


def is_index(word: str) -> bool:
    """Between grid points, or at signoff's numbered sharp bends (bend1)."""
    return word == "between" or (word.startswith("bend") and word[4:].isdigit())


def direct_items(report: dict, path: Path, corner: str) -> list[dict]:
    """Delay and slew items of signoff's arcs check at one corner."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ScanError(901, f"{path} has no arcs check with items") from None
    found = []
    for item in items:
        parts = item.get("name", "").split("/")
        if len(parts) < 5 or parts[1] != corner or parts[2] not in ITEM_KINDS:
            continue
        where = f"{path} item {item['name']}"
        if len(parts) > 6 or (len(parts) == 6 and not is_index(parts[5])) or parts[4] not in ("rise", "fall"):
            raise ScanError(903, f"{where}: unparsed item name")
        ngspice = item.get("ngspice_ps")
        if not isinstance(ngspice, list) or len(ngspice) != 2:
            raise ScanError(902, f"{where}: no ngspice_ps range")
        table = ("cell_" + parts[4]) if parts[2] == "delay" else (parts[4] + "_transition")
        found.append({"name": item["name"], "cell": parts[0], "arc": parts[3], "table": table,
                      "index": parts[5] if len(parts) == 6 else "on grid",
                      "table_ps": number(item.get("table_ps"), where),
                      "low_ps": number(ngspice[0], where), "high_ps": number(ngspice[1], where)})
    return found


# ---------------------------------------------------------------------------
# Tool rows of the pending list
# ---------------------------------------------------------------------------
def tool_rows(path: Path, name: str) -> list[Row]:
    """Rows of the pending list whose arcs items of this configuration signoff
    does not judge. The project's own direct-run check stands in for them."""
    return [row for row in read_rows(path)
            if row.tool and row.parts[1] == "arcs" and fnmatch.fnmatch(name, row.parts[0])]


def under_tool_row(item: dict, rows: list[Row]) -> bool:
    return any(fnmatch.fnmatch(item["name"], row.parts[2]) for row in rows)


# ---------------------------------------------------------------------------
# Timing types that signoff's reference file leaves out
# ---------------------------------------------------------------------------
def default_groups(library, cell: str, timing_types: set[str]) -> dict[tuple[str, str, str], object]:
    """Groups without a condition of the given timing types, by output, related pin and type."""
    found = {}
    for group in library.get_groups("cell", cell):
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                timing_type = str(timing.get("timing_type", "combinational"))
                if timing_type in timing_types and "when" not in timing:
                    key = (str(pin.args[0]), str(timing["related_pin"]).strip('"'), timing_type)
                    found[key] = timing
    return found


def table_of(timing, kind: str, where: str) -> tuple[list, list, list]:
    if not timing.get_groups(kind):
        raise ScanError(906, f"{where} has no {kind}")
    table = timing.get_group(kind)
    return (table.get_array("index_1")[0].tolist(), table.get_array("index_2")[0].tolist(),
            table.get_array("values").tolist())


def time_scale_ps(library, where: str) -> float:
    unit = str(library.get("time_unit", "")).strip('"')
    if unit not in TIME_UNITS:
        raise ScanError(906, f"{where} has no known time_unit ('{unit}')")
    return TIME_UNITS[unit] * 1e12


def own_reference(corner: str, library_path: Path, cells: list[str], timing_types: set[str]) -> list[dict]:
    """Rows in the reference file's form for the given timing types: every point
    of each written table against the kit's table of the same group at that
    corner, interpolated at the written index."""
    if not timing_types:
        return []
    ours = read_library(library_path)
    kit = read_liberty(kit_file("liberty", corner=corner))
    own_scale, kit_scale = time_scale_ps(ours, str(library_path)), time_scale_ps(kit, f"kit Liberty at {corner}")
    rows = []
    for cell in cells:
        kit_groups = default_groups(kit, cell, timing_types)
        for key, timing in default_groups(ours, cell, timing_types).items():
            output, related, timing_type = key
            if key not in kit_groups:
                raise ScanError(906, f"{cell}: the kit has no {timing_type} group of {related} to {output}")
            for kind in TABLE_EDGES:
                slews, loads, values = table_of(timing, kind, f"{library_path} {cell} {related}-{output}")
                kit_table = table_of(kit_groups[key], kind, f"kit {cell} {related}-{output}")
                for i, slew in enumerate(slews):
                    for j, load in enumerate(loads):
                        kit_value = interpolate(*kit_table, slew, load) * kit_scale
                        if kit_value == 0:
                            raise ScanError(902, f"kit {cell} {related}-{output} {kind} is zero at {slew:g}, {load:g}")
                        rows.append({"cell": cell, "arc": f"{related}-{output}", "timing_type": timing_type,
                                     "table": kind, "index": f"{i} {j}", "own_ps": values[i][j] * own_scale,
                                     "kit_ps": kit_value})
    return rows


def library_of(data: dict, corner: str) -> Path:
    for entry in data.get("corner", []):
        if entry.get("name") == corner:
            found = [path for pattern in entry.get("lib", []) for path in sorted(ROOT.glob(pattern))]
            if len(found) == 1:
                return found[0]
            raise ScanError(907, f"corner {corner} names {len(found)} built libraries, not one")
    raise ScanError(907, f"the configuration has no corner {corner}")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def kit_error_pct(own: float, kit: float) -> float:
    return (own - kit) / abs(kit) * 100


def direct_error_pct(table: float, low: float, high: float) -> float:
    """Distance of the table's value from the range over side states that ngspice
    gave, relative to the nearer end; zero inside the range."""
    low, high = min(low, high), max(low, high)
    if low <= table <= high:
        return 0.0
    nearest = low if table < low else high
    return (table - nearest) / abs(nearest) * 100


def worst(errors: list[Error]) -> Error | None:
    return max(errors, key=lambda error: abs(error.pct), default=None)


def median_magnitude(errors: list[Error]) -> float | None:
    return statistics.median(abs(error.pct) for error in errors) if errors else None


def entry_class(arcs: dict, cells: list[str], entry: dict, source: str) -> ArcClass:
    if entry["cell"] not in cells:
        raise ScanError(905, f"{source} of {entry['cell']}, a cell the arcs stage does not hold")
    return arc_class(arcs, entry["cell"], entry["arc"], entry["table"], entry.get("timing_type"))


def classify(arcs: dict, cells: list[str], rows: list[dict], items: list[dict],
             tool: list[Row] = ()) -> dict[ArcClass, ClassErrors]:
    classes = {key: ClassErrors(groups=labels) for key, labels in library_classes(arcs, cells).items()}
    for row in rows:
        key = entry_class(arcs, cells, row, "reference row")
        if key.timing_type != row["timing_type"]:
            raise ScanError(905, f"{row['cell']} {row['arc']}: signoff gives timing type "
                                 f"{row['timing_type']}, the arcs stage {key.timing_type}")
        classes[key].reference.append(Error(row["cell"], row["arc"], row["table"], row["index"],
                                            kit_error_pct(row["own_ps"], row["kit_ps"])))
    for item in items:
        key = entry_class(arcs, cells, item, "arcs item")
        error = Error(item["cell"], item["arc"], item["table"], item["index"],
                      direct_error_pct(item["table_ps"], item["low_ps"], item["high_ps"]))
        if under_tool_row(item, tool):
            classes[key].tool.append(error)
        else:
            classes[key].direct.append(error)
    return classes


# ---------------------------------------------------------------------------
# Histograms and report
# ---------------------------------------------------------------------------
def histogram(errors: list[Error], title: str, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    values = [error.pct for error in errors]
    figure, axes = pyplot.subplots(figsize=(4.0, 2.4), dpi=80)
    axes.hist(values, bins=HISTOGRAM_BINS, color="0.35")
    axes.axvline(0, color="0.7", linewidth=0.8)
    axes.set_title(title, fontsize=8)
    axes.set_xlabel("own - kit, % of kit", fontsize=7)
    axes.set_ylabel("entries", fontsize=7)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)
    return path


def percent(value: float | None) -> str:
    return "" if value is None else f"{value:.2f}"


def place(error: Error | None) -> str:
    return "" if error is None else f"{error.cell} {error.arc} {error.table} [{error.index}]"


def shown(path: Path) -> str:
    return str(path.relative_to(ROOT)) if path.is_absolute() and path.is_relative_to(ROOT) else str(path)


def project_commit() -> str:
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"
    return commit + (" with uncommitted changes" if dirty else "")


def report_text(corner: str, config: Path, signoff: dict, classes: dict, pictures: dict,
                rows: int, own: int, items: int, unbuilt: list[str], commit: str,
                pending: Path = PENDING, tool: list[Row] = ()) -> str:
    figures = signoff.get("figures", {})
    median = figures.get(f"kit_median_error_{corner}_plain_pct")
    set_apart = sum(len(errors.tool) for errors in classes.values())
    at_lines = ("line " if len(tool) == 1 else "lines ") + ", ".join(str(row.line) for row in tool)
    lines = [
        f"# Kit error per arc class at {corner}",
        "",
        "This file is generated by `impact-scan compare`. Each entry of signoff's reference file is the",
        "written library's value against the kit's value of the same table point, as (own - kit) / kit.",
        "Each direct-run entry is one delay or slew item of signoff's arcs check, as the table's distance",
        "from the range that ngspice gave over the group's side states.",
        "",
        "## 1. Run",
        "",
        "The report was made from the run below.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| configuration | `{shown(config)}` |",
        f"| signoff | {signoff.get('version', 'version not given')}, output in `build/signoff/{signoff.get('name', '')}` |",
        f"| signoff verdict | {signoff.get('verdict', 'not given')} |",
        f"| signoff kit median | {'not given' if median is None else f'{median:.2f} %'} |",
        f"| reference entries | {rows} from signoff, {own} of the project's own |",
        f"| direct-run items | {items}, of which {set_apart} under a 'tool:' row |",
        f"| 'tool:' rows on the arcs check | {len(tool)} in `{shown(pending)}`{f', {at_lines}' if tool else ''} |",
        f"| cells not in the arcs stage | {', '.join(unbuilt) if unbuilt else 'none'} |",
        f"| project commit | {commit} |",
        f"| made | {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC |",
        "",
        "## 2. Classes",
        "",
        "A class is the timing type and sense of a group and the edge and quantity of its table.",
        "Errors are magnitudes in per cent. A class of source 'own' has a timing type that signoff's",
        "reference file holds no entry for. Each of its entries is a point of the written table",
        "against the kit's table of the same group, interpolated at the written index. signoff's kit",
        "median does not count them.",
        "",
        "Direct-run items under a 'tool:' row of the pending list are counted apart, with their own",
        "worst, because signoff does not judge them (the row's reason says why). The direct columns",
        "count judged items only.",
        "",
        "| Class | Source | Groups | Entries | Median | Worst | Worst at | Direct items | Direct worst "
        "| Tool items | Tool worst |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for key, errors in sorted(classes.items()):
        far = worst(errors.reference)
        direct = worst(errors.direct)
        apart = worst(errors.tool)
        lines.append(f"| {key.label} | {errors.source} | {len(errors.groups)} | {len(errors.reference)} | "
                     f"{percent(median_magnitude(errors.reference))} | "
                     f"{'' if far is None else percent(abs(far.pct))} | {place(far)} | "
                     f"{len(errors.direct)} | {'' if direct is None else percent(abs(direct.pct))} | "
                     f"{len(errors.tool)} | {'' if apart is None else percent(abs(apart.pct))} |")
    empty = [key.label for key, errors in sorted(classes.items()) if not errors.reference]
    lines += ["", "Classes without a reference entry: " + (", ".join(empty) if empty else "none") + ".",
              "", "## 3. Histograms", ""]
    for key, path in sorted(pictures.items()):
        lines.append(f"![{key.label}]({path})")
    return "\n".join(lines) + "\n"


def compare(corner: str, config: Path, arcs: dict, out: Path, pending: Path = PENDING,
            commit: str | None = None) -> Path:
    # the commit is read before this run rewrites its own histograms, or given
    # by a caller that writes several corners' reports
    commit = commit or project_commit()
    data = read_toml(config)
    name = data.get("name", config.stem)
    folder = ROOT / "build" / "signoff" / name
    rows = read_reference(folder / "models" / f"reference.{corner}.csv")
    signoff = read_report(folder / "report.json")
    items = direct_items(signoff, folder / "report.json", corner)
    tool = tool_rows(pending, name)
    listed = data.get("library", {}).get("cells", [])
    cells = [cell for cell in listed if cell in arcs]
    left_out = {key.timing_type for key in library_classes(arcs, cells)} - {row["timing_type"] for row in rows}
    own_rows = own_reference(corner, library_of(data, corner), cells, left_out) if left_out else []
    classes = classify(arcs, cells, rows + own_rows, items, tool)
    for key, errors in classes.items():
        if key.timing_type in left_out:
            errors.source = "own"
    pictures = {}
    for stale in (out / f"reference_{corner}").glob("*.png"):
        stale.unlink()
    for key, errors in classes.items():
        if errors.reference:
            title = f"{key.label} ({len(errors.reference)} entries)"
            path = histogram(errors.reference, title, out / f"reference_{corner}" / f"{key.stem}.png")
            pictures[key] = path.relative_to(out)
    report = out / f"reference_{corner}.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(corner, config, signoff, classes, pictures, len(rows), len(own_rows),
                                  len(items), [cell for cell in listed if cell not in arcs], commit,
                                  pending, tool))
    return report
