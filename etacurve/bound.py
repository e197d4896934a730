"""The specification's accuracy bound and its zero-crossing class, for every figure we judge."""

import math
import numbers

SHARE = 0.05
FLOOR = 2e-12

# A delay under a tenth of its input transition is in the zero-crossing class, where a share of the
# delay means little. Its error counts against a share of the input transition a tenth of the bound's
# (0.5 % for 5 %), which is the bound of a delay at the class's edge, so the allowed error does not
# jump there. The floor holds on both sides of the edge for the same reason.
ZERO_CLASS = 0.1


class BoundError(ValueError):
    pass


def checked(*values):
    if not all(isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise BoundError(f"a figure needs finite numbers, not {values}")


def in_zero_class(delay, transition):
    """Whether a delay is under a tenth of its input transition."""
    checked(delay, transition)
    if transition <= 0:
        raise BoundError(f"an input transition of {transition} is not positive")
    return abs(delay) < ZERO_CLASS * transition


def delay_allowance(delay, transition, share=SHARE, floor=FLOOR):
    """The error a delay may have: share of the delay, or of a tenth of the input transition where the
    delay is shorter, and never less than the floor. floor is in the unit of the times."""
    in_zero_class(delay, transition)
    return max(share * max(abs(delay), ZERO_CLASS * transition), floor)


def allowance(value, share=SHARE, floor=FLOOR):
    """The error a transition or width may have: share of the value, never less than the floor."""
    checked(value)
    return max(share * abs(value), floor)


def delay_figure(reference, other, transition, share=SHARE, floor=FLOOR):
    """A delay's error in percent on the bound's own scale, where 100 * share is the bound, and whether it
    is in the zero-crossing class. In the class the figure is the error as a share of a tenth of the
    input transition, so 5 % there is 0.5 % of the transition."""
    checked(other)
    allowed = delay_allowance(reference, transition, share, floor)
    return 100 * share * abs(other - reference) / allowed, in_zero_class(reference, transition)


def share_figure(reference, other, share=SHARE, floor=FLOOR):
    """A transition's or width's error in percent of the reference, or of floor / share where that is
    larger, so that the bound meets the floor."""
    checked(other)
    return 100 * share * abs(other - reference) / allowance(reference, share, floor)
