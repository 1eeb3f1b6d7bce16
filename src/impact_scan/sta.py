# ---------------------------------------------------------------------------
# sta.py   OpenSTA path runs, their reports and the kit's cut library
# ---------------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess
from dataclasses import dataclass, field

from liberty.parser import parse_liberty

from .corners import ROOT
from .errors import ScanError

SCRIPT = ROOT / "tcl" / "path.tcl"
SDF_WRITE = ROOT / "tcl" / "sdf_write.tcl"
SDF_READ = ROOT / "tcl" / "sdf_read.tcl"
SDF_CELL = re.compile(r"\(CELL\s*\(CELLTYPE\s+\"([^\"]+)\"\)\s*\(INSTANCE\s*([^\s)]*)\)(.*?)(?=\(CELL\s*\(CELLTYPE|\Z)",
                      re.DOTALL)
SDF_IOPATH = re.compile(r"\(IOPATH\s+(\S+)\s+(\S+)\s+\(([^()]*)\)\s*\(([^()]*)\)\s*\)")
WORST = "worst"
EDGES = {"^": "rise", "v": "fall"}
MESSAGE_LINE = re.compile(r"^(Warning|Error)\b")
LABEL = re.compile(r"[A-Za-z0-9_.-]+")
TCL_WORD = re.compile(r"[^\s{}\\\"]+")
NUMBER = re.compile(r"-?\d+\.\d+")
ARRIVAL_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
EXTERNAL = "input external delay"
CELL_GROUP = re.compile(r'^[ \t]*cell\s*\(\s*"?([^\s")]+)"?\s*\)\s*\{', re.MULTILINE)


@dataclass
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    delay_ps: float
    slew_ps: float
    load_ff: float
    arrival_ps: float


@dataclass
class Path:
    start: str
    start_edge: str
    end: str
    end_edge: str
    arrival_ps: float
    stages: list[Stage]

    @property
    def through(self) -> list[str]:
        """Output pins of the stages, as -through takes them."""
        return [f"{stage.instance}/{stage.output_pin}" for stage in self.stages]


@dataclass
class Request:
    label: str
    start: str
    start_edge: str
    end: str
    through: list[str]
    case: dict[str, int] = field(default_factory=dict)


@dataclass
class Row:
    name: str
    kind: str
    edge: str
    cap: float | None
    slew: float | None
    delay: float
    time: float


# ---------------------------------------------------------------------------
# Report blocks
# ---------------------------------------------------------------------------
def report_block(text: str, label: str) -> list[str]:
    """Lines between the begin and end markers of one label."""
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == f"@@ begin {label}"]
    if not begins:
        raise ScanError(1005, f"no OpenSTA report is labelled '{label}'")
    if len(begins) > 1:
        raise ScanError(1015, f"{len(begins)} OpenSTA reports are labelled '{label}'")
    first = begins[0] + 1
    for index in range(first, len(lines)):
        if lines[index].strip() == f"@@ end {label}":
            return lines[first:index]
        if lines[index].startswith("@@ "):
            break
    raise ScanError(1006, f"report '{label}' has no end marker; the output is truncated")


def header_port(lines: list[str], key: str, kind: str, label: str) -> str:
    found = [line for line in lines if line.startswith(f"{key}:")]
    if not found:
        raise ScanError(1006, f"report '{label}' has no {key} line")
    if len(found) > 1:
        raise ScanError(1015, f"report '{label}' holds {len(found)} paths; one was requested")
    match = re.fullmatch(rf"{key}: (\S+) \({kind}\)\s*", found[0])
    if not match:
        raise ScanError(1009, f"report '{label}': cannot read '{found[0].strip()}' (an {kind} is expected)")
    return match.group(1)


def table_lines(lines: list[str], label: str) -> tuple[list[str], str]:
    """Rows of the path table and the text of its arrival."""
    heads = [index for index, line in enumerate(lines) if line.split()[-2:] == ["Time", "Description"]]
    if not heads:
        raise ScanError(1006, f"report '{label}' has no path table")
    first = heads[0] + 1
    if first >= len(lines) or not re.fullmatch(r"-+", lines[first].strip()):
        raise ScanError(1006, f"report '{label}': the path table has no rule below its header")
    for index in range(first + 1, len(lines)):
        match = ARRIVAL_LINE.match(lines[index])
        if match:
            return lines[first + 1:index], match.group(1)
    raise ScanError(1006, f"report '{label}' has no data arrival time")


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
def read_row(line: str, label: str) -> Row:
    words = line.split()
    if words[-3:] == EXTERNAL.split():
        name, kind, tail = EXTERNAL, "", 3
    elif len(words) >= 2 and re.fullmatch(r"\(\S+\)", words[-1]):
        name, kind, tail = words[-2], words[-1][1:-1], 2
    else:
        raise ScanError(1009, f"report '{label}': cannot read '{line.strip()}'")
    numbers = words[:-tail - 1]
    if len(words) < tail + 3 or not 2 <= len(numbers) <= 4 or not all(NUMBER.fullmatch(word) for word in numbers):
        raise ScanError(1009, f"report '{label}': cannot read '{line.strip()}'")
    edge = words[-tail - 1]
    if edge not in EDGES:
        raise ScanError(1010, f"report '{label}': edge '{edge}' is neither ^ nor v in '{line.strip()}'")
    values = [float(word) for word in numbers]
    cap, slew = ([None] * (4 - len(values)) + values)[:2]
    return Row(name, kind, EDGES[edge], cap, slew, values[-2], values[-1])


def digits(text: str) -> int:
    return len(text.split(".")[1])


def check_times(rows: list[Row], arrival: float, places: int, label: str):
    """Each time is the one before plus its delay, and the arrival is the sum
    of every delay, each within the rounding of the printed digits."""
    half = 0.5 * 10 ** -places
    total = 0.0
    for count, row in enumerate(rows, 1):
        total += row.delay
        if abs(row.time - total) > (count + 1) * half + 1e-12:
            raise ScanError(1013, f"report '{label}': time {row.time} at {row.name} is not the sum "
                                  f"of the delays up to it ({total:.{places}f})")
    if abs(arrival - total) > (len(rows) + 1) * half + 1e-12 or abs(arrival - rows[-1].time) > half:
        raise ScanError(1013, f"report '{label}': arrival {arrival} is not the sum of the delays ({total:.{places}f})")


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------
def stage_of(into: Row, out: Row, edge: str, label: str) -> Stage:
    instance, _, input_pin = into.name.rpartition("/")
    out_instance, _, output_pin = out.name.rpartition("/")
    if not instance or out_instance != instance or out.kind != into.kind or output_pin == input_pin:
        raise ScanError(1011, f"report '{label}': output pin {out.name} does not follow input pin {into.name}")
    if into.edge != edge:
        raise ScanError(1012, f"report '{label}': {into.name} has a {into.edge} edge, its net a {edge} edge")
    if out.cap is None or out.slew is None:
        raise ScanError(1009, f"report '{label}': output pin {out.name} has no load or slew")
    return Stage(instance, into.kind, input_pin, output_pin, into.edge, out.edge, ps(out.delay), ps(out.slew),
                 ps(out.cap), ps(out.time))


def ps(value: float) -> float:
    """ns to ps, and pF to fF."""
    return round(value * 1000, 6)


def stages_of(rows: list[Row], label: str) -> list[Stage]:
    if len(rows) < 3 or rows[0].name != EXTERNAL or rows[1].kind != "in":
        raise ScanError(1014, f"report '{label}': the path does not start at an input port")
    if rows[-1].kind != "out":
        raise ScanError(1014, f"report '{label}': the path does not end at an output port")
    inner = rows[2:-1]
    if not inner:
        raise ScanError(1008, f"report '{label}': the path has no stages")
    if len(inner) % 2:
        raise ScanError(1011, f"report '{label}': {inner[-1].name} is not one of an input and output pin pair")
    stages, edge = [], rows[1].edge
    for index in range(0, len(inner), 2):
        stages.append(stage_of(inner[index], inner[index + 1], edge, label))
        edge = stages[-1].output_edge
    if rows[-1].edge != edge:
        raise ScanError(1012, f"report '{label}': end port {rows[-1].name} has a {rows[-1].edge} edge, "
                              f"its net a {edge} edge")
    return stages


def parse_report(text: str, label: str) -> Path:
    """The path of one labelled report_checks -format full block."""
    lines = report_block(text, label)
    if any(line.strip() == "No paths found." for line in lines):
        raise ScanError(1007, f"OpenSTA found no path for '{label}'")
    start = header_port(lines, "Startpoint", "input port", label)
    end = header_port(lines, "Endpoint", "output port", label)
    table, arrival_text = table_lines(lines, label)
    rows = [read_row(line, label) for line in table if line.strip()]
    stages = stages_of(rows, label)
    if (rows[1].name, rows[-1].name) != (start, end):
        raise ScanError(1014, f"report '{label}': ports {rows[1].name} and {rows[-1].name} "
                              f"are not the Startpoint {start} and Endpoint {end}")
    check_times(rows, float(arrival_text), digits(arrival_text), label)
    return Path(start, rows[1].edge, end, rows[-1].edge, ps(float(arrival_text)), stages)


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
def tcl_word(value: str, what: str) -> str:
    if not TCL_WORD.fullmatch(str(value)):
        raise ScanError(1002, f"{what} '{value}' cannot be passed to OpenSTA")
    return "{" + str(value) + "}"


def request_entry(request: Request) -> str:
    label = request.label
    if not LABEL.fullmatch(label) or label == WORST:
        raise ScanError(1002, f"request label '{label}' is not a plain word or is '{WORST}'")
    if request.start_edge not in EDGES.values():
        raise ScanError(1002, f"request '{label}': start edge '{request.start_edge}' is neither rise nor fall")
    if any(value not in (0, 1) or isinstance(value, bool) for value in request.case.values()):
        raise ScanError(1002, f"request '{label}': case values {request.case} are not 0 or 1")
    through = " ".join(tcl_word(pin, "pin") for pin in request.through)
    case = " ".join(f"{tcl_word(port, 'port')} {value}" for port, value in request.case.items())
    return (f"{{{label} {tcl_word(request.start, 'port')} {request.start_edge} "
            f"{tcl_word(request.end, 'port')} {{{through}}} {{{case}}}}}")


def settings(files: dict[str, pathlib.Path], top: str, requests: list[Request]) -> str:
    labels = [request.label for request in requests]
    if len(set(labels)) != len(labels):
        raise ScanError(1002, f"request labels {labels} repeat")
    lines = [f"set {name:<8} {tcl_word(path, name)}" for name, path in files.items()]
    lines.append(f"set {'top':<8} {tcl_word(top, 'top')}")
    lines.append("set requests {")
    lines += [f"    {request_entry(request)}" for request in requests]
    lines.append("}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def input_files(**files) -> dict[str, pathlib.Path]:
    found = {}
    for name, path in files.items():
        path = pathlib.Path(path).resolve()
        if not path.is_file():
            raise ScanError(1001, f"missing {name} file {path}")
        found[name] = path
    return found


def run_tool(folder: pathlib.Path, script: pathlib.Path = SCRIPT) -> str:
    if not script.is_file():
        raise ScanError(1001, f"missing script {script}")
    sta = shutil.which("sta")
    if not sta:
        raise ScanError(1000, "OpenSTA (sta) is not on the path")
    process = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / "sta.log"
    log.write_text(process.stdout)
    check_log(process.stdout, log)
    if process.returncode != 0:
        raise ScanError(1003, f"OpenSTA exited with {process.returncode} (log {log})")
    return process.stdout


def check_log(text: str, log: pathlib.Path) -> None:
    """Any warning or error line of an OpenSTA run fails it."""
    messages = [line.strip() for line in text.splitlines() if MESSAGE_LINE.match(line)]
    if messages:
        raise ScanError(1004, f"OpenSTA printed {len(messages)} warning or error lines, first "
                              f"'{messages[0]}' (log {log})")


def check_request(path: Path, request: Request):
    """The path starts, ends and passes the pins in order as requested."""
    remaining = iter(path.through)
    passes = all(pin in remaining for pin in request.through)
    if (path.start, path.start_edge, path.end) != (request.start, request.start_edge, request.end) or not passes:
        raise ScanError(1016, f"path '{request.label}' runs {path.start} {path.start_edge} through {path.through} "
                              f"to {path.end}, not as requested")


def run_sta(liberty, netlist, top: str, sdc, requests: list[Request],
            folder: pathlib.Path) -> tuple[Path, dict[str, Path]]:
    """Worst path and one path per request, from one OpenSTA process."""
    files = input_files(liberty=liberty, netlist=netlist, sdc=sdc)
    text = settings(files, top, requests)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settings.tcl").write_text(text)
    output = run_tool(folder)
    worst = parse_report(output, WORST)
    paths = {request.label: parse_report(output, request.label) for request in requests}
    for request in requests:
        check_request(paths[request.label], request)
    return worst, paths


# ---------------------------------------------------------------------------
# SDF
# ---------------------------------------------------------------------------
def sdf_value(text: str, where: str) -> float:
    """The greatest of an SDF triple (min:typ:max), any of which may be empty."""
    parts = text.split(":")
    if len(parts) != 3:
        raise ScanError(1020, f"{where}: '({text})' is not a delay triple")
    try:
        values = [float(part) for part in parts if part.strip()]
    except ValueError:
        raise ScanError(1020, f"{where}: '({text})' is not a delay triple") from None
    if not values:
        raise ScanError(1020, f"{where}: '({text})' holds no delay")
    return max(values)


def read_sdf(text: str) -> dict[str, dict]:
    """Per instance, its cell and its IOPATH delays in the SDF's unit, a
    list per (input, output) pin pair, each a rise and fall delay."""
    found = {}
    for cell, instance, body in SDF_CELL.findall(text):
        paths = {}
        for source, sink, rise, fall in SDF_IOPATH.findall(body):
            where = f"{instance} {source}-{sink}"
            paths.setdefault((source, sink), []).append({"rise": sdf_value(rise, where),
                                                         "fall": sdf_value(fall, where)})
        found[instance] = {"cell": cell, "paths": paths}
    if not found:
        raise ScanError(1021, "the SDF holds no CELL")
    return found


def sdf_stage_ps(cells: dict, stage: Stage, time_scale_ps: float) -> float:
    """The SDF delay of one stage: the greatest of its instance's IOPATH
    entries for the stage's pins and output edge, as OpenSTA takes the
    slowest arc of the pins."""
    if stage.instance not in cells:
        raise ScanError(1022, f"the SDF holds no cell {stage.instance}")
    entries = cells[stage.instance]["paths"].get((stage.input_pin, stage.output_pin))
    if not entries:
        raise ScanError(1022, f"the SDF holds no IOPATH {stage.input_pin} to {stage.output_pin} "
                              f"of {stage.instance}")
    return max(entry[stage.output_edge] for entry in entries) * time_scale_ps


def sdf_round_trip(liberty, netlist, top: str, sdc, folder: pathlib.Path) -> pathlib.Path:
    """OpenSTA writes the design's SDF, and a fresh OpenSTA reads the library,
    the netlist and the SDF back. A warning or error of either fails."""
    files = input_files(liberty=liberty, netlist=netlist, sdc=sdc)
    write, read = pathlib.Path(folder) / "write", pathlib.Path(folder) / "read"
    write.mkdir(parents=True, exist_ok=True)
    (write / "settings.tcl").write_text(settings(files, top, []))
    run_tool(write, SDF_WRITE)
    sdf = write / "design.sdf"
    if not sdf.is_file():
        raise ScanError(1023, f"OpenSTA wrote no SDF in {write}")
    read.mkdir(parents=True, exist_ok=True)
    (read / "settings.tcl").write_text(settings({**files, "sdf": sdf.resolve()}, top, []))
    run_tool(read, SDF_READ)
    return sdf


# ---------------------------------------------------------------------------
# Kit's library cut to the written cells
# ---------------------------------------------------------------------------
def group_end(text: str, start: int) -> int:
    """Index past the brace that closes the first group opened from start,
    skipping quoted strings and comments."""
    depth, index = 0, text.index("{", start)
    while index < len(text):
        if text.startswith("/*", index):
            index = text.index("*/", index) + 2
            continue
        if text[index] == '"':
            index = text.index('"', index + 1) + 1
            continue
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
        if depth == 0:
            return index
    raise ValueError("unclosed group")


def cell_names(text: str, where: str) -> list[str]:
    try:
        return [str(group.args[0]) for group in parse_liberty(text).get_groups("cell")]
    except Exception as error:
        raise ScanError(1020, f"cannot parse {where}: {type(error).__name__}") from None


def without_cells(text: str, cells) -> str:
    """The text with every other cell group removed, from its line start to
    the end of the line of its closing brace."""
    kept, position = [], 0
    for match in CELL_GROUP.finditer(text):
        if match.group(1) in cells or match.start() < position:
            continue
        end = group_end(text, match.start())
        line_end = text.find("\n", end)
        kept.append(text[position:match.start()])
        position = len(text) if line_end < 0 else line_end + 1
    return "".join(kept) + text[position:]


def cut_library(kit_liberty, cells, path) -> pathlib.Path:
    """The kit's Liberty with every cell but the named ones removed. The text
    is cut rather than parsed and written again, because liberty-parser writes
    the kit's wire_load_from_area (0, 635, 0_1k) back as 1.0k, a wire load that
    the library does not hold, and OpenSTA warns on each such line."""
    kit_liberty, path = pathlib.Path(kit_liberty), pathlib.Path(path)
    if not cells:
        raise ScanError(1022, "no cell is named for the cut library")
    try:
        text = kit_liberty.read_text()
    except FileNotFoundError:
        raise ScanError(1020, f"missing kit Liberty {kit_liberty}") from None
    strangers = sorted(set(cells) - set(cell_names(text, kit_liberty)))
    if strangers:
        raise ScanError(1021, f"{kit_liberty.name} holds no {', '.join(strangers)}")
    try:
        cut = without_cells(text, set(cells))
    except ValueError:
        raise ScanError(1020, f"cannot cut {kit_liberty}: a cell group is not closed") from None
    held = cell_names(cut, f"the cut of {kit_liberty}")
    if sorted(held) != sorted(set(cells)):
        raise ScanError(1023, f"the cut of {kit_liberty.name} holds {held}, not {sorted(set(cells))}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cut)
    return path
