# ---------------------------------------------------------------------------
# test_search.py -- bisection of constraint boundaries
# ---------------------------------------------------------------------------

import pytest

from edris.charz.search import RESOLUTION_NS, Bisection, SearchError, run

SETUP_BRACKET = (3.0, -3.0)         # ns: passing end, failing end


def boundary_at(edge_ns):
    return lambda offset: offset >= edge_ns


# ---------------------------------------------------------------------------
# Synthetic boundaries near zero
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("edge_ns", [1.5e-3, -2.0e-3])
def test_resolves_kit_like_boundaries(edge_ns):
    search = Bisection(*SETUP_BRACKET, where="setup")
    value = run(search, boundary_at(edge_ns))
    assert value >= edge_ns
    assert value - edge_ns < max(0.1 * abs(edge_ns), RESOLUTION_NS)
    assert search.steps <= search.max_steps


def test_floor_of_one_tenth_picosecond_near_zero():
    search = Bisection(*SETUP_BRACKET)
    value = run(search, boundary_at(0.0))
    assert 0.0 <= value < RESOLUTION_NS


def test_share_of_the_value_for_a_large_boundary():
    search = Bisection(*SETUP_BRACKET)
    value = run(search, boundary_at(0.5))
    assert 0.5 <= value < 0.55
    assert search.steps < 10


def test_failing_end_above_the_passing_end():
    # a removal-like search: offsets below the boundary pass
    search = Bisection(-3.0, 3.0)
    value = run(search, lambda offset: offset <= 0.25)
    assert 0.225 < value <= 0.25


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def test_bracket_just_inside_and_just_past_the_resolution():
    inside = Bisection(1.0, 1.0 - 0.099)
    inside.ends.clear()
    assert inside.done
    outside = Bisection(1.0, 1.0 - 0.101)
    outside.ends.clear()
    assert not outside.done


def test_step_cap_is_an_error_not_a_value():
    search = Bisection(*SETUP_BRACKET, max_steps=5)
    with pytest.raises(SearchError, match="not resolved within 5 steps"):
        run(search, boundary_at(1.5e-3))
    with pytest.raises(SearchError, match="before the search resolved"):
        search.value


def test_passing_end_that_fails_is_an_error():
    with pytest.raises(SearchError, match="passing end 3 ns fails"):
        run(Bisection(*SETUP_BRACKET), boundary_at(4.0))


def test_failing_end_that_passes_is_an_error():
    with pytest.raises(SearchError, match="failing end -3 ns passes"):
        run(Bisection(*SETUP_BRACKET), boundary_at(-4.0))


# ---------------------------------------------------------------------------
# Garbled use
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ends", [(1.0, 1.0), (float("nan"), 0.0), (0.0, float("inf"))])
def test_bad_bracket(ends):
    with pytest.raises(SearchError):
        Bisection(*ends)


def test_outcome_for_an_offset_not_probed():
    search = Bisection(*SETUP_BRACKET)
    search.probe()
    with pytest.raises(SearchError, match="not probed"):
        search.record(0.123, True)


def test_probe_after_resolution():
    search = Bisection(*SETUP_BRACKET)
    run(search, boundary_at(0.5))
    with pytest.raises(SearchError, match="after the search resolved"):
        search.probe()
