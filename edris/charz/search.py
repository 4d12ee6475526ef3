# ---------------------------------------------------------------------------
# search.py -- bisection of a pass-fail boundary
# ---------------------------------------------------------------------------
"""Bisection of a constraint: the least offset at which a cell still works.

A search first simulates both ends of its bracket, because a bracket that
does not hold the boundary would otherwise converge on one of its ends and
report it as a value. It then halves the bracket until the bracket is
narrower than 10 % of the passing end or 0.1 ps, whichever is larger. A
search that is not resolved within its step cap is an error, never a value.
"""

from __future__ import annotations

import math

RESOLUTION_SHARE = 0.10
RESOLUTION_NS    = 1e-4     # 0.1 ps
MAX_STEPS        = 30       # halvings, after the two ends


class SearchError(ValueError):
    """A bracket that holds no boundary, or a search that did not resolve."""


class Bisection:
    """One boundary between a passing and a failing value of an offset."""

    def __init__(self, passing: float, failing: float, where: str = "search",
                 max_steps: int = MAX_STEPS):
        for name, value in (("passing", passing), ("failing", failing)):
            if not math.isfinite(value):
                raise SearchError(f"{where}: {name} end {value!r} is not a number")
        if passing == failing:
            raise SearchError(f"{where}: the bracket's ends are equal ({passing})")
        if max_steps < 1:
            raise SearchError(f"{where}: step cap {max_steps} is not positive")
        self.passing   = passing
        self.failing   = failing
        self.where     = where
        self.max_steps = max_steps
        self.ends      = [passing, failing]     # still to be simulated
        self.steps     = 0                      # halvings so far
        self.runs      = 0                      # simulations so far
        self._probe    = None

    @property
    def width(self) -> float:
        return abs(self.passing - self.failing)

    @property
    def tolerance(self) -> float:
        return max(RESOLUTION_SHARE * abs(self.passing), RESOLUTION_NS)

    @property
    def done(self) -> bool:
        return not self.ends and self.width < self.tolerance

    def probe(self) -> float:
        """The next offset to simulate."""
        if self.done:
            raise SearchError(f"{self.where}: probe asked after the search resolved")
        if self.ends:
            self._probe = self.ends[0]
        elif self.steps >= self.max_steps:
            raise SearchError(
                f"{self.where}: not resolved within {self.max_steps} steps "
                f"(bracket {self.passing:.6g} to {self.failing:.6g} ns)")
        else:
            self._probe = (self.passing + self.failing) / 2
        return self._probe

    def record(self, offset: float, passed: bool) -> None:
        """The outcome of the offset that probe() gave last."""
        if self._probe is None or offset != self._probe:
            raise SearchError(f"{self.where}: outcome for {offset!r}, which was not probed")
        self._probe = None
        self.runs += 1
        if self.ends:
            end = self.ends.pop(0)
            expected = end == self.passing
            if passed != expected:
                side = "passing" if expected else "failing"
                verdict = "fails" if expected else "passes"
                raise SearchError(f"{self.where}: the {side} end {end:.6g} ns {verdict}, "
                                  f"so the bracket holds no boundary")
            return
        self.steps += 1
        if passed:
            self.passing = offset
        else:
            self.failing = offset

    @property
    def value(self) -> float:
        """The least passing offset found, once resolved."""
        if not self.done:
            raise SearchError(f"{self.where}: value asked before the search resolved")
        return self.passing


def run(search: Bisection, passes) -> float:
    """Drive one search with a function of the offset; for tests and probes."""
    while not search.done:
        offset = search.probe()
        search.record(offset, bool(passes(offset)))
    return search.value
