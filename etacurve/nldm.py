"""Combinational NLDM sweeps: functional screen, slew scale, delay, transition and pin capacitance."""

import itertools
import math
from dataclasses import dataclass

import numpy as np
from liberty.boolean_functions import parse_boolean_function

from . import decks
from .arcs import ArcError, cell_arcs, evaluate, inputs, text
from .corners import Corner
from .kit import Kit
from .measure import MeasureError, charge, delay, significant as number, transition
from .spice.cache import Cache
from .spice.ngspice import NgspiceError
from .spice.session import Session, SimulationSetup

SCREEN_FRACTION = 0.10
CELL_RETRIES = 10
# The input charge includes the Miller charge of the whole output swing, so its run goes on until
# the output lies within 1 % of its level, doubling the stop up to CHARGE_RETRIES times.
CHARGE_FRACTION = 0.01
CHARGE_RETRIES = 6
SCALE_RETRIES = 40
SCALE_CELL = "sky130_fd_sc_hd__inv_1"
SCALE_LOAD_POINT = 3
SCALE_TRANSITION_POINT = 0
START_FRACTION = 0.1

# The largest time step is the expected span over STEPS_PER_TRANSITION, and a run counts only where
# its measured span holds FEWEST_STEPS steps or more. The span is the output transition, or the
# delay where that is shorter, down to a tenth of the transition: xnor2_1's delay of -7 ps at
# 1.80 V came out 1.1 % off while the transition alone set the step.
STEPS_PER_TRANSITION = 40
FEWEST_STEPS = 20
SHORT_DELAY = 0.1
SETTLE_TRANSITIONS = 3
MOST_STEPS = 5000
# ngspice's least step is 1e-11 of the largest. A step over 1e6 input edges left too little room
# below it at the start of a near-step input (inv_1 at tt_n40C_0v40 stopped with "Timestep too
# small" at 3e7 edges and ran at 2e6), so the step never exceeds that many edges.
STEP_PER_EDGE = 1e6

# The input ramp is drawn as collinear PWL segments. Each corner is a breakpoint, after which
# ngspice cuts its step to a tenth of the next segment, so a fast edge gets steps of its own
# however large the step is elsewhere. Without them inv_1's fall delay at 0.30 V came out 0.6 %
# short with a step of a fortieth of the output transition. A segment is never shorter than a
# quarter step: an edge shorter than a step is a step to the run, and every corner costs steps.
RAMP_SEGMENTS = 10
SEGMENTS_PER_STEP = 4
PWL_POINTS = RAMP_SEGMENTS + 2
# Held levels put their later PWL corners far beyond any stop time.
FAR = 1e6


class CharacterisationError(RuntimeError):
    pass


@dataclass
class Setup(SimulationSetup):
    """The kit, cache and decks of SimulationSetup, with the Liberty header's thresholds and units."""

    thresholds: dict
    time_unit: float
    capacitance_unit: float


@dataclass
class Unit:
    setup: Setup
    corner: Corner
    cell: str
    scale: float = 1.0
    extra_transitions: tuple = ()
    extra_loads: tuple = ()

    def __str__(self):
        return f"{self.cell} {self.corner.name}"


_kits = {}
_caches = {}


def _kit(setup):
    key = (setup.kit, setup.pdk_root)
    if key not in _kits:
        _kits[key] = Kit(setup.kit, setup.pdk_root)
    return _kits[key]


def _cache(setup):
    if setup.cache not in _caches:
        _caches[setup.cache] = Cache(setup.cache)
    return _caches[setup.cache]


class OperatingPoint:
    def __init__(self, outputs):
        self.outputs = list(outputs)
        self.key = "op/1:" + ",".join(self.outputs)

    def __call__(self, simulator):
        return {pin: float(simulator.vector(pin.lower())[-1]) for pin in self.outputs}


class Edge:
    """Delay, output transition and input charge of one transient, and whether the output settled."""

    def __init__(self, input_pin, output_pin, input_rising, output_rising, vdd, target, start, stop, thresholds):
        self.input_pin = input_pin
        self.output_pin = output_pin
        self.input_rising = input_rising
        self.output_rising = output_rising
        self.vdd = vdd
        self.target = target
        self.start = start
        self.stop = stop
        self.thresholds = thresholds
        self.key = "edge/1:" + repr((
            input_pin, output_pin, input_rising, output_rising, vdd, number(target), start, stop,
            sorted(thresholds.items()), SCREEN_FRACTION,
        ))

    def __call__(self, simulator):
        time = simulator.vector("time")
        if abs(time[-1] - self.stop) > 1e-6 * self.stop:
            raise NgspiceError(f"transient stopped at {time[-1]:.6g} s of {self.stop:.6g} s")
        vin = simulator.vector(self.input_pin.lower())
        vout = simulator.vector(self.output_pin.lower())
        current = simulator.vector(f"v_{self.input_pin.lower()}#branch")

        # the source's branch current flows into its positive node from outside
        delivered = -charge(time, current)
        values = {"end": float(vout[-1]), "charge": delivered, "settled": False}
        if abs(vout[-1] - self.target) > SCREEN_FRACTION * self.vdd:
            return values
        try:
            values["delay"] = delay(time, vin, vout, self.vdd, self.input_rising, self.output_rising,
                                    self.thresholds, after=self.start)
            values["transition"] = transition(time, vout, self.vdd, self.output_rising, self.thresholds,
                                              after=self.start)
        except MeasureError as error:
            # the output reached its level, so a missing crossing is a fault of the run, not of its length
            raise MeasureError(f"output settled but {error}") from None
        values["settled"] = True
        return values


class Bench:
    """One cell at one corner, loaded once; every point is an alter and an analysis."""

    def __init__(self, setup, corner, cell):
        self.setup = setup
        self.corner = corner
        self.cell = cell
        self.kit = _kit(setup)
        self.netlist = self.kit.netlist(cell)
        self.ports = self.netlist.splitlines()[0].split()[2:]
        header, groups = self.kit.liberty_structure([cell])
        self.group = groups[cell]
        self.inputs = inputs(self.group)
        self.outputs = [text(pin.args[0]) for pin in self.group.get_groups("pin")
                        if text(pin.get("direction")) == "output"]
        self.functions = {text(pin.args[0]): parse_boolean_function(text(pin.get("function")))
                          for pin in self.group.get_groups("pin") if text(pin.get("direction")) == "output"}
        self.session = Session(self.deck(), _cache(setup), self.kit.model_digest(setup.section))
        self.levels = {}

    def net(self, port):
        if port in ("VGND", "VNB"):
            return "0"
        if port in ("VPWR", "VPB"):
            return "vpwr"
        return port.lower()

    def deck(self):
        sources = "\n".join(f"v_{pin.lower()} {pin.lower()} 0 pwl({pwl_text(held(0.0))})" for pin in self.inputs)
        loads = "\n".join(f"c_{pin.lower()} {pin.lower()} 0 1e-15" for pin in self.outputs)
        return decks.render(
            "cell",
            cell=self.cell,
            corner=self.corner.name,
            models=self.kit.models_path,
            section=self.setup.section,
            netlist=self.netlist,
            options=self.setup.options,
            temperature=self.corner.temperature,
            vdd=f"{self.corner.vdd:.4g}",
            sources=sources,
            ports=" ".join(self.net(port) for port in self.ports),
            loads=loads,
        )

    def hold(self, pin, level):
        return f"alter @v_{pin.lower()}[pwl] = [ {pwl_text(held(level * self.corner.vdd))} ]"

    def ramp(self, pin, rising, start, edge, count):
        first, second = (0.0, self.corner.vdd) if rising else (self.corner.vdd, 0.0)
        return f"alter @v_{pin.lower()}[pwl] = [ {pwl_text(ramp_points(first, second, start, edge, count))} ]"

    def state_levels(self, state):
        key = tuple(sorted(state.items()))
        if key not in self.levels:
            alters = [self.hold(pin, state[pin]) for pin in self.inputs]
            self.levels[key] = self.session.run(alters, "op", OperatingPoint(self.outputs))
        return self.levels[key]

    def screen(self):
        """Static output levels in every input state, each within 10 % of its rail."""
        rows = []
        passed = True
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, values))
            measured = self.state_levels(state)
            row = {"inputs": state, "outputs": {}}
            for pin in self.outputs:
                expected = evaluate(self.functions[pin], state)
                volts = measured[pin]
                good = volts >= (1 - SCREEN_FRACTION) * self.corner.vdd if expected else \
                    volts <= SCREEN_FRACTION * self.corner.vdd
                passed &= good
                row["outputs"][pin] = {"expected": int(expected), "volts": volts, "share": volts / self.corner.vdd,
                                       "passed": good}
            rows.append(row)
        return {"passed": passed, "states": rows}

    def edge(self, related_pin, output, state, input_rising, slew, load, expected, retries):
        """One edge, with the step and stop fitted to the expected output transition and delay."""
        edge = slew / ramp_share(self.setup.thresholds)
        start = number(START_FRACTION * edge)
        describe = f"{self.cell} {related_pin} to {output} ({'rise' if input_rising else 'fall'} input, {state})"

        def run(step, stop):
            return self.transient(related_pin, output, state, input_rising, slew, load, step, stop)

        return settle(run, start, edge, expected, retries, describe)

    def charge(self, related_pin, output, state, input_rising, slew, load, values, retries=CHARGE_RETRIES):
        """Charge delivered by the input source once the output has settled within 1 % of its level."""
        target = self.state_levels({**state, related_pin: int(input_rising)})[output]
        stop = values["stop"]
        for _ in range(retries + 1):
            if abs(values["end"] - target) <= CHARGE_FRACTION * self.corner.vdd:
                return values["charge"]
            stop = number(2 * stop)
            values = self.transient(related_pin, output, state, input_rising, slew, load, values["step"], stop)
        raise CharacterisationError(f"{self.cell} {related_pin} to {output}: output at {values['end']:.4g} V is not "
                                    f"within 1 % of {target:.4g} V by {stop:.4g} s, so its input charge is unknown")

    def transient(self, related_pin, output, state, input_rising, slew, load, step, stop):
        """One transient of an edge with a given largest step and stop time."""
        edge = slew / ramp_share(self.setup.thresholds)
        start = number(START_FRACTION * edge)
        final_inputs = {**state, related_pin: int(input_rising)}
        target = self.state_levels(final_inputs)[output]
        output_rising = evaluate(self.functions[output], final_inputs)
        alters = [self.hold(pin, level) for pin, level in state.items()]
        alters.append(self.ramp(related_pin, input_rising, start, edge, segments(edge, step)))
        alters.append(f"alter c_{output.lower()} = {number(load)}")
        measurement = Edge(related_pin, output, input_rising, output_rising, self.corner.vdd, target, start, stop,
                           self.setup.thresholds)
        return self.session.run(alters, f"tran {step} {stop} 0 {step}", measurement)

    def close(self):
        self.session.close()


def held(volts):
    return [(0.0, volts)] + [(FAR * index, volts) for index in range(1, PWL_POINTS)]


def segments(edge, step):
    quarters = math.floor(SEGMENTS_PER_STEP * edge / step * (1 + 1e-9))
    return min(RAMP_SEGMENTS, max(1, quarters))


def ramp_points(first, second, start, edge, count):
    """A straight ramp from first to second volts in count collinear segments, then held."""
    corners = [(0.0, first)]
    for index in range(count + 1):
        share = index / count
        corners.append((start + share * edge, first + share * (second - first)))
    end = start + edge
    corners += [(end + FAR * index, second) for index in range(1, PWL_POINTS - len(corners) + 1)]
    return corners


def pwl_text(points):
    if len(points) != PWL_POINTS:
        raise CharacterisationError(f"a PWL source holds {PWL_POINTS} points, not {len(points)}")
    return " ".join(f"{number(time):g} {number(volts):g}" for time, volts in points)


@dataclass(frozen=True)
class Expected:
    """What a run expects of its output edge, in seconds; the delay may be negative."""

    transition: float
    delay: float = 0.0


class TooManySteps(CharacterisationError):
    pass


def span(transition, delay):
    """The time the step must resolve: the transition, or a shorter delay down to a tenth of it."""
    return min(transition, max(abs(delay), SHORT_DELAY * transition))


def timing(start, edge, expected):
    """Largest step and stop time of a run whose input edge lasts from start to start + edge.

    The step grows to stop / MOST_STEPS where the span would need more; the acceptance test in
    settle then decides whether that step still resolves the edge.
    """
    stop = number(start + edge + max(expected.delay, 0.0) + SETTLE_TRANSITIONS * expected.transition)
    step = max(span(expected.transition, expected.delay) / STEPS_PER_TRANSITION, stop / MOST_STEPS)
    step = number(min(step, STEP_PER_EDGE * edge))
    if stop > MOST_STEPS * step * (1 + 1e-5):
        raise TooManySteps(f"a run to {stop:.4g} s in steps of {step:.4g} s needs over {MOST_STEPS} steps")
    return step, stop


def settle(run, start, edge, expected, retries, describe):
    """Run until the output settles with a step fine enough for its measured transition.

    run(step, stop) returns the measured values. An unsettled output, or a run that would need more
    than MOST_STEPS steps under the step cap of the input edge, doubles the expected transition,
    which lengthens the stop and the step alike; a settled run whose span holds fewer than
    FEWEST_STEPS steps is run again with the transition and delay it measured. Every attempt counts
    against retries.
    """
    reason = "never ran"
    for attempt in range(retries + 1):
        try:
            step, stop = timing(start, edge, expected)
        except TooManySteps as error:
            reason = str(error)
            expected = Expected(2 * expected.transition, expected.delay)
            continue
        values = run(step, stop)
        if not values["settled"]:
            reason = f"did not settle by {stop:.4g} s: output at {values['end']:.4g} V"
            expected = Expected(2 * expected.transition, expected.delay)
        elif span(values["transition"], values["delay"]) < FEWEST_STEPS * step:
            reason = (f"transition of {values['transition']:.4g} s and delay of {values['delay']:.4g} s hold "
                      f"fewer than {FEWEST_STEPS} steps of {step:.4g} s")
            expected = Expected(values["transition"], values["delay"])
        else:
            return {**values, "step": step, "stop": stop, "attempts": attempt + 1}
    raise CharacterisationError(f"{describe} failed after {retries + 1} runs: {reason}")


def ramp_share(thresholds):
    """Share of the full-swing ramp's duration that the library's slew measures."""
    shares = {
        thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]
        for edge in ("rise", "fall")
    }
    if len(shares) != 1:
        raise CharacterisationError("rise and fall slew thresholds differ; the ramp needs one share")
    return shares.pop() / thresholds["slew_derate_from_library"]


def measure_scale_transition(unit):
    """inv_1's mean output transition at the kit's fourth load point with a near-step input, in seconds."""
    setup = unit.setup
    bench = Bench(setup, unit.corner, SCALE_CELL)
    try:
        arc = cell_arcs(SCALE_CELL, bench.group)[0]
        slew = arc.transition_index[SCALE_TRANSITION_POINT] * setup.time_unit
        load = arc.load_index[SCALE_LOAD_POINT] * setup.capacitance_unit
        transitions = []
        for output_rising in (True, False):
            for state, input_rising in arc.states_for(output_rising):
                values = bench.edge(arc.related_pin, arc.output, state.as_dict(), input_rising, slew, load,
                                    Expected(slew), retries=SCALE_RETRIES)
                transitions.append(values["transition"])
    finally:
        bench.close()
    return {"corner": unit.corner.name, "transition": float(np.mean(transitions)), "rise_fall": transitions,
            **session_figures(bench.session)}


def session_figures(session):
    """Run counts and times of a closed session, for the corner summary and the cost report."""
    return {"runs": session.runs, "load_seconds": session.load_seconds, "run_seconds": session.run_seconds,
            "analysis_seconds": session.analysis_seconds, "timepoints": session.timepoints}


def characterise(unit):
    """Screen one cell at one corner and measure its arcs and pin capacitances."""
    bench = Bench(unit.setup, unit.corner, unit.cell)
    try:
        result = characterise_on(bench, unit)
    finally:
        bench.close()
    return result | session_figures(bench.session)


def characterise_on(bench, unit):
    setup = unit.setup
    result = {"cell": unit.cell, "corner": unit.corner.name, "scale": unit.scale, "arcs": [], "failures": [],
              "pin_capacitance": {}}
    result["screen"] = bench.screen()
    if not result["screen"]["passed"]:
        return result
    charges = {}
    for arc in cell_arcs(unit.cell, bench.group):
        try:
            table = sweep_arc(bench, arc, unit, charges)
        except (CharacterisationError, NgspiceError, MeasureError, ArcError) as error:
            result["failures"].append({"arc": arc.name, "reason": str(error)})
            continue
        result["arcs"].append(table)
    if not result["failures"]:
        result["pin_capacitance"] = pin_capacitances(charges, unit.corner.vdd, setup.capacitance_unit)
    return result


def slowest_tables(per_state):
    """Each entry's greatest delay over the side states, with the transition of that same state."""
    delays = np.stack([np.asarray(delay, dtype=float) for delay, _ in per_state])
    transitions = np.stack([np.asarray(transition, dtype=float) for _, transition in per_state])
    pick = np.argmax(delays, axis=0)
    return (np.take_along_axis(delays, pick[None], axis=0)[0],
            np.take_along_axis(transitions, pick[None], axis=0)[0], pick)


def pin_capacitances(charges, vdd, unit):
    """Rise and fall capacitance of each input: the greatest charge of its runs over the swing."""
    return {pin: {edge: max(values) / vdd / unit for edge, values in edges.items()}
            for pin, edges in charges.items()}


def transition_points(arc, unit):
    base = [value * unit.scale for value in arc.transition_index]
    extra = [value * unit.scale for value in unit.extra_transitions]
    return sorted(set(number(value) for value in base + extra))


def expect(delays, transitions, loads, i, j, slew):
    """Expected edge at point (i, j) of a table filled row by row, from the points already run."""
    if i > 0:
        return Expected(transitions[i - 1, j], delays[i - 1, j])
    if j == 0:
        return Expected(slew)
    if j == 1:
        ratio = loads[1] / loads[0]
        return Expected(transitions[0, 0] * ratio, delays[0, 0] * ratio)

    # straight on in load from the two points before
    share = (loads[j] - loads[j - 1]) / (loads[j - 1] - loads[j - 2])
    transition = transitions[0, j - 1] + share * (transitions[0, j - 1] - transitions[0, j - 2])
    delay = delays[0, j - 1] + share * (delays[0, j - 1] - delays[0, j - 2])
    return Expected(max(transition, transitions[0, j - 1]), delay)


def load_points(arc, unit):
    return sorted(set(number(value) for value in list(arc.load_index) + list(unit.extra_loads)))


def sweep_arc(bench, arc, unit, charges):
    setup = unit.setup
    slews = transition_points(arc, unit)
    loads = load_points(arc, unit)
    slew_seconds = [slew * setup.time_unit for slew in slews]
    load_farads = [load * setup.capacitance_unit for load in loads]
    tables = {}
    for output_rising in (True, False):
        per_state = []
        for state, input_rising in arc.states_for(output_rising):
            delays = np.zeros((len(slews), len(loads)))
            transitions = np.zeros_like(delays)
            for i, slew in enumerate(slew_seconds):
                for j, load in enumerate(load_farads):
                    values = bench.edge(arc.related_pin, arc.output, state.as_dict(), input_rising, slew, load,
                                        expect(delays, transitions, load_farads, i, j, slew), retries=CELL_RETRIES)
                    delays[i, j] = values["delay"]
                    transitions[i, j] = values["transition"]
                    if i == 0 and j == 0:
                        edge = "rise" if input_rising else "fall"
                        charge = bench.charge(arc.related_pin, arc.output, state.as_dict(), input_rising, slew, load,
                                              values)
                        charges.setdefault(arc.related_pin, {}).setdefault(edge, []).append(abs(charge))
            per_state.append((delays, transitions, state))

        delay_table, transition_table, pick = slowest_tables([(delays, transitions) for delays, transitions, _
                                                              in per_state])
        edge = "rise" if output_rising else "fall"
        tables[f"cell_{edge}"] = (delay_table / setup.time_unit).tolist()
        tables[f"{edge}_transition"] = (transition_table / setup.time_unit).tolist()
        tables[f"{edge}_states"] = [[per_state[k][2].label() for k in row] for row in pick]

    return {
        "related_pin": arc.related_pin,
        "output": arc.output,
        "timing_sense": arc.timing_sense,
        "timing_type": arc.timing_type,
        "when": arc.when,
        "template": arc.template,
        "index_1": slews,
        "index_2": loads,
        "tables": tables,
    }
