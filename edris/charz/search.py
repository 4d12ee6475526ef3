# ---------------------------------------------------------------------------
# search.py -- bracketing root finder for constraint boundaries
# ---------------------------------------------------------------------------
"""The least offset at which a cell meets a criterion, found by root finding.

Each probe of an offset gives a pass or a fail, and where the output
switched, an excess: the amount by which the probe misses its bound
(push-out over 10 %, say), zero or less when it passes. A probe where the
output did not switch fails with no excess.

A search starts from a seed (extrapolated from solved neighbours) with a
bracket of 20 % either side, or from the cold limits where it has none. A
seed bracket that does not straddle the boundary is widened by doublings,
each counted, the last of them to the limit itself. Inside a bracket the
search interpolates (Illinois) only between two probes that both carry an
excess, and halves otherwise and after an end has been kept twice running. It stops once the bracket is narrower than 10 % of
the passing end (or a finer share) or the floor, and reports the passing
end. A bracket that
never straddles and a search that is not resolved within its step cap are
errors, never values.
"""

from __future__ import annotations

import math

RESOLUTION_SHARE = 0.10
SEED_SHARE       = 0.20
SEED_FLOOR_SHARE = 0.75     # least seed half-width, of the floor
NUDGE_SHARE      = 0.40     # of the tolerance, past an interpolated root
CLOSE_SHARE      = 0.90     # of the tolerance, from the near end
MAX_DOUBLINGS    = 8
HALVE_AFTER      = 99        # an end kept this often running: halve
MAX_STEPS        = 30       # probes inside a bracket


class SearchError(ValueError):
    """A bracket that holds no boundary, or a search that did not resolve."""


def _finite(value, name: str, where: str) -> float:
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SearchError(f"{where}: {name} {value!r} is not a number")
    return float(value)


class RootSearch:
    """One boundary between the passing and the failing side of an offset.

    limits are the passing and failing offsets that bound every probe.
    With limited_ok, a probe at the failing limit that passes resolves the
    search at that limit (a pulse as wide as its ramp); otherwise it is an
    error, because the limits then hold no boundary. known_pass is an
    offset already known to pass, which then stands as the passing end
    while the first probe goes 20 % of it toward failure.
    """

    def __init__(self, limits: tuple, floor: float, seed: float | None = None,
                 where: str = "search", limited_ok: bool = False, share: float = RESOLUTION_SHARE,
                 max_steps: int = MAX_STEPS, max_doublings: int = MAX_DOUBLINGS,
                 known_pass: float | None = None):
        passing = _finite(limits[0], "passing limit", where)
        failing = _finite(limits[1], "failing limit", where)
        if passing == failing:
            raise SearchError(f"{where}: the limits are equal ({passing})")
        if not floor > 0:
            raise SearchError(f"{where}: floor {floor!r} is not positive")
        if not 0 < share < 1:
            raise SearchError(f"{where}: resolution share {share!r} is out of range")
        if max_steps < 1 or max_doublings < 0:
            raise SearchError(f"{where}: step cap {max_steps} or doubling cap "
                              f"{max_doublings} is out of range")
        self.limits        = (passing, failing)
        self.sign          = 1.0 if passing > failing else -1.0
        self.floor         = floor
        self.share         = share
        self.where         = where
        self.limited_ok    = limited_ok
        self.max_steps     = max_steps
        self.max_doublings = max_doublings
        self.passing       = None       # (offset, excess or None)
        self.failing       = None
        self.limited       = False
        self.runs          = 0          # probes recorded
        self.steps         = 0          # probes inside a bracket
        self.doublings     = 0
        self.probes        = []         # (offset, passed, excess) in order
        self._open         = []         # offsets handed out, not yet recorded
        self._kept         = None       # end kept by the last step inside
        self._weights      = {}         # Illinois weights of the two ends
        self._halve        = False      # halve next: the bracket closes too slowly
        self._widths       = []         # bracket width after each probe inside

        if known_pass is not None:
            known = _finite(known_pass, "known passing offset", where)
            if seed is not None or self._clamp(known) != known:
                raise SearchError(f"{where}: a known passing offset {known:.6g} ns takes no "
                                  f"seed and lies within the limits")
            self._cold = False
            self._reach = max(SEED_SHARE * abs(known), SEED_FLOOR_SHARE * floor)
            self.passing = (known, None)
            if known == failing:
                if not limited_ok:
                    raise SearchError(f"{where}: the failing limit {known:.6g} ns passes, "
                                      f"so the limits hold no boundary")
                self.limited = True
            else:
                self._open = [self._clamp(known - self.sign * self._reach)]
        elif seed is None:
            self._cold = True
            self._open = [passing, failing]
            self._reach = None
        else:
            seed = _finite(seed, "seed", where)
            self._cold = False
            self._reach = max(SEED_SHARE * abs(seed), SEED_FLOOR_SHARE * floor)
            self._open = [self._clamp(seed + self.sign * self._reach),
                          self._clamp(seed - self.sign * self._reach)]
            if self._open[0] == self._open[1]:
                self._open = self._open[:1]

    # ----------------------------------------------------------------------
    # State
    # ----------------------------------------------------------------------

    def _clamp(self, offset: float) -> float:
        low, high = sorted(self.limits)
        return min(max(offset, low), high)

    @property
    def width(self) -> float:
        if self.passing is None or self.failing is None:
            return math.inf
        return abs(self.passing[0] - self.failing[0])

    @property
    def tolerance(self) -> float:
        if self.passing is None:
            return self.floor
        return max(self.share * abs(self.passing[0]), self.floor)

    @property
    def done(self) -> bool:
        if self._open:
            return False
        return self.limited or self.width < self.tolerance

    @property
    def value(self) -> float:
        """The passing end, once resolved."""
        if not self.done:
            raise SearchError(f"{self.where}: value asked before the search resolved")
        return self.passing[0]

    # ----------------------------------------------------------------------
    # Probes
    # ----------------------------------------------------------------------

    def next_probes(self) -> list[float]:
        """The offsets of the next round, one or two."""
        if self.done:
            raise SearchError(f"{self.where}: probe asked after the search resolved")
        if self._open:
            return list(self._open)
        if self.passing is None or self.failing is None:
            self._open = [self._widen()]
        else:
            if self.steps >= self.max_steps:
                raise SearchError(
                    f"{self.where}: not resolved within {self.max_steps} steps (bracket "
                    f"{self.passing[0]:.6g} to {self.failing[0]:.6g} ns)")
            self._open = [self._inside()]
        return list(self._open)

    def _widen(self) -> float:
        """The next offset past the known end, twice as far as the last."""
        if self.doublings >= self.max_doublings:
            raise SearchError(f"{self.where}: the bracket never straddled the boundary "
                              f"within {self.max_doublings} doublings")
        self.doublings += 1
        self._reach *= 2
        if self.passing is None:
            known, toward, limit = self.failing[0], self.sign, self.limits[0]
        else:
            known, toward, limit = self.passing[0], -self.sign, self.limits[1]
        if known == limit:
            raise SearchError(f"{self.where}: the bracket never straddled the boundary "
                              f"(the limit {limit:.6g} ns is reached)")
        if self.doublings == self.max_doublings:
            return limit
        return self._clamp(known + toward * self._reach)

    def _inside(self) -> float:
        """Illinois step where both ends switched, halving otherwise."""
        p, f = self.passing[0], self.failing[0]
        weight_p = self._weights.get("passing")
        weight_f = self._weights.get("failing")
        if weight_p is None or weight_f is None or weight_f <= weight_p or self._halve:
            return (p + f) / 2
        root = p - weight_p * (f - p) / (weight_f - weight_p)

        # step a little past the root toward the far end, so that the next
        # probe lands on the other side and the bracket closes in two
        tolerance = self.tolerance
        far, near = (f, p) if abs(f - root) > abs(p - root) else (p, f)
        if abs(root - near) < CLOSE_SHARE * tolerance:
            # a probe just inside the tolerance from the near end closes
            # the bracket at once if the root lies where it is estimated
            root = near + math.copysign(CLOSE_SHARE * tolerance, far - near)
        else:
            root += math.copysign(NUDGE_SHARE * tolerance, far - root)
        margin = 0.05 * abs(f - p)
        low, high = sorted((p, f))
        return min(max(root, low + margin), high - margin)

    def record(self, offset: float, passed: bool, excess: float | None = None) -> None:
        """The outcome of an offset that next_probes() gave."""
        if offset not in self._open:
            raise SearchError(f"{self.where}: outcome for {offset!r}, which was not probed")
        if excess is not None:
            excess = _finite(excess, "excess", self.where)
            if passed != (excess <= 0):
                raise SearchError(f"{self.where}: excess {excess:.4g} at {offset:.6g} ns "
                                  f"contradicts the outcome")
        self._open.remove(offset)
        self.runs += 1
        self.probes.append((offset, passed, excess))
        inside = self.passing is not None and self.failing is not None
        if inside:
            self.steps += 1

        if self._cold and offset in self.limits and not inside:
            expected = offset == self.limits[0]
            if passed != expected and not (passed and self.limited_ok):
                side = "passing" if expected else "failing"
                verdict = "fails" if expected else "passes"
                raise SearchError(f"{self.where}: the {side} limit {offset:.6g} ns {verdict}, "
                                  f"so the limits hold no boundary")

        if passed and offset == self.limits[1]:
            if not self.limited_ok:
                raise SearchError(f"{self.where}: the failing limit {offset:.6g} ns passes, "
                                  f"so the limits hold no boundary")
            if self.failing is not None:
                raise SearchError(f"{self.where}: the failing limit {offset:.6g} ns passes "
                                  f"after {self.failing[0]:.6g} ns failed")
            self.passing, self.limited, self._open = (offset, excess), True, []
            return

        end, kept = ("passing", "failing") if passed else ("failing", "passing")
        current = getattr(self, end)
        toward = -self.sign if passed else self.sign
        if current is None or toward * (offset - current[0]) > 0:
            setattr(self, end, (offset, excess))
            self._weights[end] = excess
        elif inside:
            raise SearchError(f"{self.where}: {offset:.6g} ns {'passes' if passed else 'fails'} "
                              f"outside the bracket")
        if inside:
            # Illinois: an end kept twice running counts half
            if self._kept == kept and self._weights.get(kept) is not None:
                self._weights[kept] /= 2
            self._kept = kept
            # the bracket must halve at least every second probe, or the
            # next one halves it: a guard against an excess that jumps
            self._widths.append(self.width)
            self._halve = len(self._widths) >= 3 and self._widths[-1] > 0.5 * self._widths[-3]
            return
        if self.passing is not None and self.failing is not None:
            if self.sign * (self.passing[0] - self.failing[0]) <= 0:
                raise SearchError(f"{self.where}: the passing end {self.passing[0]:.6g} ns "
                                  f"lies past the failing end {self.failing[0]:.6g} ns")
            self._widths = [self.width]


# ---------------------------------------------------------------------------
# Seeds
# ---------------------------------------------------------------------------

def extrapolate(near: float | None, far: float | None) -> float | None:
    """Linear extrapolation one index on from two solved neighbours.

    near is the neighbour next to the point and far the one beyond it. With
    only near, the seed is near itself; with neither, there is none.
    """
    if near is None:
        return None
    if far is None:
        return near
    return 2 * near - far


def run(search: RootSearch, outcome) -> float:
    """Drive one search with a function of the offset giving (passed, excess)."""
    while not search.done:
        for offset in search.next_probes():
            passed, excess = outcome(offset)
            search.record(offset, passed, excess)
    return search.value
