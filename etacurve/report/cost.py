"""Run time of a characterisation run, and the CI and whole-grid times projected from it."""

import json
from pathlib import Path

import numpy as np

from ..arcs import ArcError, cell_arcs
from ..config import load
from ..corners import grid, millivolts
from ..kit import Kit
from ..library import KIT, METHOD_CELLS

# clock to Q, setup, hold and pulse width bisections of dfxtp_1 per corner, from the plan
SEQUENTIAL_RUNS = 520


class ReportError(RuntimeError):
    pass


def transistors(kit, cell):
    return len(kit.devices(cell))


def planned_runs(kit, cell, group, slews):
    """Transients per corner: both edges of every arc and side state over the grid."""
    try:
        arcs = cell_arcs(cell, group)
    except ArcError:
        return SEQUENTIAL_RUNS
    states = sum(len(arc.side_states) for arc in arcs)
    return 2 * states * slews * len(arcs[0].load_index)


def read_run(folder):
    corners = {}
    for path in sorted(Path(folder).glob("etacurve__*.json")):
        data = json.loads(path.read_text())
        if "cells" not in data:
            continue
        corners[data["corner"]] = data
    if not corners:
        raise ReportError(f"no corner summaries in {folder}")
    return corners


def write(folder, output, commit, command, date, config="signoff/etacurve.toml", cores_ci=2, cores_grid=8):
    kit = Kit(KIT)
    other_cells = [cell for cell in load(config).cells if cell not in METHOD_CELLS]
    corners = read_run(folder)
    rows = []
    per_run = {}
    unit_seconds = {}
    runs = {}
    load_seconds = []
    scale_seconds = []
    for corner, data in corners.items():
        if "unit_seconds" in data.get("scale_run", {}):
            scale_seconds.append(data["scale_run"]["unit_seconds"])
        for cell, summary in sorted(data["cells"].items()):
            if "runs" not in summary:
                continue
            needed = ("runs", "run_seconds", "load_seconds", "unit_seconds")
            if not all(key in summary for key in needed):
                raise ReportError(f"{cell} at {corner} has no timing in its summary")
            per_run[cell, corner] = summary["run_seconds"] / summary["runs"]
            load_seconds.append(summary["load_seconds"])
            unit_seconds[cell, corner] = summary["unit_seconds"]
            runs[cell, corner] = summary["runs"]
            rows.append(f"| {cell} | {corner} | {summary['runs']} | {1000 * per_run[cell, corner]:.0f} | "
                        f"{summary['load_seconds']:.1f} | {summary['unit_seconds']:.1f} |")

    # every cell of the configuration at the measured corners, by its transistors and transients
    measured_cells = sorted({cell for cell, _ in unit_seconds})
    header, groups = kit.liberty_structure(measured_cells + other_cells)
    sizes = np.array([transistors(kit, cell) for cell, _ in per_run], dtype=float)
    if len(set(sizes)) < 2:
        raise ReportError("the projection needs measured cells of two sizes")
    slope, intercept = np.polyfit(sizes, np.array(list(per_run.values())), 1)
    mean_load = sum(load_seconds) / len(load_seconds)
    measured_runs = sum(runs.values())
    runs_per_slew = sum(planned_runs(kit, cell, groups[cell], 1) for cell, _ in runs)
    slews = max(1, round(measured_runs / runs_per_slew))
    projected_cells = {}
    for cell in other_cells:
        planned = planned_runs(kit, cell, groups[cell], slews)
        projected_cells[cell] = planned * (intercept + slope * transistors(kit, cell)) + mean_load
    measured_ci = sum(unit_seconds.values()) + sum(scale_seconds)
    projected_ci = measured_ci + len(corners) * sum(projected_cells.values())
    per_corner = projected_ci / len(corners)
    full_grid = grid(millivolts(f"{header.nominal_voltage:.4f}"))
    whole_grid = per_corner * len(full_grid)

    lines = [
        "# Characterisation cost",
        "",
        f"These figures come from commit {commit}, run on {date} with `{command}`.",
        "Other jobs ran on the machine's other cores during the run.",
        "",
        "## Measured units",
        "",
        "A unit is one cell at one corner on one worker. It loads the deck once and runs every",
        "transient of the cell's arcs, side states and grid points.",
        "",
        "| cell | corner | transients | ms per transient | model load (s) | unit (s) |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        f"The slew-scale units, one per corner, took {sum(scale_seconds):.0f} s together.",
        f"A model load took {min(load_seconds):.1f} to {max(load_seconds):.1f} s.",
        "",
        "## Projection",
        "",
        f"We price the {len(other_cells)} cells not built yet by their transients and by a time per transient that",
        f"grows with the transistors, {1000 * intercept:.0f} ms plus {1000 * slope:.1f} ms per transistor, fitted to",
        f"the measured units. Each cell gets the mean of {slews} transition points that the measured",
        f"cells have per corner, and dfxtp_1 gets {SEQUENTIAL_RUNS} runs per corner.",
        "",
        "| cell | transistors | projected CPU time per corner (s) |",
        "|---|---|---|",
        *[f"| {cell} | {transistors(kit, cell)} | {seconds:.0f} |" for cell, seconds in projected_cells.items()],
        "",
        "| figure | value |",
        "|---|---|",
        f"| measured CPU time of this run | {measured_ci / 60:.1f} min |",
        f"| projected CPU time, {len(measured_cells) + len(other_cells)} cells at these {len(corners)} corners | {projected_ci / 60:.1f} min |",
        f"| projected CI characterisation on {cores_ci} cores | {projected_ci / cores_ci / 60:.1f} min |",
        f"| projected whole grid of {len(full_grid)} corners on {cores_grid} cores | "
        f"{whole_grid / cores_grid / 3600:.1f} h |",
        "",
        "The whole-grid figure assumes every corner costs the mean of the measured corners, with",
        "the same number of added transition points.",
        "",
    ]
    Path(output).write_text("\n".join(lines))
