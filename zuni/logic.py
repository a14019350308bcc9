"""Boolean functions in Liberty syntax: parsing, evaluation and the side states of an arc."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(Exception):
    pass


def tokens(text):
    found = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if symbol and symbol not in "!~&*|+^()'":
            raise LogicError(f"{text!r}: unexpected {symbol!r}")
        found.append(name or constant or symbol)
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return found


class Function:
    """A parsed function. Precedence, loosest first: | (or +), ^, & (or * or juxtaposition), ! (or ~ or a trailing ')."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        if not self.tokens:
            raise LogicError("empty function")
        self.position = 0
        self.tree = self.parse_or()
        if self.position != len(self.tokens):
            raise LogicError(f"{text!r}: unexpected {self.tokens[self.position]!r}")
        self.inputs = sorted(self.names(self.tree))

    # recursive descent

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise LogicError(f"{self.text!r}: ends too early")
        self.position += 1
        return token

    def parse_or(self):
        node = self.parse_xor()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.parse_xor())
        return node

    def parse_xor(self):
        node = self.parse_and()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_not()
        while self.peek() in ("&", "*") or (self.peek() not in (None, "|", "+", "^", ")", "'")):
            if self.peek() in ("&", "*"):
                self.take()
            node = ("and", node, self.parse_not())
        return node

    def parse_not(self):
        if self.peek() in ("!", "~"):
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
                raise LogicError(f"{self.text!r}: unbalanced parenthesis")
            return node
        if token in ("0", "1"):
            return ("const", token == "1")
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("pin", token)
        raise LogicError(f"{self.text!r}: unexpected {token!r}")

    def names(self, node):
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.names(child) for child in node[1:]))

    # evaluation

    def __call__(self, values):
        return self.evaluate(self.tree, values)

    def evaluate(self, node, values):
        kind = node[0]
        if kind == "const":
            return node[1]
        if kind == "pin":
            if node[1] not in values:
                raise LogicError(f"{self.text!r}: no value for {node[1]}")
            return bool(values[node[1]])
        if kind == "not":
            return not self.evaluate(node[1], values)
        left, right = self.evaluate(node[1], values), self.evaluate(node[2], values)
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def states(pins):
    """Every assignment of the pins, in binary order with the first pin most significant."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def condition(state):
    """A Liberty when string for one state of some pins."""
    return "&".join(pin if value else "!" + pin for pin, value in state.items()) or "1"


def side_states(function, inputs, pin):
    """The states of the other inputs that let pin switch the output, grouped by sense."""
    others = [name for name in inputs if name != pin]
    groups = {"positive_unate": [], "negative_unate": []}
    for state in states(others):
        low, high = function({**state, pin: 0}), function({**state, pin: 1})
        if low != high:
            groups["positive_unate" if high else "negative_unate"].append(state)
    return {sense: found for sense, found in groups.items() if found}
