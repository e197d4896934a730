"""Run time of a characterisation run, and the CI and whole-grid times projected from it."""

import json
from pathlib import Path

import numpy as np

from .. import grid
from ..arcs import ArcError, cell_arcs
from ..config import load
from ..corners import grid as corner_grid, millivolts
from ..kit import Kit
from ..library import KIT

# clock to Q, setup, hold and pulse width bisections of dfxtp_1 per corner, from the plan
SEQUENTIAL_RUNS = 520
CI_STEPS = ("installed", "unit", "lib", "check", "lut", "csm", "signoff")
SIGNOFF_CHECKS = ("logic", "liberty", "arcs", "reference", "rebuilt")
# The plan's budget per CI step on 2 cores ("CI and budgets"), in minutes, with the make steps it holds.
BUDGET = (("install", ("installed",), 1), ("unit tests", ("unit",), 3),
          ("sample characterisation and the between-points check", ("lib", "check"), 12),
          ("device tables of three devices and their check", ("lut",), 3),
          ("CSM fits, playback, glitch cases and chains of the CI sample", ("csm",), 15),
          ("counter, STA, SDF and path runs", (), 4),
          ("signoff run on every configuration, with its faults", ("signoff",), 10))
BUDGET_TOTAL = 50
SPECIFICATION_MINUTES = 60


class ReportError(RuntimeError):
    pass


def transistors(kit, cell):
    return len(kit.devices(cell))


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"{what} {path}: {error}") from None


def read_run(folder):
    corners = {}
    for path in sorted(Path(folder).glob("etacurve__*.json")):
        data = read_json(path, "corner summary")
        if "cells" in data:
            corners[data["corner"]] = data
    if not corners:
        raise ReportError(f"no corner summaries in {folder}")
    return corners


def read_times(path):
    """Seconds of each CI step from the stamps `make test` writes, one 'EPOCH STEP' per line."""
    stamps = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2 or not words[0].isdigit():
            raise ReportError(f"{path}: unreadable line {line!r}")
        stamps.append((words[1], int(words[0])))
    names = [name for name, _ in stamps]
    if names != ["start", *CI_STEPS]:
        raise ReportError(f"{path} holds the steps {names}, not start and {', '.join(CI_STEPS)}")
    return {name: stamps[index][1] - stamps[index - 1][1] for index, (name, _) in enumerate(stamps) if index}


def signoff_seconds(path):
    """Seconds of signoff's checks other than faults, and of its faults, from its report.json."""
    report = read_json(path, "signoff report")
    checks = report.get("checks", {})
    missing = [name for name in ("faults",) + SIGNOFF_CHECKS if name not in checks]
    if missing:
        raise ReportError(f"{path} has no {', '.join(missing)} check")
    return sum(checks[name].get("seconds", 0.0) for name in SIGNOFF_CHECKS), checks["faults"].get("seconds", 0.0)


def planned_runs(cell, group, slews, loads):
    """Transients per corner: both edges of every arc and side state over a table of the given size."""
    try:
        arcs = cell_arcs(cell, group)
    except ArcError:
        return SEQUENTIAL_RUNS
    return 2 * sum(len(arc.side_states) for arc in arcs) * slews * loads


def table_size(kit_group, cell, entry):
    arc = cell_arcs(cell, kit_group)[0]
    return len(arc.transition_index) + len(entry.transitions), len(arc.load_index) + len(entry.loads)


def csm_lines(summary_path, signoff_path, steps, sweeps_path=None):
    """The current-source models' part: fit, screen and playback units, and signoff's bench rows, with the
    three-voltage sweeps of the same run or of the run sweeps_path summarises."""
    summary = read_json(summary_path, "csm summary")
    report = read_json(signoff_path, "signoff csm report")
    try:
        fits = summary["seconds"]
        screens = summary["screen_seconds"]
        played = [record for record in summary["records"] if "failed" not in record]
        spec_seconds = report["checks"]["spec"]["seconds"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{summary_path} or {signoff_path} lacks {error}") from None
    failed = len(summary["records"]) - len(played)
    rows = [f"| {name} | {seconds:.0f} |" for name, seconds in sorted(fits.items())]
    kinds = {}
    for record in played:
        kind = record.get("kind", "edges")
        count, seconds = kinds.get(kind, (0, 0.0))
        kinds[kind] = (count + 1, seconds + record["unit_seconds"])
    chains = [record for record in summary.get("chains", []) if "failed" not in record]
    if chains:
        kinds["chains"] = (len(chains), sum(record["unit_seconds"] for record in chains))
    crossings = summary.get("crossing_seconds") or {}
    if crossings:
        kinds["crossings"] = (len(crossings), sum(crossings.values()))
    names = {"edges": "ramps and exponential edges", "glitch": "glitch cases", "sides": "other side states",
             "chains": "chains", "crossings": "zero-crossing searches, one per cell and supply"}
    unit_rows = [f"| {names[kind]} | {count} | {seconds:.0f} |" for kind, (count, seconds) in kinds.items()]
    if sweeps_path:
        other = read_json(sweeps_path, "csm summary")
        try:
            source = f"the run `{other['command']}` at commit {other['commit']} on {other['date']}"
        except (KeyError, TypeError) as error:
            raise ReportError(f"{sweeps_path} lacks {error}") from None
        sweeps = three_voltage_lines(other.get("three_voltage", []), sweeps_path, source)
    else:
        sweeps = three_voltage_lines(summary.get("three_voltage", []), summary_path, "the same run")
    return [
        "## Current-source models",
        "",
        f"`etacurve csm` ran {len(screens)} screen units ({sum(screens.values()):.0f} s), {len(fits)} fit units "
        f"({sum(fits.values()):.0f} s), {len(summary['records'])} playback units, one per model, supply and "
        f"stimulus, and {len(summary.get('chains', []))} chain units. {failed} playback units failed and cut "
        f"their model. The csm step of `make test` took {steps['csm']} s, and signoff's spec rows, which play the "
        f"delivered models again, {spec_seconds:.0f} s.",
        "",
        "| playback units | count | CPU seconds |",
        "|---|---|---|",
        *unit_rows,
        "",
        "| fit unit | seconds |",
        "|---|---|",
        *rows,
        "",
        *device_lines(summary),
        *sweeps,
    ]


def device_lines(summary):
    """Each device-state model's share of its device groups' runs, without the model loads."""
    costs = summary.get("device_seconds", {})
    if not costs:
        return []
    groups = [name for name in summary["seconds"] if " over " in name]
    return [
        f"The device-state models' groups ran as {len(groups)} units of their own, each loading the models once "
        f"for every temperature ({sum(summary['seconds'][name] for name in groups):.0f} s with the loads, within "
        f"the fit units above). Each model's groups took these seconds of ngspice runs at its fitted supplies, a "
        f"group that two models share counted in both:",
        "",
        "| model | temperature | seconds |",
        "|---|---|---|",
        *(f"| {key.rsplit(' ', 1)[0].replace('sky130_fd_sc_hd__', '')} | {key.rsplit(' ', 1)[1]} C | {seconds:.1f} |"
          for key, seconds in sorted(costs.items())),
        "",
    ]


def three_voltage_lines(sweeps, summary_path, source):
    """The output stages swept over two moving gates and the output, one row per model and temperature."""
    if not sweeps:
        return []
    rows = []
    for sweep in sweeps:
        try:
            supplies, seconds = sweep["supplies"], sweep["seconds"]
            rows.append(f"| {sweep['model']} | {sweep['temperature']} | {supplies} | {sweep['dc_points']} | "
                        f"{sweep['ac_points']} | {seconds:.0f} | {seconds / supplies:.1f} |")
        except (KeyError, TypeError, ZeroDivisionError) as error:
            raise ReportError(f"{summary_path}: a three-voltage sweep lacks {error}") from None
    return [
        "The output stages of xnor2_1 and of mux2i_1's S arc are swept over the related input, the internal net",
        "and the output: a nested DC sweep of the two gates at each output level, and AC on a coarser cube.",
        f"These figures come from {source}.",
        "",
        "| model | temperature (C) | fitted supplies | DC points | AC points | seconds | seconds per supply |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
    ]


def earlier_lines(corners, folder, run):
    """Each measured unit beside the same unit of an earlier run whose grid points differed."""
    if not run:
        raise ReportError(f"the earlier run in {folder} needs its command, commit and date")
    earlier = read_run(folder)
    rows, totals, unchanged = [], [0, 0, 0.0, 0.0], [0.0, 0.0]
    for corner, data in sorted(corners.items()):
        for cell, summary in sorted(data["cells"].items()):
            if "runs" not in summary:
                continue
            before = earlier.get(corner, {}).get("cells", {}).get(cell, {})
            if "runs" not in before or "unit_seconds" not in before:
                raise ReportError(f"{folder} has no timed unit of {cell} at {corner}")
            rows.append(f"| {cell} | {corner} | {before['runs']} | {summary['runs']} | "
                        f"{before['unit_seconds']:.1f} | {summary['unit_seconds']:.1f} |")
            totals = [totals[0] + before["runs"], totals[1] + summary["runs"],
                      totals[2] + before["unit_seconds"], totals[3] + summary["unit_seconds"]]
            if before["runs"] == summary["runs"]:
                unchanged = [unchanged[0] + before["unit_seconds"], unchanged[1] + summary["unit_seconds"]]
    speed = ([f"Units whose transients did not change took {unchanged[1] / unchanged[0]:.2f} times as long as "
              "before, which the machine accounts for, not the grid."] if unchanged[0] else [])
    return [
        "## Against the earlier grid points",
        "",
        f"The units above beside the same units of {run}, which had other points in etacurve/grid.toml.",
        "",
        "| cell | corner | transients before | transients now | unit before (s) | unit now (s) |",
        "|---|---|---|---|---|---|",
        *rows,
        f"| all | | {totals[0]} | {totals[1]} | {totals[2]:.0f} | {totals[3]:.0f} |",
        "",
        *speed,
        *([""] if speed else []),
    ]


def lut_lines(summary_path, steps):
    """The device tables' part: each sweep unit of `etacurve lut`, and the lut step with its check."""
    summary = read_json(summary_path, "lut summary")
    try:
        units = summary["units"]
        rows = [f"| {unit['device']} | {unit['kind']} | {unit['points']} | {unit['temperatures']} | "
                f"{unit['simulated_temperatures']} | {unit['load_seconds']:.1f} | {unit['sweep_seconds']:.1f} | "
                f"{unit['unit_seconds']:.1f} |" for unit in units]
        cpu = sum(unit["unit_seconds"] for unit in units)
        sweeps = sum(unit["sweep_seconds"] for unit in units)
    except (KeyError, TypeError) as error:
        raise ReportError(f"{summary_path} lacks {error}") from None
    if not units:
        raise ReportError(f"{summary_path} holds no sweep units")
    return [
        "## Device tables",
        "",
        "A unit is one sweep kind of one device at every temperature, in one model load. The currents come",
        "from one nested DC sweep per temperature and the capacitances from one AC run per row of Vgs.",
        "",
        "| device | sweep | points per temperature | temperatures | simulated | model load (s) | sweeps (s) "
        "| unit (s) |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        f"The units took {cpu:.0f} CPU-seconds, {sweeps:.0f} of them in the sweeps. The lut step of `make test`,",
        f"with `etacurve check lut`, took {steps['lut']} s.",
        "",
    ]


def budget_lines(steps, added):
    """One row per budget step: its measured minutes, and with the parts not built yet, which added gives
    in seconds per make step where they are priced, and at the step's budget where nothing of it is built."""
    missing = [name for name in CI_STEPS if name not in steps]
    if missing:
        raise ReportError(f"the CI times have no step {', '.join(missing)}")
    rows, measured_total, projected_total = [], 0.0, 0.0
    for name, parts, budget in BUDGET:
        measured = sum(steps[part] for part in parts) / 60
        projected = measured + sum(added.get(part, 0.0) for part in parts) / 60 if parts else budget
        measured_total += measured
        projected_total += projected
        over = f"{measured - budget:+.1f}" if parts else "not built"
        rows.append(f"| {name} | {budget} | {measured:.1f} | {over} | {projected:.1f} |" if parts else
                    f"| {name} | {budget} | not built | {over} | {projected:.1f} |")
    rows.append(f"| total | {BUDGET_TOTAL} | {measured_total:.1f} | {measured_total - BUDGET_TOTAL:+.1f} | "
                f"{projected_total:.1f} |")
    return [
        "## Against the plan's budget",
        "",
        "Each row is a budget step of the plan's \"CI and budgets\", measured on the run above. The last column",
        "adds the parts not built yet: the Liberty cells of the sample, priced as in the projection below, and",
        "the counter's step at its budget.",
        "",
        "| step on 2 cores | budget (min) | measured (min) | over budget (min) | with the parts not built yet (min) |",
        "|---|---|---|---|---|",
        *rows,
        "",
        f"The specification gives CI {SPECIFICATION_MINUTES} minutes, and the plan's budget is {BUDGET_TOTAL}.",
        "",
    ]


def write(folder, output, commit, command, date, times, speed, speed_run, signoff_reports, cores_ci=2, cores_grid=8,
          configs=("signoff/etacurve.toml", "signoff/etacurve-hot-cold.toml"), csm_summary=None, csm_signoff=None,
          csm_sweeps=None, earlier=None, lut_summary=None):
    kit = Kit(KIT)
    projects = [load(config) for config in configs]
    sample = {(corner.name, cell) for project in projects for corner in project.corners for cell in project.cells}
    corners = read_run(folder)
    points = grid.load()
    header, groups = kit.liberty_structure(sorted({cell for _, cell in sample}))

    rows, per_run, unit_seconds, loads, sizes = [], {}, {}, [], {}
    for corner, data in sorted(corners.items()):
        for cell, summary in sorted(data["cells"].items()):
            if "runs" not in summary:
                continue
            needed = ("runs", "run_seconds", "load_seconds", "unit_seconds", "analysis_seconds", "timepoints")
            if not all(key in summary for key in needed):
                raise ReportError(f"{cell} at {corner} has no timing in its summary")
            per_run[cell, corner] = summary["run_seconds"] / summary["runs"]
            unit_seconds[cell, corner] = summary["unit_seconds"]
            loads.append(summary["load_seconds"])
            sizes[cell, corner] = table_size(groups[cell], cell, points.get((cell, corner), grid.Points()))
            rows.append(f"| {cell} | {corner} | {sizes[cell, corner][0]} x {sizes[cell, corner][1]} | "
                        f"{summary['runs']} | {summary['timepoints'] / summary['runs']:.0f} | "
                        f"{1000 * per_run[cell, corner]:.1f} | {summary['analysis_seconds']:.1f} | "
                        f"{summary['load_seconds']:.1f} | {summary['unit_seconds']:.1f} | "
                        f"{summary['unit_seconds'] / summary['analysis_seconds']:.1f} |")
    scale_seconds = sum(data["scale_run"].get("unit_seconds", 0.0) for data in corners.values())
    if len({transistors(kit, cell) for cell, _ in per_run}) < 2:
        raise ReportError("the projection needs measured cells of two sizes")

    # time per transient grows with the transistors; the table grows like the measured cells' at that corner
    slope, intercept = np.polyfit([transistors(kit, cell) for cell, _ in per_run], list(per_run.values()), 1)
    mean_load = float(np.mean(loads))
    projected = {}
    for corner_name, cell in sorted(sample):
        if (cell, corner_name) in unit_seconds:
            continue
        measured_sizes = [size for (_, corner), size in sizes.items() if corner == corner_name]
        if not measured_sizes:
            raise ReportError(f"no measured cell at {corner_name} to size {cell}'s tables from")
        slews = round(np.mean([size[0] for size in measured_sizes]))
        load_points = round(np.mean([size[1] for size in measured_sizes]))
        runs = planned_runs(cell, groups[cell], slews, load_points)
        projected[cell, corner_name] = (runs, runs * (intercept + slope * transistors(kit, cell)) + mean_load)

    steps = read_times(times)
    fast = read_json(speed, "speed figures")
    checked, faults = zip(*[signoff_seconds(path) for path in signoff_reports])
    signoff_per_cell = sum(checked) / max(1, len(unit_seconds))
    projected_cpu = sum(seconds for _, seconds in projected.values())
    projected_signoff = signoff_per_cell * len(projected)
    measured_ci = sum(steps.values())
    projected_ci = measured_ci + projected_cpu / cores_ci + projected_signoff

    measured_cpu = sum(unit_seconds.values()) + scale_seconds
    cells = sorted({cell for _, cell in sample})

    def mean_unit(cell):
        measured = [seconds for (name, _), seconds in unit_seconds.items() if name == cell]
        return float(np.mean(measured or [seconds for (name, _), (_, seconds) in projected.items() if name == cell]))

    per_corner = sum(mean_unit(cell) for cell in cells) + scale_seconds / len(corners)
    full_grid = corner_grid(millivolts(f"{header.nominal_voltage:.4f}"))
    whole_grid = per_corner * len(full_grid)

    lines = [
        "# Characterisation cost",
        "",
        f"These figures come from commit {commit}, run on {date} with `{command}`.",
        "",
        "## Measured units",
        "",
        "A unit is one cell at one corner on one worker. It loads the deck once and runs every transient",
        "of the cell's arcs, side states and table points. The table is the kit's index with the points",
        "of etacurve/grid.toml. ngspice's own time is its transient analysis time summed over the unit.",
        "",
        "| cell | corner | table | transients | time points per transient | ms per transient | ngspice analysis (s) "
        "| model load (s) | unit (s) | unit over analysis |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        f"The slew-scale units, one per corner, took {scale_seconds:.0f} s together, and the units above "
        f"{sum(unit_seconds.values()):.0f} s, {measured_cpu / 60:.1f} CPU-minutes in all.",
        f"A model load took {min(loads):.1f} to {max(loads):.1f} s.",
        "",
        *(earlier_lines(corners, *earlier) if earlier else []),
        "## Against one batch process per point",
        "",
        f"The same {fast['points']} points of {fast['cell']} at {fast['corner']} ran through one of our workers and",
        "through one `ngspice -b` process per point, which parses the model library again each time. Both",
        "sides ran one process at a time, with the same steps, stops and ramps, while other jobs ran on the",
        f"machine's other cores. These figures come from {speed_run}.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| our worker, with its start and one model load | {fast['pool_seconds']:.1f} s |",
        f"| one batch process per point, summed | {fast['batch_seconds']:.1f} s |",
        f"| ratio | {fast['ratio']:.1f} |",
        f"| model load in our worker | {fast['pool_load_seconds']:.1f} s |",
        f"| model load in one batch process | {fast['batch_load_seconds']:.1f} s |",
        f"| largest difference between the sides, delay and transition | "
        f"{max(max(point['delay']['difference'], point['transition']['difference']) for point in fast['per_point']):.1e} |",
        "",
        "## CI on 2 cores",
        "",
        f"`make test` ran on {cores_ci} cores from a fresh clone, so the first step made the virtual environment.",
        "Each step ends where the next begins.",
        "",
        "| step | seconds |",
        "|---|---|",
        *[f"| {name} | {seconds} |" for name, seconds in steps.items()],
        f"| all of `make test` | {measured_ci} |",
        "",
        f"signoff's checks other than faults took {sum(checked):.0f} s and its faults {sum(faults):.0f} s.",
        "",
        *budget_lines(steps, {"lib": projected_cpu / cores_ci, "signoff": projected_signoff}),
        "## Projection",
        "",
        f"We price each cell of the sample not built yet by its transients, with a time per transient that grows",
        f"with the transistors ({1000 * intercept:.1f} ms plus {1000 * slope:.2f} ms per transistor, fitted to the",
        "measured units), a table the mean size of the measured cells' at that corner, and one model load.",
        f"dfxtp_1 gets {SEQUENTIAL_RUNS} runs per corner. signoff's checks are priced at "
        f"{signoff_per_cell:.1f} s per cell and corner, as measured.",
        "",
        "| cell | corner | transistors | transients | projected CPU time (s) |",
        "|---|---|---|---|---|",
        *[f"| {cell} | {corner} | {transistors(kit, cell)} | {runs} | {seconds:.0f} |"
          for (cell, corner), (runs, seconds) in sorted(projected.items())],
        "",
        "| figure | value |",
        "|---|---|",
        f"| measured `make test`, {cores_ci} cores | {measured_ci / 60:.1f} min |",
        f"| projected CI with every cell of the sample, {cores_ci} cores | {projected_ci / 60:.1f} min |",
        f"| projected whole grid of {len(full_grid)} corners with all {len(cells)} cells, {cores_grid} cores | "
        f"{whole_grid / cores_grid / 60:.0f} min |",
        "",
        "The projected CI adds the projected cells' CPU time shared over the cores, and their signoff checks,",
        "to the measured run. Their planted faults rebuild from the cache, as today's do. The whole-grid",
        "figure prices every corner as the mean of the measured corners, with the same number of added",
        "points.",
        "",
    ]
    if lut_summary:
        lines += lut_lines(lut_summary, steps)
    if csm_summary:
        lines += csm_lines(csm_summary, csm_signoff, steps, csm_sweeps)
    Path(output).write_text("\n".join(lines))
