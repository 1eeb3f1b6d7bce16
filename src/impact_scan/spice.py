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


def included_files(deck: str, base: Path) -> list[Path]:
    """Model and netlist files that a deck reads, followed through their own includes."""
    found: list[Path] = []
    pending = [(line, base) for line in deck.splitlines()]
    while pending:
        line, folder = pending.pop(0)
        match = INCLUDE_LINE.match(line)
        if not match:
            continue
        name = next(group for group in match.groups() if group)
        path = Path(os.path.expandvars(name.strip("'\"")))
        if not path.is_absolute():
            path = folder / path
        if path in found:
            continue
        if not path.is_file():
            raise ScanError(304, f"deck includes missing file {path}")
        found.append(path)
        pending.extend((inner, path.parent) for inner in path.read_text(errors="replace").splitlines())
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
    spiceinit = spiceinit or kit_file("spiceinit")
    digest = hashlib.sha256()
    digest.update(deck.encode())
    init_text = spiceinit.read_text()
    digest.update(init_text.encode())
    for path in included_files(deck, Path.cwd()) + osdi_files(init_text):
        digest.update(str(path).encode())
        digest.update(path.read_bytes())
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
def run_deck(deck: Deck, cache: Path | None = None, runs: Path | None = None) -> dict:
    cache = cache or CACHE
    runs = runs or RUNS
    key = cache_key(deck.text)
    entry = cache / f"{key}.json"
    if entry.is_file():
        return deck.check(json.loads(entry.read_text()))

    folder = runs / key[:16]
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(kit_file("spiceinit"), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck.text)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout
    (folder / "run.log").write_text(output)
    if process.returncode != 0:
        raise ScanError(313, f"{deck.name}: ngspice exited with {process.returncode} (log {folder / 'run.log'})")
    values = parse_output(deck.name, output)
    result = deck.check(values)

    cache.mkdir(parents=True, exist_ok=True)
    temporary = entry.with_suffix(".part")
    temporary.write_text(json.dumps(values))
    temporary.replace(entry)
    return result
