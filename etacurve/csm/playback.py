"""Playback: the current-source models and the kit's transistor cell on the same stimulus and load."""

import csv
import hashlib
import math
import re
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from .. import decks
from ..bound import SHARE, share_figure
from ..arcs import evaluate
from ..measure import MeasureError, crossing, significant as number
from ..nldm import SCREEN_FRACTION, Expected, ramp_share, settle
from ..spice.cache import Cache, Layered, Uncached
from ..spice.deck_text import read_in, settings
from ..spice.ngspice import NgspiceError
from ..spice.session import Session
from .stages import state_node
from .sweep import port_nodes

# A threshold counts as crossed only where the output passes it by at least a tenth of the supply.
MARGIN = 0.10
# The specification's exponential edge has a time constant of the ramp's transition over 1.4, near
# ln 4 = 1.386, so its 20 % to 80 % time is 0.99 of the ramp's.
EXPONENTIAL_SHARE = 1.4
EXPONENTIAL_SPAN = 7.0
DRAWS = 4
SEED = 20261219
GRID_GAP = 0.01
CROSSING_STEPS = 8
RETRIES = 10
STEPS_PER_INPUT = 10
START_FRACTION = 0.1
PWL_FAR = 1e6
# The models' output rows hold only their currents' small derivatives, which ngspice's default
# relative pivot threshold of 1e-3 rejects at the operating point.
PIVOTS = ".option pivrel=1e-15"
EXP_FAR = 1e6
# A delay is resolved in time at least as finely as a delay of this share of its input transition.
RESOLVED_SHARE = 0.1


# An operating point with a model's output or state at 0 V has no pivot in that node's row until
# the table models have loaded their derivatives, so ngspice warns and completes it by gmin stepping.
# Only that warning, on a model's node and before a completed gmin stepping, is let through.
TOLERATED = re.compile(r"^Warning: singular matrix:\s+check node "
                       r"(out_(?!cell\b)[a-z0-9_]+|x_[a-z0-9_]+\.(internal|state_[a-z0-9_]+))\s*$")


class PlaybackError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    """One played edge: which arc model, which input edge and shape, what transition and load."""

    model: str
    related_pin: str
    input_rising: bool
    shape: str  # ramp or exponential
    slew: float
    load: float
    case: str = "drawn"  # drawn, or crossing for the case drawn at the delay's zero crossing

    def label(self):
        edge = "rise" if self.input_rising else "fall"
        return f"{self.related_pin} {edge} {self.shape} {self.slew:.4g} s {self.load:.4g} F ({self.case})"


def ramp_pwl(first, second, start, edge):
    return f"0 {number(first):g} {number(start):g} {number(first):g} {number(start + edge):g} {number(second):g} " \
           f"{PWL_FAR:g} {number(second):g}"


def held_pwl(level):
    return f"0 {number(level):g} {PWL_FAR:g} {number(level):g}"


def exponential(first, second, start, constant):
    return f"{number(first):g} {number(second):g} {number(start):g} {number(constant):g} {EXP_FAR:g} {number(constant):g}"


def input_sources(names):
    """A held PWL source in series with an idle exponential one for each input node in_NAME, so that
    alter lines can give it a ramp or an exponential edge."""
    sources = []
    for name in names:
        sources.append(f"v_{name} in_{name} mid_{name} pwl({held_pwl(0.0)})")
        sources.append(f"v_exp_{name} mid_{name} 0 exp({exponential(0, 0, 1, 1)})")
    return sources


def source_alters(name, edge):
    """Alter lines for the sources of input in_NAME: a level in volts held, or (shape, first, second,
    start, length), where length is a ramp's duration or an exponential edge's time constant."""
    idle = f"alter @v_exp_{name}[exp] = [ {exponential(0, 0, 1, 1)} ]"
    if isinstance(edge, (int, float)):
        return [f"alter @v_{name}[pwl] = [ {held_pwl(edge)} ]", idle]
    shape, first, second, start, length = edge
    if shape == "ramp":
        return [f"alter @v_{name}[pwl] = [ {ramp_pwl(first, second, start, length)} ]", idle]
    if shape == "exponential":
        return [f"alter @v_{name}[pwl] = [ {held_pwl(0.0)} ]",
                f"alter @v_exp_{name}[exp] = [ {exponential(first, second, start, length)} ]"]
    raise PlaybackError(f"unknown stimulus shape {shape!r}")


def check_model(model, vdd, temperature):
    """A model played at a supply and temperature it is not valid for fails."""
    if not model.covers(round(vdd * 1000)):
        spans = ", ".join(f"{low} to {high} mV" for low, high in model.valid_mv)
        raise PlaybackError(f"{model.name} is valid for {spans}, not for {vdd * 1000:.0f} mV")
    if model.temperature != temperature:
        raise PlaybackError(f"{model.name} is fitted at {model.temperature} C, not at {temperature} C")


def edge_duration(point, thresholds):
    if point.shape == "ramp":
        return point.slew / ramp_share(thresholds)
    if point.shape == "exponential":
        return EXPONENTIAL_SPAN * point.slew / EXPONENTIAL_SHARE
    raise PlaybackError(f"unknown stimulus shape {point.shape!r}")


def threshold_levels(thresholds, rising):
    edge = "rise" if rising else "fall"
    return {"delay": thresholds[f"output_threshold_pct_{edge}"],
            "lower": thresholds[f"slew_lower_threshold_pct_{edge}"],
            "upper": thresholds[f"slew_upper_threshold_pct_{edge}"]}


def passes(voltage, vdd, share, rising, margin=MARGIN):
    """Whether an output passes a threshold, given as a share of the supply, by the margin in its sense."""
    voltage = np.asarray(voltage, dtype=float)
    if rising:
        return float(voltage.max()) >= (share + margin) * vdd
    return float(voltage.min()) <= (share - margin) * vdd


def output_edge(time, vin, vout, vdd, point, output_rising, thresholds, start):
    """Delay and transition of one output; every threshold must be passed by the margin."""
    levels = threshold_levels(thresholds, output_rising)
    short = [name for name, share in levels.items() if not passes(vout, vdd, share, output_rising)]
    if short:
        raise MeasureError(f"the output does not pass its {' and '.join(short)} threshold by {MARGIN:.0%} of "
                           f"the supply, so it is a partial pulse")
    input_level = thresholds["input_threshold_pct_rise" if point.input_rising else "input_threshold_pct_fall"] * vdd
    input_time = crossing(time, vin, input_level, point.input_rising, start)
    output_time = crossing(time, vout, levels["delay"] * vdd, output_rising, start)
    lower = crossing(time, vout, levels["lower"] * vdd, output_rising, start)
    upper = crossing(time, vout, levels["upper"] * vdd, output_rising, start)
    span = upper - lower if output_rising else lower - upper
    return {"delay": output_time - input_time, "transition": span / thresholds["slew_derate_from_library"]}


# Each state of a model stays within 2 % of the supply of the same net of the kit's cell over a whole
# transient, which checks that the states are right and not merely that the output is.
STATE_SHARE = 0.02


def state_errors(simulator, states, vdd):
    """The largest difference over the run between each state of a model and the same net of the cell, as a
    share of the supply. states holds (net, cell vector, model vector)."""
    errors = {}
    for net, cell, model in states:
        difference = np.abs(simulator.vector(cell) - simulator.vector(model))
        if difference.size == 0 or not np.all(np.isfinite(difference)):
            raise PlaybackError(f"no finite waveform of {net} in the cell and the model")
        errors[net] = float(difference.max()) / vdd
    return errors


class Measurement:
    """The output of each side in nodes, cell or model or both, and the states where they are given."""

    def __init__(self, point, nodes, vdd, output_rising, thresholds, start, stop, states=()):
        self.point = point
        self.nodes = nodes
        self.sides = tuple(side for side in ("cell", "model") if side in nodes)
        self.vdd = vdd
        self.output_rising = output_rising
        self.thresholds = thresholds
        self.start = start
        self.stop = stop
        self.states = tuple(states)
        self.key = "csm-playback/2:" + repr((asdict(point), nodes, vdd, output_rising, sorted(thresholds.items()),
                                             start, stop, MARGIN, SCREEN_FRACTION) + ((self.states,) if states else ()))

    def __call__(self, simulator):
        time = simulator.vector("time")
        if abs(time[-1] - self.stop) > 1e-6 * self.stop:
            raise NgspiceError(f"transient stopped at {time[-1]:.6g} s of {self.stop:.6g} s")
        vin = simulator.vector(self.nodes["input"])
        values = {"settled": True}
        if self.states:
            values["states"] = state_errors(simulator, self.states, self.vdd)
        target = self.vdd if self.output_rising else 0.0
        for side in self.sides:
            vout = simulator.vector(self.nodes[side])
            values[f"{side}_end"] = float(vout[-1])
            if abs(vout[-1] - target) > SCREEN_FRACTION * self.vdd:
                values["settled"] = False
                values["end"] = float(vout[-1])
                continue
            measured = output_edge(time, vin, vout, self.vdd, self.point, self.output_rising, self.thresholds,
                                   self.start)
            values[f"{side}_delay"] = measured["delay"]
            values[f"{side}_transition"] = measured["transition"]
        if values["settled"]:
            # settle() sizes the step by the shorter of the two edges. A delay shorter than a tenth of the
            # input transition is stepped as one of that length, because resolving it to a tenth of the
            # output transition took over 5000 steps under an exponential edge of 34 us (a21oi_2 B1 at
            # 125 C, 0.26 V).
            least = RESOLVED_SHARE * self.point.slew
            spans = [(values[f"{side}_transition"], math.copysign(max(abs(values[f"{side}_delay"]), least),
                                                                   values[f"{side}_delay"]))
                     for side in self.sides]
            values["transition"], values["delay"] = min(spans, key=lambda pair: min(pair[0], max(abs(pair[1]), 0.1 * pair[0])))
        return values


def error(cell, model):
    """The figures of one point in percent, and the signed delay error beside them."""
    signed = (model["delay"] - cell["delay"]) / cell["delay"] if cell["delay"] else math.inf
    return {"delay_pct": share_figure(cell["delay"], model["delay"]),
            "slew_pct": share_figure(cell["transition"], model["transition"]), "delay_error_pct": 100 * signed}


def worst(rows, key):
    """The row with the greatest figure under key; an empty set of rows has no worst."""
    rows = list(rows)
    if not rows:
        raise PlaybackError(f"no point was played, so there is no worst {key}")
    return max(rows, key=lambda row: row[key])


def draw(rng, low, high, grid, count):
    """Log-uniform values inside [low, high], each at least 1 % away from every grid point."""
    values = []
    grid = np.asarray(grid, dtype=float)
    for _ in range(1000 * count):
        if len(values) == count:
            return values
        value = float(np.exp(rng.uniform(np.log(low), np.log(high))))
        if np.all(np.abs(value / grid - 1) > GRID_GAP):
            values.append(number(value))
    raise PlaybackError(f"cannot draw {count} values off the grid between {low:.4g} and {high:.4g}")


def seed_for(*parts):
    digest = hashlib.sha256(repr((SEED,) + parts).encode()).digest()
    return int.from_bytes(digest[:8], "little")


@dataclass
class Ranges:
    """The NLDM index of one supply in SI: transitions times the slew scale, and loads."""

    transitions: tuple
    loads: tuple

    @property
    def transition_range(self):
        return self.transitions[0], self.transitions[-1]

    @property
    def load_range(self):
        return self.loads[0], self.loads[-1]


@dataclass(frozen=True)
class Store:
    """Where each side's runs are kept. etacurve csm keeps both sides in its cache. signoff's bench reads
    the kit cell's runs from etacurve csm's cache (reference) before its own, and simulates every run of
    a model again."""

    path: str
    reference: str = None
    bench: bool = False

    def cell(self):
        own = Cache(self.path)
        return Layered(Cache(self.reference, read_only=True), own) if self.reference else own

    def model(self):
        return Uncached() if self.bench else Cache(self.path)


def count(counts, side, session):
    """Runs of one side found in a cache and simulated, added up over its sessions."""
    counts[f"{side}_found"] = counts.get(f"{side}_found", 0) + session.cache.hits
    counts[f"{side}_simulated"] = counts.get(f"{side}_simulated", 0) + session.runs


def store_of(store):
    return store if isinstance(store, Store) else Store(str(store))


class Playback:
    """One cell at one supply and temperature with every arc model of it. The kit's cell and the models
    play in decks of their own, the cell's first, so that the cell's runs are the same deck wherever its
    files lie. A model with states plays in one deck with the cell, since its states are compared with
    the cell's nets over the same transient."""

    def __init__(self, cell, ports, inputs, output, function, models, vdd, temperature, thresholds, header, netlist,
                 store, digest):
        self.cell = cell
        self.ports = ports
        self.inputs = inputs
        self.output = output
        self.function = function
        self.models = models
        self.vdd = vdd
        self.temperature = temperature
        self.thresholds = thresholds
        for model in models.values():
            check_model(model, vdd, temperature)
        self.store = store_of(store)
        self.joint = any(model.states for model in models.values())
        self.deck = self.render(header, netlist, ("cell", "model"))
        self.cell_deck = self.render(header, netlist, ("cell",))
        self.model_deck = self.render(settings(header), "", ("model",))
        self.digest = digest
        self.sessions = {}
        self.counts = {}

    def session(self, kind):
        """The session of the cell's deck, the models' deck or the joint deck, made when first used."""
        if kind not in self.sessions:
            if kind == "cell":
                self.sessions[kind] = Session(self.cell_deck, self.store.cell(), "", tolerate=TOLERATED,
                                              keyed=read_in(self.cell_deck))
            else:
                deck = self.deck if kind == "joint" else self.model_deck
                self.sessions[kind] = Session(deck, self.store.model(), self.digest, tolerate=TOLERATED)
        return self.sessions[kind]

    def instance_ports(self, key, supply):
        output = f"out_{key}" if key else "out_cell"
        return port_nodes(self.ports, supply, "0",
                          lambda port: output if port == self.output else f"in_{port.lower()}")

    def render(self, header, netlist, sides):
        sources = input_sources(pin.lower() for pin in self.inputs)
        supplies = [f"v_vpwr_{side} vpwr_{side} 0 {number(self.vdd):g}" for side in sides]
        instances = []
        if "cell" in sides:
            instances += [f"x_cell {self.instance_ports(None, 'vpwr_cell')} {self.cell}", "c_cell out_cell 0 1e-15"]
        if "model" in sides:
            for key, model in self.models.items():
                instances.append(f"x_{key} {self.instance_ports(key, 'vpwr_model')} {model.name}")
                instances.append(f"c_{key} out_{key} 0 1e-15")
        models = [f".include {model.path}" for model in self.models.values()] if "model" in sides else []
        return decks.render(
            "csm_playback", cell=self.cell, vdd=f"{number(self.vdd):g}", temperature=self.temperature, header=header,
            netlist=netlist if "cell" in sides else "", models="\n".join(models),
            pivots=PIVOTS if "model" in sides else "", supplies="\n".join(supplies),
            sources="\n".join(sources), instances="\n".join(instances),
            nodesets=self.nodesets() if "model" in sides else "")

    def nodesets(self):
        """Each model's output, internal net and states at half the supply as the operating point's
        first guess."""
        half = f"{number(self.vdd / 2):g}"
        guesses = [f"v(out_{key})={half}" for key in self.models]
        guesses += [f"v(x_{key}.internal)={half}" for key, model in self.models.items() if model.internal]
        guesses += [f"v(x_{key}.{state_node(state.split('=')[0])})={half}" for key, model in self.models.items()
                    for state in model.states]
        return ".nodeset " + " ".join(guesses)

    def alters(self, point, side, sides):
        alters = []
        for pin in self.inputs:
            if pin == point.related_pin:
                continue
            alters += source_alters(pin.lower(), side[pin] * self.vdd)
        edge = edge_duration(point, self.thresholds)
        start = number(START_FRACTION * edge)
        first, second = (0.0, self.vdd) if point.input_rising else (self.vdd, 0.0)
        length = edge if point.shape == "ramp" else point.slew / EXPONENTIAL_SHARE
        alters += source_alters(point.related_pin.lower(), (point.shape, first, second, start, length))
        if "cell" in sides:
            alters.append(f"alter c_cell = {number(point.load)}")
        if "model" in sides:
            alters.append(f"alter c_{point.model} = {number(point.load)}")
        return alters, start, edge

    def state_vectors(self, key):
        """Each net of each state of a model, with the vectors of that net in the cell and in the model."""
        return tuple((net, f"x_cell.{net.lower()}", f"x_{key}.{state_node(state.split('=')[0])}")
                     for state in self.models[key].states for net in state.split("="))

    def run(self, point, kind, side=None, states=False):
        """The measured values of one point on the cell's deck, the models' deck or the joint deck, with the
        step fitted to the faster of the edges it holds. side holds the cell's side-input levels where
        they are not the model's own."""
        model = self.models[point.model]
        side = model.side if side is None else side
        state = {**side, point.related_pin: int(point.input_rising)}
        output_rising = evaluate(self.function, state)
        sides = {"cell": ("cell",), "model": ("model",), "joint": ("cell", "model")}[kind]
        alters, start, edge = self.alters(point, side if "cell" in sides else model.side, sides)
        nodes = {"input": f"in_{point.related_pin.lower()}"}
        nodes.update({name: "out_cell" if name == "cell" else f"out_{point.model}" for name in sides})
        session = self.session(kind)

        def run(step, stop):
            step = number(min(step, point.slew / STEPS_PER_INPUT))
            measurement = Measurement(point, nodes, self.vdd, output_rising, self.thresholds, start, stop,
                                      self.state_vectors(point.model) if states else ())
            return session.run(alters, f"tran {step} {stop} 0 {step}", measurement)

        try:
            values = settle(run, start, edge, Expected(point.slew), RETRIES, f"{self.cell} {point.label()}")
        except NgspiceError as error:
            raise NgspiceError(f"{self.cell} {point.label()}: {error}") from None
        values["output_rising"] = output_rising
        return values

    def play(self, point, side=None, states=False):
        """Both outputs of one point. Without a joint deck the cell's deck is closed before the models'
        deck loads, so a caller with many points gives them all to play_points."""
        return self.play_points([point], [side], states)[0]

    def play_points(self, points, sides=None, states=False):
        """Both outputs of each point: every cell run, then every model run, or each point on the joint
        deck. sides holds, point by point, the cell's side-input levels where they are not the model's
        own. With states, each state's largest difference from the cell's node comes back as well."""
        sides = sides or [None] * len(points)
        if self.joint:
            self.close_session("cell")
            found = [self.run(point, "joint", side, states) for point, side in zip(points, sides)]
            cells = models = found
        else:
            cells = [self.run(point, "cell", side) for point, side in zip(points, sides)]
            self.close_session("cell")
            models = [self.run(point, "model") for point in points]
        played = []
        for point, cell, model in zip(points, cells, models):
            item = {"cell": {"delay": cell["cell_delay"], "transition": cell["cell_transition"]},
                    "model": {"delay": model["model_delay"], "transition": model["model_transition"]},
                    "output_rising": cell["output_rising"],
                    "runs": cell["attempts"] + (0 if model is cell else model["attempts"])}
            if states:
                item["states"] = model["states"]
            played.append(item)
        return played

    def zero_crossing(self, model_key, related_pin, input_rising, load, ranges):
        """The input transition at which the cell's delay crosses zero at this load, or None inside the
        range, searched on the cell's deck alone."""
        low, high = ranges.transition_range

        def delay(slew):
            point = Point(model_key, related_pin, input_rising, "ramp", number(slew), load, "crossing")
            return self.run(point, "cell")["cell_delay"]

        at_low, at_high = delay(low), delay(high)
        if (at_low > 0) == (at_high > 0):
            return None
        for _ in range(CROSSING_STEPS):
            middle = math.sqrt(low * high)
            at_middle = delay(middle)
            if (at_middle > 0) == (at_low > 0):
                low, at_low = middle, at_middle
            else:
                high, at_high = middle, at_middle
        return number(math.sqrt(low * high))

    def close_session(self, kind):
        session = self.sessions.pop(kind, None)
        if session is not None:
            session.close()
            session.cache.close()
            count(self.counts, kind, session)

    def close(self):
        failures = []
        for kind in list(self.sessions):
            try:
                self.close_session(kind)
            except Exception as error:
                failures.append(error)
        if failures:
            raise failures[0]


def digest(models, model_digest):
    """What the cache key needs beyond the deck text: the model files, their tables and the device models."""
    text = hashlib.sha256(model_digest.encode())
    for model in models:
        body = Path(model.path).read_text()
        text.update(body.encode())
        for table in re.findall(r'file="([^"]+)"', body):
            text.update(Path(table).read_bytes())
    return text.hexdigest()


def points_for(playback, ranges, temperature, mv, crossing=True):
    """Seeded draws for every arc model and input edge, ramps and exponential edges alike, and the
    case at each zero crossing inside the range. ranges holds the Ranges of each model key. The
    crossing is searched on the cell's deck alone, whose runs etacurve csm has cached for signoff's
    bench, and that deck closes before any model plays."""
    points = []
    for key, model in playback.models.items():
        related_pin = model.related_pin
        for input_rising in (True, False):
            own = ranges[key]
            rng = np.random.default_rng(seed_for(playback.cell, key, temperature, mv, input_rising))
            slews = draw(rng, *own.transition_range, own.transitions, DRAWS)
            loads = draw(rng, *own.load_range, own.loads, DRAWS)
            crossing_slew = playback.zero_crossing(key, related_pin, input_rising, own.loads[0], own) \
                if crossing else None
            for slew, load in zip(slews, loads):
                for shape in ("ramp", "exponential"):
                    points.append(Point(key, related_pin, input_rising, shape, slew, load))
            if crossing_slew is not None:
                points.append(Point(key, related_pin, input_rising, "ramp", crossing_slew, own.loads[0], "crossing"))
    return points


def played_row(point, played):
    """The measured values of one played point and its figures, with its worst state where it has states."""
    row = {"output_rising": played["output_rising"], "cell_delay": played["cell"]["delay"],
           "model_delay": played["model"]["delay"], "cell_transition": played["cell"]["transition"],
           "model_transition": played["model"]["transition"], **error(played["cell"], played["model"])}
    if "states" in played:
        net, share = max(played["states"].items(), key=lambda item: item[1])
        row.update({"state_error_pct": 100 * share, "state_net": net})
    return row


def play_all(playback, points):
    """Every point, and each state of a model that has states compared over the same transient."""
    states = any(playback.models[point.model].states for point in points)
    return [{**asdict(point), **played_row(point, played)}
            for point, played in zip(points, playback.play_points(points, states=states))]


def summary(rows):
    """The worst figures of a set of played points, each held to the same bound. The case at a zero
    crossing is counted and its delay figure given beside the worst, for the report."""
    delay = worst(rows, "delay_pct")
    slew = worst(rows, "slew_pct")
    crossing = [row for row in rows if row.get("case") == "crossing"]
    figures = {"delay_error_pct": delay["delay_pct"], "slew_error_pct": slew["slew_pct"], "points": len(rows),
               "crossing_points": len(crossing), "worst_delay_point": delay, "worst_slew_point": slew}
    if crossing:
        figures["crossing_delay_error_pct"] = worst(crossing, "delay_pct")["delay_pct"]
    with_states = [row for row in rows if "state_error_pct" in row]
    if with_states:
        state = worst(with_states, "state_error_pct")
        figures.update({"state_error_pct": state["state_error_pct"], "worst_state_point": state})
    return figures


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # models with states add columns that the others leave empty
    fields = list(dict.fromkeys(field for row in rows for field in row))
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, restval="")
        writer.writeheader()
        writer.writerows(rows)


def write_histogram(rows, path, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3))
    bins = np.linspace(0, max(10.0, max(max(row["delay_pct"], row["slew_pct"]) for row in rows)), 41)
    axes.hist([row["delay_pct"] for row in rows], bins=bins, alpha=0.6, label="delay")
    axes.hist([row["slew_pct"] for row in rows], bins=bins, alpha=0.6, label="slew")
    axes.axvline(100 * SHARE, color="black", linewidth=1)
    axes.set_xlabel("error, % of the cell's value or of 40 ps")
    axes.set_ylabel("points")
    axes.set_title(title, fontsize=9)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)
