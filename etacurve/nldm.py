"""Combinational NLDM sweeps: functional screen, slew scale, delay, transition and pin capacitance."""

import itertools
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
from .spice.session import Session

SCREEN_FRACTION = 0.10
POINTS_PER_RUN = 2000
STOP_MULTIPLE = 10
CELL_RETRIES = 10
SCALE_RETRIES = 40
SCALE_CELL = "sky130_fd_sc_hd__inv_1"
SCALE_LOAD_POINT = 3
SCALE_TRANSITION_POINT = 0
START_FRACTION = 0.1
# The input pulses last far beyond any stop time, so that no input returns during a run.
PULSE_WIDTH = 1e6


class CharacterisationError(RuntimeError):
    pass


@dataclass
class Setup:
    """What every worker needs to rebuild the kit, the cache and the decks."""

    kit: str
    pdk_root: str
    section: str
    options: str
    cache: str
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
        sources = "\n".join(f"v_{pin.lower()} {pin.lower()} 0 pulse(0 0 0 1e-12 1e-12 {PULSE_WIDTH:g} {2 * PULSE_WIDTH:g})"
                            for pin in self.inputs)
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
        volts = f"{level * self.corner.vdd:.4g}"
        return f"alter @v_{pin.lower()}[pulse] = [ {volts} {volts} 0 1e-12 1e-12 {PULSE_WIDTH:g} {2 * PULSE_WIDTH:g} ]"

    def ramp(self, pin, rising, start, edge):
        low, high = "0", f"{self.corner.vdd:.4g}"
        first, second = (low, high) if rising else (high, low)
        return (f"alter @v_{pin.lower()}[pulse] = [ {first} {second} {number(start)} {number(edge)} "
                f"{number(edge)} {PULSE_WIDTH:g} {2 * PULSE_WIDTH:g} ]")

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

    def edge(self, related_pin, output, state, input_rising, slew, load, estimate, retries):
        """Run one edge, doubling the time after the input edge until the output settles."""
        vdd = self.corner.vdd
        edge = slew / ramp_share(self.setup.thresholds)
        start = START_FRACTION * edge
        final_inputs = {**state, related_pin: int(input_rising)}
        target = self.state_levels(final_inputs)[output]
        output_rising = evaluate(self.functions[output], final_inputs)
        alters = [self.hold(pin, level) for pin, level in state.items()]
        alters.append(self.ramp(related_pin, input_rising, start, edge))
        alters.append(f"alter c_{output.lower()} = {number(load)}")

        after_edge = STOP_MULTIPLE * estimate
        for attempt in range(retries + 1):
            stop = number(start + edge + after_edge)
            measurement = Edge(related_pin, output, input_rising, output_rising, vdd, target, number(start), stop,
                               self.setup.thresholds)
            values = self.session.run(alters, f"tran {number(stop / POINTS_PER_RUN)} {stop}", measurement)
            if values["settled"]:
                values["stop"] = stop
                return values
            after_edge *= 2
        raise CharacterisationError(
            f"{self.cell} {related_pin} to {output} ({'rise' if input_rising else 'fall'} input, "
            f"{state}) did not settle after {retries} doublings: output at {values['end']:.4g} V, "
            f"target {target:.4g} V")

    def close(self):
        self.session.close()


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
                                    estimate=slew, retries=SCALE_RETRIES)
                transitions.append(values["transition"])
        return {"corner": unit.corner.name, "transition": float(np.mean(transitions)),
                "rise_fall": transitions, "runs": bench.session.runs}
    finally:
        bench.close()


def characterise(unit):
    """Screen one cell at one corner and measure its arcs and pin capacitances."""
    bench = Bench(unit.setup, unit.corner, unit.cell)
    try:
        return characterise_on(bench, unit)
    finally:
        bench.close()


def characterise_on(bench, unit):
    setup = unit.setup
    result = {"cell": unit.cell, "corner": unit.corner.name, "scale": unit.scale, "arcs": [], "failures": [],
              "pin_capacitance": {}}
    result["screen"] = bench.screen()
    if not result["screen"]["passed"]:
        result["runs"] = bench.session.runs
        result["load_seconds"] = bench.session.load_seconds
        result["run_seconds"] = bench.session.run_seconds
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
    result["runs"] = bench.session.runs
    result["load_seconds"] = bench.session.load_seconds
    result["run_seconds"] = bench.session.run_seconds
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


def sweep_arc(bench, arc, unit, charges):
    setup = unit.setup
    slews = transition_points(arc, unit)
    loads = list(arc.load_index)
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
                    if j > 0:
                        estimate = max(transitions[i, j - 1] * load / load_farads[j - 1], abs(delays[i, j - 1]))
                    elif i > 0:
                        estimate = max(transitions[i - 1, 0], abs(delays[i - 1, 0]))
                    else:
                        estimate = slew_seconds[0]
                    values = bench.edge(arc.related_pin, arc.output, state.as_dict(), input_rising, slew, load,
                                        estimate=estimate, retries=CELL_RETRIES)
                    delays[i, j] = values["delay"]
                    transitions[i, j] = values["transition"]
                    if i == 0 and j == 0:
                        edge = "rise" if input_rising else "fall"
                        charges.setdefault(arc.related_pin, {}).setdefault(edge, []).append(abs(values["charge"]))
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
