"""Liberty functions and the arcs that they imply"""

import itertools
import re
from dataclasses import dataclass

from ember.char import CharError

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01!()*&+|^])")


def _tokens(function):
    tokens = []
    position = 0
    text = function.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise CharError(f"cannot read the function {function!r} at {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    return tokens


class _Parser:
    """Liberty precedence: inversion, then XOR, then AND, then OR."""

    def __init__(self, function):
        self.function = function
        self.tokens = _tokens(function)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise CharError(f"the function {self.function!r} ends too early")
        self.position += 1
        return token

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise CharError(f"cannot read the function {self.function!r} at {self.peek()!r}")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in ("+", "|"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while self.peek() in ("*", "&"):
            self.take()
            tree = ("and", tree, self.differ())
        return tree

    def differ(self):
        tree = self.unary()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        token = self.take()
        if token == "!":
            return ("not", self.unary())
        if token == "(":
            tree = self.either()
            if self.take() != ")":
                raise CharError(f"unbalanced brackets in the function {self.function!r}")
            return tree
        if token in ("0", "1"):
            return ("const", token == "1")
        if token[0].isalpha() or token[0] == "_":
            return ("pin", token)
        raise CharError(f"cannot read the function {self.function!r} at {token!r}")


def _evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not _evaluate(tree[1], values)
    left, right = _evaluate(tree[1], values), _evaluate(tree[2], values)
    return {"or": left or right, "and": left and right, "xor": left != right}[kind]


def _pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(_pins(part) for part in tree[1:] if isinstance(part, tuple)))


class Function:
    def __init__(self, text, inputs):
        self.text = text
        self.tree = _Parser(text).parse()
        unknown = _pins(self.tree) - set(inputs)
        if unknown:
            raise CharError(f"the function {text!r} names {', '.join(sorted(unknown))}, "
                            "not an input")

    def __call__(self, values):
        return _evaluate(self.tree, values)


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: tuple        # ((pin, level), ...) of the other inputs, held still
    sense: str         # positive_unate or negative_unate

    @property
    def when(self):
        """Liberty condition of the side state, '' when there is none."""
        return "&".join(pin if level else f"!{pin}" for pin, level in self.side)

    @property
    def label(self):
        state = " ".join(f"{pin}={int(level)}" for pin, level in self.side) or "no side input"
        return f"{self.pin} to {self.output}, {state}"


def arcs(inputs, functions):
    """Every input-to-output arc, one per side state in which the input
    moves the output, in pin order."""
    found = []
    for output, text in functions.items():
        function = Function(text, inputs)
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            for levels in itertools.product((False, True), repeat=len(others)):
                side = tuple(zip(others, levels))
                low = function({**dict(side), pin: False})
                high = function({**dict(side), pin: True})
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    found.append(Arc(pin, output, side, sense))
    return found


def states(inputs):
    """Every input state, as ((pin, level), ...), for leakage."""
    return [tuple(zip(inputs, levels))
            for levels in itertools.product((False, True), repeat=len(inputs))]
