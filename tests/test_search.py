# ---------------------------------------------------------------------------
# test_search.py -- root finder of constraint boundaries
# ---------------------------------------------------------------------------

import math

import pytest

from edris.charz.constraints import PUSH_OUT, excess
from edris.charz.search import (
    MAX_DOUBLINGS, RESOLUTION_SHARE, RootSearch, SearchError, extrapolate, run,
)

LIMITS   = (2.5, -2.0)          # ns: passing and failing offsets
FLOOR    = 0.004
FAIL_GAP = 0.03                 # ns from the push-out point to the failure edge


def push_out_cell(push_out_at, sign=1.0, gap=FAIL_GAP, reference=0.4):
    """A synthetic flip-flop: CLK to Q grows as the offset nears the edge of
    failure and has no crossing beyond it. The push-out is exactly 10 % at
    push_out_at; sign -1 puts the passing side at lower offsets."""
    edge = push_out_at - sign * gap

    def outcome(offset):
        distance = sign * (offset - edge)
        if distance <= 0:
            return excess("setup_rise", False, None, reference, None, None, 3.3)
        delay = reference * (1 + PUSH_OUT * gap / distance)
        return excess("setup_rise", True, delay, reference, None, None, 3.3)
    return outcome, edge


def resolved_within(search, value, root):
    return -1e-9 <= search.sign * (value - root) < max(RESOLUTION_SHARE * abs(value), FLOOR)


# ---------------------------------------------------------------------------
# The push-out point, not the failure edge
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("root", [0.1445, 0.0036, -0.0927, 0.55, 1.3])
@pytest.mark.parametrize("seed", [None, "near", "far_pass", "far_fail"])
def test_finds_the_push_out_point(root, seed):
    outcome, edge = push_out_cell(root)
    seeds = {None: None, "near": root * 1.1 + 0.002, "far_pass": root + 0.3,
             "far_fail": root - 0.3}
    search = RootSearch(LIMITS, FLOOR, seeds[seed])
    value = run(search, outcome)
    assert resolved_within(search, value, root)
    assert value - edge > FAIL_GAP * 0.9


@pytest.mark.parametrize("root", [0.2, -0.15])
def test_passing_side_below_the_failing_side(root):
    # a removal-like search: offsets below the boundary pass
    outcome, edge = push_out_cell(root, sign=-1.0)
    for seed in (None, root, root - 0.2, root + 0.2):
        search = RootSearch((-2.0, 2.5), FLOOR, seed)
        value = run(search, outcome)
        assert resolved_within(search, value, root)
        assert edge - value > FAIL_GAP * 0.9


def test_probe_with_no_crossing_is_a_fail_not_an_error():
    assert excess("hold_rise", True, None, 0.4, None, None, 3.3) == (False, None)
    assert excess("hold_rise", False, 0.41, 0.4, None, None, 3.3) == (False, None)
    search = RootSearch(LIMITS, FLOOR)
    for offset in search.next_probes():
        search.record(offset, offset > 0, -0.05 if offset > 0 else None)
    assert not search.done
    assert search.failing == (-2.0, None)


def test_halves_where_an_end_has_no_excess():
    search = RootSearch((1.0, 0.0), FLOOR)
    search.record(1.0, True, -0.1)
    search.record(0.0, False, None)
    assert search.next_probes() == [0.5]


def test_interpolates_between_two_ends_that_switched():
    search = RootSearch((1.0, 0.0), 1e-3)
    search.record(1.0, True, -0.1)
    search.record(0.0, False, 0.3)
    (probe,) = search.next_probes()
    # the root of the line through both ends is 0.75, nudged toward 0.0
    assert probe == pytest.approx(0.75 - 0.4 * 0.1 * 0.75, rel=0.05)
    assert probe != 0.5


# ---------------------------------------------------------------------------
# The 10 % bound
# ---------------------------------------------------------------------------

def test_exactly_ten_percent_is_taken_and_ten_and_a_half_is_not():
    reference = 0.4321
    assert excess("setup_fall", True, reference * 1.10, reference, None, None, 3.3)[0]
    assert not excess("setup_fall", True, reference * 1.105, reference, None, None, 3.3)[0]


@pytest.mark.parametrize("peak,low,passed", [
    (0.33, 3.3, True), (0.34, 3.3, False),          # Q rises further than Q_N falls
    (0.0, 2.97, True), (0.0, 2.96, False),          # Q_N falls further than Q rises
    (0.30, 2.95, False), (0.35, 3.0, False)])
def test_removal_takes_the_larger_of_both_peaks(peak, low, passed):
    got, over = excess("removal", True, None, None, peak, low, 3.3)
    assert got is passed
    assert over == pytest.approx(max(peak / 3.3, 1 - low / 3.3) - 0.10, abs=1e-12)


def test_removal_without_peaks_and_a_bad_reference_fail():
    with pytest.raises(ValueError, match="peaks"):
        excess("removal", True, None, None, None, 3.3, 3.3)
    with pytest.raises(ValueError, match="clear-edge delay"):
        excess("setup_rise", True, 0.5, 0.0, None, None, 3.3)


# ---------------------------------------------------------------------------
# Seeds and doublings
# ---------------------------------------------------------------------------

def test_extrapolation_from_two_one_or_no_neighbours():
    assert extrapolate(0.12, 0.10) == pytest.approx(0.14)
    assert extrapolate(0.10, 0.12) == pytest.approx(0.08)
    assert extrapolate(0.12, None) == 0.12
    assert extrapolate(None, None) is None


def test_seed_bracket_is_twenty_percent_either_side():
    search = RootSearch(LIMITS, FLOOR, seed=0.5)
    assert search.next_probes() == pytest.approx([0.6, 0.4])
    # three quarters of the floor near zero, so that one halving closes it
    near_zero = RootSearch(LIMITS, FLOOR, seed=0.001)
    assert near_zero.next_probes() == pytest.approx([0.004, -0.002])
    outcome, _ = push_out_cell(0.0005)
    run(near_zero, outcome)
    assert near_zero.runs == 3


def test_doublings_are_counted_and_capped():
    outcome, _ = push_out_cell(1.5)
    search = RootSearch(LIMITS, FLOOR, seed=0.01)
    run(search, outcome)
    assert search.doublings >= 3
    capped = RootSearch(LIMITS, FLOOR, seed=0.01, max_doublings=2)
    with pytest.raises(SearchError, match="never straddled"):
        run(capped, lambda offset: (False, None))
    assert capped.doublings == 2


def test_last_doubling_reaches_the_limit():
    # a jump of 2 ns between neighbours: eight doublings of the seed's
    # reach end near 2.04 ns, so the last one goes to the limit itself
    search = RootSearch(LIMITS, FLOOR, seed=0.0)
    value = run(search, lambda offset: (offset >= 2.2, -0.1 if offset >= 2.2 else None))
    assert 2.2 <= value < 2.2 + 0.1 * value
    assert search.doublings == MAX_DOUBLINGS


def test_a_bracket_that_never_straddles_is_an_error_not_a_value():
    search = RootSearch(LIMITS, FLOOR, seed=2.0)
    with pytest.raises(SearchError, match="never straddled"):
        run(search, lambda offset: (False, None))
    with pytest.raises(SearchError, match="before the search resolved"):
        search.value
    assert MAX_DOUBLINGS >= 1


# ---------------------------------------------------------------------------
# Pulse widths: the ramp is the failing limit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [None, 0.9, 3.0])
def test_width_that_passes_at_any_width_is_the_ramp(seed):
    ramp = 2.5
    search = RootSearch((ramp + 2.5, ramp), FLOOR, seed, limited_ok=True)
    value = run(search, lambda offset: (True, -0.05))
    assert value == ramp
    assert search.limited


def test_ramp_that_passes_after_a_wider_pulse_failed_is_an_error():
    search = RootSearch((5.0, 2.5), FLOOR, seed=2.6, limited_ok=True)
    wide, ramp = search.next_probes()
    search.record(wide, False, None)
    with pytest.raises(SearchError, match="passes after 3.12 ns failed"):
        search.record(ramp, True, -0.05)
    assert not search.done


def test_width_above_the_ramp_is_not_marked():
    outcome, _ = push_out_cell(0.3)
    search = RootSearch((0.0333 + 2.5, 0.0333), FLOOR, None, limited_ok=True)
    value = run(search, outcome)
    assert resolved_within(search, value, 0.3)
    assert not search.limited


def test_failing_limit_that_passes_is_an_error_for_a_constraint():
    with pytest.raises(SearchError, match="failing limit -2 ns passes"):
        run(RootSearch(LIMITS, FLOOR), lambda offset: (True, -0.05))


def test_passing_limit_that_fails_is_an_error():
    with pytest.raises(SearchError, match="passing limit 2.5 ns fails"):
        run(RootSearch(LIMITS, FLOOR), lambda offset: (False, None))


# ---------------------------------------------------------------------------
# Resolution limits
# ---------------------------------------------------------------------------

def resolved_bracket(passing, failing):
    search = RootSearch((passing + 1.0, failing - 1.0), FLOOR)
    search._open = []
    search.passing, search.failing = (passing, None), (failing, None)
    return search


def test_bracket_just_inside_and_just_past_ten_percent():
    assert resolved_bracket(1.0, 1.0 - 0.0999).done
    assert not resolved_bracket(1.0, 1.0 - 0.1001).done


def test_bracket_just_inside_and_just_past_the_floor():
    assert resolved_bracket(0.001, 0.001 - 0.00399).done
    assert not resolved_bracket(0.001, 0.001 - 0.00401).done


def test_finer_share_for_the_level_boundary():
    outcome, _ = push_out_cell(0.5)
    coarse = RootSearch(LIMITS, FLOOR, seed=0.5)
    fine = RootSearch(LIMITS, FLOOR, seed=0.5, share=0.02)
    run(coarse, outcome)
    run(fine, outcome)
    assert fine.width < 0.02 * fine.value <= coarse.width
    with pytest.raises(SearchError, match="share"):
        RootSearch(LIMITS, FLOOR, share=1.0)


def test_known_passing_offset_stands_as_the_passing_end():
    outcome, edge = push_out_cell(0.2)
    level = lambda offset: (offset > edge, None)
    search = RootSearch(LIMITS, FLOOR, known_pass=0.2, share=0.02)
    assert search.next_probes() == pytest.approx([0.16])
    value = run(search, level)
    assert edge <= value < edge + max(0.02 * abs(value), FLOOR)
    assert value <= 0.2


def test_known_passing_offset_at_the_ramp_is_limited():
    search = RootSearch((5.0, 2.5), FLOOR, known_pass=2.5, limited_ok=True)
    assert search.done and search.limited and search.value == 2.5
    with pytest.raises(SearchError, match="failing limit 2.5 ns passes"):
        RootSearch((5.0, 2.5), FLOOR, known_pass=2.5)


@pytest.mark.parametrize("seed,known", [(0.1, 0.2), (None, 3.0), (None, math.nan)])
def test_known_passing_offset_with_a_seed_or_out_of_the_limits(seed, known):
    with pytest.raises(SearchError):
        RootSearch(LIMITS, FLOOR, seed, known_pass=known)


@pytest.mark.parametrize("root", [0.3, -0.011, 1.7])
def test_excess_that_jumps_closes_within_twice_the_halvings(root):
    def jump(offset):
        over = -0.03 if offset >= root else 0.9
        return over <= 0, over
    search = RootSearch(LIMITS, FLOOR)
    value = run(search, jump)
    assert resolved_within(search, value, root)
    halvings = math.ceil(math.log2(4.5 / max(0.1 * abs(root), FLOOR)))
    assert search.steps <= 2 * halvings + 2


def test_step_cap_is_an_error_not_a_value():
    outcome, _ = push_out_cell(0.0)
    search = RootSearch(LIMITS, 1e-9, max_steps=3)
    with pytest.raises(SearchError, match="not resolved within 3 steps"):
        run(search, outcome)


# ---------------------------------------------------------------------------
# Garbled use
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("limits,floor,seed", [
    ((1.0, 1.0), FLOOR, None), ((math.nan, 0.0), FLOOR, None), ((0.0, math.inf), FLOOR, None),
    (LIMITS, 0.0, None), (LIMITS, FLOOR, math.nan), (LIMITS, FLOOR, "0.1")])
def test_bad_limits_floor_or_seed(limits, floor, seed):
    with pytest.raises(SearchError):
        RootSearch(limits, floor, seed)


def test_outcome_for_an_offset_not_probed():
    search = RootSearch(LIMITS, FLOOR)
    search.next_probes()
    with pytest.raises(SearchError, match="not probed"):
        search.record(0.123, True, -0.1)


def test_excess_that_contradicts_the_outcome():
    search = RootSearch(LIMITS, FLOOR)
    with pytest.raises(SearchError, match="contradicts"):
        search.record(2.5, True, 0.2)
    with pytest.raises(SearchError, match="not a number"):
        search.record(2.5, True, math.nan)


def test_probe_after_resolution():
    outcome, _ = push_out_cell(0.5)
    search = RootSearch(LIMITS, FLOOR)
    run(search, outcome)
    with pytest.raises(SearchError, match="after the search resolved"):
        search.next_probes()


def test_pass_beyond_a_failing_probe_is_an_error():
    search = RootSearch((1.0, 0.0), FLOOR, seed=0.5)
    high, low = search.next_probes()
    search.record(high, False, None)
    with pytest.raises(SearchError, match="lies past the failing end"):
        search.record(low, True, -0.1)
