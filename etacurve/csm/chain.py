"""Chains of kit cells against the same chains with current-source models in place of some of them."""

import re
from dataclasses import dataclass

import numpy as np

from .. import decks
from ..arcs import evaluate
from ..measure import significant as number
from ..nldm import Expected, settle
from ..spice.deck_text import read_in, settings
from ..spice.ngspice import NgspiceError
from ..spice.session import Session
from .playback import (EXPONENTIAL_SHARE, RETRIES, START_FRACTION, STEPS_PER_INPUT, DRAWS, Measurement,
                       PlaybackError, Point, check_model, draw, edge_duration, input_sources, played_row,
                       seed_for, source_alters, store_of, count)
from .stages import state_node
from .sweep import port_nodes

# As in playback, only the singular-matrix warning on a model's own output, internal net or state is let through.
TOLERATED = re.compile(r"^Warning: singular matrix:\s+check node (csm_n\d+|x_model_\d+\.(internal|state_[a-z0-9_]+))\s*$")
PREVIOUS = "previous"


@dataclass(frozen=True)
class Stage:
    """One cell of a chain. pins gives each input's source: a primary input's name, PREVIOUS for the
    output of the stage before, or a level 0 or 1. With a model, the model side plays it in the cell's place."""

    cell: str
    ports: tuple
    output: str
    function: object
    pins: tuple  # ((pin, source), ...)
    model: object = None


def stage(view, cell, pins, model=None):
    """A stage from a cell view of etacurve.csm.sweep; every input needs a source."""
    missing = [pin for pin in view["inputs"] if pin not in dict(pins)]
    if missing:
        raise PlaybackError(f"{cell} in a chain has no source for {', '.join(missing)}")
    return Stage(cell, tuple(view["ports"]), view["output"], view["function"], tuple(pins), model)


class Chain:
    """One side of a chain, or both in one deck: the kit's cells on one side, and on the other the same
    chain with each stage that has a model played by it. The sides share only the ideal primary sources.
    The cell side's runs are kept under its deck as ngspice reads it, and a model side with no kit cell
    in it leaves the kit's models out."""

    def __init__(self, name, stages, vdd, temperature, thresholds, header, netlist, store, digest,
                 sides=("cell", "model")):
        self.name = name
        self.sides = tuple(sides)
        self.stages = list(stages)
        self.vdd = vdd
        self.temperature = temperature
        self.thresholds = thresholds
        mv = round(vdd * 1000)
        for index, item in enumerate(self.stages):
            sources = dict(item.pins)
            if index == 0 and PREVIOUS in sources.values():
                raise PlaybackError(f"{name}: the first stage has no stage before it")
            if item.model is None:
                continue
            try:
                check_model(item.model, vdd, temperature)
            except PlaybackError as error:
                raise PlaybackError(f"{name}: {error}") from None
            for pin, level in item.model.side.items():
                if sources.get(pin) != level:
                    raise PlaybackError(f"{name}: {item.model.name} is valid with {pin} = {level}, but the chain "
                                        f"feeds {pin} from {sources.get(pin)!r}")
        self.primaries = sorted({source for item in self.stages for _, source in item.pins
                                 if isinstance(source, str) and source != PREVIOUS})
        self.counts = {}
        store = store_of(store)
        if self.sides == ("cell",):
            self.deck = self.render(header, netlist)
            self.session = Session(self.deck, store.cell(), "", tolerate=TOLERATED, keyed=read_in(self.deck))
            return
        if self.sides == ("model",) and all(item.model is not None for item in self.stages):
            header, netlist = settings(header), ""
        self.deck = self.render(header, netlist)
        self.session = Session(self.deck, store.model(), digest, tolerate=TOLERATED)

    def output_node(self, side, index):
        if side == "model" and self.stages[index].model is not None:
            return f"csm_n{index}"
        return f"{side}_n{index}"

    def last(self, side):
        return self.output_node(side, len(self.stages) - 1)

    def signal(self, side, index, pin):
        source = dict(self.stages[index].pins)[pin]
        if source == PREVIOUS:
            return self.output_node(side, index - 1)
        if isinstance(source, str):
            return f"in_{source}"
        return f"vpwr_{side}" if source else "0"

    def render(self, header, netlist):
        sources = input_sources(self.primaries)
        instances = []
        for side in self.sides:
            for index, item in enumerate(self.stages):
                name = item.model.name if side == "model" and item.model is not None else item.cell
                nodes = port_nodes(item.ports, f"vpwr_{side}", "0",
                                   lambda port, index=index, item=item, side=side:
                                   self.output_node(side, index) if port == item.output else
                                   self.signal(side, index, port))
                instances.append(f"x_{side}_{index} {nodes} {name}")
        modelled = "model" in self.sides
        models = sorted({str(item.model.path) for item in self.stages if item.model is not None}) if modelled else []
        half = f"{number(self.vdd / 2):g}"
        guesses = [f"v(csm_n{index})={half}" for index, item in enumerate(self.stages)
                   if item.model is not None and modelled]
        if modelled:
            for index, item in enumerate(self.stages):
                if item.model is None:
                    continue
                nodes = (["internal"] if item.model.internal else []) + [
                    state_node(state.split("=")[0]) for state in item.model.states]
                guesses += [f"v(x_model_{index}.{node})={half}" for node in nodes]
        return decks.render(
            "csm_chain", name=self.name, vdd=f"{number(self.vdd):g}", temperature=self.temperature, header=header,
            netlist=netlist, models="\n".join(f".include {path}" for path in models), sources="\n".join(sources),
            instances="\n".join(instances), loads="\n".join(f"c_{side} {self.last(side)} 0 1e-15" for side in self.sides),
            nodesets=".nodeset " + " ".join(guesses) if guesses else "")

    def outputs(self, levels):
        """Each stage's output level for primary input levels, in stage order."""
        found = []
        for index, item in enumerate(self.stages):
            state = {}
            for pin, source in item.pins:
                if source == PREVIOUS:
                    state[pin] = found[index - 1]
                elif isinstance(source, str):
                    state[pin] = levels[source]
                else:
                    state[pin] = source
            found.append(int(evaluate(item.function, state)))
        return found

    def edges(self, edges, load):
        """Alter lines for primary edges: each primary maps to a level, or to (shape, first, second, start,
        length), where length is a ramp's duration or an exponential edge's time constant."""
        alters = []
        for name in self.primaries:
            edge = edges[name]
            alters += source_alters(name, edge * self.vdd if isinstance(edge, (int, float)) else edge)
        alters += [f"alter c_{side} = {number(load)}" for side in self.sides]
        return alters

    def run(self, alters, step, stop, measurement):
        if self.session is None:
            raise PlaybackError(f"{self.name}: its deck is closed, so it runs nothing more")
        return self.session.run(alters, f"tran {step} {stop} 0 {step}", measurement)

    def play(self, point, held=None):
        """Delay from a primary input's edge to the last stage's output, and that output's transition, on
        both sides; the other primaries stay at the levels held gives (0 where it gives none)."""
        held = dict(held or {})
        levels = {name: held.get(name, 0) for name in self.primaries}
        before = self.outputs({**levels, point.related_pin: int(not point.input_rising)})[-1]
        after = self.outputs({**levels, point.related_pin: int(point.input_rising)})[-1]
        if before == after:
            raise PlaybackError(f"{self.name}: an edge on {point.related_pin} does not switch the last output")
        edge = edge_duration(point, self.thresholds)
        start = number(START_FRACTION * edge)
        first, second = (0.0, self.vdd) if point.input_rising else (self.vdd, 0.0)
        length = edge if point.shape == "ramp" else point.slew / EXPONENTIAL_SHARE
        edges = {**levels, point.related_pin: (point.shape, first, second, start, length)}
        alters = self.edges(edges, point.load)
        nodes = {"input": f"in_{point.related_pin}", **{side: self.last(side) for side in self.sides}}

        def run(step, stop):
            step = number(min(step, point.slew / STEPS_PER_INPUT))
            measurement = Measurement(point, nodes, self.vdd, bool(after), self.thresholds, start, stop)
            return self.run(alters, step, stop, measurement)

        try:
            values = settle(run, start, edge, Expected(point.slew), RETRIES, f"{self.name} {point.label()}")
        except NgspiceError as failure:
            raise NgspiceError(f"{self.name} {point.label()}: {failure}") from None
        played = {side: {"delay": values[f"{side}_delay"], "transition": values[f"{side}_transition"]}
                  for side in self.sides}
        return {**played, "output_rising": bool(after)}

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session.cache.close()
            count(self.counts, "cell" if self.sides == ("cell",) else "model", self.session)
            self.session = None


def chain_points(chain, primary, first_ranges, last_ranges, temperature, mv):
    """Seeded draws for each edge of the primary input, ramps and exponential edges alike: the input
    transition from the first stage's range and the load from the last stage's."""
    points = []
    for input_rising in (True, False):
        rng = np.random.default_rng(seed_for(chain.name, temperature, mv, input_rising))
        slews = draw(rng, *first_ranges.transition_range, first_ranges.transitions, DRAWS)
        loads = draw(rng, *last_ranges.load_range, last_ranges.loads, DRAWS)
        for slew, load in zip(slews, loads):
            for shape in ("ramp", "exponential"):
                points.append(Point(chain.name, primary, input_rising, shape, slew, load))
    return points


def play_chain(cells, models, points):
    """Every point on the cell side's chain, which is then closed, and then on the model side's."""
    played = [cells.play(point) for point in points]
    cells.close()
    for point, item in zip(points, played):
        item.update(models.play(point))
    return [{"chain": models.name, "input_rising": point.input_rising, "shape": point.shape, "slew": point.slew,
             "load": point.load, **played_row(point, item)} for point, item in zip(points, played)]
