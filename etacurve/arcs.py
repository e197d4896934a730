"""Timing arcs of a cell and the side states that sensitise them, from the kit's Liberty structure."""

import itertools
from dataclasses import dataclass

import numpy as np
import sympy
from liberty.boolean_functions import parse_boolean_function


class ArcError(RuntimeError):
    pass


def text(value):
    return None if value is None else str(value).strip('"')


@dataclass(frozen=True)
class SideState:
    levels: tuple  # ((pin, 0 or 1), ...) for every input but the related pin
    positive: bool  # output follows the related pin without inversion

    def as_dict(self):
        return dict(self.levels)

    def label(self):
        return " ".join(f"{pin}={level}" for pin, level in self.levels) or "none"


@dataclass(frozen=True)
class Arc:
    cell: str
    related_pin: str
    output: str
    timing_sense: str
    timing_type: str
    when: str
    side_states: tuple
    transition_index: tuple  # the kit's index_1 at its own corner
    load_index: tuple  # the kit's index_2
    template: str

    @property
    def name(self):
        condition = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{self.output} {self.timing_sense}{condition}"

    def states_for(self, output_rising):
        """Side states with the input edge that gives this output edge."""
        for state in self.side_states:
            input_rising = output_rising if state.positive else not output_rising
            yield state, input_rising


def inputs(cell_group):
    return [text(pin.args[0]) for pin in cell_group.get_groups("pin") if text(pin.get("direction")) == "input"]


def evaluate(function, levels):
    value = function.subs({sympy.Symbol(pin): bool(level) for pin, level in levels.items()})
    if value not in (sympy.true, sympy.false):
        raise ArcError(f"{function} is not decided by {levels}")
    return bool(value)


def side_states(function, related_pin, other_pins, timing_sense, when=None):
    """Assignments of the other inputs under which the output follows the related pin with the stated sense."""
    states = []
    for levels in itertools.product((0, 1), repeat=len(other_pins)):
        assignment = dict(zip(other_pins, levels))
        if when is not None and not evaluate(when, {**assignment, related_pin: 0}) \
                and not evaluate(when, {**assignment, related_pin: 1}):
            continue
        low = evaluate(function, {**assignment, related_pin: 0})
        high = evaluate(function, {**assignment, related_pin: 1})
        if low == high:
            continue
        positive = high
        if timing_sense == "positive_unate" and not positive:
            continue
        if timing_sense == "negative_unate" and positive:
            continue
        states.append(SideState(tuple(zip(other_pins, levels)), positive))
    if not states:
        raise ArcError(f"no side state sensitises {related_pin} with sense {timing_sense}")
    return tuple(states)


def cell_arcs(cell_name, cell_group):
    """Combinational arcs of a cell. Other timing types are not built yet and raise."""
    pins = inputs(cell_group)
    arcs = []
    for pin in cell_group.get_groups("pin"):
        if text(pin.get("direction")) != "output":
            continue
        output = text(pin.args[0])
        function_text = text(pin.get("function"))
        if function_text is None:
            raise ArcError(f"{cell_name} {output} has no function")
        function = parse_boolean_function(function_text)
        for timing in pin.get_groups("timing"):
            related = text(timing.get("related_pin"))
            sense = text(timing.get("timing_sense"))
            timing_type = text(timing.get("timing_type")) or "combinational"
            if timing_type != "combinational":
                raise ArcError(f"{cell_name} {related} to {output}: timing_type {timing_type} is not built yet")
            if related not in pins:
                raise ArcError(f"{cell_name} {output}: related_pin {related} is not an input")
            when_text = text(timing.get("when"))
            when = parse_boolean_function(when_text) if when_text else None
            others = [name for name in pins if name != related]
            table = timing.get_groups("cell_rise")[0] if timing.get_groups("cell_rise") else None
            if table is None:
                raise ArcError(f"{cell_name} {related} to {output} has no cell_rise table to take the grid from")
            index_1 = table.get_array("index_1").ravel()
            index_2 = table.get_array("index_2").ravel()
            if index_1.size < 2 or index_2.size < 2 or np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
                raise ArcError(f"{cell_name} {related} to {output}: index grid is not increasing")
            arcs.append(Arc(
                cell=cell_name,
                related_pin=related,
                output=output,
                timing_sense=sense,
                timing_type=timing_type,
                when=when_text,
                side_states=side_states(function, related, others, sense, when),
                transition_index=tuple(float(x) for x in index_1),
                load_index=tuple(float(x) for x in index_2),
                template=str(table.args[0]).strip('"'),
            ))
    if not arcs:
        raise ArcError(f"{cell_name} has no timing arcs")
    return arcs


def slowest(candidates):
    """The candidate with the greatest delay; candidates are (delay, payload) pairs."""
    candidates = list(candidates)
    if not candidates:
        raise ArcError("no side state was measured")
    return max(candidates, key=lambda candidate: candidate[0])
