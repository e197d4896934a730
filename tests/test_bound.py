import math

import pytest

from etacurve.bound import BoundError, allowance, share_figure

PS = 1e-12
NS = 1e-9


@pytest.mark.parametrize("miss, passes", [(0.0499, True), (0.0501, False)])
def test_bound_is_five_percent_of_the_reference(miss, passes):
    pct = share_figure(1 * NS, (1 + miss) * NS)

    assert pct == pytest.approx(100 * miss, rel=1e-9)
    assert (pct <= 5) is passes


@pytest.mark.parametrize("miss, passes", [(1.99 * PS, True), (2.01 * PS, False)])
def test_a_delay_near_zero_is_allowed_the_floor_alone(miss, passes):
    # a 1 ps delay, as near a zero crossing, however long its input transition
    pct = share_figure(-1 * PS, -1 * PS + miss)

    assert (pct <= 5) is passes


def test_drawn_case_of_the_review_by_hand():
    # nor3_1 C cell_fall at tt_n40C_0v40: 8.476 ms run, 7.694 ms lookup, 0.782 ms off, 9.23 % of the run
    assert share_figure(8.476e-3, 7.694e-3) == pytest.approx(100 * 0.782 / 8.476, rel=1e-9)


def test_sign_change_case_of_the_issue_by_hand():
    # nor3_1 B cell_fall at tt_025C_0v30: -808 ns run, -3152 ns lookup; 2344 ns off where 40.4 ns is
    # allowed, 58 times the bound
    assert share_figure(-808e-9, -3152e-9) / 5 == pytest.approx(2344 / 40.4, rel=1e-9)


@pytest.mark.parametrize("value, allowed", [
    # the share above the floor, the floor above the share, and a negative delay
    (100 * PS, 5 * PS), (20 * PS, 2 * PS), (-300 * PS, 15 * PS), (0.0, 2 * PS)])
def test_allowance_takes_the_greater_term(value, allowed):
    assert allowance(value) == pytest.approx(allowed)


def test_share_figure_is_the_same_either_side_of_the_reference():
    assert share_figure(100 * PS, 104 * PS) == pytest.approx(4.0)
    assert share_figure(100 * PS, 96 * PS) == pytest.approx(4.0)


def test_floor_in_another_unit():
    # in ns, the floor is 0.002
    assert allowance(0.01, floor=0.002) == pytest.approx(0.002)


@pytest.mark.parametrize("arguments", [
    (math.nan, 1 * PS), (1 * PS, math.inf), (None, 1 * PS), ("1e-12", 1 * PS), (1 * PS, True)])
def test_garbled_input_fails(arguments):
    with pytest.raises(BoundError):
        share_figure(*arguments)


def test_garbled_allowance_input_fails():
    with pytest.raises(BoundError):
        allowance(math.nan)
