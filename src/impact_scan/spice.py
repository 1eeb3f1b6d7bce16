# ---------------------------------------------------------------------------
# spice.py   Deck filling, ngspice runs and the result cache
# ---------------------------------------------------------------------------
import functools
import hashlib
import json
import os
import re
import shutil
import string
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .corners import BUILD, ROOT, kit_file
from .errors import ScanError

DECKS = ROOT / "decks"
CACHE = BUILD / "cache"
RUNS = BUILD / "runs"

RESULT_LINE = re.compile(r"^(point/\d+/\d+/\d+/\w+|session/\w+) = (\S+)$")
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)
INCLUDE_LINE = re.compile(r"^\s*\.(?:lib\s+(\S+)\s+\S+|include\s+(\S+)|inc\s+(\S+))", re.IGNORECASE)
OSDI_LINE = re.compile(r"^\s*osdi\s+'?([^'\s]+)'?", re.IGNORECASE)


class DeckTemplate(string.Template):
    """Only ${name} is filled, so the control block keeps ngspice's own $var."""
    pattern = r"""
    \$(?:
      (?P<escaped>\$) |
      \{(?P<braced>[_a-z][_a-z0-9]*)\} |
      (?P<named>(?!x)x) |
      (?P<invalid>(?!x)x)
    )
    """


@dataclass
class Deck:
    """One filled deck and what a failure of it names."""
    name: str
    text: str
    check: Callable[[dict], dict] = field(default=lambda values: values)
    weight: int = 1


@dataclass
class Usage:
    """Seconds of one session: wall time and the CPU time of its own process,
    user plus system. A deck replayed from the cache starts no process."""
    wall: float = 0.0
    core: float = 0.0
    cached: bool = False


# ---------------------------------------------------------------------------
# Filling
# ---------------------------------------------------------------------------
def fill(template: str, values: dict) -> str:
    path = DECKS / template
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ScanError(300, f"missing deck template {path}") from None
    try:
        deck = DeckTemplate(text).substitute(values)
    except KeyError as error:
        raise ScanError(301, f"deck template {template} needs a value for {error}") from None
    except ValueError as error:
        raise ScanError(301, f"deck template {template} is malformed: {error}") from None
    if not re.search(r"^\.temp\s+\S+", deck, re.MULTILINE):
        raise ScanError(302, f"deck from {template} sets no .temp, so it would run at 27 C")
    return deck


# ---------------------------------------------------------------------------
# Cache key
# ---------------------------------------------------------------------------
@functools.lru_cache(maxsize=1)
def ngspice_version() -> str:
    if not shutil.which("ngspice"):
        raise ScanError(303, "ngspice is not on the path")
    output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    lines = [line.strip("* ").strip() for line in output.splitlines() if "ngspice" in line.lower()]
    if not lines:
        raise ScanError(303, "ngspice -v printed no version")
    return lines[0]


@dataclass(frozen=True)
class ModelFile:
    """A model or netlist file as read once: its bytes and the files it includes."""
    data: bytes
    includes: tuple[Path, ...]


@functools.lru_cache(maxsize=256)
def _model_file(path: Path, stamp: tuple[int, int, int]) -> ModelFile:
    data = path.read_bytes()
    includes = []
    for line in data.decode(errors="replace").splitlines():
        included = include_path(line, path.parent)
        if included and included not in includes:
            includes.append(included)
    return ModelFile(data, tuple(includes))


def model_file(path: Path) -> ModelFile:
    """The file's bytes and includes, read once per process and read again only
    when its size, change time or inode differ, so that keys follow an edit."""
    try:
        status = path.stat()
    except FileNotFoundError:
        raise ScanError(304, f"deck includes missing file {path}") from None
    return _model_file(path, (status.st_mtime_ns, status.st_size, status.st_ino))


def include_path(line: str, folder: Path) -> Path | None:
    match = INCLUDE_LINE.match(line)
    if not match:
        return None
    name = next(group for group in match.groups() if group)
    path = Path(os.path.expandvars(name.strip("'\"")))
    return path if path.is_absolute() else folder / path


def included_files(deck: str, base: Path) -> list[Path]:
    """Model and netlist files that a deck reads, followed through their own includes."""
    found: list[Path] = []
    pending = [path for path in (include_path(line, base) for line in deck.splitlines()) if path]
    while pending:
        path = pending.pop(0)
        if path in found:
            continue
        if not path.is_file():
            raise ScanError(304, f"deck includes missing file {path}")
        found.append(path)
        pending.extend(model_file(path).includes)
    return found


def osdi_files(spiceinit: str) -> list[Path]:
    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    files = []
    for line in spiceinit.splitlines():
        match = OSDI_LINE.match(line)
        if match:
            path = Path(re.sub(r"\$(\w+)", lambda m: environment.get(m[1], m[0]), match[1]))
            if not path.is_file():
                raise ScanError(305, f".spiceinit loads missing OSDI file {path}")
            files.append(path)
    return files


def cache_key(deck: str, spiceinit: Path | None = None) -> str:
    """The files' bytes go into the digest whole, as they always have, so that
    reading them once per process leaves every stored key as it was."""
    spiceinit = spiceinit or kit_file("spiceinit")
    digest = hashlib.sha256()
    digest.update(deck.encode())
    init_text = spiceinit.read_text()
    digest.update(init_text.encode())
    for path in included_files(deck, Path.cwd()) + osdi_files(init_text):
        digest.update(str(path).encode())
        digest.update(model_file(path).data)
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
def parse_output(name: str, output: str) -> dict[str, float]:
    values = {}
    for number, line in enumerate(output.splitlines(), 1):
        if ERROR_LINE.search(line):
            raise ScanError(310, f"{name}: ngspice reports an error at line {number}: {line.strip()}")
        if not line.startswith(("point/", "session/")):
            continue
        match = RESULT_LINE.match(line.strip())
        if not match:
            raise ScanError(311, f"{name}: unparsed result line {number}: {line.strip()}")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise ScanError(311, f"{name}: unparsed value at line {number}: {line.strip()}") from None
    if values.get("session/complete") != 1.0:
        raise ScanError(312, f"{name}: session did not complete")
    return values


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run_process(command: list[str], folder: Path, environment: dict, log: Path, usage: Usage) -> int:
    """Run one process with its output in log, and put its wall seconds and its
    own CPU seconds into usage. The exit code is returned."""
    started = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=stream, stderr=subprocess.STDOUT)
        try:
            _, status, resources = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
    usage.wall = time.monotonic() - started
    usage.core = resources.ru_utime + resources.ru_stime
    return process.returncode


def run_deck(deck: Deck, cache: Path | None = None, runs: Path | None = None, usage: Usage | None = None) -> dict:
    """The deck's measurements, from the cache or from one ngspice session. The
    session's seconds go into usage, also when the run fails."""
    cache = cache or CACHE
    runs = runs or RUNS
    usage = usage if usage is not None else Usage()
    key = cache_key(deck.text)
    entry = cache / f"{key}.json"
    if entry.is_file():
        usage.cached = True
        return deck.check(json.loads(entry.read_text()))

    folder = runs / key[:16]
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(kit_file("spiceinit"), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck.text)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    returncode = run_process(["ngspice", "-b", "deck.sp"], folder, environment, folder / "run.log", usage)
    if returncode != 0:
        raise ScanError(313, f"{deck.name}: ngspice exited with {returncode} (log {folder / 'run.log'})")
    values = parse_output(deck.name, (folder / "run.log").read_text())
    result = deck.check(values)

    cache.mkdir(parents=True, exist_ok=True)
    temporary = entry.with_suffix(".part")
    temporary.write_text(json.dumps(values))
    temporary.replace(entry)
    return result
