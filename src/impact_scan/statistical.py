# ---------------------------------------------------------------------------
# statistical.py   Gauss and agauss parameters of the kit's sections
# ---------------------------------------------------------------------------
import ast
import math
import operator
import re
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from .errors import ScanError

PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'{]+)")
CALL = re.compile(r"(a?gauss)\s*\(", re.IGNORECASE)
WHOLE_CALL = re.compile(r"\s*(a?gauss)\s*\((.*)\)\s*", re.IGNORECASE | re.DOTALL)
IDENTIFIER = re.compile(r"[A-Za-z_]\w*")
DEVICE = re.compile(r"_(lv|hv)_(nmos|pmos)_")


# ---------------------------------------------------------------------------
# Expressions
# ---------------------------------------------------------------------------
ARITHMETIC = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
COMPARISONS = {ast.Eq: operator.eq, ast.NotEq: operator.ne, ast.Lt: operator.lt, ast.LtE: operator.le,
               ast.Gt: operator.gt, ast.GtE: operator.ge}
SIGNS = {ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": math.sqrt}
NODES = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Compare, ast.IfExp, ast.Call, ast.Name, ast.Load,
         ast.Constant, *ARITHMETIC, *COMPARISONS, *SIGNS)


class Unknown(ValueError):
    def __init__(self, name: str):
        super().__init__(f"unknown name '{name}'")
        self.name = name


def closing(text: str, start: int) -> int:
    depth = 0
    for index in range(start, len(text)):
        depth += {"(": 1, ")": -1}.get(text[index], 0)
        if depth == 0:
            return index
    raise ValueError("unbalanced parenthesis")


def pythonic(text: str) -> str:
    """SPICE's c ? a : b as Python's a if c else b, innermost parentheses first."""
    pieces, index = [], 0
    while index < len(text):
        if text[index] == "(":
            end = closing(text, index)
            pieces.append("(" + pythonic(text[index + 1:end]) + ")")
            index = end + 1
        else:
            pieces.append(text[index])
            index += 1
    flat = "".join(pieces)
    ask = flat.find("?")
    if ask < 0:
        return flat
    depth = 0
    for index in range(ask, len(flat)):
        depth += {"?": 1, ":": -1}.get(flat[index], 0)
        if depth == 0:
            return f"({pythonic(flat[ask + 1:index])}) if ({flat[:ask]}) else ({pythonic(flat[index + 1:])})"
    raise ValueError("'?' without its ':'")


def allowed(node: ast.AST) -> bool:
    if not isinstance(node, NODES):
        return False
    if isinstance(node, ast.Constant):
        return type(node.value) in (int, float)
    if isinstance(node, ast.Call):
        return (isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS
                and len(node.args) == 1 and not node.keywords)
    if isinstance(node, ast.Compare):
        return len(node.ops) == 1
    return True


def expression(text: str) -> ast.expr:
    """The checked tree of one SPICE expression; ValueError when it is none."""
    try:
        tree = ast.parse(pythonic(text.strip()), mode="eval")
    except SyntaxError:
        raise ValueError(f"'{text.strip()}' is not an expression") from None
    if not all(allowed(node) for node in ast.walk(tree)):
        raise ValueError(f"'{text.strip()}' holds more than arithmetic")
    return tree.body


def names(tree: ast.expr) -> set[str]:
    called = {id(node.func) for node in ast.walk(tree) if isinstance(node, ast.Call)}
    return {node.id.lower() for node in ast.walk(tree) if isinstance(node, ast.Name) and id(node) not in called}


def compute(node: ast.expr, values: dict[str, float]) -> float:
    match node:
        case ast.Constant():
            return float(node.value)
        case ast.Name():
            if node.id.lower() not in values:
                raise Unknown(node.id)
            return values[node.id.lower()]
        case ast.UnaryOp():
            return SIGNS[type(node.op)](compute(node.operand, values))
        case ast.BinOp():
            try:
                return ARITHMETIC[type(node.op)](compute(node.left, values), compute(node.right, values))
            except ZeroDivisionError:
                raise ValueError("division by zero") from None
        case ast.Compare():
            left, right = compute(node.left, values), compute(node.comparators[0], values)
            return float(COMPARISONS[type(node.ops[0])](left, right))
        case ast.IfExp():
            return compute(node.body, values) if compute(node.test, values) else compute(node.orelse, values)
        case ast.Call():
            return FUNCTIONS[node.func.id.lower()](compute(node.args[0], values))


def evaluate(text: str, values: dict[str, float]) -> float:
    return compute(expression(text), values)


def value_or_none(text: str, values: dict[str, float]) -> float | None:
    try:
        return evaluate(text, values)
    except ValueError:
        return None


def bare(written: str) -> str:
    written = written.strip()
    if written[:1] + written[-1:] in ("''", "{}"):
        return written[1:-1]
    return written


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Parameter:
    name: str
    sets: str
    device: str
    kind: str
    nominal: str
    spread: str
    sigmas: str
    file: str
    line: int
    varies: bool
    reason: str
    nominal_value: float | None
    values: dict[str, float] = field(default_factory=dict, repr=False, compare=False, hash=False)

    @property
    def relative(self) -> bool:
        return self.kind == "gauss"

    def sigma(self, instance: dict[str, float] | None = None) -> float:
        """One sigma of the drawn value, 0 for a parameter that does not vary.
        An agauss spread takes the instance's values (w, l, m) over its
        subcircuit's defaults; a gauss spread ignores the instance."""
        if not self.varies:
            return 0.0
        values = dict(self.values)
        if not self.relative:
            values.update({key.lower(): number for key, number in (instance or {}).items()})
        try:
            ratio = evaluate(self.spread, values) / evaluate(self.sigmas, values)
        except Unknown as problem:
            raise ScanError(1303, f"{self.name}: its spread needs '{problem.name}', which the instance "
                                  f"{instance} does not give") from None
        except (ValueError, ZeroDivisionError) as problem:
            raise ScanError(1303, f"{self.name}: no sigma at the instance {instance} ({problem})") from None
        return abs(ratio * self.nominal_value) if self.relative else abs(ratio)


def as_record(parameter: Parameter) -> dict:
    record = asdict(parameter)
    del record["values"]
    return record


# ---------------------------------------------------------------------------
# Section lines, with their includes
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Line:
    path: Path
    number: int
    text: str

    def tell(self, message: str) -> str:
        return f"{self.path}:{self.number}: {message}: {self.text.strip()}"


def numbered(path: Path) -> list[Line]:
    return [Line(path, number, text) for number, text in enumerate(path.read_text().splitlines(), 1)]


def section_lines(models: Path, section: str) -> list[Line]:
    try:
        lines = numbered(models)
    except FileNotFoundError:
        raise ScanError(1300, f"missing model file {models}") from None
    words = [line.text.lower().split() for line in lines]
    starts = [index for index, found in enumerate(words) if found == [".lib", section.lower()]]
    if not starts:
        raise ScanError(1300, f"{models} has no section '{section}'")
    ends = [index for index, found in enumerate(words) if index > starts[0] and found[:1] == [".endl"]]
    if not ends:
        raise ScanError(1300, f"section '{section}' of {models} has no .endl")
    return expanded(lines[starts[0] + 1:ends[0]], {models.resolve()})


def expanded(lines: list[Line], seen: set[Path]) -> list[Line]:
    found = []
    for line in lines:
        words = line.text.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".include", ".inc"):
            found += included(line, words, seen)
        elif keyword == ".lib":
            raise ScanError(1300, line.tell("a .lib line inside a section is not followed"))
        else:
            found.append(line)
    return found


def included(line: Line, words: list[str], seen: set[Path]) -> list[Line]:
    if len(words) < 2:
        raise ScanError(1300, line.tell("an include without a file"))
    path = (line.path.parent / words[1].strip("'\"")).resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        return expanded(numbered(path), seen)
    except FileNotFoundError:
        raise ScanError(1300, line.tell(f"missing include {path}")) from None


# ---------------------------------------------------------------------------
# Reading the lines
# ---------------------------------------------------------------------------
class Scope:
    """The subcircuit a line lies in, with the parameters its header declares."""

    def __init__(self):
        self.name, self.declared, self.header = "", {}, False

    def follow(self, text: str) -> None:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            self.name, self.declared, self.header = words[1], {}, True
            self.declare(text)
        elif keyword.startswith("+") and self.header:
            self.declare(text)
        else:
            self.header = False
            if keyword == ".ends":
                self.name, self.declared = "", {}

    def declare(self, text: str) -> None:
        self.declared.update({name.lower(): bare(written) for name, written in PAIR.findall(text)})

    def defaults(self, values: dict[str, float]) -> dict[str, float]:
        """Header defaults that evaluate; 0.35u and the like do not, and the instance must give them."""
        found = {name: value_or_none(written, values) for name, written in self.declared.items()}
        return {name: number for name, number in found.items() if number is not None}


def remember(text: str, values: dict[str, float], assigned: dict[str, str]) -> None:
    """Values of a .param line, in file order; one that does not evaluate
    drops any earlier value of its name, as its redefinition would."""
    for name, written in PAIR.findall(text):
        written = bare(written)
        values.pop(name.lower(), None)
        if IDENTIFIER.fullmatch(written):
            assigned.setdefault(written.lower(), name)
        if not CALL.search(written):
            number = value_or_none(written, values)
            if number is not None:
                values[name.lower()] = number


def arguments_of(written: str) -> tuple[str, list[str]]:
    match = WHOLE_CALL.fullmatch(bare(written))
    if not match:
        raise ValueError("the value is not one gauss or agauss call")
    arguments, depth, start, text = [], 0, 0, match[2]
    for index, char in enumerate(text):
        depth += {"(": 1, ")": -1}.get(char, 0)
        if depth < 0:
            raise ValueError("unbalanced parenthesis")
        if char == "," and depth == 0:
            arguments.append(text[start:index])
            start = index + 1
    if depth:
        raise ValueError("unbalanced parenthesis")
    return match[1].lower(), arguments + [text[start:]]


def gauss_terms(arguments: list[str], values: dict[str, float], least: float) -> tuple[float, str]:
    nominal, spread, sigmas = (evaluate(argument, values) for argument in arguments)
    if sigmas == 0:
        raise ValueError("a sigma count of 0")
    relative = abs(spread / sigmas)
    if relative < least:
        return nominal, (f"its written spread {arguments[1].strip()} over {arguments[2].strip()} sigma is "
                         f"{relative:.3g} of its nominal, below the least of {least:g}")
    return nominal, ""


def agauss_terms(arguments: list[str], values: dict[str, float], scope: Scope) -> tuple[float | None, str]:
    for argument in arguments:
        unknown = names(expression(argument)) - set(values) - set(scope.declared)
        if unknown:
            raise ValueError(f"unknown name '{sorted(unknown)[0]}'")
    return value_or_none(arguments[0], values), ""


def device_of(name: str, scope: Scope) -> str:
    if scope.name:
        return scope.name
    match = DEVICE.search(name.lower())
    return f"sg13_{match[1]}_{match[2]}" if match else ""


def entry(line: Line, target: str, written: str, scope: Scope, values: dict[str, float],
          listed: dict[str, str], least: float) -> Parameter:
    name = f"{scope.name}.{target}" if scope.name else target
    kind, arguments = CALL.search(written)[1].lower(), []
    try:
        kind, arguments = arguments_of(written)
        if len(arguments) != 3:
            raise ValueError(f"{len(arguments)} arguments, not three")
        terms = gauss_terms(arguments, values, least) if kind == "gauss" else agauss_terms(arguments, values, scope)
    except ValueError as problem:
        if name not in listed:
            raise ScanError(1301, line.tell(f"cannot read {name} ({problem})")) from None
        terms = (value_or_none(arguments[0], values) if arguments else None), listed[name]
    else:
        if name in listed:
            raise ScanError(1302, line.tell(f"{name} is listed as not parsed, but its line reads "
                                            f"cleanly; take it off the list"))
    nominal, spread, sigmas = [argument.strip() for argument in arguments + ["", "", ""]][:3]
    return Parameter(name, target, device_of(name, scope), kind, nominal, spread, sigmas, line.path.name,
                     line.number, not terms[1], terms[1], terms[0], {**values, **scope.defaults(values)})


def keep(found: dict[str, Parameter], parameter: Parameter, line: Line) -> None:
    """One parameter for the same draw repeated in several .if branches."""
    earlier = found.setdefault(parameter.name, parameter)
    drawn = [(item.kind, "".join(item.nominal.split()), "".join(item.spread.split()), "".join(item.sigmas.split()))
             for item in (earlier, parameter)]
    if drawn[0] != drawn[1]:
        raise ScanError(1304, line.tell(f"{parameter.name} is drawn otherwise at {earlier.file}:{earlier.line}"))


def parameters(lines: list[Line], listed: dict[str, str], least: float) -> list[Parameter]:
    values, assigned, found, on_param = {}, {}, {}, set()
    scope = Scope()
    for line in lines:
        text = line.text.strip()
        if not text or text.startswith("*"):
            continue
        scope.follow(text)
        drawn = [(target, written) for target, written in PAIR.findall(text) if CALL.search(written)]
        calls = sum(len(CALL.findall(written)) for _, written in drawn)
        if len(CALL.findall(text)) != calls:
            raise ScanError(1301, line.tell("a gauss or agauss call that no name = value holds"))
        for target, written in drawn:
            parameter = entry(line, target, written, scope, values, listed, least)
            keep(found, parameter, line)
            if text.lower().startswith(".param"):
                on_param.add(parameter.name)
        if text.lower().startswith(".param"):
            remember(text, values, assigned)

    return [replace(parameter, sets=assigned.get(parameter.sets.lower(), parameter.sets))
            if parameter.name in on_param else parameter for parameter in found.values()]


# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------
def read_sections(models: Path, sections: list[str], listed: dict[str, str],
                  least_relative_spread: float) -> dict[str, list[Parameter]]:
    """Every gauss and agauss parameter of each section. A name listed as not
    parsed must turn up in one of them."""
    found = {section: parameters(section_lines(models, section), listed, least_relative_spread)
             for section in sections}
    seen = {parameter.name for section in found.values() for parameter in section}
    gone = sorted(set(listed) - seen)
    if gone:
        raise ScanError(1302, f"{', '.join(gone)} listed as not parsed, but no line of {', '.join(sections)} "
                              f"in {models} sets it")
    return found


def read_section(models: Path, section: str, listed: dict[str, str],
                 least_relative_spread: float) -> list[Parameter]:
    return read_sections(models, [section], listed, least_relative_spread)[section]
