"""Static currents and capacitances of a cell over Vin, Vout and the supply, one model load per temperature."""

import itertools
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from liberty.boolean_functions import parse_boolean_function

from .. import decks
from ..arcs import cell_arcs, evaluate, inputs, text
from ..floor import floor
from ..kit import Kit
from ..measure import significant as number
from ..nldm import (SCALE_CELL, SCALE_LOAD_POINT, SCALE_RETRIES, SCALE_TRANSITION_POINT, SCREEN_FRACTION,
                    START_FRACTION, CharacterisationError, Edge, Expected, Setup, held, pwl_text, ramp_points,
                    ramp_share, segments, settle)
from ..spice.cache import Cache, point_key
from ..spice.ngspice import instance
from .stages import StageError, node_name, path as stage_path
from .supplies import NOMINAL_MV, middles, name as supply_name

# The screen runs at the grid's supplies, so the floor is the one reports/floor.md gives.
SCREEN_MV = tuple(range(250, 401, 10)) + (NOMINAL_MV,)

# Axes run from -0.2 VDD to 1.2 VDD in steps of VDD / 40, because a 10 ps edge into 0.5 fF at
# 1.80 V overshoots to 2.16 V and undershoots to -0.30 V.
STEPS_PER_SUPPLY = 40
LOWEST = -8
HIGHEST = 48
AXIS = np.arange(LOWEST, HIGHEST + 1) / STEPS_PER_SUPPLY
# Capacitances are tabulated between the rails and held beyond them, which halves the AC runs.
CAPACITANCE_AXIS = AXIS[(AXIS >= 0) & (AXIS <= 1)]
# A stage driven by two moving gates, the related pin and the internal net, keeps both gates on steps of
# VDD / 20 from -0.1 VDD to 1.1 VDD, its output on steps of VDD / 20 over the full range and its
# capacitances on a cube of VDD / 10 steps between the rails. Finer steps moved no playback figure of
# xnor2_1 or mux2i_1 by more than 1.2 % at 25 C and took over twice as long (doc/design_review.rst, T4).
GATE_AXIS = np.arange(-2, 23) / 20
OUTPUT_AXIS = np.arange(-4, 25) / 20
CUBE_AXIS = np.arange(0, 11) / 10
THREE_NODES = ("a", "n", "y")
# The AC analysis runs at 1 Hz, so that internal nodes reached only through subthreshold channels
# follow quasi-statically: at 1 MHz nor3_1's output capacitance at 0.30 V came out 1.21 fF where
# 1 Hz gives 1.44 fF.
AC_FREQUENCY = 1.0
SWEEP_VERSION = "csm-sweep/3"


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class ArcState:
    """One arc with one side state: the related pin, the output, the sense and the side-input levels."""

    related_pin: str
    output: str
    timing_sense: str
    side: tuple  # ((pin, level), ...)

    @property
    def side_name(self):
        return "_".join(f"{pin}_{level}" for pin, level in self.side) or "none"

    def model_name(self, cell):
        return f"{cell}__{self.related_pin}_{self.output}_{self.timing_sense}__{self.side_name}"


@dataclass(frozen=True)
class FloorUnit:
    """The functional screen of one cell at one temperature and inv_1's slew at the supplies it will play.
    played_mv None plays every never-fitted supply above the floor; reference adds the nominal corner."""

    setup: Setup
    cell: str
    temperature: int
    played_mv: tuple = None
    reference: bool = False

    def __str__(self):
        return f"screen and slew scale of {self.cell} at {self.temperature} C"


# Arcs whose model holds every internal node of the output stage as a state, each device group with tables
# of its own, with the side states they hold them for (None for every one). Their two-voltage models
# missed: nor3_1 A by 8.95 % in delay at 0.30 V and 25 C, all three nor3_1 arcs by 9.3 to 11.3 % at
# 0.425 V and -40 C, a21oi_2 A1 by 11.5 % at 0.30 V, and a21oi_2 A2 and B1 with A1 = 1 and A2 = 0 at every
# supply (reports/csm.md). a21oi_2's other B1 side states pass with two voltages and stay so.
STATE_ARCS = {"sky130_fd_sc_hd__nor3_1": {"A": None, "B": None, "C": None},
              "sky130_fd_sc_hd__a21oi_2": {"A1": None, "A2": None, "B1": (("A1", 1), ("A2", 0))}}


def holds_states(cell, arc):
    """Whether the model of an arc and side state holds the internal nodes of its output stage."""
    pins = STATE_ARCS.get(cell, {})
    return arc.related_pin in pins and pins[arc.related_pin] in (None, tuple(arc.side))


@dataclass(frozen=True)
class FitUnit:
    """The tables of some arcs of one cell at one temperature and the given fitted supplies: two-voltage,
    a stage of a two-stage arc, or with the internal nodes as states, whose device groups build.py runs as
    units of their own."""

    setup: Setup
    cell: str
    temperature: int
    supplies_mv: tuple
    related_pins: tuple
    states: bool = False
    stage: str = None  # first or output, for the two-stage arcs
    every_arc: bool = False  # a two-voltage unit that takes the arcs with states as well

    def __str__(self):
        form = "device-state" if self.states else f"{self.stage} stage" if self.stage else "two-voltage"
        return (f"{self.cell} {', '.join(self.related_pins)} at {self.temperature} C ({form}), fitted at "
                f"{', '.join(supply_name(mv) for mv in self.supplies_mv)}")

    def takes(self, arc):
        if arc.related_pin not in self.related_pins:
            return False
        return self.states == holds_states(self.cell, arc) or (self.every_arc and not self.states)


def fit_units(setup, cell, temperature, supplies_mv, two_voltage=False):
    """One unit for the arcs with states, one for the first stages of the two-stage arcs and one for each of
    their output stages, whose sweeps take longest, and one for the others, each in its own process:
    libngspice loads the models more slowly each time it loads them again in one process."""
    kit = Kit(setup.kit, setup.pdk_root)
    view = cell_view(kit, cell)
    arcs = arc_states(kit, cell)
    pins = tuple(dict.fromkeys(arc.related_pin for arc in arcs))
    staged = tuple(pin for pin in pins
                   if stage_path(cell, kit.netlist(cell), view["ports"], view["output"], pin).first is not None)
    stateful = () if two_voltage else tuple(dict.fromkeys(arc.related_pin for arc in arcs if holds_states(cell, arc)))
    plain = tuple(pin for pin in pins if pin not in staged and (two_voltage or any(
        arc.related_pin == pin and not holds_states(cell, arc) for arc in arcs)))
    units = []
    if stateful:
        units.append(FitUnit(setup, cell, temperature, supplies_mv, stateful, True))
    if staged:
        units.append(FitUnit(setup, cell, temperature, supplies_mv, staged, stage="first"))
    for pin in staged:
        units.append(FitUnit(setup, cell, temperature, supplies_mv, (pin,), stage="output"))
    if plain:
        units.append(FitUnit(setup, cell, temperature, supplies_mv, plain, every_arc=two_voltage))
    return units


def arc_states(kit, cell):
    """Every arc and side state of a cell, from the kit's Liberty structure."""
    _, groups = kit.liberty_structure([cell])
    states = []
    for arc in cell_arcs(cell, groups[cell]):
        for side in arc.side_states:
            states.append(ArcState(arc.related_pin, arc.output, arc.timing_sense, side.levels))
    return states


def cell_view(kit, cell):
    """Ports, inputs, the output and its function, and each arc's kit index, of a one-output cell."""
    _, groups = kit.liberty_structure([cell])
    group = groups[cell]
    pins = [pin for pin in group.get_groups("pin") if text(pin.get("direction")) == "output"]
    if len(pins) != 1:
        raise SweepError(f"{cell} has {len(pins)} outputs; one-stage models take one")
    return {"ports": kit.ports(cell), "inputs": inputs(group), "output": text(pins[0].args[0]),
            "function": parse_boolean_function(text(pins[0].get("function"))),
            "arcs": {arc.related_pin: arc for arc in cell_arcs(cell, group)}}


def port_nodes(ports, supply, ground, signal):
    """Nodes for a cell's ports: supply and well to supply, ground and substrate to ground, and each signal
    port to what signal gives for it."""
    nodes = []
    for port in ports:
        if port in ("VPWR", "VPB"):
            nodes.append(supply)
        elif port in ("VGND", "VNB"):
            nodes.append(ground)
        else:
            nodes.append(signal(port))
    return " ".join(nodes)


def stored_arrays(path):
    """The arrays stored at path, or None where nothing is stored yet."""
    path = Path(path)
    if not path.is_file():
        return None
    with np.load(path) as data:
        return {name: data[name] for name in data.files}


def store_arrays(path, arrays):
    """Store arrays at path, written beside it first so that a stopped run leaves no half-written file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    np.savez_compressed(partial, **arrays)
    partial.replace(path)


class Deck:
    """A deck of one cell at one temperature, loaded once, with points applied by alter."""

    current = None

    def __init__(self, setup, cell, temperature):
        self.setup = setup
        self.cell = cell
        self.temperature = temperature
        self.kit = Kit(setup.kit, setup.pdk_root)
        self.netlist = self.kit.netlist(cell)
        view = cell_view(self.kit, cell)
        self.ports, self.inputs, self.output, self.function = (view[key] for key in
                                                                ("ports", "inputs", "output", "function"))
        self.cache = Cache(setup.cache)
        self.model_digest = self.kit.model_digest(setup.section)
        self.loaded = False
        self.seconds = 0.0

    def command(self, line):
        simulator = instance()
        if not self.loaded:
            # alter and dc act on the circuit loaded last, so a second deck would take the first one's lines
            if Deck.current is not None:
                raise SweepError(f"a deck of {Deck.current.cell} is still loaded, so one of {self.cell} cannot be")
            simulator.load(self.deck)
            self.loaded = True
            Deck.current = self
        return simulator.command(line)

    def bias(self, levels):
        for pin, volts in levels.items():
            self.command(f"alter v_bias_{node_name(pin)} dc = {number(volts)}")

    def key(self, *parts):
        return point_key(SWEEP_VERSION, self.deck, parts, instance().version, self.model_digest)

    def close(self):
        if self.loaded:
            instance().remove_circuit()
            self.loaded = False
            Deck.current = None
        self.cache.close()


class FreeDeck(Deck):
    """The cell with a free output for the functional screen, and inv_1 for the slew scale."""

    def __init__(self, setup, cell, temperature):
        super().__init__(setup, cell, temperature)
        self.scale_arc = cell_arcs(SCALE_CELL, self.kit.liberty_structure([SCALE_CELL])[1][SCALE_CELL])[0]
        netlist = self.netlist if cell == SCALE_CELL else self.netlist + "\n" + self.kit.netlist(SCALE_CELL)
        cell_ports = port_nodes(self.ports, "vpwr", "0",
                                lambda port: "free_out" if port == self.output else f"bias_{node_name(port)}")
        scale_ports = port_nodes(self.kit.ports(SCALE_CELL), "vpwr", "0",
                                 lambda port: "scale_y" if port == self.scale_arc.output else "scale_a")
        self.deck = decks.render(
            "csm_free", cell=cell, scale_cell=SCALE_CELL, temperature=temperature, models=self.kit.models_path,
            section=setup.section, netlist=netlist, options=setup.options, vdd=f"{NOMINAL_MV / 1000:.4g}",
            bias="\n".join(f"v_bias_{node_name(pin)} bias_{node_name(pin)} 0 0" for pin in self.inputs),
            cell_ports=cell_ports, scale_ports=scale_ports, scale_source=pwl_text(held(0.0)))

    def supply(self, vdd):
        self.command(f"alter v_vpwr dc = {number(vdd)}")

    def screen(self, vdd):
        """Static output in every input state, each within 10 % of its rail."""
        key = self.key("screen", vdd)
        cached = self.cache.get(key)
        if cached is not None:
            return cached
        self.supply(vdd)
        passed = True
        worst = None
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, levels))
            self.bias({pin: level * vdd for pin, level in state.items()})
            self.command("op")
            volts = float(instance().vector("free_out")[0])
            self.command("destroy all")
            share = volts / vdd
            good = share >= 1 - SCREEN_FRACTION if evaluate(self.function, state) else share <= SCREEN_FRACTION
            passed &= good
            if not good and worst is None:
                worst = {"inputs": state, "share": share}
        result = {"passed": passed, "first_failure": worst}
        self.cache.put(key, result)
        return result

    def scale_transition(self, vdd):
        """inv_1's mean output transition at the kit's fourth load with its first input transition, as the
        slew scale of the Liberty takes it."""
        key = self.key("scale", vdd, sorted(self.setup.thresholds.items()), self.scale_arc.transition_index,
                       self.scale_arc.load_index, SCALE_TRANSITION_POINT, SCALE_LOAD_POINT, SCALE_RETRIES)
        cached = self.cache.get(key)
        if cached is not None:
            return cached
        thresholds = dict(self.setup.thresholds)
        slew = self.scale_arc.transition_index[SCALE_TRANSITION_POINT] * self.setup.time_unit
        load = self.scale_arc.load_index[SCALE_LOAD_POINT] * self.setup.capacitance_unit
        edge = slew / ramp_share(thresholds)
        start = number(START_FRACTION * edge)
        self.supply(vdd)
        self.command(f"alter c_scale = {number(load)}")
        transitions = []
        for input_rising in (True, False):
            first, second = (0.0, vdd) if input_rising else (vdd, 0.0)
            target = 0.0 if input_rising else vdd

            def run(step, stop):
                points = ramp_points(first, second, start, edge, segments(edge, step))
                self.command(f"alter @v_scale_a[pwl] = [ {pwl_text(points)} ]")
                self.command(f"tran {step} {stop} 0 {step}")
                measurement = Edge("scale_a", "scale_y", input_rising, not input_rising, vdd, target, start, stop,
                                   thresholds)
                values = measurement(instance())
                self.command("destroy all")
                return values

            values = settle(run, start, edge, Expected(slew), SCALE_RETRIES,
                            f"{SCALE_CELL} slew scale at {vdd:.4g} V and {self.temperature} C")
            transitions.append(values["transition"])
        self.command(f"alter @v_scale_a[pwl] = [ {pwl_text(held(0.0))} ]")
        result = float(np.mean(transitions))
        self.cache.put(key, result)
        return result


class HeldDeck(Deck):
    """One copy of the cell, or of one of its stages, with every input and the output held by a source, each in series with an AC source: DC sweeps read the currents and AC runs the
    capacitances."""

    def __init__(self, setup, cell, temperature, stage=None):
        super().__init__(setup, cell, temperature)
        self.stage = stage
        if stage is not None:
            self.netlist, self.ports, self.inputs, self.output = (stage.subcircuit(), stage.ports, list(stage.gates),
                                                                  stage.output)
        nodes = port_nodes(self.ports, "vpwr", "vgnd", lambda port: f"{node_name(port)}_held")
        drives = [f"v_ac_{node_name(pin)} {node_name(pin)}_held bias_{node_name(pin)} dc 0 ac 0"
                  for pin in self.inputs]
        drives.append(f"v_ac_out {node_name(self.output)}_held bias_out dc 0 ac 0")
        bias = [f"v_bias_{node_name(pin)} bias_{node_name(pin)} 0 0" for pin in self.inputs]
        bias.append("v_bias_out bias_out 0 0")
        netlist = self.netlist
        self.deck = decks.render(
            "csm_held", cell=cell, temperature=temperature, models=self.kit.models_path, section=setup.section,
            netlist=netlist, options=setup.options, vdd=f"{NOMINAL_MV / 1000:.4g}", bias="\n".join(bias),
            drives="\n".join(drives), ports=nodes,
            instance=stage.name if stage is not None else cell)
        self.tables_folder = Path(setup.cache).parent / "csm_tables"

    def supply(self, vdd):
        self.command(f"alter v_vpwr dc = {number(vdd)}")

    def stored(self, key):
        return stored_arrays(self.tables_folder / f"{key}.npz")

    def store(self, key, result):
        store_arrays(self.tables_folder / f"{key}.npz", result)

    def sweep_grid(self, arc, vdd, second=None, axes=(AXIS, AXIS)):
        """One nested DC sweep of the related input and of the output, or of the second moving gate where
        one is given, over the grid; returns a reader."""
        first_axis, second_axis = (axis * vdd for axis in axes)
        first_step, second_step = (axis[1] - axis[0] for axis in (first_axis, second_axis))
        related = node_name(arc.related_pin)
        inner = "out" if second is None else node_name(second)
        self.command(f"dc v_bias_{related} {number(first_axis[0])} {number(first_axis[-1] + first_step / 2)} "
                     f"{number(first_step)} v_bias_{inner} {number(second_axis[0])} "
                     f"{number(second_axis[-1] + second_step / 2)} {number(second_step)}")
        simulator = instance()
        rows, columns = second_axis.size, first_axis.size
        swept_in = simulator.vector(f"bias_{related}")
        swept_out = simulator.vector(f"bias_{inner}")
        if swept_in.size != rows * columns:
            raise SweepError(f"{self.cell} {arc.related_pin}: the DC sweep gave {swept_in.size} points, "
                             f"not {rows * columns}")
        if np.max(np.abs(swept_in - np.tile(first_axis, rows))) > 1e-6 * vdd or \
                np.max(np.abs(swept_out - np.repeat(second_axis, columns))) > 1e-6 * vdd:
            raise SweepError(f"{self.cell} {arc.related_pin}: the DC sweep's points are not the grid's")

        def read(name, sign=1.0):
            return sign * simulator.vector(name).reshape(rows, columns)

        return read

    def measure(self, arc, vdd):
        """Static currents and the capacitance matrix of one arc over the grid at one supply, every
        current read where a source holds its node."""
        key = self.key("tables", arc.related_pin, arc.output, arc.side, vdd, AXIS.tolist(),
                       CAPACITANCE_AXIS.tolist(), AC_FREQUENCY)
        cached = self.stored(key)
        if cached is not None:
            return cached
        start = time.monotonic()
        self.supply(vdd)
        self.bias({pin: level * vdd for pin, level in arc.side})
        self.bias({arc.related_pin: 0.0})
        result = {}

        # a source's branch current flows from its positive node through it, so what it delivers is -i
        read = self.sweep_grid(arc, vdd)
        result["pull_up"] = read("v_vpwr#branch", -1.0)
        result["pull_down"] = read("v_vgnd#branch")
        self.command("destroy all")

        sources = {"a": f"v_ac_{node_name(arc.related_pin)}", "y": "v_ac_out"}
        size = CAPACITANCE_AXIS.size
        for held in sources:
            for driven in sources:
                result[f"c{held}{driven}"] = np.zeros((size, size))
        for j, vout in enumerate(CAPACITANCE_AXIS * vdd):
            self.command(f"alter v_bias_out dc = {number(vout)}")
            for i, vin in enumerate(CAPACITANCE_AXIS * vdd):
                self.command(f"alter v_bias_{node_name(arc.related_pin)} dc = {number(vin)}")
                self.capacitances(sources, result, (j, i))
        return self.finished(key, result, start, arc, vdd)

    def capacitances(self, sources, result, index):
        """Each capacitance among the held nodes at one point: the imaginary part of the current into a
        held node per volt of AC on another held node, over the angular frequency."""
        simulator = instance()
        omega = 2 * math.pi * AC_FREQUENCY
        for driven, source in sources.items():
            self.command(f"alter @{source}[acmag] = 1")
            self.command(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
            for held, branch in sources.items():
                # current into the cell's pin is minus the series source's branch current
                current = simulator.complex_vector(f"{branch}#branch")[0]
                result[f"c{held}{driven}"][index] = -current.imag / omega
            self.command("destroy all")
            self.command(f"alter @{source}[acmag] = 0")

    def finished(self, key, result, start, arc, vdd):
        for name, values in result.items():
            if not np.all(np.isfinite(values)):
                raise SweepError(f"{self.cell} {arc.related_pin} at {vdd:.4g} V: {name} holds a non-finite value")
        self.store(key, result)
        self.seconds += time.monotonic() - start
        return result

    def measure_three(self, arc, second, vdd):
        """Static currents and capacitances of a stage whose related input and second gate both move,
        over both gates and the output at one supply: the currents on a nested DC sweep of the gates at
        each output level, the capacitances among the three nodes on a coarser cube."""
        key = self.key("cube", arc.related_pin, second, arc.output, arc.side, vdd, GATE_AXIS.tolist(),
                       OUTPUT_AXIS.tolist(), CUBE_AXIS.tolist(), AC_FREQUENCY)
        cached = self.stored(key)
        if cached is not None:
            return cached
        start = time.monotonic()
        self.supply(vdd)
        self.bias({pin: level * vdd for pin, level in arc.side})
        shape = (OUTPUT_AXIS.size, GATE_AXIS.size, GATE_AXIS.size)
        result = {"pull_up": np.zeros(shape), "pull_down": np.zeros(shape)}

        # a source's branch current flows from its positive node through it, so what it delivers is -i
        for k, level in enumerate(OUTPUT_AXIS * vdd):
            self.command(f"alter v_bias_out dc = {number(level)}")
            read = self.sweep_grid(arc, vdd, second, (GATE_AXIS, GATE_AXIS))
            result["pull_up"][k] = read("v_vpwr#branch", -1.0)
            result["pull_down"][k] = read("v_vgnd#branch")
            self.command("destroy all")

        sources = dict(zip(THREE_NODES, (f"v_ac_{node_name(arc.related_pin)}", f"v_ac_{node_name(second)}",
                                         "v_ac_out")))
        size = CUBE_AXIS.size
        for held in sources:
            for driven in sources:
                result[f"c{held}{driven}"] = np.zeros((size, size, size))
        for k, vout in enumerate(CUBE_AXIS * vdd):
            self.command(f"alter v_bias_out dc = {number(vout)}")
            for j, vsecond in enumerate(CUBE_AXIS * vdd):
                self.command(f"alter v_bias_{node_name(second)} dc = {number(vsecond)}")
                for i, vin in enumerate(CUBE_AXIS * vdd):
                    self.command(f"alter v_bias_{node_name(arc.related_pin)} dc = {number(vin)}")
                    self.capacitances(sources, result, (k, j, i))
        return self.finished(key, result, start, arc, vdd)


def screen_and_scale(unit):
    """Floor of one cell at one temperature, the supplies it will play there and inv_1's slew at each.

    A supply whose slew cannot be measured is left out with the reason, and the others go on.
    """
    deck = FreeDeck(unit.setup, unit.cell, unit.temperature)
    below_floor, left_out = {}, {}
    try:
        screens = {mv: deck.screen(mv / 1000) for mv in SCREEN_MV}
        lowest = floor({mv: screen["passed"] for mv, screen in screens.items()})
        requested = list(unit.played_mv) if unit.played_mv is not None else (middles(lowest) if lowest else [])
        for mv in requested:
            if lowest is None or mv < lowest:
                below_floor[mv] = f"below the functional floor ({'none' if lowest is None else lowest} mV)"
        scales = {}
        for mv in [mv for mv in requested if mv not in below_floor] + ([NOMINAL_MV] if unit.reference else []):
            try:
                scales[mv] = deck.scale_transition(mv / 1000)
            except CharacterisationError as error:
                left_out[mv] = f"no slew scale: {error}"
    finally:
        deck.close()
    played = [mv for mv in requested if mv not in left_out and mv not in below_floor]
    return {"cell": unit.cell, "temperature": unit.temperature, "screens": screens, "floor_mv": lowest,
            "played_mv": played, "below_floor": below_floor, "left_out": left_out, "scales": scales}


def fit(unit):
    """Tables of every arc and side state of one cell at one temperature and its fitted supplies."""
    if unit.stage:
        return fit_stages(unit)
    if unit.states:
        raise SweepError(f"{unit}: the device groups of a device-state unit run as units of their own")
    deck = HeldDeck(unit.setup, unit.cell, unit.temperature)
    try:
        tables = {arc: {mv: deck.measure(arc, mv / 1000) for mv in unit.supplies_mv}
                  for arc in arc_states(deck.kit, unit.cell) if unit.takes(arc)}
    finally:
        deck.close()
    return {"cell": unit.cell, "temperature": unit.temperature, "tables": tables, "seconds": deck.seconds}


def stage_arcs(path, arc):
    """What each stage of a two-stage arc sweeps: the first its related input against the internal net,
    the output stage the internal net, and the related input too where it reaches that stage's gates.
    Each is (stage, ArcState of the stage, second moving gate or None)."""
    first, last, internal = path.first, path.output, path.internal
    side = dict(arc.side)
    unset = [gate for gate in first.gates + last.gates if gate not in side and gate not in (arc.related_pin, internal)]
    if unset:
        raise StageError(f"{arc.model_name(last.cell)}: the stages' gates {sorted(set(unset))} are internal nets "
                         f"off the arc's path, whose levels are not built")
    first_arc = ArcState(arc.related_pin, internal, arc.timing_sense,
                         tuple((gate, side[gate]) for gate in first.gates if gate != arc.related_pin))
    fixed = tuple((gate, side[gate]) for gate in last.gates if gate not in (arc.related_pin, internal))
    if arc.related_pin in last.gates:
        last_arc = ArcState(arc.related_pin, last.output, arc.timing_sense, fixed)
        return (first, first_arc, None), (last, last_arc, internal)
    return (first, first_arc, None), (last, ArcState(internal, last.output, arc.timing_sense, fixed), None)


def fit_stages(unit):
    """The unit's stage of every two-stage arc of its related pins, at every fitted supply. A cell whose
    arcs drive the output through two first stages loads one deck after the other."""
    kit = Kit(unit.setup.kit, unit.setup.pdk_root)
    view = cell_view(kit, unit.cell)
    netlist = kit.netlist(unit.cell)
    asked, internal = {}, {}
    for arc in arc_states(kit, unit.cell):
        if arc.related_pin not in unit.related_pins:
            continue
        path = stage_path(unit.cell, netlist, view["ports"], view["output"], arc.related_pin)
        internal[arc] = path.internal
        for role, (stage, stage_arc, second) in zip(("first", "output"), stage_arcs(path, arc)):
            if role == unit.stage:
                asked.setdefault(stage.output, (stage, []))[1].append((arc, role, stage_arc, second))

    tables = {arc: {mv: {} for mv in unit.supplies_mv} for arc in internal}
    costs, seconds = {}, 0.0
    for stage, items in asked.values():
        deck = HeldDeck(unit.setup, unit.cell, unit.temperature, stage=stage)
        try:
            for arc, role, stage_arc, second in items:
                before = deck.seconds
                for mv in unit.supplies_mv:
                    if second is None:
                        measured = deck.measure(stage_arc, mv / 1000)
                    else:
                        measured = deck.measure_three(stage_arc, second, mv / 1000)
                    tables[arc][mv][role] = {"arc": stage_arc, "second": second, "tables": measured}
                if second is not None:
                    count = len(unit.supplies_mv)
                    costs[arc.model_name(unit.cell)] = {
                        "supplies": count, "seconds": deck.seconds - before,
                        "dc_points": count * OUTPUT_AXIS.size * GATE_AXIS.size ** 2,
                        "ac_points": count * len(THREE_NODES) * CUBE_AXIS.size ** 3}
        finally:
            deck.close()
        seconds += deck.seconds
    return {"cell": unit.cell, "temperature": unit.temperature, "internal": internal,
            "tables": tables, "seconds": seconds, "three_voltage": costs}