"""The glitching upstream waveform: a kit xnor2_1 whose inputs switch a fraction of its delay apart
drives the cell on one side of a chain and its model on the other."""

import numpy as np

from ..bound import share_figure
from ..measure import MeasureError, crossing, significant as number
from ..nldm import SCREEN_FRACTION, Expected, ramp_share, settle
from ..spice.ngspice import NgspiceError
from .chain import PREVIOUS
from .playback import (MARGIN, RETRIES, START_FRACTION, STEPS_PER_INPUT, Measurement, PlaybackError, Point, draw,
                       seed_for, threshold_levels)

UPSTREAM = "sky130_fd_sc_hd__xnor2_1"
# The full pulse starts at three upstream delays apart and doubles until the driven output passes
# every threshold by the margin on both edges.
FULL_FRACTION = 3.0
FULL_DOUBLINGS = 3
# The partial pulses are found by bisection of the separation on the kit cell's side: one whose peak
# passes the driven output's threshold by twice the margin, and one whose peak sits at the threshold,
# where the plan expects its crossings to be ill-conditioned.
CLEARING_EXCESS = 2 * MARGIN
BISECTIONS = 7
# A search stops at the first run whose peak lies this close to its target, in shares of the supply.
TARGET_TOLERANCE = 0.05
# Below this peak, as a share of the supply, an output has no pulse to measure.
LEAST_PEAK = SCREEN_FRACTION


def excursion(volts, vdd, up):
    """The output as a share of the supply away from its resting rail."""
    volts = np.asarray(volts, dtype=float)
    return volts / vdd if up else 1 - volts / vdd


def edge_crossing(time, share, level, rising, after, before):
    """The one crossing of a level on one edge of a pulse, between two times; a dip or ringing that
    crosses it again would mix two edges, and fails."""
    window = (time >= after) & (time <= before)
    if np.count_nonzero(window) < 2:
        raise MeasureError("an edge of the pulse holds fewer than two samples")
    above = share[window] >= level
    changes = int(np.count_nonzero(above[:-1] != above[1:]))
    if changes != 1:
        raise MeasureError(f"the output crosses {level:.3f} of the supply {changes} times on one edge of the pulse")
    return crossing(time[window], share[window], level, rising)


def pulse(time, volts, vdd, thresholds, up, start=0.0):
    """Peak, width at half the peak, and the crossings of each threshold that both edges pass by the
    margin, of an output that rests at one rail and pulses towards the other (up from VGND or down from
    VPWR). Every time is in seconds, the peak a share of the supply."""
    time = np.asarray(time, dtype=float)
    share = excursion(volts, vdd, up)
    if time.shape != share.shape or time.size < 2 or not np.all(np.isfinite(share)):
        raise MeasureError("the pulse's waveform is empty, of unequal length or not finite")
    if abs(share[0]) > SCREEN_FRACTION:
        raise MeasureError(f"the output starts {share[0]:.3f} of the supply away from its rail")
    after = time >= start
    index = int(np.argmax(np.where(after, share, -np.inf)))
    peak, peak_time = float(share[index]), float(time[index])
    if peak < LEAST_PEAK:
        raise MeasureError(f"no pulse: the output moves {peak:.3f} of the supply")
    if not np.any(share[time > peak_time] < peak / 2):
        raise MeasureError("the pulse never falls back to half its peak before the run ends")
    if abs(share[-1]) > SCREEN_FRACTION:
        raise MeasureError(f"the output ends {share[-1]:.3f} of the supply away from its rail")
    end = float(time[-1])
    leading = edge_crossing(time, share, peak / 2, True, start, peak_time)
    trailing = edge_crossing(time, share, peak / 2, False, peak_time, end)
    measured = {"peak": peak, "width": trailing - leading, "crossings": {}, "transitions": None}
    lead_levels = threshold_levels(thresholds, up)
    trail_levels = threshold_levels(thresholds, not up)
    for name in ("delay", "lower", "upper"):
        lead_share = lead_levels[name] if up else 1 - lead_levels[name]
        trail_share = trail_levels[name] if up else 1 - trail_levels[name]
        if peak >= max(lead_share, trail_share) + MARGIN:
            measured["crossings"][name] = (edge_crossing(time, share, lead_share, True, start, peak_time),
                                           edge_crossing(time, share, trail_share, False, peak_time, end))
    if "lower" in measured["crossings"] and "upper" in measured["crossings"]:
        derate = thresholds["slew_derate_from_library"]
        lower, upper = measured["crossings"]["lower"], measured["crossings"]["upper"]
        measured["transitions"] = (abs(upper[0] - lower[0]) / derate, abs(lower[1] - upper[1]) / derate)
    return measured


def rest_time(time, volts, vdd, up, start):
    """When an output that has come to rest by the end of a run last stood more than SCREEN_FRACTION of
    the supply away from its rail, after start."""
    share = excursion(volts, vdd, up)
    away = np.nonzero((np.asarray(time) >= start) & (np.abs(share) > SCREEN_FRACTION))[0]
    return float(time[away[-1]]) if away.size else start


class GlitchMeasurement:
    """Both sides' driven outputs and the primary inputs' crossings of one glitch run."""

    def __init__(self, nodes, vdd, up, thresholds, start, stop, slew, stimulus_end):
        self.nodes = nodes
        self.vdd = vdd
        self.up = up
        self.thresholds = thresholds
        self.start = start
        self.stop = stop
        self.slew = slew
        self.stimulus_end = stimulus_end
        self.key = "csm-glitch/2:" + repr((nodes, vdd, up, sorted(thresholds.items()), start, stop, slew,
                                            stimulus_end, MARGIN, SCREEN_FRACTION, LEAST_PEAK))

    def __call__(self, simulator):
        time = simulator.vector("time")
        if abs(time[-1] - self.stop) > 1e-6 * self.stop:
            raise NgspiceError(f"transient stopped at {time[-1]:.6g} s of {self.stop:.6g} s")
        values = {"settled": True}
        for name in ("a", "b"):
            rising = self.nodes[f"{name}_rising"]
            level = self.thresholds["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"] * self.vdd
            values[f"{name}_time"] = crossing(time, simulator.vector(f"in_{name}"), level, rising, self.start)
        shortest = []
        for side in ("cell", "model"):
            if side not in self.nodes:
                continue
            share = excursion(simulator.vector(self.nodes[side]), self.vdd, self.up)
            values[f"{side}_peak"] = float(share[time >= self.start].max())
            if abs(share[-1]) > SCREEN_FRACTION:
                values["settled"] = False
                values["end"] = float(simulator.vector(self.nodes[side])[-1])
                continue
            try:
                values[side] = pulse(time, simulator.vector(self.nodes[side]), self.vdd, self.thresholds, self.up,
                                     self.start)
            except MeasureError as failure:
                values[f"{side}_failure"] = str(failure)
                continue
            shortest.append(values[side]["width"] / 2)
            if values[side]["transitions"]:
                shortest.extend(values[side]["transitions"])
        if values["settled"]:
            # settle() resolves the shortest feature of either pulse with its least count of steps. Its
            # stop time reaches half as far again past the stimulus as the later output's return to
            # rest, since a stop at the pulse's end alone left the slow tail short of its rail and the
            # runs alternated between two stop times (nor3_1 at 0.30 V).
            span = min(shortest) if shortest else self.slew
            rests = [rest_time(time, simulator.vector(self.nodes[side]), self.vdd, self.up, self.start)
                     for side in ("cell", "model") if side in self.nodes]
            values["transition"] = span
            values["delay"] = max(1.5 * (max(rests) - self.stimulus_end), span)
        return values


class Glitch:
    """The glitch cases of one driven model on a chain whose first stage is the kit's xnor2_1 on both
    sides. pulse is 'low' where the upstream output dips from VPWR (A and B rise) and 'high' where it
    rises from VGND (A rises, B falls). The upstream delay and the search for separations run on search,
    the same chain with its cell side alone, and chain, its model side alone, plays the chosen separations."""

    def __init__(self, chain, slew, load, search=None):
        for item in (chain, search or chain):
            if len(item.stages) != 2 or item.stages[0].cell != UPSTREAM or item.stages[0].model is not None:
                raise PlaybackError(f"{item.name}: a glitch chain is the kit's {UPSTREAM} driving one model")
            if dict(item.stages[0].pins) != {"A": "a", "B": "b"} or \
                    PREVIOUS not in dict(item.stages[1].pins).values():
                raise PlaybackError(f"{item.name}: the upstream cell takes the primaries a and b and drives the model")
        self.chain = chain
        self.search = search or chain
        self.slew = slew
        self.load = load
        self.edge = slew / ramp_share(chain.thresholds)
        self.start = number(START_FRACTION * self.edge)
        self.runs = {}
        self.played = {}
        self.delays = {}

    def levels(self, pulse_kind):
        """Primary levels before A's edge and after B's, and the driven output's direction."""
        first_b = {"low": 0, "high": 1}[pulse_kind]
        rest = self.chain.outputs({"a": 0, "b": first_b})
        middle = self.chain.outputs({"a": 1, "b": first_b})
        if rest[0] == middle[0] or rest[-1] == middle[-1]:
            raise PlaybackError(f"{self.chain.name}: A's edge does not reach the driven output")
        return first_b, middle[-1] > rest[-1]

    def upstream_delay(self, pulse_kind):
        """The kit xnor2_1's delay from A's edge with B held, as the unit of separation."""
        if pulse_kind in self.delays:
            return self.delays[pulse_kind]
        first_b, _ = self.levels(pulse_kind)
        point = Point(self.search.name, "a", True, "ramp", self.slew, self.load, "upstream")
        upstream = self.search.output_node("cell", 0)
        nodes = {"input": "in_a", "cell": upstream, "model": upstream}
        output_rising = bool(self.search.outputs({"a": 1, "b": first_b})[0])
        alters = self.search.edges({"a": ("ramp", 0.0, self.search.vdd, self.start, self.edge), "b": first_b},
                                   self.load)

        def run(step, stop):
            step = number(min(step, self.slew / STEPS_PER_INPUT))
            measurement = Measurement(point, nodes, self.search.vdd, output_rising, self.search.thresholds,
                                      self.start, stop)
            return self.search.run(alters, step, stop, measurement)

        values = settle(run, self.start, self.edge, Expected(self.slew), RETRIES,
                        f"{self.chain.name} upstream delay")
        delay = values["cell_delay"]
        if not delay > 0:
            raise PlaybackError(f"{self.chain.name}: the upstream delay is {delay:.4g} s, so no fraction of it "
                                f"separates the inputs")
        self.delays[pulse_kind] = delay
        return delay

    def run(self, pulse_kind, separation, both=False):
        """The cell side with B's edge the given time after A's, or both sides: the cell's run of search
        and the model's run of chain, each a transient of its own."""
        key = (pulse_kind, separation)
        if not both:
            if key not in self.runs:
                self.runs[key] = self.side_run(self.search, pulse_kind, separation)
            return self.runs[key]
        if key not in self.played:
            cell = self.run(pulse_kind, separation)
            model = self.side_run(self.chain, pulse_kind, separation)
            played = {name: value for name, value in cell.items() if name in CELL_VALUES}
            played.update({name: value for name, value in model.items() if name in MODEL_VALUES})
            played["model_inputs"] = (model["a_time"], model["b_time"])
            self.played[key] = played
        return self.played[key]

    def side_run(self, chain, pulse_kind, separation):
        first_b, up = self.levels(pulse_kind)
        vdd = chain.vdd
        b_edge = ("ramp", first_b * vdd, (1 - first_b) * vdd, number(self.start + separation), self.edge)
        alters = chain.edges({"a": ("ramp", 0.0, vdd, self.start, self.edge), "b": b_edge}, self.load)
        nodes = {side: chain.last(side) for side in chain.sides}
        nodes.update({"a_rising": True, "b_rising": not first_b})

        def run(step, stop):
            step = number(min(step, self.slew / STEPS_PER_INPUT))
            measurement = GlitchMeasurement(nodes, vdd, up, chain.thresholds, self.start, stop, self.slew,
                                            number(self.start + separation + self.edge))
            return chain.run(alters, step, stop, measurement)

        # the pulse ends about two stage delays after B's edge, so the first run's stop reaches there
        expected = Expected(self.slew, 2 * self.delays.get(pulse_kind, 0.0))
        values = settle(run, self.start, separation + self.edge, expected, RETRIES,
                        f"{chain.name} {pulse_kind} pulse {separation:.4g} s apart")
        values["up"] = up
        return values

    def fractions(self, pulse_kind, delay):
        """Separations in upstream delays for the full, the clearing and the below-threshold case, found on
        the cell's side."""
        _, up = self.levels(pulse_kind)
        threshold = threshold_levels(self.chain.thresholds, up)["delay"]
        threshold = threshold if up else 1 - threshold
        fraction = FULL_FRACTION
        for _ in range(FULL_DOUBLINGS + 1):
            cell = self.run(pulse_kind, number(fraction * delay)).get("cell")
            if cell and cell["transitions"]:
                break
            fraction *= 2
        else:
            raise PlaybackError(f"{self.chain.name}: no full {pulse_kind} pulse up to {fraction / 2:g} upstream delays")
        found = {"full": fraction}
        classes = {"clearing": (threshold + MARGIN, np.inf), "below": (LEAST_PEAK, threshold + MARGIN)}
        for name, target in (("clearing", threshold + CLEARING_EXCESS), ("below", threshold)):
            # the bracket starts from the runs so far, so the second search reuses the first's
            done = {separation / delay: values["cell_peak"] for (kind, separation), values in self.runs.items()
                    if kind == pulse_kind}
            low = max([0.0] + [share for share, peak in done.items() if peak < target])
            high = min([fraction] + [share for share, peak in done.items() if peak >= target and share > low])
            for _ in range(BISECTIONS):
                if any(abs(peak - target) <= TARGET_TOLERANCE for peak in done.values()):
                    break
                middle = (low + high) / 2
                peak = self.run(pulse_kind, number(middle * delay))["cell_peak"]
                done[middle] = peak
                if peak < target:
                    low = middle
                else:
                    high = middle

            # the run nearest the target among those of this case's class, since the peak can jump
            # across a class within one step where the driven stage's gain is high
            least, most = classes[name]
            runs = [(abs(values["cell_peak"] - target), separation)
                    for (kind, separation), values in self.runs.items()
                    if kind == pulse_kind and least <= values["cell_peak"] < most and
                    not (values.get("cell") or {}).get("transitions")]
            if not runs:
                raise PlaybackError(f"{self.chain.name}: no separation gives a {pulse_kind} pulse whose peak lies "
                                    f"between {least:.2f} and {most:.2f} of the supply")
            found[name] = min(runs)[1] / delay
        return found

    def cases(self, pulse_kind, fractions=None):
        """(name, fraction, upstream delay, run values) of each case, both sides played at the separations
        found, or at the fractions given (as etacurve csm found them, for signoff's bench)."""
        delay = self.upstream_delay(pulse_kind)
        chosen = fractions or self.fractions(pulse_kind, delay)
        return [(name, chosen[name], delay, self.run(pulse_kind, number(chosen[name] * delay), both=True))
                for name in CASES]


CASES = ("full", "clearing", "below")
CELL_VALUES = ("a_time", "b_time", "up", "cell", "cell_peak", "cell_failure")
MODEL_VALUES = ("model", "model_peak", "model_failure")


def compare(values):
    """Figures of one glitch run in percent. Where the cell's pulse passes the output threshold by the
    margin the crossing delays of both edges are judged, from A's edge and from B's; elsewhere the peak
    (in percent of the supply) and the width at half the peak. Peak and width are reported for all."""
    if "cell" not in values:
        raise PlaybackError(f"the cell's output has no pulse to measure: "
                            f"{values.get('cell_failure', 'it did not return to rest')}")
    cell = values["cell"]
    model = values.get("model")
    if model is None:
        # a model that makes no pulse where the cell's stays under the threshold has a width of zero
        if "delay" in cell["crossings"] or not values.get("model_failure", "").startswith("no pulse"):
            raise PlaybackError(f"the model's output has no pulse to measure: "
                                f"{values.get('model_failure', 'it did not return to rest')}")
        model = {"peak": values["model_peak"], "width": 0.0, "crossings": {}, "transitions": None}
    row = {"cell_peak": cell["peak"], "model_peak": model["peak"], "cell_width": cell["width"],
           "model_width": model["width"], "peak_pct": 100 * abs(model["peak"] - cell["peak"]),
           "width_pct": share_figure(cell["width"], model["width"]), "judged": "peak",
           "delay_pct": None, "slew_pct": None}
    if "delay" in cell["crossings"]:
        if "delay" not in model["crossings"]:
            raise PlaybackError("the model's pulse does not pass the output threshold by the margin where the "
                                "cell's does")
        row["judged"] = "crossings"
        figures = []
        cell_inputs = (values["a_time"], values["b_time"])
        for index, model_input in enumerate(values.get("model_inputs", cell_inputs)):
            figures.append(share_figure(cell["crossings"]["delay"][index] - cell_inputs[index],
                                        model["crossings"]["delay"][index] - model_input))
        row["delay_pct"] = max(figures)
        if cell["transitions"]:
            if not model["transitions"]:
                raise PlaybackError("the model's pulse does not pass both slew thresholds where the cell's does")
            row["slew_pct"] = max(share_figure(c, m) for c, m in zip(cell["transitions"], model["transitions"]))
    return row


def play_glitch(chain, search, ranges, temperature, mv, key, fractions=None):
    """Every case of both pulse kinds for one driven model: the input transition and the load drawn
    once with a fixed seed between the range's two lowest points. fractions maps each pulse kind to the
    separations of its cases, where they are given rather than searched for."""
    rng = np.random.default_rng(seed_for(chain.name, temperature, mv, "glitch"))
    slew = draw(rng, ranges.transitions[0], ranges.transitions[1], ranges.transitions, 1)[0]
    load = draw(rng, ranges.loads[0], ranges.loads[1], ranges.loads, 1)[0]
    glitch = Glitch(chain, slew, load, search)

    # the cell's runs of every case first, so that the cell's deck is closed before the model's loads
    chosen = {}
    for pulse_kind in ("low", "high"):
        delay = glitch.upstream_delay(pulse_kind)
        chosen[pulse_kind] = (fractions or {}).get(pulse_kind) or glitch.fractions(pulse_kind, delay)
        for name in CASES:
            glitch.run(pulse_kind, number(chosen[pulse_kind][name] * delay))
    glitch.search.close()

    rows = []
    for pulse_kind in ("low", "high"):
        for name, fraction, delay, values in glitch.cases(pulse_kind, chosen[pulse_kind]):
            try:
                figures = compare(values)
            except PlaybackError as failure:
                raise PlaybackError(f"{chain.name} {pulse_kind} {name} pulse: {failure}") from None
            rows.append({"model": key, "pulse": pulse_kind, "case": name, "fraction": fraction,
                         "upstream_delay": delay, "slew": slew, "load": load, **figures})
    return rows


def summary(rows):
    """The worst of each judged figure over the glitch rows; a figure no row judged has no worst."""
    figures = {}
    for name in ("delay_pct", "slew_pct", "peak_pct", "width_pct"):
        judged = [row[name] for row in rows if row[name] is not None and
                  (name in ("delay_pct", "slew_pct")) == (row["judged"] == "crossings")]
        if not judged:
            raise PlaybackError(f"no glitch case judged {name}")
        figures[f"glitch_{name[:-4]}_error_pct"] = max(judged)
    figures["glitch_cases"] = len(rows)
    return figures
