# ---------------------------------------------------------------------------
# function.py   Liberty boolean functions
# ---------------------------------------------------------------------------
import itertools
import re

from .errors import ScanError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def tokenize(text: str) -> list[str]:
    tokens = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name or constant:
            tokens.append(name or constant)
        elif symbol and not symbol.isspace():
            tokens.append(symbol)
    return tokens


class Function:
    """A parsed Liberty function, evaluated on a dict of pin values."""

    def __init__(self, text: str):
        self.text = text
        self.tokens = tokenize(text)
        self.position = 0
        if not self.tokens:
            raise ScanError(201, f"empty function '{text}'")
        self.tree = self.parse_or()
        if self.position != len(self.tokens):
            raise ScanError(202, f"unparsed rest of function '{text}' at token {self.position}")

    # parser, lowest precedence first
    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise ScanError(202, f"function '{self.text}' ends early")
        self.position += 1
        return token

    def parse_or(self):
        node = self.parse_and()
        while self.peek() in ("+", "|"):
            self.take()
            node = ("or", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_xor()
        while True:
            token = self.peek()
            if token in ("*", "&"):
                self.take()
            elif token is None or token in ("+", "|", ")", "^", "'"):
                return node
            node = ("and", node, self.parse_xor())

    def parse_xor(self):
        node = self.parse_not()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.parse_not())
        return node

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.parse_not())
        node = self.parse_atom()
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def parse_atom(self):
        token = self.take()
        if token == "(":
            node = self.parse_or()
            if self.take() != ")":
                raise ScanError(202, f"unbalanced parentheses in '{self.text}'")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", token):
            return ("pin", token)
        raise ScanError(202, f"unexpected '{token}' in function '{self.text}'")

    # evaluation
    def pins(self) -> list[str]:
        found = []

        def walk(node):
            if node[0] == "pin":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)

        walk(self.tree)
        return found

    def __call__(self, values: dict[str, int]) -> int:
        def evaluate(node):
            kind = node[0]
            if kind == "const":
                return node[1]
            if kind == "pin":
                if node[1] not in values:
                    raise ScanError(203, f"no value for pin {node[1]} of '{self.text}'")
                return values[node[1]]
            if kind == "not":
                return 1 - evaluate(node[1])
            left, right = evaluate(node[1]), evaluate(node[2])
            if kind == "and":
                return left & right
            if kind == "or":
                return left | right
            return left ^ right

        return evaluate(self.tree)

    def truth_table(self, inputs: list[str]):
        for bits in itertools.product((0, 1), repeat=len(inputs)):
            values = dict(zip(inputs, bits))
            yield values, self(values)
