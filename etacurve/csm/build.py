"""etacurve csm: fit, emit and play back the current-source models, and cut what misses."""

import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import bound, grid, nldm
from ..config import read as read_config
from ..corners import GRID_PROCESS, Corner, round_significant
from ..kit import Kit
from ..measure import MeasureError
from ..spice.ngspice import NgspiceError
from ..spice.pool import run_units
from . import chain, device_model, devices, emit, glitch, playback, sweep
from .states import find as find_states
from .supplies import NOMINAL_MV, around, fitted, intervals, name as supply_name, playable, temperature_name

KIT = "sky130A"
SECTION = "tt"
CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor3_1", "sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__xnor2_1",
         "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__mux2i_1")
# The CI sample plays only supplies the fit never saw: 0.30 and 0.875 V at 25 C, and one supply at each
# other temperature. The glitch cases and the chains play at 0.30 and 0.875 V at 25 C.
CI_PLAYED = {25: (300, 875), -40: (425,), 125: (260,)}
CI_GLITCH = {25: (300, 875)}
# Of the two-stage cells CI plays buf_8 alone, at 0.30 V and 25 C: on 2 cores the CI with xnor2_1 as
# well took 59.9 minutes (reports/cost.md), with no margin under the specification's 60. etacurve csm
# --whole-sample plays all three over the whole CI sample for the report.
CI_TWO_STAGE_PLAYED = {"sky130_fd_sc_hd__xnor2_1": {}, "sky130_fd_sc_hd__buf_8": {25: (300,)},
                       "sky130_fd_sc_hd__mux2i_1": {}}
# The chain: inv_1's model drives each of nor3_1's models, the other inputs at their side levels.
CHAIN = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor3_1")


class CsmError(RuntimeError):
    pass


# what a zero-crossing search raises when its simulation fails
SEARCH_FAILURES = (NgspiceError, nldm.CharacterisationError, MeasureError, playback.PlaybackError)


class NotDelivered(RuntimeError):
    pass


@dataclass(frozen=True)
class PlayUnit:
    """One model of a cell at one supply: each model plays in a deck of its own, so that one whose
    operating point fails cannot stop the others."""

    setup: nldm.Setup
    cell: str
    temperature: int
    mv: int
    folder: str
    model: str
    ranges: dict  # related pin: playback.Ranges
    header: str = None  # signoff's model header and netlist, for its bench
    netlist: str = None
    kind: str = "edges"  # edges, glitch, or sides (the model against the cell in its arc's other side states)
    fractions: dict = None  # the glitch cases' separations as etacurve csm found them, for signoff's bench
    reference_cache: str = None  # etacurve csm's cache, where signoff's bench finds the kit cell's runs

    def __str__(self):
        what = {"edges": "playback", "glitch": "glitch", "sides": "other side states of"}[self.kind]
        return f"{what} {self.cell} {self.model} at {self.temperature} C and {self.mv / 1000:g} V"


@dataclass(frozen=True)
class CrossingUnit:
    """The zero-crossing searches of every model of a cell at one supply on the kit cell's deck alone, which
    fill the cache before the playback units search again, so that a model that plays on one deck with
    the cell does not play through the search, and its unit loads the kit's models once."""

    setup: nldm.Setup
    cell: str
    temperature: int
    mv: int
    folder: str
    ranges: dict  # related pin: playback.Ranges
    header: str = None
    reference_cache: str = None

    def __str__(self):
        return f"zero crossings of {self.cell} at {self.temperature} C and {self.mv / 1000:g} V"


@dataclass(frozen=True)
class ChainUnit:
    """One chain of models at one supply against the same chain of kit cells."""

    setup: nldm.Setup
    temperature: int
    mv: int
    folder: str
    stages: tuple  # (cell, related pin, side levels) of each stage
    ranges: tuple  # playback.Ranges of the first stage's related pin and of the last stage's
    header: str = None
    netlist: str = None
    reference_cache: str = None

    @property
    def name(self):
        return chain_name((cell, model_key(pin, side)) for cell, pin, side in self.stages)

    def __str__(self):
        return f"chain {self.name} at {self.temperature} C and {self.mv / 1000:g} V"


@dataclass(frozen=True)
class Played:
    """One model of a cell at one supply, with the header, netlist and digest of the kit side it plays against."""

    cell: str
    view: dict
    model: emit.Model
    mv: int
    temperature: int
    ranges: dict  # related pin: playback.Ranges
    setup: nldm.Setup
    header: str
    netlist: str
    reference: str
    store: playback.Store

    @property
    def key(self):
        return model_key(self.model.related_pin, self.model.side.items())

    @property
    def vdd(self):
        return self.mv / 1000


def ci_sample(cells, temperatures, whole=False):
    """The supplies each cell plays at each temperature in CI, or with whole, the CI sample for every cell."""
    return {cell: {temperature: (CI_TWO_STAGE_PLAYED[cell] if cell in CI_TWO_STAGE_PLAYED and not whole else
                                 CI_PLAYED).get(temperature, ()) for temperature in temperatures} for cell in cells}


def chain_name(models):
    return "-".join(f"{cell.replace('sky130_fd_sc_hd__', '')}_{key}" for cell, key in models)


def project_options(root):
    data = read_config(Path(root) / "signoff/common.toml", Path(root))
    try:
        return data["spice"]["options"]
    except KeyError:
        raise CsmError("signoff/common.toml has no [spice] options") from None


def setup_for(cache, root="."):
    kit = Kit(KIT)
    header, _ = kit.liberty_structure(list(CELLS))
    return nldm.Setup(kit=KIT, pdk_root=str(kit.root.parent), section=SECTION, options=project_options(root),
                      cache=str(Path(cache).resolve()), thresholds=header.thresholds(), time_unit=header.time_unit,
                      capacitance_unit=header.capacitance_unit)


def model_key(related_pin, side):
    """The key of an arc and side state's model within a cell, from the side levels in Liberty order."""
    return f"{related_pin}_{'_'.join(f'{pin}_{level}' for pin, level in side) or 'none'}".lower()


def ranges_for(view, scale, setup, cell=None, temperature=None, mv=None):
    """Each arc's NLDM index at a supply: the kit's transitions times the slew scale and the kit's loads,
    with the points etacurve/grid.toml adds at that corner where the supply has one."""
    added = grid.Points()
    if cell is not None and mv % 10 == 0:
        added = grid.load().get((cell, Corner(GRID_PROCESS, temperature, mv).name), grid.Points())
    ranges = {}
    for pin, arc in view["arcs"].items():
        transitions = sorted(set(arc.transition_index) | set(added.transitions))
        loads = sorted(set(arc.load_index) | set(added.loads))
        ranges[pin] = playback.Ranges(transitions=tuple(value * scale * setup.time_unit for value in transitions),
                                      loads=tuple(value * setup.capacitance_unit for value in loads))
    return ranges


def read_ranges(path):
    """ranges.json as etacurve csm wrote it, every scale a positive number."""
    try:
        data = json.loads(Path(path).read_text())
        scales = data["scales"]
        for cell, temperatures in scales.items():
            for temperature, supplies in temperatures.items():
                for mv, scale in supplies.items():
                    if not isinstance(scale, (int, float)) or not scale > 0:
                        raise ValueError(f"{cell} at {temperature} C and {mv} mV has the scale {scale!r}")
        float(data["reference_transition"])
    except OSError as error:
        raise CsmError(f"cannot read {path}: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise CsmError(f"{path} is not as etacurve csm writes it: {error}") from None
    return data


# ngspice's seed, fixed. signoff gives its bench the kit's models, the options with the seed, the
# temperature and the supply as parameter vdd, and our header gives the same lines, so that the cell's
# deck read in is the same text in both and signoff's bench finds our runs of it.
SEED = 1


def playback_header(setup, kit, temperature, mv):
    return (f".lib {kit.models_path} {setup.section}\n.option seed={SEED} {setup.options}\n.temp {temperature}\n"
            f".param vdd={mv / 1000:g}")


def store_for(unit):
    """etacurve csm keeps both sides in its cache; signoff's bench, given a header, reads the cell's runs
    from etacurve csm's cache as well and plays every model run again."""
    return playback.Store(unit.setup.cache, unit.reference_cache, bench=unit.header is not None)


def model_folder(folder, temperature):
    return Path(folder) / temperature_name(temperature)


def models_in(folder, cell, temperature):
    found = sorted(model_folder(folder, temperature).glob(f"{cell}__*.sp"))
    return {model_key(model.related_pin, model.side.items()): model for model in (emit.load(path) for path in found)}


def model_bench(played):
    """One model and the kit's cell in a deck of their own."""
    view = played.view
    return playback.Playback(played.cell, view["ports"], view["inputs"], view["output"], view["function"],
                             {played.key: played.model}, played.vdd, played.temperature,
                             dict(played.setup.thresholds), played.header, played.netlist, played.store,
                             playback.digest([played.model], played.reference))


def play_model(played):
    """Every point of one model at one supply in a deck of its own; returns the rows and the counts of
    runs found and simulated."""
    bench = model_bench(played)
    try:
        points = playback.points_for(bench, {played.key: played.ranges[played.model.related_pin]},
                                     played.temperature, played.mv)
        rows = playback.play_all(bench, points)
    finally:
        bench.close()
    return rows, bench.counts


def reference_side(unit, kit, cells, own):
    """The header, the netlist of the given cells and the digest of the kit side: ours, or the files
    signoff hands its bench. signoff's netlist holds only the bench's own cell, so any other cell of a
    chain comes from the kit's files through etacurve.kit, after the own cell in both. A cell named
    twice, as xnor2_1 is in its own glitch cases, is written once."""
    others = "\n".join(kit.netlist(cell) for cell in dict.fromkeys(cells) if cell != own)
    if unit.header is None:
        netlist = "\n".join(part for part in (kit.netlist(own), others) if part)
        return (playback_header(unit.setup, kit, unit.temperature, unit.mv), netlist,
                kit.model_digest(unit.setup.section))
    return (f".include {unit.header}", f".include {unit.netlist}\n{others}",
            Path(unit.header).read_text() + Path(unit.netlist).read_text() + others)


def play_sides(played, others):
    """The drawn points of one model with the cell held in each of the other side states of its arc."""
    bench = model_bench(played)
    try:
        pairs = [(other, point) for other in others
                 for point in playback.points_for(bench, {played.key: played.ranges[played.model.related_pin]},
                                                  played.temperature, played.mv, crossing=False)]
        results = bench.play_points([point for _, point in pairs], [dict(other) for other, _ in pairs])
    finally:
        bench.close()
    return bench.counts, [{"model": played.key, "cell_side": "_".join(f"{pin}_{level}" for pin, level in other),
             "input_rising": point.input_rising, "shape": point.shape, "slew": point.slew, "load": point.load,
             **playback.played_row(point, result)} for (other, point), result in zip(pairs, results)]


def glitch_chain(kit, played, sides):
    """The kit's xnor2_1 driving one model's related pin, its other inputs at the model's side levels."""
    upstream = sweep.cell_view(kit, glitch.UPSTREAM)
    model = played.model
    stages = [chain.stage(upstream, glitch.UPSTREAM, (("A", "a"), ("B", "b"))),
              chain.stage(played.view, played.cell, tuple(model.side.items()) + ((model.related_pin, chain.PREVIOUS),),
                          model)]
    return chain.Chain(chain_name(((glitch.UPSTREAM, "ab"), (played.cell, played.key))), stages, played.vdd,
                       played.temperature, dict(played.setup.thresholds), played.header, played.netlist,
                       played.store, playback.digest([model], played.reference), sides)


def read_fractions(path):
    """glitch.json as etacurve csm wrote it: the separation of each glitch case in upstream delays."""
    try:
        data = json.loads(Path(path).read_text())
        for cell in data.values():
            for temperature in cell.values():
                for supply in temperature.values():
                    for model in supply.values():
                        for kind, cases in model.items():
                            if set(cases) != set(glitch.CASES) or not all(value > 0 for value in cases.values()):
                                raise ValueError(f"cases {cases!r} of a {kind} pulse")
    except OSError as error:
        raise CsmError(f"cannot read {path}: {error}") from None
    except (AttributeError, TypeError, ValueError) as error:
        raise CsmError(f"{path} is not as etacurve csm writes it: {error}") from None
    return data


def write_fractions(folder, records, cells, temperatures):
    """Merge this run's glitch separations into glitch.json, replacing its own cells and temperatures."""
    path = Path(folder) / "glitch.json"
    data = read_fractions(path) if path.is_file() else {}
    for cell in cells:
        for temperature in temperatures:
            data.get(cell, {}).pop(str(temperature), None)
    for record in records:
        for row in record["rows"]:
            (data.setdefault(record["cell"], {}).setdefault(str(record["temperature"]), {})
             .setdefault(str(record["mv"]), {}).setdefault(record["model"], {})
             .setdefault(row["pulse"], {}))[row["case"]] = row["fraction"]
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def play(unit):
    """Our own playback of one model at one supply, from the kit's netlist and models."""
    kit = Kit(unit.setup.kit, unit.setup.pdk_root)
    view = sweep.cell_view(kit, unit.cell)
    model = models_in(unit.folder, unit.cell, unit.temperature)[unit.model]
    result = {"cell": unit.cell, "temperature": unit.temperature, "mv": unit.mv, "model": unit.model,
              "kind": unit.kind}
    cells = (glitch.UPSTREAM, unit.cell) if unit.kind == "glitch" else (unit.cell,)
    subject = Played(unit.cell, view, model, unit.mv, unit.temperature, unit.ranges, unit.setup,
                     *reference_side(unit, kit, cells, unit.cell), store_for(unit))
    if unit.kind == "glitch":
        played, search = (glitch_chain(kit, subject, sides) for sides in (("model",), ("cell",)))
        try:
            result["rows"] = glitch.play_glitch(played, search, unit.ranges[model.related_pin], unit.temperature,
                                                unit.mv, unit.model, unit.fractions)
        finally:
            played.close()
            search.close()
        result["counts"] = {**search.counts, **played.counts}
        return result
    if unit.kind == "sides":
        others = other_sides(sweep.arc_states(kit, unit.cell), model.related_pin, model.timing_sense, model.side)
        result["counts"], result["rows"] = play_sides(subject, others)
        return result
    result["rows"], result["counts"] = play_model(subject)
    return result


def find_crossings(unit):
    """Each model's zero-crossing search by input edge, None where its delay does not cross zero in the
    range. A search that fails is kept as that model's failure, which its playback unit meets again."""
    kit = Kit(unit.setup.kit, unit.setup.pdk_root)
    view = sweep.cell_view(kit, unit.cell)
    models = {key: model for key, model in models_in(unit.folder, unit.cell, unit.temperature).items()
              if model.covers(unit.mv)}
    header, netlist, reference = reference_side(unit, kit, (unit.cell,), unit.cell)

    # one cell deck for every model, since a second load of the kit's models in one worker is slow
    bench = playback.Playback(unit.cell, view["ports"], view["inputs"], view["output"], view["function"], models,
                              unit.mv / 1000, unit.temperature, dict(unit.setup.thresholds), header, netlist,
                              store_for(unit), playback.digest(list(models.values()), reference))
    found = {}
    try:
        for key, model in models.items():
            ranges = unit.ranges[model.related_pin]
            try:
                found[key] = {edge: bench.zero_crossing(key, model.related_pin, edge == "rise", ranges.loads[0],
                                                        ranges) for edge in ("rise", "fall")}
            except SEARCH_FAILURES as error:
                found[key] = f"{type(error).__name__}: {error}"
    finally:
        bench.close()
    return {"crossings": found}


def search_or_play(unit):
    return find_crossings(unit) if isinstance(unit, CrossingUnit) else play(unit)


def crossing_units(play_units, setup, folder):
    """One zero-crossing unit for each cell, temperature and supply that an edges unit plays."""
    ranges = {(unit.cell, unit.temperature, unit.mv): unit.ranges for unit in play_units if unit.kind == "edges"}
    return [CrossingUnit(setup, cell, temperature, mv, str(Path(folder).resolve()), ranges[cell, temperature, mv])
            for cell, temperature, mv in sorted(ranges)]


def searched_seconds(searches, results):
    """Each zero-crossing unit's seconds; a search that failed is printed, and its playback unit meets the
    failure again and is cut by it."""
    seconds = {}
    for unit, result in zip(searches, results):
        if isinstance(result, Exception):
            print(f"etacurve csm: {unit} failed: {result}", file=sys.stderr)
            continue
        for key, found in result["crossings"].items():
            if isinstance(found, str):
                print(f"etacurve csm: {unit} failed for {key}: {found}", file=sys.stderr)
        seconds[str(unit)] = result.get("unit_seconds")
    return seconds


def other_sides(states, related_pin, timing_sense, side):
    """The side states of an arc besides the given one. A side state of the other sense turns the
    output's edge around, so only those of the same sense compare."""
    return [state.side for state in states if state.related_pin == related_pin
            and state.timing_sense == timing_sense and dict(state.side) != side]


def model_for(folder, cell, temperature, related_pin, side):
    """The delivered model of an arc with the given side-input levels; levels no model covers fail."""
    models = [model for model in models_in(folder, cell, temperature).values() if model.related_pin == related_pin]
    for model in models:
        if model.side == dict(side):
            return model
    covered = "; ".join(" ".join(f"{pin}={level}" for pin, level in model.side.items()) or "none" for model in models)
    asked = " ".join(f"{pin}={level}" for pin, level in dict(side).items()) or "none"
    raise NotDelivered(f"{cell} {related_pin} at {temperature} C has no model with side inputs {asked}; "
                       f"the delivered ones cover {covered or 'nothing'}")


def play_chain(unit):
    """One chain of delivered models at one supply; a stage whose model is not delivered there fails it."""
    kit = Kit(unit.setup.kit, unit.setup.pdk_root)
    cells = [cell for cell, _, _ in unit.stages]
    header, netlist, reference = reference_side(unit, kit, tuple(dict.fromkeys(cells)), cells[-1])
    stages, models = [], []
    for index, (cell, related_pin, side) in enumerate(unit.stages):
        model = model_for(unit.folder, cell, unit.temperature, related_pin, side)
        if not model.covers(unit.mv):
            raise NotDelivered(f"chain {unit.name}: {model.name} is not delivered at {unit.temperature} C and "
                               f"{unit.mv} mV")
        models.append(model)
        view = sweep.cell_view(kit, cell)
        related = "a" if index == 0 else chain.PREVIOUS
        stages.append(chain.stage(view, cell, tuple(model.side.items()) + ((model.related_pin, related),), model))
    sides = [chain.Chain(unit.name, stages, unit.mv / 1000, unit.temperature, dict(unit.setup.thresholds), header,
                         netlist, store_for(unit), playback.digest(models, reference), (side,))
             for side in ("cell", "model")]
    try:
        points = chain.chain_points(sides[0], "a", unit.ranges[0], unit.ranges[1], unit.temperature, unit.mv)
        rows = chain.play_chain(*sides, points)
    finally:
        for item in sides:
            item.close()
    counts = {**sides[0].counts, **sides[1].counts}
    return {"chain": unit.name, "temperature": unit.temperature, "mv": unit.mv, "rows": rows, "counts": counts}


CUT_PREFIX = "todo:csm:cut:"


def cut_key(model, temperature, mv):
    return f"{CUT_PREFIX}{model}:{temperature_name(temperature)}:{supply_name(mv)}"


CUT_ROW = re.compile(r"^todo:csm:cut:(sky130_fd_sc_hd__\w+?__\w+?__\w+):(n\d{2}C|\d{3}C):(\dv\d\d[1-9]?)$")


def pending_cuts(text):
    """The cut rows of the pending list, by key; a row under the cut prefix that is not spelled as a cut
    key is an error, so that a misspelled row cannot stand for a cut."""
    keys = set()
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        key = line.split(None, 1)[0] if line.strip() else ""
        if key.startswith(CUT_PREFIX):
            if not CUT_ROW.match(key):
                raise CsmError(f"pending row {key!r} is not spelled todo:csm:cut:MODEL:TEMP:SUPPLY")
            keys.add(key)
    return keys


def unlisted(cuts, played, pending_text):
    """Cuts this run made that the pending list lacks, and cut rows for a cell, temperature and supply
    this run played that it did not cut. played holds (cell, temperature, mV) triples."""
    made = {cut_key(cut["model"], cut["temperature"], cut["mv"]) for cut in cuts}
    rows = pending_cuts(pending_text)
    stale = []
    for row in sorted(rows - made):
        model, temperature, supply = row[len(CUT_PREFIX):].rsplit(":", 2)
        if any(model.startswith(f"{cell}__") and temperature == temperature_name(degrees) and supply == supply_name(mv)
               for cell, degrees, mv in played):
            stale.append(row)
    return sorted(made - rows), stale


def joined_stages(fits, plans, tables):
    """Each two-stage arc's first-stage tables joined to its output stage's, so that every arc of the
    run has one result; the first-stage units leave the lists."""
    firsts = {}
    for unit, result in zip(fits, tables):
        if unit.stage == "first":
            for arc, per_supply in result["tables"].items():
                firsts[(unit.cell, unit.temperature, arc)] = per_supply
    kept = []
    for unit, plan, result in zip(fits, plans, tables):
        if unit.stage == "first":
            continue
        if unit.stage == "output":
            for arc, per_supply in result["tables"].items():
                first = firsts.pop((unit.cell, unit.temperature, arc), None)
                if first is None:
                    raise CsmError(f"{unit} has no first stage fitted for {arc.model_name(unit.cell)}")
                for mv in per_supply:
                    per_supply[mv]["first"] = first[mv]["first"]
        kept.append((unit, plan, result))
    if firsts:
        raise CsmError(f"first stages without an output stage: {sorted(arc.model_name(cell) for cell, _, arc in firsts)}")
    return tuple(list(items) for items in zip(*kept)) if kept else ([], [], [])


def write_model(folder, cell, ports, arc, temperature, per_supply, valid, internal=None, states=None):
    if internal:
        return emit.emit_two_stage(folder, cell, ports, arc, temperature, per_supply, valid, internal)
    if states:
        return device_model.emit_devices(folder, cell, ports, arc, temperature, states, per_supply, valid)
    return emit.emit(folder, cell, ports, arc, temperature, per_supply, valid)


def fit_any(unit):
    return devices.fit_group(unit) if isinstance(unit, devices.GroupUnit) else sweep.fit(unit)


def group_units(fits, kit):
    """The device-state units' groups as units of their own, a group that several arcs or temperatures share
    run once over all their supplies; and for each device-state unit, its arcs' states and the units of their
    groups."""
    found, plans = {}, {}
    for position, unit in enumerate(fits):
        if not unit.states:
            continue
        view = sweep.cell_view(kit, unit.cell)
        netlist = kit.netlist(unit.cell)
        points = {(unit.temperature, mv) for mv in unit.supplies_mv}
        for arc in sweep.arc_states(kit, unit.cell):
            if not unit.takes(arc):
                continue
            states = find_states(unit.cell, netlist, view["ports"], view["output"], arc.related_pin, arc.side)
            used = {}
            for group in states.groups:
                identity = devices.group_unit(unit.setup, unit.cell, states, group, ()).identity
                found.setdefault(identity, (unit.setup, states, group, set()))[3].update(points)
                used[group.name] = identity
            plans.setdefault(position, {})[arc] = (states, used)
    units = [devices.group_unit(setup, identity[0], states, group, points)
             for identity, (setup, states, group, points) in found.items()]
    where = {identity: index for index, identity in enumerate(found)}
    return units, {position: {arc: (states, {name: where[identity] for name, identity in used.items()})
                              for arc, (states, used) in arcs.items()} for position, arcs in plans.items()}


def device_results(fits, tables, plans, group_results, group_list):
    """Each device-state unit's result from its groups' tables: per arc, per fitted supply, per group. A group's
    seconds at a model's supplies count in every model that uses it, and stored tables count nothing."""
    failed = [(unit, result) for unit, result in zip(group_list, group_results) if isinstance(result, Exception)]
    if failed:
        raise CsmError(f"{failed[0][0]} failed: {failed[0][1]}")
    for position, arcs in plans.items():
        unit = fits[position]
        result = {"cell": unit.cell, "temperature": unit.temperature, "tables": {}, "states": {},
                  "device_seconds": {}}
        for arc, (states, used) in arcs.items():
            result["states"][arc] = states
            result["tables"][arc] = {mv: {name: group_results[index]["tables"][(unit.temperature, mv)]
                                          for name, index in used.items()} for mv in unit.supplies_mv}
            result["device_seconds"][f"{arc.model_name(unit.cell)} {unit.temperature}"] = sum(
                group_results[index]["point_seconds"].get((unit.temperature, mv), 0.0)
                for index in set(used.values()) for mv in unit.supplies_mv)
        tables[position] = result
    return tables


def passing_ranges(floor, played, misses_by_mv):
    """Valid (low, high) ranges: every fitted supply played, and every interval whose middle passed,
    unless a fitted supply at either end of it was played and missed."""
    spans = []
    for low, middle, high in intervals(fitted(floor)):
        if middle in played and not any(misses_by_mv.get(mv) for mv in (low, middle, high)):
            spans.append((low, high))
    for mv in played:
        if mv in fitted(floor) and not misses_by_mv.get(mv):
            spans.append((mv, mv))
    merged = []
    for low, high in sorted(spans):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(high, merged[-1][1]))
        else:
            merged.append((low, high))
    return merged


def run(cells, temperatures, played, jobs, cache, runs, folder, command, commit, date, root=".", two_voltage=False,
        pending="signoff/pending", glitches=None, sides=False):
    """played maps each cell to its supplies at each temperature (None: every never-fitted supply above
    its floor); glitches maps a temperature to the supplies whose glitch cases play (None: every played
    supply); sides plays each model against the cell in its arc's other side states as well, for the report."""
    setup = setup_for(cache, root)
    kit = Kit(KIT)
    folder = Path(folder)
    reference_temperature = 25

    # a garbled glitch.json of an earlier run fails now, not after every unit has played
    if (folder / "glitch.json").is_file():
        read_fractions(folder / "glitch.json")
    runs = Path(runs) / "csm"

    screens = []
    for cell in cells:
        for temperature in temperatures:
            if played is not None and not played[cell].get(temperature):
                continue
            reference = temperature == reference_temperature and not any(unit.reference for unit in screens)
            screens.append(sweep.FloorUnit(setup, cell, temperature, None if played is None else
                                           tuple(played[cell][temperature]), reference))
    if not any(unit.reference for unit in screens):
        screens.append(sweep.FloorUnit(setup, sweep.SCALE_CELL, reference_temperature, (), reference=True))
    print(f"etacurve csm: {len(screens)} screen units on {jobs} workers", file=sys.stderr)
    floors = run_units(sweep.screen_and_scale, screens, jobs, runs)
    failed = [(unit, result) for unit, result in zip(screens, floors) if isinstance(result, Exception)]
    if failed:
        raise CsmError(f"{failed[0][0]} failed: {failed[0][1]}")
    reference_unit = next(result for unit, result in zip(screens, floors) if unit.reference)
    if NOMINAL_MV not in reference_unit["scales"]:
        raise CsmError(f"no slew at the nominal supply: {reference_unit['left_out'].get(NOMINAL_MV)}")
    reference = reference_unit["scales"][NOMINAL_MV]

    # a supply below a cell's floor is a fact of the kit and is listed; any other supply left out fails the run
    left_out, below_floor = [], []
    fits, plans = [], []
    for unit, result in zip(screens, floors):
        if unit.cell not in cells or unit.temperature not in temperatures:
            continue
        for mv, reason in sorted(result["below_floor"].items()):
            below_floor.append({"cell": unit.cell, "temperature": unit.temperature, "mv": mv, "reason": reason})
        for mv, reason in sorted(result["left_out"].items()):
            left_out.append({"cell": unit.cell, "temperature": unit.temperature, "mv": mv, "reason": reason})
            print(f"etacurve csm: {unit.cell} at {unit.temperature} C and {mv / 1000:g} V left out, {reason}",
                  file=sys.stderr)
        if result["floor_mv"] is None or not result["played_mv"]:
            continue
        floor = result["floor_mv"]
        for mv in result["played_mv"]:
            playable(mv, floor)
        needed = fitted(floor) if played is None else sorted({mv for played_mv in result["played_mv"]
                                                              for mv in around(played_mv, floor)})
        for fit_unit in sweep.fit_units(setup, unit.cell, unit.temperature, tuple(needed), two_voltage):
            fits.append(fit_unit)
            plans.append(result)
    for item in below_floor:
        print(f"etacurve csm: {item['cell']} at {item['temperature']} C and {item['mv'] / 1000:g} V is "
              f"{item['reason']}", file=sys.stderr)
    # the output stages take longest, so they start first, and each device group is a short unit of its own
    order = sorted(range(len(fits)), key=lambda index: fits[index].stage != "output")
    fits, plans = [fits[index] for index in order], [plans[index] for index in order]
    groups, group_plans = group_units(fits, kit)
    swept = [unit for unit in fits if not unit.states]
    print(f"etacurve csm: {len(swept)} fit units and {len(groups)} device groups on {jobs} workers", file=sys.stderr)
    results = run_units(fit_any, swept + groups, jobs, runs)
    swept_results = iter(results[:len(swept)])
    tables = [None if unit.states else next(swept_results) for unit in fits]
    failed = [(unit, result) for unit, result in zip(fits, tables) if isinstance(result, Exception)]
    if failed:
        raise CsmError(f"{failed[0][0]} failed: {failed[0][1]}")
    tables = device_results(fits, tables, group_plans, results[len(swept):], groups)
    fit_seconds = {str(unit): result.get("unit_seconds") for unit, result in zip(swept + groups, results)}
    fits, plans, tables = joined_stages(fits, plans, tables)

    # only this run's cells and temperatures are rebuilt; other cells' models and scales stay
    for temperature in temperatures:
        for cell in cells:
            for stale in model_folder(folder, temperature).glob(f"{cell}__*"):
                stale.unlink()
            for stale in (folder / "playback").glob(f"{cell}__{temperature_name(temperature)}_*"):
                stale.unlink()
        if set(CHAIN) & set(cells):
            for stale in (folder / "playback").glob(f"chains__{temperature_name(temperature)}_*"):
                stale.unlink()
    ranges_path = folder / "ranges.json"
    scales = read_ranges(ranges_path)["scales"] if ranges_path.is_file() else {}
    for cell in cells:
        for temperature in temperatures:
            scales.get(cell, {}).pop(str(temperature), None)
    play_units = []
    for unit, plan, result in zip(fits, plans, tables):
        view = sweep.cell_view(kit, unit.cell)
        for arc, per_supply in result["tables"].items():
            valid = [(low, high) for low, high in passing_ranges(plan["floor_mv"], plan["played_mv"], {})
                     if low in per_supply]
            write_model(model_folder(folder, unit.temperature), unit.cell, view["ports"], arc, unit.temperature,
                        per_supply, valid, result.get("internal", {}).get(arc), result.get("states", {}).get(arc))
        states = sweep.arc_states(kit, unit.cell)
        for mv in plan["played_mv"]:
            scale = round_significant(plan["scales"][mv] / reference)
            scales.setdefault(unit.cell, {}).setdefault(str(unit.temperature), {})[str(mv)] = scale
            ranges = ranges_for(view, scale, setup, unit.cell, unit.temperature, mv)
            for arc in result["tables"]:
                key = model_key(arc.related_pin, arc.side)
                kinds = ["edges"]
                if glitches is None or mv in glitches.get(unit.temperature, ()):
                    kinds.append("glitch")
                if sides and other_sides(states, arc.related_pin, arc.timing_sense, dict(arc.side)):
                    kinds.append("sides")
                for kind in kinds:
                    play_units.append(PlayUnit(setup, unit.cell, unit.temperature, mv, str(folder.resolve()), key,
                                               ranges, kind=kind))
    folder.mkdir(parents=True, exist_ok=True)
    ranges_path.write_text(json.dumps({"reference_transition": reference, "scales": scales}, indent=1) + "\n")

    # the longest kinds go first, so that no long unit starts last while the other workers stand idle
    play_units.sort(key=lambda unit: ("glitch", "sides", "edges").index(unit.kind))
    # the zero-crossing searches start after the glitch units and before every edges unit, so that the
    # edges units mostly find them in the cache
    searches = crossing_units(play_units, setup, folder)
    glitches = sum(unit.kind == "glitch" for unit in play_units)
    print(f"etacurve csm: {len(searches)} zero-crossing units and {len(play_units)} playback units on {jobs} workers",
          file=sys.stderr)
    results = run_units(search_or_play, play_units[:glitches] + searches + play_units[glitches:], jobs, runs)
    searched = results[glitches:glitches + len(searches)]
    played_results = results[:glitches] + results[glitches + len(searches):]
    crossing_seconds = searched_seconds(searches, searched)
    records, misses = collect(play_units, played_results, folder)
    write_fractions(folder, [{**result, "cell": unit.cell, "temperature": unit.temperature, "mv": unit.mv}
                             for unit, result in zip(play_units, played_results)
                             if unit.kind == "glitch" and not isinstance(result, Exception)], cells, temperatures)
    emit_delivered(fits, plans, tables, misses, folder, kit)

    chain_units = chains_for(fits, plans, scales, setup, folder, kit)
    print(f"etacurve csm: {len(chain_units)} chain units on {jobs} workers", file=sys.stderr)
    chain_results = run_units(play_chain, chain_units, jobs, runs)
    chain_records = collect_chains(chain_units, chain_results, misses, folder)
    cuts = emit_delivered(fits, plans, tables, misses, folder, kit)

    screen_seconds = {str(unit): result.get("unit_seconds") for unit, result in zip(screens, floors)}
    status = finish(records, chain_records, cuts, play_units, fits, plans, tables, folder, command, commit, date,
                    pending, screen_seconds, left_out, below_floor, fit_seconds, crossing_seconds)
    if left_out or not play_units:
        print(f"etacurve csm: {len(left_out)} requested supplies left out and {len(play_units)} playback units",
              file=sys.stderr)
        return 1
    return status


def judged(kind, rows):
    """The figures of one unit's rows (edges, glitch, sides or chain) and whether they miss a bound: the
    specification's in delay, slew or glitch figures, and for a model with states the states check's. The
    other side states' rows are reported and judge nothing."""
    if kind == "glitch":
        figures = glitch.summary(rows)
        worst = max(figures[name] for name in figures if name.endswith("_error_pct"))
        return figures, worst > 100 * bound.SHARE
    figures = playback.summary(rows)
    worst = max(figures["delay_error_pct"], figures["slew_error_pct"])
    states = figures.get("state_error_pct", 0.0) > 100 * playback.STATE_SHARE
    return figures, kind != "sides" and (worst > 100 * bound.SHARE or states)


def collect(play_units, played_results, folder):
    """Records of every playback unit and the misses by model and supply, with each supply's CSV and
    histogram written. A unit that fails is a miss, never given a figure."""
    misses, records, rows_by_file = {}, [], {}
    for unit, result in zip(play_units, played_results):
        key = (unit.cell, unit.temperature, unit.model)
        record = {"cell": unit.cell, "temperature": unit.temperature, "mv": unit.mv, "model": unit.model,
                  "kind": unit.kind}
        if isinstance(result, Exception):
            print(f"etacurve csm: {unit} failed: {result}", file=sys.stderr)
            records.append({**record, "missed": unit.kind != "sides", "failed": str(result)})
            if unit.kind != "sides":
                misses.setdefault(key, {})[unit.mv] = True
            continue
        figures, missed = judged(unit.kind, result["rows"])
        suffix = {"edges": "", "glitch": "_glitch", "sides": "_sides"}[unit.kind]
        name = f"{unit.cell}__{temperature_name(unit.temperature)}_{supply_name(unit.mv)}{suffix}"
        rows_by_file.setdefault(name, []).extend(result["rows"])
        if unit.kind != "sides":
            misses.setdefault(key, {})[unit.mv] = misses.get(key, {}).get(unit.mv, False) or missed
        if unit.kind == "sides":
            record["by_side"] = {side: {figure: playback.summary([row for row in result["rows"]
                                                                  if row["cell_side"] == side])[figure]
                                        for figure in ("delay_error_pct", "slew_error_pct")}
                                 for side in sorted({row["cell_side"] for row in result["rows"]})}
        records.append({**record, "missed": missed, "unit_seconds": result.get("unit_seconds"),
                        **{name: value for name, value in figures.items() if not name.startswith("worst_")}})
    for name, rows in sorted(rows_by_file.items()):
        playback.write_csv(rows, folder / "playback" / f"{name}.csv")
        if not name.endswith(("_glitch", "_sides")):
            cell, rest = name.rsplit("__", 1)
            playback.write_histogram(rows, folder / "playback" / f"{name}.png", f"{cell} at {rest.replace('_', ', ')}")
    return records, misses


def chains_for(fits, plans, scales, setup, folder, kit):
    """A chain unit for each model of the chain's last cell at each supply both cells played."""
    first, last = CHAIN
    played = {}
    for unit, plan in zip(fits, plans):
        played.setdefault((unit.cell, unit.temperature), set()).update(plan["played_mv"])
    units = []
    temperatures = sorted({temperature for _, temperature in played})
    for temperature in temperatures:
        both = sorted(played.get((first, temperature), set()) & played.get((last, temperature), set()))
        for mv in both:
            scale = scales[first][str(temperature)][str(mv)]
            first_ranges = ranges_for(sweep.cell_view(kit, first), scale, setup, first, temperature, mv)
            last_ranges = ranges_for(sweep.cell_view(kit, last), scale, setup, last, temperature, mv)
            first_arc = sweep.arc_states(kit, first)[0]
            for arc in sweep.arc_states(kit, last):
                stages = ((first, first_arc.related_pin, first_arc.side), (last, arc.related_pin, arc.side))
                units.append(ChainUnit(setup, temperature, mv, str(Path(folder).resolve()), stages,
                                       (first_ranges[first_arc.related_pin], last_ranges[arc.related_pin])))
    return units


def collect_chains(chain_units, chain_results, misses, folder):
    """Records of every chain. A chain that misses cuts its last model at that supply, since that model
    is the one driven by another; a chain whose model is not delivered is recorded as missing."""
    records, rows_by_file = [], {}
    for unit, result in zip(chain_units, chain_results):
        record = {"chain": unit.name, "temperature": unit.temperature, "mv": unit.mv}
        if isinstance(result, Exception):
            undelivered = isinstance(result, NotDelivered)
            print(f"etacurve csm: {unit} {'not played' if undelivered else 'failed'}: {result}", file=sys.stderr)
            records.append({**record, "missing": undelivered, "missed": not undelivered, "failed": str(result)})
            if not undelivered:
                cell, pin, side = unit.stages[-1]
                misses.setdefault((cell, unit.temperature, model_key(pin, side)), {})[unit.mv] = True
            continue
        figures, missed = judged("chain", result["rows"])
        if missed:
            cell, pin, side = unit.stages[-1]
            misses.setdefault((cell, unit.temperature, model_key(pin, side)), {})[unit.mv] = True
        rows_by_file.setdefault(f"chains__{temperature_name(unit.temperature)}_{supply_name(unit.mv)}", []).extend(
            result["rows"])
        records.append({**record, "missing": False, "missed": missed, "unit_seconds": result.get("unit_seconds"),
                        **{name: figures[name] for name in ("delay_error_pct", "slew_error_pct", "points")}})
    for name, rows in sorted(rows_by_file.items()):
        playback.write_csv(rows, folder / "playback" / f"{name}.csv")
    return records


def emit_delivered(fits, plans, tables, misses, folder, kit):
    """Write each model again over the supply ranges that passed, and return the cuts."""
    cuts = []
    for unit, plan, result in zip(fits, plans, tables):
        view = sweep.cell_view(kit, unit.cell)
        for arc, per_supply in result["tables"].items():
            missed = misses.get((unit.cell, unit.temperature, model_key(arc.related_pin, arc.side)), {})
            valid = [(low, high) for low, high in passing_ranges(plan["floor_mv"], plan["played_mv"], missed)
                     if low in per_supply]
            path = model_folder(folder, unit.temperature) / f"{arc.model_name(unit.cell)}.sp"
            cuts += [{"model": arc.model_name(unit.cell), "temperature": unit.temperature, "mv": mv}
                     for mv, was_missed in sorted(missed.items()) if was_missed]
            for stale in path.parent.glob(f"{arc.model_name(unit.cell)}.*"):
                stale.unlink()
            if valid:
                write_model(path.parent, unit.cell, view["ports"], arc, unit.temperature, per_supply, valid,
                            result.get("internal", {}).get(arc), result.get("states", {}).get(arc))
    return cuts


def finish(records, chain_records, cuts, play_units, fits, plans, tables, folder, command, commit, date,
           pending="signoff/pending", screen_seconds=None, left_out=(), below_floor=(), fit_seconds=None,
           crossing_seconds=None):
    """Write the summary and check that the pending list names every cut and no stale one."""
    summary = {"command": command, "commit": commit, "date": date,
               "floors": {f"{plan['cell']} {plan['temperature']}": plan["floor_mv"] for plan in plans},
               "states": {arc.model_name(unit.cell): states.text() for unit, result in zip(fits, tables)
                          for arc, states in result.get("states", {}).items()},
               "device_seconds": {model: seconds for result in tables
                                  for model, seconds in result.get("device_seconds", {}).items()},
               "seconds": fit_seconds if fit_seconds is not None else
               {str(unit): result.get("unit_seconds") for unit, result in zip(fits, tables)},
               "three_voltage": [{"model": model, "temperature": unit.temperature, **cost}
                                 for unit, result in zip(fits, tables)
                                 for model, cost in sorted(result.get("three_voltage", {}).items())],
               "screen_seconds": screen_seconds, "crossing_seconds": crossing_seconds or {},
               "records": records, "chains": chain_records, "cuts": cuts, "left_out": list(left_out),
               "below_floor": list(below_floor)}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    for cut in cuts:
        print(f"etacurve csm: cut {cut['model']} at {cut['temperature']} C around {cut['mv'] / 1000:g} V",
              file=sys.stderr)
    missing, stale = unlisted(cuts, {(unit.cell, unit.temperature, unit.mv) for unit in play_units},
                              Path(pending).read_text() if Path(pending).is_file() else "")
    for row in missing:
        print(f"etacurve csm: {pending} lacks the row {row}", file=sys.stderr)
    for row in stale:
        print(f"etacurve csm: {pending} holds {row}, which this run did not cut", file=sys.stderr)
    return 1 if missing or stale else 0
