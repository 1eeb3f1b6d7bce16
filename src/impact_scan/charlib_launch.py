# ---------------------------------------------------------------------------
# charlib_launch.py   CharLib run with PySpice patched in memory
# ---------------------------------------------------------------------------
# This module runs under the peer's own interpreter (build/peer/venv), which has
# CharLib and PySpice but not impact-scan's dependencies, so it imports nothing
# from the package but function.py and errors.py.
import os
import re
import sys
import traceback
from pathlib import Path

from .errors import ScanError
from .function import Function

# PySpice 1.5 takes every stderr line as an error. ngspice prints these two
# when the operating point of CharLib's input-capacitance circuit needs gmin
# stepping, and an error follows them if the stepping fails.
GMIN_NOTES = ("Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed")
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


# ---------------------------------------------------------------------------
# Measure results from ngspice's output
# ---------------------------------------------------------------------------
def measures(lines: list[str], names: list[str]) -> dict[str, float]:
    """Values of the simulation's own .meas lines, printed as 'name = value'."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in lines:
        match = MEASURE_LINE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = wanted[match[1].lower()]
        if name in found:
            raise ScanError(1101, f"measure {name} printed twice")
        if not NUMBER.fullmatch(match[2]):
            raise ScanError(1102, f"measure {name} has no value: '{line.strip()}'")
        found[name] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise ScanError(1103, f"no result for measures {missing}")
    return found


def is_note(line: str) -> bool:
    return line.strip() in GMIN_NOTES


# ---------------------------------------------------------------------------
# Test vectors against the cell's function
# ---------------------------------------------------------------------------
def vector_errors(expression: str, operands: list[str], vectors: list[list[str]]) -> list[str]:
    """Vectors whose output edge the function does not give, with operands in CharLib's order.

    A vector holds one state per operand and the output's last, '0', '1' or
    an edge such as '01'.
    """
    function = Function(expression.replace("~", "!"))
    if sorted(function.pins()) != sorted(operands):
        return [f"operands {operands} differ from the function's pins {sorted(function.pins())}"]
    errors = []
    for vector in vectors:
        if len(vector) != len(operands) + 1:
            errors.append(f"{vector}: {len(vector)} states for {len(operands)} operands and one output")
            continue
        before = {name: int(state[0]) for name, state in zip(operands, vector)}
        after = {name: int(state[-1]) for name, state in zip(operands, vector)}
        given = f"{function(before)}{function(after)}"
        if given != vector[-1]:
            errors.append(f"{vector}: the function gives {given} at the output")
    return errors


# ---------------------------------------------------------------------------
# PySpice patches
# ---------------------------------------------------------------------------
def patch_pyspice() -> None:
    """Return the simulation's .meas results with its analysis, and take
    ngspice's gmin-stepping notes on stderr as notes."""
    from PySpice.Probe.WaveForm import Analysis
    from PySpice.Spice.NgSpice.Shared import NgSpiceShared, ffi
    from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator

    send_char = NgSpiceShared._send_char

    def send_char_with_notes(message_c, ngspice_id, user_data):
        shared = ffi.from_handle(user_data)
        before = shared._error_in_stderr
        result = send_char(message_c, ngspice_id, user_data)
        if shared._stderr and is_note(shared._stderr[-1]):
            shared._error_in_stderr = before
        return result

    run = NgSpiceShared.run

    def run_keeping_output(self, background=False):
        run(self, background)
        self.run_output = list(self._stdout)

    simulate = NgSpiceSharedCircuitSimulator._run

    def run_with_measures(self, analysis_method, *args, **kwargs):
        analysis = simulate(self, analysis_method, *args, **kwargs)
        names = [measure.parameters[1] for measure in self._measures]
        if names:
            analysis.measures = measures(self._ngspice_shared.run_output, names)
        return analysis

    get_item = Analysis._get_item

    def get_item_or_measure(self, name):
        found = self.__dict__.get("measures", {})
        if name in found:
            return found[name]
        return get_item(self, name)

    NgSpiceShared._send_char = staticmethod(send_char_with_notes)
    NgSpiceShared.run = run_keeping_output
    NgSpiceSharedCircuitSimulator._run = run_with_measures
    Analysis._get_item = get_item_or_measure


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def check_operands(characterizer) -> None:
    for test in characterizer.tests:
        for pin in test.out_ports:
            errors = vector_errors(pin.function.expression, pin.function.operands, pin.function.test_vectors)
            if errors:
                raise ScanError(1104, f"{test.cell.name} {pin.name}: CharLib's test vectors do not follow "
                                      f"the function {pin.function}: " + "; ".join(errors))


def run(folder: Path) -> Path:
    import yaml
    from charlib.characterizer.Characterizer import Characterizer
    from PySpice.Logging import Logging

    if not os.environ.get("PYTHONHASHSEED", "").isdigit():
        raise ScanError(1100, "PYTHONHASHSEED must be pinned to a number, because CharLib's operand order "
                              "follows the hash seed")
    config = yaml.safe_load((folder / "charlib.yml").read_text())
    os.chdir(folder)
    patch_pyspice()
    settings = config["settings"]
    settings["debug"] = False
    settings["multithreaded"] = False
    characterizer = Characterizer(**settings)
    Logging.setup_logging(logging_level="ERROR")
    for name, properties in config["cells"].items():
        properties = {**characterizer.settings.cell_defaults, **properties}
        characterizer.add_cell(name, properties.pop("inputs"), properties.pop("outputs"),
                               properties.pop("functions"), **properties)
    check_operands(characterizer)
    library = characterizer.characterize()
    path = characterizer.settings.results_dir / f"{library.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(str(library))
    return path


def main() -> int:
    if len(sys.argv) != 2:
        print("usage: python -m impact_scan.charlib_launch RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        path = run(Path(sys.argv[1]).resolve())
    except ScanError as error:
        print(f"charlib: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        traceback.print_exc()
        print(f"charlib: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"charlib: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
