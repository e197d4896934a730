"""etacurve lib and grid: slew scales, cell sweeps and one Liberty file per corner."""

import json
import sys
from dataclasses import dataclass
from pathlib import Path

from . import grid, liberty, nldm
from .config import ConfigError, load
from .corners import Corner, CornerError, millivolts, nominal_corner, slew_scale
from .kit import Kit
from .spice.pool import run_units

KIT = "sky130A"
SECTION = "tt"

SUMMARY_KEYS = ("screen", "failures", "pin_capacitance", "runs", "load_seconds", "run_seconds", "unit_seconds")

# Cells taken through the method so far. The configuration's other cells stand in signoff/pending.
METHOD_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor3_1")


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
    return [nldm.Unit(plan.setup, corner, cell, scale=scales[corner],
                      extra_transitions=points.get((cell, corner.name), ()))
            for corner in plan.corners if corner in scales for cell in plan.cells]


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


def build(config, corners, cells, jobs, output, cache, runs):
    plan = prepare(config, corners, cells, cache, jobs, runs)
    scales, skipped, scale_runs = measure_scales(plan)
    units = units_for(plan, scales, grid.load())
    print(f"etacurve lib: {len(units)} cell-corner units on {jobs} workers", file=sys.stderr)
    results = run_units(nldm.characterise, units, jobs, runs)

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
            if cell not in plan.cells:
                left_out[cell] = "not characterised in this run"
                summary[cell] = {"left_out": left_out[cell]}

        text, unwritten = liberty.write(plan.header, plan.kit_cells, corner, scales[corner], plan.kit.library,
                                        share, measured, left_out)
        crashed |= bool(unwritten)
        left_out.update(unwritten)
        measured = [result for result in measured if result["cell"] not in unwritten]
        for cell, reason in left_out.items():
            if cell in plan.cells:
                summary[cell]["left_out"] = reason
                print(f"etacurve lib: {corner.name} {cell} left out, {reason}", file=sys.stderr)
        (output / f"{name}.lib").write_text(text)
        scale_run = {key: scale_runs[corner][key] for key in ("transition", "runs", "unit_seconds")
                     if key in scale_runs[corner]}
        (output / f"{name}.json").write_text(json.dumps(
            {"corner": corner.name, "scale": scales[corner], "scale_run": scale_run, "cells": summary},
            indent=1) + "\n")
        print(f"etacurve lib: wrote {output / name}.lib with {len(measured)} cells, {len(left_out)} left out",
              file=sys.stderr)
    return 1 if crashed else 0


def refine(config, corners, cells, jobs, cache, runs, rounds, report, command, commit, date):
    """Add the midpoint of every transition interval where lookup misses; the last of the rounds only checks."""
    plan = prepare(config, corners, cells, cache, jobs, runs)
    scales, skipped, _ = measure_scales(plan)
    for corner, reason in skipped.items():
        print(f"etacurve grid: {corner.name} not checked, {reason}", file=sys.stderr)
    points = grid.load()
    remaining = []
    for round_number in range(1, rounds + 1):
        results = run_units(grid.check_midpoints, units_for(plan, scales, points), jobs, runs)
        failed = [result for result in results if isinstance(result, Exception)]
        if failed:
            raise nldm.CharacterisationError(f"midpoint check failed: {failed[0]}")
        remaining = [miss | {"cell": result["cell"], "corner": result["corner"]}
                     for result in results for miss in result["misses"]]
        if round_number == rounds:
            print(f"etacurve grid: round {round_number}, {len(remaining)} misses", file=sys.stderr)
            break
        added = 0
        for miss in remaining:
            key = miss["cell"], miss["corner"]
            if miss["split"] is not None and miss["split"] not in points.get(key, ()):
                points[key] = tuple(sorted(set(points.get(key, ())) | {miss["split"]}))
                added += 1
        print(f"etacurve grid: round {round_number}, {len(remaining)} misses, {added} points added", file=sys.stderr)
        if not added:
            break
        grid.save(points)
    for miss in remaining:
        print(f"etacurve grid: {miss['cell']} {miss['corner']} {miss['arc']} {miss['table']} between "
              f"{miss['low']:.4g} and {miss['high']:.4g} x scale at load {miss['load']:.4g}: "
              f"{miss['share']:.2f} of the bound", file=sys.stderr)
    grid.write_report(remaining, [corner.name for corner in plan.corners], command, commit, date, report)
    return 0
