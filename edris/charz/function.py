# ---------------------------------------------------------------------------
# function.py -- Liberty functions, arcs and input states
# ---------------------------------------------------------------------------
"""Boolean functions in Liberty syntax, and the arcs and states they give."""

from __future__ import annotations

import itertools
from dataclasses import dataclass

from edris import expression
from edris.expression import ExpressionError


class FunctionError(ValueError):
    """A function that can't be read, or that names an unknown pin."""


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
    """Output functions of one cell over its input pins.

    A cell with no input pin (a tie cell) has one state, the empty one, and
    each of its outputs must then be a constant.
    """

    def __init__(self, inputs: tuple, outputs: dict):
        if not outputs:
            raise FunctionError("a function needs at least one output pin")
        self.inputs  = tuple(inputs)
        self.outputs = dict(outputs)
        self.trees   = {name: self._parse(name, text) for name, text in self.outputs.items()}

    def _parse(self, output: str, text: str) -> tuple:
        try:
            tree = expression.parse(text, f"function of {output}")
        except ExpressionError as error:
            raise FunctionError(str(error)) from None
        unknown = sorted(expression.names(tree) - set(self.inputs))
        if unknown and not self.inputs:
            raise FunctionError(f"function of {output} '{text}': a cell with no input pin needs "
                                f"a constant, not pin(s) {', '.join(unknown)}")
        if unknown:
            raise FunctionError(f"function of {output} '{text}': unknown pin(s) {', '.join(unknown)}")
        return tree

    def value(self, output: str, state: dict) -> bool:
        missing = [pin for pin in self.inputs if pin not in state]
        if missing:
            raise FunctionError(f"state lacks input(s) {', '.join(missing)}")
        return expression.evaluate(self.trees[output], state)

    def states(self) -> list[dict]:
        """Every input state, the first input as the most significant bit."""
        return states_of(self.inputs)

    def arcs(self) -> list[Arc]:
        """Every sensitising side state of every input to every output."""
        found = []
        for output in self.outputs:
            for related in self.inputs:
                for side in states_of([pin for pin in self.inputs if pin != related]):
                    low  = self.value(output, {**side, related: False})
                    high = self.value(output, {**side, related: True})
                    if low == high:
                        continue
                    sense = "positive_unate" if high else "negative_unate"
                    found.append(Arc(related, output, tuple(side.items()), sense))
        return found


def states_of(pins) -> list[dict]:
    """Every state of the pins, the first as the most significant bit."""
    return [dict(zip(pins, levels))
            for levels in itertools.product((False, True), repeat=len(pins))]


def when(state: dict) -> str:
    """Liberty condition of one input state."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())
