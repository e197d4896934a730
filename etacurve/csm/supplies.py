"""Fitted supplies, the never-fitted supply in the middle of each interval, and the CI choice."""

NOMINAL_MV = 1800
SUBTHRESHOLD_MV = tuple(range(250, 391, 20)) + (400,)
ABOVE_MV = tuple(range(450, NOMINAL_MV + 1, 50))
FITTED_MV = SUBTHRESHOLD_MV + ABOVE_MV
TEMPERATURES = (-40, 25, 125)


class SupplyError(ValueError):
    pass


def fitted(floor_mv):
    """Fitted supplies from a cell's functional floor up to the nominal supply; the floor is the lowest."""
    if not 0 < floor_mv <= NOMINAL_MV:
        raise SupplyError(f"a floor of {floor_mv} mV lies outside 1 to {NOMINAL_MV} mV")
    return (floor_mv,) + tuple(mv for mv in FITTED_MV if mv > floor_mv)


def middle(low_mv, high_mv):
    """The never-fitted supply in the middle of an interval, in whole millivolts."""
    total = low_mv + high_mv
    if total % 2:
        raise SupplyError(f"the interval {low_mv} to {high_mv} mV has no middle in whole millivolts")
    return total // 2


def intervals(supplies_mv):
    """Consecutive pairs of fitted supplies with the middle of each."""
    ordered = sorted(supplies_mv)
    return [(low, middle(low, high), high) for low, high in zip(ordered, ordered[1:])]


def playable(played_mv, floor_mv):
    """A played supply is a fitted one or the middle of an interval; any other would judge a model
    between two fitted supplies at a point the plan never names."""
    if played_mv not in fitted(floor_mv) and played_mv not in middles(floor_mv):
        raise SupplyError(f"{played_mv} mV is neither a fitted supply nor the middle of an interval above a "
                          f"floor of {floor_mv} mV")
    return played_mv


def middles(floor_mv):
    return [mid for _, mid, _ in intervals(fitted(floor_mv))]


def around(played_mv, floor_mv):
    """The fitted supplies a played supply needs: both ends of its interval, or a fitted supply with the
    one below it (above it at the floor), since a table needs two supplies."""
    supplies = fitted(floor_mv)
    if played_mv in supplies:
        if len(supplies) < 2:
            raise SupplyError(f"a floor of {floor_mv} mV leaves one fitted supply, and a table needs two")
        index = supplies.index(played_mv)
        neighbour = supplies[index - 1] if index > 0 else supplies[index + 1]
        return tuple(sorted((played_mv, neighbour)))
    for low, mid, high in intervals(supplies):
        if low < played_mv < high:
            return (low, high)
    raise SupplyError(f"{played_mv} mV lies outside the fitted range {supplies[0]} to {supplies[-1]} mV")


def millivolts_list(text):
    """Comma-separated supplies in volts as whole millivolts."""
    from decimal import Decimal, InvalidOperation

    values = []
    for item in text.split(","):
        try:
            value = Decimal(item.strip()) * 1000
        except InvalidOperation:
            raise SupplyError(f"not a supply in volts: {item!r}") from None
        if not value.is_finite() or value != value.to_integral_value() or value <= 0:
            raise SupplyError(f"{item!r} is not a positive whole number of millivolts")
        values.append(int(value))
    return tuple(values)


def name(mv):
    """A supply spelled like the kit's corners, with a third decimal where it has one: 0v30, 0v875."""
    volts, rest = divmod(mv, 1000)
    digits = f"{rest:03d}"
    return f"{volts}v{digits.rstrip('0').ljust(2, '0')}"


def temperature_name(temperature):
    return f"n{-temperature:02d}C" if temperature < 0 else f"{temperature:03d}C"
