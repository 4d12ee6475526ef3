# ---------------------------------------------------------------------------
# function.py -- Liberty functions, arcs and input states
# ---------------------------------------------------------------------------
"""Boolean functions in Liberty syntax, and the arcs and states they give."""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass


class FunctionError(ValueError):
    """A function that can't be read, or that names an unknown pin."""


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text: str) -> list[str]:
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        position = match.end()
        token = name or constant or symbol
        if token and not token.isspace():
            tokens.append(token)
    return tokens


class _Parser:
    """Liberty precedence: ! and ', then ^, then & and *, then | and +."""

    def __init__(self, text: str, pins: tuple):
        self.text   = text
        self.pins   = pins
        self.tokens = _tokens(text)
        self.index  = 0

    def fail(self, why: str):
        raise FunctionError(f"function '{self.text}': {why}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("empty")
        tree = self.parse_or()
        if self.peek() is not None:
            self.fail(f"unexpected '{self.peek()}'")
        return tree

    def parse_or(self):
        tree = self.parse_and()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_xor()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
                tree = ("and", tree, self.parse_xor())
            elif token is not None and (token in ("(", "!") or token[0].isalnum() or token == "_"):
                tree = ("and", tree, self.parse_xor())
            else:
                return tree

    def parse_xor(self):
        tree = self.parse_not()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.parse_not())
        return tree

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.parse_not())
        tree = self.parse_atom()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def parse_atom(self):
        token = self.take()
        if token is None:
            self.fail("ends early")
        if token == "(":
            tree = self.parse_or()
            if self.take() != ")":
                self.fail("unbalanced parenthesis")
            return tree
        if token in ("0", "1"):
            return ("const", token == "1")
        if token[0].isalpha() or token[0] == "_":
            if token not in self.pins:
                self.fail(f"unknown pin '{token}'")
            return ("pin", token)
        self.fail(f"unexpected '{token}'")


def _evaluate(tree, values: dict) -> bool:
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not _evaluate(tree[1], values)
    left, right = _evaluate(tree[1], values), _evaluate(tree[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


# ---------------------------------------------------------------------------
# Function
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    """One input's edge through to one output, with the other inputs held."""
    related: str
    output:  str
    side:    tuple          # ((pin, level), ...) of the other inputs
    sense:   str            # positive_unate or negative_unate

    @property
    def side_text(self) -> str:
        return " ".join(f"{pin}={int(level)}" for pin, level in self.side) or "none"


class Function:
    """Output functions of one cell over its input pins."""

    def __init__(self, inputs: tuple, outputs: dict):
        if not inputs:
            raise FunctionError("a function needs at least one input pin")
        self.inputs  = tuple(inputs)
        self.outputs = dict(outputs)
        self.trees   = {name: _Parser(text, self.inputs).parse()
                        for name, text in self.outputs.items()}

    def value(self, output: str, state: dict) -> bool:
        missing = [pin for pin in self.inputs if pin not in state]
        if missing:
            raise FunctionError(f"state lacks input(s) {', '.join(missing)}")
        return _evaluate(self.trees[output], state)

    def states(self) -> list[dict]:
        """Every input state, the first input as the most significant bit."""
        return [dict(zip(self.inputs, levels))
                for levels in itertools.product((False, True), repeat=len(self.inputs))]

    def arcs(self) -> list[Arc]:
        """Every sensitising side state of every input to every output."""
        found = []
        for output in self.outputs:
            for related in self.inputs:
                others = [pin for pin in self.inputs if pin != related]
                for levels in itertools.product((False, True), repeat=len(others)):
                    side = dict(zip(others, levels))
                    low  = self.value(output, {**side, related: False})
                    high = self.value(output, {**side, related: True})
                    if low == high:
                        continue
                    sense = "positive_unate" if high else "negative_unate"
                    found.append(Arc(related, output, tuple(side.items()), sense))
        return found


def when(state: dict) -> str:
    """Liberty condition of one input state."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())
