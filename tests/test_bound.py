import math

import pytest

from etacurve import bound
from etacurve.bound import BoundError, allowance, delay_allowance, delay_figure, in_zero_class, share_figure

PS = 1e-12
NS = 1e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_allowed_error_is_continuous_at_the_class_edge(sign):
    # a 1 ns input and delays a hair either side of 100 ps, each missing by the same 4.9 ps
    inside, outside = sign * 100 * PS * (1 - 1e-9), sign * 100 * PS * (1 + 1e-9)

    inside_pct, inside_class = delay_figure(inside, inside + 4.9 * PS, NS)
    outside_pct, outside_class = delay_figure(outside, outside + 4.9 * PS, NS)

    assert (inside_class, outside_class) == (True, False)
    assert delay_allowance(inside, NS) == pytest.approx(delay_allowance(outside, NS), rel=1e-8)
    assert inside_pct == pytest.approx(4.9, rel=1e-6)
    assert outside_pct == pytest.approx(4.9, rel=1e-6)


@pytest.mark.parametrize("miss, passes", [(0.499, True), (0.501, False)])
def test_class_bound_is_half_a_percent_of_the_input_transition(miss, passes):
    # a 1 ns delay at a 100 ns input, missing by just under and just over 0.5 ns
    pct, zero_class = delay_figure(1 * NS, (1 + miss) * NS, 100 * NS)

    assert zero_class
    assert pct == pytest.approx(10 * miss, rel=1e-9)
    assert (pct <= 100 * bound.SHARE) is passes


def test_drawn_case_of_the_review_by_hand():
    # nor3_1 C cell_fall at tt_n40C_0v40: 8.476 ms run, 7.694 ms lookup, 0.1686 s input transition;
    # 0.782 ms is 0.464 % of the transition, 4.64 on the bound's scale
    pct, zero_class = delay_figure(8.476e-3, 7.694e-3, 0.1686)

    assert zero_class
    assert pct == pytest.approx(100 * 0.782e-3 / 0.01686, rel=1e-9)


@pytest.mark.parametrize("delay, transition, allowed", [
    # the delay above a tenth of the transition, and below it
    (300 * PS, 1 * NS, 15 * PS), (50 * PS, 1 * NS, 5 * PS),
    # the floor above the share of either
    (30 * PS, 100 * PS, 2 * PS), (3 * PS, 300 * PS, 2 * PS)])
def test_delay_allowance_takes_the_greatest_term(delay, transition, allowed):
    assert delay_allowance(delay, transition) == pytest.approx(allowed)
    assert delay_allowance(-delay, transition) == pytest.approx(allowed)


@pytest.mark.parametrize("value, allowed", [(100 * PS, 5 * PS), (20 * PS, 2 * PS)])
def test_allowance_of_a_transition_meets_the_floor(value, allowed):
    assert allowance(value) == pytest.approx(allowed)


def test_share_figure_is_the_same_either_side_of_the_reference():
    assert share_figure(100 * PS, 104 * PS) == pytest.approx(4.0)
    assert share_figure(100 * PS, 96 * PS) == pytest.approx(4.0)


def test_transition_has_no_class_however_short_against_the_input():
    assert share_figure(10 * PS, 12.1 * PS) == pytest.approx(5.25)


@pytest.mark.parametrize("arguments", [
    (math.nan, 1 * PS, 1 * NS), (1 * PS, math.inf, 1 * NS), (1 * PS, 1 * PS, 0.0), (1 * PS, 1 * PS, -1 * NS),
    (None, 1 * PS, 1 * NS), ("1e-12", 1 * PS, 1 * NS)])
def test_garbled_input_fails(arguments):
    with pytest.raises(BoundError):
        delay_figure(*arguments)


def test_garbled_share_input_fails():
    with pytest.raises(BoundError):
        share_figure(math.nan, 1 * PS)
    with pytest.raises(BoundError):
        in_zero_class(1 * PS, math.nan)
