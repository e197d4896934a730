"""etacurve csm: fit, emit and play back the current-source models, and cut what misses."""

import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import grid, nldm
from ..config import read as read_config
from ..corners import GRID_PROCESS, Corner, round_significant
from ..kit import Kit
from ..spice.pool import run_units
from . import emit, playback, sweep
from .supplies import NOMINAL_MV, around, fitted, intervals, name as supply_name, playable, temperature_name

KIT = "sky130A"
SECTION = "tt"
CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor3_1")
# The CI sample plays 0.30 and 0.90 V at 25 C with 0.875 V, the never-fitted supply below 0.90 V,
# and one never-fitted supply above both cells' floors at each other temperature.
CI_PLAYED = {25: (300, 875, 900), -40: (425,), 125: (260,)}


class CsmError(RuntimeError):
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

    def __str__(self):
        return f"playback {self.cell} {self.model} at {self.temperature} C and {self.mv / 1000:g} V"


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


def playback_header(setup, kit, temperature):
    return f".lib {kit.models_path} {setup.section}\n.option {setup.options}\n.temp {temperature}"


def model_folder(folder, temperature):
    return Path(folder) / temperature_name(temperature)


def models_in(folder, cell, temperature):
    found = sorted(model_folder(folder, temperature).glob(f"{cell}__*.sp"))
    return {model_key(model.related_pin, model.side.items()): model for model in (emit.load(path) for path in found)}


def play_model(cell, view, model, mv, temperature, ranges, setup, header, netlist, reference):
    """Every point of one model at one supply in a deck of its own; returns the rows."""
    bench = playback.Playback(
        cell, view["ports"], view["inputs"], view["output"], view["function"], {model_key(model.related_pin, model.side.items()): model},
        mv / 1000, temperature, dict(setup.thresholds), header, netlist, setup.cache,
        playback.digest([model], reference))
    try:
        points = playback.points_for(bench, {model_key(model.related_pin, model.side.items()): ranges[model.related_pin]}, temperature, mv)
        return playback.play_all(bench, points)
    finally:
        bench.close()


def play(unit):
    """Our own playback of one model at one supply, from the kit's netlist and models."""
    kit = Kit(unit.setup.kit, unit.setup.pdk_root)
    view = sweep.cell_view(kit, unit.cell)
    model = models_in(unit.folder, unit.cell, unit.temperature)[unit.model]
    if unit.header is None:
        header, netlist = playback_header(unit.setup, kit, unit.temperature), kit.netlist(unit.cell)
        reference = kit.model_digest(unit.setup.section)
    else:
        header, netlist = f".include {unit.header}", f".include {unit.netlist}"
        reference = Path(unit.header).read_text() + Path(unit.netlist).read_text()
    rows = play_model(unit.cell, view, model, unit.mv, unit.temperature, unit.ranges, unit.setup, header, netlist,
                      reference)
    return {"cell": unit.cell, "temperature": unit.temperature, "mv": unit.mv, "model": unit.model, "rows": rows}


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


def write_model(folder, cell, ports, arc, temperature, per_supply, valid, stack):
    if stack:
        return emit.emit_stack(folder, cell, ports, arc, temperature, per_supply, valid, stack)
    return emit.emit(folder, cell, ports, arc, temperature, per_supply, valid)


def passing_ranges(floor, played, misses_by_mv):
    """Valid (low, high) ranges: every fitted supply played, and every interval whose middle passed."""
    spans = []
    for low, middle, high in intervals(fitted(floor)):
        if middle in played and not misses_by_mv.get(middle):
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
        pending="signoff/pending"):
    setup = setup_for(cache, root)
    kit = Kit(KIT)
    folder = Path(folder)
    reference_temperature = 25
    runs = Path(runs) / "csm"

    screens = []
    for cell in cells:
        for temperature in temperatures:
            reference = temperature == reference_temperature and not any(unit.reference for unit in screens)
            screens.append(sweep.FloorUnit(setup, cell, temperature, None if played is None else
                                           tuple(played[temperature]), reference))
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

    left_out = []
    fits, plans = [], []
    for unit, result in zip(screens, floors):
        if unit.cell not in cells or unit.temperature not in temperatures:
            continue
        for mv, reason in sorted(result["left_out"].items()):
            left_out.append({"cell": unit.cell, "temperature": unit.temperature, "mv": mv, "reason": reason})
            print(f"etacurve csm: {unit.cell} at {unit.temperature} C and {mv / 1000:g} V left out, {reason}",
                  file=sys.stderr)
        if result["floor_mv"] is None:
            continue
        floor = result["floor_mv"]
        for mv in result["played_mv"]:
            playable(mv, floor)
        needed = fitted(floor) if played is None else sorted({mv for played_mv in result["played_mv"]
                                                              for mv in around(played_mv, floor)})
        for fit_unit in sweep.fit_units(setup, unit.cell, unit.temperature, tuple(needed), two_voltage) if needed \
                else ():
            fits.append(fit_unit)
            plans.append(result)
    print(f"etacurve csm: {len(fits)} fit units on {jobs} workers", file=sys.stderr)
    tables = run_units(sweep.fit, fits, jobs, runs)
    failed = [(unit, result) for unit, result in zip(fits, tables) if isinstance(result, Exception)]
    if failed:
        raise CsmError(f"{failed[0][0]} failed: {failed[0][1]}")

    # only this run's cells and temperatures are rebuilt; other cells' models and scales stay
    for temperature in temperatures:
        for cell in cells:
            for stale in model_folder(folder, temperature).glob(f"{cell}__*"):
                stale.unlink()
            for stale in (folder / "playback").glob(f"{cell}__{temperature_name(temperature)}_*"):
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
                        per_supply, valid, result["stack"])
        for mv in plan["played_mv"]:
            scale = round_significant(plan["scales"][mv] / reference)
            scales.setdefault(unit.cell, {}).setdefault(str(unit.temperature), {})[str(mv)] = scale
            for arc in result["tables"]:
                play_units.append(PlayUnit(setup, unit.cell, unit.temperature, mv, str(folder.resolve()),
                                           model_key(arc.related_pin, arc.side), ranges_for(view, scale, setup, unit.cell,
                                                                      unit.temperature, mv)))
    folder.mkdir(parents=True, exist_ok=True)
    ranges_path.write_text(json.dumps({"reference_transition": reference, "scales": scales}, indent=1) + "\n")

    print(f"etacurve csm: {len(play_units)} playback units on {jobs} workers", file=sys.stderr)
    played_results = run_units(play, play_units, jobs, runs)
    screen_seconds = {str(unit): result.get("unit_seconds") for unit, result in zip(screens, floors)}
    status = finish(play_units, played_results, fits, plans, tables, folder, kit, command, commit, date, pending,
                    screen_seconds, left_out)
    if left_out or not play_units:
        print(f"etacurve csm: {len(left_out)} requested supplies left out and {len(play_units)} playback units",
              file=sys.stderr)
        return 1
    return status


def finish(play_units, played_results, fits, plans, tables, folder, kit, command, commit, date,
           pending="signoff/pending", screen_seconds=None, left_out=()):
    """Write each supply's CSV and histogram, cut what missed or failed, and re-emit the models with what
    passed. A model whose playback fails at a supply is cut there, never given a figure."""
    misses, records, rows_by_supply = {}, [], {}
    for unit, result in zip(play_units, played_results):
        key = (unit.cell, unit.temperature, unit.model)
        if isinstance(result, Exception):
            print(f"etacurve csm: {unit} failed: {result}", file=sys.stderr)
            records.append({"cell": unit.cell, "temperature": unit.temperature, "mv": unit.mv, "model": unit.model,
                            "missed": True, "failed": str(result)})
            misses.setdefault(key, {})[unit.mv] = True
            continue
        rows_by_supply.setdefault((unit.cell, unit.temperature, unit.mv), []).extend(result["rows"])
        figures = playback.summary(result["rows"])
        missed = max(figures["delay_error_pct"], figures["slew_error_pct"]) > 100 * playback.BOUND_SHARE
        misses.setdefault(key, {})[unit.mv] = missed
        records.append({"cell": unit.cell, "temperature": unit.temperature, "mv": unit.mv, "model": unit.model,
                        "missed": missed, "unit_seconds": result.get("unit_seconds"),
                        **{name: figures[name] for name in
                           ("delay_error_pct", "slew_error_pct", "points", "zero_class_points")}})
    for (cell, temperature, mv), rows in sorted(rows_by_supply.items()):
        name = f"{cell}__{temperature_name(temperature)}_{supply_name(mv)}"
        playback.write_csv(rows, folder / "playback" / f"{name}.csv")
        playback.write_histogram(rows, folder / "playback" / f"{name}.png",
                                 f"{cell} at {temperature} C, {mv / 1000:g} V")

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
                            result["stack"])
    summary = {"command": command, "commit": commit, "date": date,
               "floors": {f"{plan['cell']} {plan['temperature']}": plan["floor_mv"] for plan in plans},
               "stack": {unit.cell: result["stack"] for unit, result in zip(fits, tables) if result["stack"]},
               "seconds": {str(unit): result.get("unit_seconds") for unit, result in zip(fits, tables)},
               "screen_seconds": screen_seconds,
               "records": records, "cuts": cuts, "left_out": list(left_out)}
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
