"""The specification's accuracy bound, for every delay, transition and width we judge."""

import math
import numbers

SHARE = 0.05
FLOOR = 2e-12


class BoundError(ValueError):
    pass


def checked(*values):
    if not all(isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise BoundError(f"a figure needs finite numbers, not {values}")


def allowance(value, share=SHARE, floor=FLOOR):
    """The error a value may have: share of the value, never less than the floor, which is in the
    value's unit. A delay near zero is allowed the floor alone."""
    checked(value)
    return max(share * abs(value), floor)


def share_figure(reference, other, share=SHARE, floor=FLOOR):
    """An error in percent of the reference, or of floor / share where that is larger, so that 100 * share
    is the bound."""
    checked(reference, other)
    return 100 * share * abs(other - reference) / allowance(reference, share, floor)
