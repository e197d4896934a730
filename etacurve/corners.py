"""The corner grid, kit-style corner names and the slew scale."""

import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
GRID_PROCESS = "tt"
GRID_TEMPERATURES = (-40, 25, 125)
GRID_SUBTHRESHOLD_MV = tuple(range(250, 401, 10))

NAME_PATTERN = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d{2,3})C_(\d+)v(\d{2})$")


class CornerError(ValueError):
    pass


def millivolts(text):
    """A supply in volts, as text or a number, held as whole millivolts."""
    try:
        value = Decimal(str(text).strip()) * 1000
    except InvalidOperation:
        raise CornerError(f"not a supply in volts: {text!r}") from None
    if not value.is_finite() or value != value.to_integral_value():
        raise CornerError(f"supply {text!r} is not a whole number of millivolts")
    if value <= 0:
        raise CornerError(f"supply {text!r} is not positive")
    return int(value)


@dataclass(frozen=True, order=True)
class Corner:
    process: str
    temperature: int
    vdd_mv: int

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise CornerError(f"unknown process {self.process!r}")
        if self.vdd_mv <= 0 or self.vdd_mv % 10:
            raise CornerError(f"{self.vdd_mv} mV has no kit-style name (10 mV steps)")

    @property
    def vdd(self):
        return self.vdd_mv / 1000.0

    @property
    def name(self):
        if self.temperature < 0:
            temperature = f"n{-self.temperature:02d}"
        else:
            temperature = f"{self.temperature:03d}"
        return f"{self.process}_{temperature}C_{self.vdd_mv // 1000}v{self.vdd_mv % 1000 // 10:02d}"

    @classmethod
    def parse(cls, name):
        match = NAME_PATTERN.match(name)
        if match is None:
            raise CornerError(f"not a corner name: {name!r}")
        process, negative, temperature, volts, hundredths = match.groups()
        temperature = -int(temperature) if negative else int(temperature)
        corner = cls(process, temperature, int(volts) * 1000 + int(hundredths) * 10)
        if corner.name != name:
            raise CornerError(f"corner name {name!r} is not in the kit's spelling ({corner.name})")
        return corner

    def __str__(self):
        return self.name


def grid(nominal_mv):
    """The 51 corners: 250 to 400 mV in 10 mV steps and the nominal supply, at three temperatures."""
    supplies = list(GRID_SUBTHRESHOLD_MV)
    if nominal_mv not in supplies:
        supplies.append(nominal_mv)
    return [Corner(GRID_PROCESS, temperature, mv) for temperature in GRID_TEMPERATURES for mv in supplies]


def nominal_corner(nominal_mv):
    return Corner(GRID_PROCESS, 25, nominal_mv)


def round_significant(value, digits=3):
    if value <= 0:
        raise CornerError(f"slew scale needs positive transitions, got {value!r}")
    return float(f"{value:.{digits - 1}e}")


def slew_scale(transition_at_corner, transition_at_nominal):
    """Ratio of inv_1's output transition at the corner to that at the nominal corner, to three digits."""
    if transition_at_nominal <= 0 or transition_at_corner <= 0:
        raise CornerError("slew scale needs positive transitions")
    return round_significant(transition_at_corner / transition_at_nominal)
