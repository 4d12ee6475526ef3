# ---------------------------------------------------------------------------
# expression.py -- Liberty boolean expressions, parsed once
# ---------------------------------------------------------------------------
"""Liberty functions and when strings as trees of (kind, body).

The characteriser evaluates the trees and the Verilog generator writes
them out, so both read a function the same way.
"""

from __future__ import annotations

import re


class ExpressionError(ValueError):
    """An expression that can't be read."""


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

# Liberty binds NOT, then XOR, then AND, then OR; Verilog binds AND before
# XOR, so a mixed XOR and AND gets parentheses on the way out.
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")

OR, AND, XOR, NOT, NAME, CONSTANT, PARENS = "or", "and", "xor", "not", "name", "constant", "parens"
VERILOG_OPERATOR = {OR: " | ", AND: " & ", XOR: " ^ "}


class _Parser:
    """Recursive descent over one Liberty function or when string."""

    def __init__(self, text: str, what: str):
        self.text   = text
        self.what   = what
        self.tokens = []
        at = 0
        while text[at:].strip():
            match = _TOKEN.match(text, at)
            if match is None:
                raise ExpressionError(f"{what} '{text}': can't read '{text[at:].strip()}'")
            name, constant, operator = match.groups()
            if name is not None:
                self.tokens.append((NAME, name))
            elif constant is not None:
                self.tokens.append((CONSTANT, constant))
            else:
                self.tokens.append((operator, operator))
            at = match.end()
        self.at = 0

    def fail(self, problem: str) -> "ExpressionError":
        return ExpressionError(f"{self.what} '{self.text}': {problem}")

    def peek(self) -> str | None:
        return self.tokens[self.at][0] if self.at < len(self.tokens) else None

    def parse(self) -> tuple:
        if not self.tokens:
            raise self.fail("empty")
        tree = self.either()
        if self.peek() is not None:
            raise self.fail(f"unexpected '{self.tokens[self.at][1]}'")
        return tree

    def either(self) -> tuple:
        terms = [self.both()]
        while self.peek() in ("|", "+"):
            self.at += 1
            terms.append(self.both())
        return terms[0] if len(terms) == 1 else (OR, terms)

    def both(self) -> tuple:
        terms = [self.exclusive()]
        while self.peek() in ("&", "*", NAME, CONSTANT, "(", "!"):
            if self.peek() in ("&", "*"):
                self.at += 1
            terms.append(self.exclusive())
        return terms[0] if len(terms) == 1 else (AND, terms)

    def exclusive(self) -> tuple:
        terms = [self.inverse()]
        while self.peek() == "^":
            self.at += 1
            terms.append(self.inverse())
        return terms[0] if len(terms) == 1 else (XOR, terms)

    def inverse(self) -> tuple:
        if self.peek() == "!":
            self.at += 1
            return (NOT, self.inverse())
        tree = self.primary()
        while self.peek() == "'":
            self.at += 1
            tree = (NOT, tree)
        return tree

    def primary(self) -> tuple:
        kind = self.peek()
        if kind is None:
            raise self.fail("ends where an operand is expected")
        value = self.tokens[self.at][1]
        self.at += 1
        if kind == NAME:
            return (NAME, value)
        if kind == CONSTANT:
            return (CONSTANT, value)
        if kind == "(":
            inner = self.either()
            if self.peek() != ")":
                raise self.fail("'(' is not closed")
            self.at += 1
            return (PARENS, inner)
        raise self.fail(f"unexpected '{value}'")


def parse(text: str, what: str = "expression") -> tuple:
    return _Parser(text, what).parse()


# ---------------------------------------------------------------------------
# Evaluation
# ---------------------------------------------------------------------------

def evaluate(tree: tuple, values: dict) -> bool:
    """The expression's level for pin levels given as booleans."""
    kind, body = tree
    if kind == NAME:
        return values[body]
    if kind == CONSTANT:
        return body == "1"
    if kind == PARENS:
        return evaluate(body, values)
    if kind == NOT:
        return not evaluate(body, values)
    levels = [evaluate(term, values) for term in body]
    if kind == AND:
        return all(levels)
    if kind == OR:
        return any(levels)
    return sum(levels) % 2 == 1


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def names(tree: tuple) -> set[str]:
    kind, body = tree
    if kind == NAME:
        return {body}
    if kind == CONSTANT:
        return set()
    if kind in (NOT, PARENS):
        return names(body)
    return set().union(*(names(term) for term in body))


def verilog(tree: tuple) -> str:
    kind, body = tree
    if kind == NAME:
        return body
    if kind == CONSTANT:
        return f"1'b{body}"
    if kind == PARENS:
        return f"({verilog(body)})"
    if kind == NOT:
        inner = verilog(body)
        return f"~({inner})" if body[0] in VERILOG_OPERATOR else f"~{inner}"
    terms = [f"({verilog(term)})" if term[0] in VERILOG_OPERATOR else verilog(term) for term in body]
    return VERILOG_OPERATOR[kind].join(terms)
