# ---------------------------------------------------------------------------
# files.py   JSON files between stages
# ---------------------------------------------------------------------------
import json
from pathlib import Path

from .errors import ScanError


def write_json(path: Path, data) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def read_json(path: Path, number: int, remedy: str):
    """Read a stage's file; a missing or garbled one is an error with its remedy."""
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise ScanError(number, f"missing {path}; {remedy}") from None
    except json.JSONDecodeError as error:
        raise ScanError(number, f"cannot read {path}: {error}") from None
