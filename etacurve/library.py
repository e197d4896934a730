"""etacurve lib and grid: slew scales, cell sweeps and one Liberty file per corner."""

import json
import sys
import tomllib
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

from . import grid, liberty, nldm
from .config import ConfigError, load
from .corners import Corner, CornerError, millivolts, nominal_corner, slew_scale
from .kit import Kit
from .spice.pool import run_units

KIT = "sky130A"
SECTION = "tt"

SUMMARY_KEYS = ("screen", "failures", "pin_capacitance", "runs", "load_seconds", "run_seconds", "analysis_seconds",
                "timepoints", "unit_seconds")

# Cells taken through the method so far. The configuration's other cells stand in signoff/pending.
METHOD_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor3_1")

WITHHELD_FILE = Path(__file__).with_name("withheld.toml")


class WithheldError(RuntimeError):
    pass


def load_withheld(path=WITHHELD_FILE):
    """Arcs left out of the written Liberty by corner and cell, each as (related pin, output) with its reason."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WithheldError(f"{path}: {error}") from None
    withheld = {}
    for entry in data.get("arc", []):
        fields = ("cell", "corner", "related_pin", "output", "reason")
        if not isinstance(entry, dict) or set(entry) != set(fields) or not all(
                isinstance(entry[field], str) and entry[field] for field in fields):
            raise WithheldError(f"{path}: each [[arc]] holds {', '.join(fields)} as text, not {entry}")
        arcs = withheld.setdefault(entry["corner"], {}).setdefault(entry["cell"], {})
        key = (entry["related_pin"], entry["output"])
        if key in arcs:
            raise WithheldError(f"{path}: {entry['cell']} {key[0]} to {key[1]} at {entry['corner']} stands twice")
        arcs[key] = entry["reason"]
    return withheld


def withheld_key(cell, corner, related_pin, output):
    """The signoff/pending key of a withheld arc."""
    return f"withheld:{cell}/{corner}/{related_pin}-{output}"


def by_configuration(configs, corners, cells=None):
    """Each configuration with the requested corners and cells that it holds, as comma-separated names or
    None for all of its own; a requested corner or cell that no configuration holds is an error."""
    projects = [(config, load(config)) for config in configs]
    wanted_corners = selected(corners, []) if corners else None
    wanted_cells = selected(cells, []) if cells else None
    for wanted, held, kind in ((wanted_corners, {corner.name for _, project in projects for corner in project.corners},
                                "corner"),
                               (wanted_cells, {cell for _, project in projects for cell in project.cells}, "cell")):
        missing = [name for name in wanted or [] if name not in held]
        if missing:
            raise ConfigError(f"no configuration among {', '.join(map(str, configs))} holds the {kind} "
                              f"{', '.join(missing)}")
    triples = []
    for config, project in projects:
        own_corners = [corner.name for corner in project.corners if wanted_corners is None
                       or corner.name in wanted_corners]
        own_cells = [cell for cell in project.cells if wanted_cells is None or cell in wanted_cells]
        if own_corners and own_cells:
            triples.append((config, None if wanted_corners is None else ",".join(own_corners),
                            None if wanted_cells is None else ",".join(own_cells)))
    return triples


def selected(names, default):
    if not names:
        return list(default)
    return [name.strip() for name in names.split(",") if name.strip()]


@dataclass
class Plan:
    project: object
    kit: Kit
    header: object
    kit_cells: dict
    setup: nldm.Setup
    corners: list
    cells: list
    jobs: int
    runs: str


def prepare(config, corners, cells, cache, jobs, runs):
    project = load(config)
    try:
        corner_list = [Corner.parse(name) for name in selected(corners, [c.name for c in project.corners])]
    except CornerError as error:
        raise ConfigError(str(error)) from None
    cell_list = selected(cells, [cell for cell in project.cells if cell in METHOD_CELLS])
    unknown = [cell for cell in cell_list if cell not in project.cells]
    if unknown:
        raise ConfigError(f"cells not in {config}: {', '.join(unknown)}")

    kit = Kit(KIT)
    header, kit_cells = kit.liberty_structure(project.cells)
    setup = nldm.Setup(
        kit=KIT,
        pdk_root=str(kit.root.parent),
        section=SECTION,
        options=project.options,
        cache=str(Path(cache).resolve()),
        thresholds=header.thresholds(),
        time_unit=header.time_unit,
        capacitance_unit=header.capacitance_unit,
    )
    return Plan(project, kit, header, kit_cells, setup, corner_list, cell_list, jobs, runs)


def measure_scales(plan):
    """Slew scale of every corner that has one, and the reason for each that has none."""
    nominal = nominal_corner(millivolts(f"{plan.header.nominal_voltage:.4f}"))
    corners = sorted(set(plan.corners) | {nominal})
    print(f"etacurve: slew scale at {len(corners)} corners", file=sys.stderr)
    results = dict(zip(corners, run_units(
        nldm.measure_scale_transition,
        [nldm.Unit(plan.setup, corner, nldm.SCALE_CELL) for corner in corners],
        plan.jobs, plan.runs, describe=lambda unit: f"slew scale {unit.corner.name}")))
    if isinstance(results[nominal], Exception):
        raise nldm.CharacterisationError(f"no slew at the nominal corner: {results[nominal]}")

    scales, skipped = {}, {}
    for corner in plan.corners:
        if isinstance(results[corner], Exception):
            skipped[corner] = f"slew scale not measured: {results[corner]}"
        else:
            scales[corner] = slew_scale(results[corner]["transition"], results[nominal]["transition"])
    return scales, skipped, results


def units_for(plan, scales, points):
    """Every cell at every corner with a slew scale, with the points refinement added to its index."""
    units = []
    for corner in plan.corners:
        if corner not in scales:
            continue
        for cell in plan.cells:
            added = points.get((cell, corner.name), grid.Points())
            units.append(nldm.Unit(plan.setup, corner, cell, scale=scales[corner],
                                   extra_transitions=added.transitions, extra_loads=added.loads))
    return units


def screen_summary(screen):
    failing = []
    for state in screen["states"]:
        for pin, level in state["outputs"].items():
            if not level["passed"]:
                inputs = " ".join(f"{name}={value}" for name, value in state["inputs"].items())
                failing.append(f"{pin} at {inputs} is {level['share']:.1%} of the rail, expected {level['expected']}")
    return "fails the functional screen: " + "; ".join(failing)


def left_out_reason(result):
    """Why a measured cell stays out of the Liberty, or None when it goes in."""
    if isinstance(result, Exception):
        return f"characterisation failed: {result}"
    if not result["screen"]["passed"]:
        return screen_summary(result["screen"])
    if result["failures"]:
        # one missing arc would let STA skip real paths through the cell, so the whole cell stays out
        return "arc left out, so the cell is too: " + "; ".join(
            f"{failure['arc']}: {failure['reason']}" for failure in result["failures"])
    return None


def expected_cost(kit, unit):
    """A rank of a unit's run time: its transistors times its added transition points and loads."""
    return len(kit.devices(unit.cell)) * (1 + len(unit.extra_transitions)) * (1 + len(unit.extra_loads))


def build(selections, jobs, output, cache, runs):
    """Every configuration's cells in one pool, the longest units first, so that a core never waits alone on
    one long unit of the configuration before the next; selections holds (config, corners, cells)."""
    points = grid.load()
    withheld = load_withheld()
    planned = []
    for config, corners, cells in selections:
        plan = prepare(config, corners, cells, cache, jobs, runs)
        scales, skipped, scale_runs = measure_scales(plan)
        units = [unit for unit in units_for(plan, scales, points)
                 if not points.get((unit.cell, unit.corner.name), grid.Points()).left_out]
        planned.append((plan, scales, skipped, scale_runs, units))
    everything = [(plan.kit, unit) for plan, *_, units in planned for unit in units]
    order = sorted(range(len(everything)), key=lambda index: -expected_cost(*everything[index]))
    print(f"etacurve lib: {len(everything)} cell-corner units on {jobs} workers", file=sys.stderr)
    ordered = run_units(nldm.characterise, [everything[index][1] for index in order], jobs, runs)
    results = [None] * len(everything)
    for index, result in zip(order, ordered):
        results[index] = result

    status = 0
    for plan, scales, skipped, scale_runs, units in planned:
        own, results = results[:len(units)], results[len(units):]
        status = max(status, write_corners(plan, scales, skipped, scale_runs, units, own, output, points, withheld))
    return status


def write_corners(plan, scales, skipped, scale_runs, units, results, output, points, withheld):
    share = nldm.ramp_share(plan.setup.thresholds)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    crashed = False
    for corner in plan.corners:
        name = f"etacurve__{corner.name}"
        for stale in (output / f"{name}.lib", output / f"{name}.json"):
            stale.unlink(missing_ok=True)
        if corner in skipped:
            print(f"etacurve lib: {corner.name} left out, {skipped[corner]}", file=sys.stderr)
            (output / f"{name}.json").write_text(json.dumps(
                {"corner": corner.name, "left_out": skipped[corner]}, indent=1) + "\n")
            continue

        measured, left_out, summary = [], {}, {}
        for unit, result in zip(units, results):
            if unit.corner != corner:
                continue
            crashed |= isinstance(result, Exception) and not isinstance(result, nldm.CharacterisationError)
            reason = left_out_reason(result)
            if reason is None:
                measured.append(result)
            else:
                left_out[unit.cell] = reason
            summary[unit.cell] = {"left_out": reason}
            if not isinstance(result, Exception):
                summary[unit.cell].update({key: result[key] for key in SUMMARY_KEYS if key in result})
        for cell in plan.project.cells:
            refined = points.get((cell, corner.name), grid.Points())
            if cell not in plan.cells:
                left_out[cell] = "not characterised in this run"
                summary[cell] = {"left_out": left_out[cell]}
            elif refined.left_out:
                left_out[cell] = refined.left_out
                summary[cell] = {"left_out": refined.left_out}

        own_withheld = withheld.get(corner.name, {})
        text, unwritten = liberty.write(plan.header, plan.kit_cells, corner, scales[corner], plan.kit.library,
                                        share, measured, left_out, own_withheld)
        crashed |= bool(unwritten)
        left_out.update(unwritten)
        measured = [result for result in measured if result["cell"] not in unwritten]
        for cell, reason in left_out.items():
            if cell in plan.cells:
                summary[cell]["left_out"] = reason
                print(f"etacurve lib: {corner.name} {cell} left out, {reason}", file=sys.stderr)
        for result in measured:
            arcs = own_withheld.get(result["cell"], {})
            if arcs:
                summary[result["cell"]]["withheld"] = {f"{pin}-{output}": reason
                                                       for (pin, output), reason in sorted(arcs.items())}
        (output / f"{name}.lib").write_text(text)
        scale_run = {key: scale_runs[corner][key] for key in ("transition",) + SUMMARY_KEYS
                     if key in scale_runs[corner]}
        (output / f"{name}.json").write_text(json.dumps(
            {"corner": corner.name, "scale": scales[corner], "scale_run": scale_run, "cells": summary},
            indent=1) + "\n")
        print(f"etacurve lib: wrote {output / name}.lib with {len(measured)} cells, {len(left_out)} left out",
              file=sys.stderr)
    return 1 if crashed else 0


def refine(configs, corners, cells, jobs, cache, runs, rounds, cases, report, command, commit, date):
    """Refine the index of every cell and corner of the configurations from the points the grid file
    already adds to the kit's own, for a fixed number of rounds, the last of which only checks; then
    rewrite the grid file and its report. A point once added stays, so a table that holds keeps its rows.
    Nothing is written before the last round, so a run that stops early leaves the file as it was."""
    fixed = grid.load_cases(cases)
    points = grid.load()
    units, names = [], []
    for config, own_corners, own_cells in by_configuration(configs, corners, cells):
        plan = prepare(config, own_corners, own_cells, cache, jobs, runs)
        scales, skipped, _ = measure_scales(plan)
        for corner, reason in skipped.items():
            raise nldm.CharacterisationError(f"{corner.name} cannot be refined, {reason}")
        units += units_for(plan, scales, {})
        names += [corner.name for corner in plan.corners]
    points.update(grid.seeded(points, [(unit.cell, unit.corner.name) for unit in units]))

    for round_number in range(1, rounds + 1):
        units = [replace(unit, extra_transitions=points[unit.cell, unit.corner.name].transitions,
                         extra_loads=points[unit.cell, unit.corner.name].loads) for unit in units]
        results = run_units(partial(grid.check_unit, cases=fixed), units, jobs, runs)
        failed = [result for result in results if isinstance(result, Exception)]
        if failed:
            raise nldm.CharacterisationError(f"between-points check failed: {failed[0]}")
        misses = sum(len(result["misses"]) for result in results)
        if round_number == rounds:
            print(f"etacurve grid: round {round_number}, {misses} misses", file=sys.stderr)
            break
        added = 0
        for result in results:
            key = result["cell"], result["corner"]
            entry, _ = grid.splits(points[key], result["misses"])
            added += len(entry.transitions) + len(entry.loads) - len(points[key].transitions) - len(points[key].loads)
            points[key] = entry
        print(f"etacurve grid: round {round_number}, {misses} misses, {added} points added", file=sys.stderr)
        if not added:
            break

    for result in results:
        key = result["cell"], result["corner"]
        points[key] = replace(points[key], left_out=grid.left_out_reason(result["misses"]))
        if points[key].left_out:
            print(f"etacurve grid: {result['cell']} {result['corner']} left out, {points[key].left_out}",
                  file=sys.stderr)
    grid.save(points)
    grid.write_report(results, points, names, command, commit, date, report)
    return 0
