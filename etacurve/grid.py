"""Points added to the kit's index where bilinear lookup between grid points misses."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bound, nldm
from .arcs import cell_arcs, slowest

GRID_FILE = Path(__file__).with_name("grid.toml")

# Refinement aims at seven tenths of the specification's 5 % or 2 ps, leaving room for the
# difference between our runs and signoff's. Only a miss of the specification's own bound keeps a
# cell out.
SHARE = 0.7 * bound.SHARE
FLOOR = 0.7 * bound.FLOOR
NARROWEST = 1.1

# Points added per cell and corner, on each axis. Each costs a row or column of every table.
MOST_TRANSITIONS = 20
MOST_LOADS = 24


class GridError(RuntimeError):
    pass


@dataclass(frozen=True)
class Points:
    """What refinement added for one cell at one corner, and why the cell stays out if it does."""

    transitions: tuple = ()
    loads: tuple = ()
    left_out: str = ""


@dataclass(frozen=True)
class Probe:
    """A point between grid points, with the rows and columns of the table cell that holds it."""

    slew: float
    load: float
    rows: tuple
    columns: tuple
    axis: str
    case: str = ""


@dataclass
class Case:
    """A fixed point of the between-points check, in the Liberty's units at its own corner."""

    name: str
    cell: str
    corner: str
    related_pin: str
    output: str
    edge: str
    transition: float
    load: float


def positive_list(path, name, values):
    if not isinstance(values, list) or not all(isinstance(value, (int, float)) and value > 0 for value in values):
        raise GridError(f"{path}: {name} needs a list of positive numbers")
    return tuple(sorted(float(value) for value in values))


def load(path=GRID_FILE):
    """Added points by cell and corner: kit-relative transitions, loads, and a reason to leave out."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GridError(f"{path}: {error}") from None
    points = {}
    for cell, corners in data.items():
        if not isinstance(corners, dict):
            raise GridError(f"{path}: [{cell}] needs a table per corner")
        for corner, entry in corners.items():
            if not isinstance(entry, dict) or set(entry) - {"transitions", "loads", "left_out"}:
                raise GridError(f"{path}: [{cell}.{corner}] holds only transitions, loads and left_out")
            left_out = entry.get("left_out", "")
            if not isinstance(left_out, str):
                raise GridError(f"{path}: {cell} {corner} left_out must be text")
            points[cell, corner] = Points(positive_list(path, f"{cell} {corner} transitions", entry.get("transitions", [])),
                                          positive_list(path, f"{cell} {corner} loads", entry.get("loads", [])),
                                          left_out)
    return points


def save(points, path=GRID_FILE):
    lines = [
        "# Written by etacurve grid from its own runs between grid points (reports/grid.md names the run).",
        "# transitions are in the kit's units and are multiplied by the corner's slew scale like the kit's",
        "# index_1. loads are in the kit's units and join its index_2. left_out names the miss that",
        "# keeps a cell out of that corner's Liberty.",
    ]
    for (cell, corner), entry in sorted(points.items()):
        if entry == Points():
            continue
        lines += ["", f"[{cell}.{corner}]"]
        for name in ("transitions", "loads"):
            values = getattr(entry, name)
            if values:
                lines.append(f"{name} = [" + ", ".join(f"{value:.4g}" for value in values) + "]")
        if entry.left_out:
            lines.append(f"left_out = {quoted(entry.left_out)}")
    Path(path).write_text("\n".join(lines) + "\n")


def seeded(points, keys):
    """The points a refinement run starts from for each (cell, corner) key: those the grid file holds,
    without its reason to leave the cell out, which the run judges again."""
    return {key: Points(points.get(key, Points()).transitions, points.get(key, Points()).loads) for key in keys}


def quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def load_cases(path):
    """Fixed between-points cases; each names its arc, edge, input transition and load."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GridError(f"{path}: {error}") from None
    cases = []
    for entry in data.get("case", []):
        try:
            case = Case(entry["name"], entry["cell"], entry["corner"], entry["related_pin"], entry["output"],
                        entry["edge"], float(entry["transition"]), float(entry["load"]))
        except (KeyError, TypeError, ValueError) as error:
            raise GridError(f"{path}: case {entry.get('name')!r} is incomplete or garbled: {error}") from None
        if case.edge not in ("rise", "fall") or case.transition <= 0 or case.load <= 0:
            raise GridError(f"{path}: case {case.name} needs edge rise or fall and a positive transition and load")
        cases.append(case)
    if not cases:
        raise GridError(f"{path} holds no [[case]]")
    return cases


def midpoint(index, i):
    """The middle of an interval of an index, or None when it is too narrow to split."""
    low, high = index[i], index[i + 1]
    if high / low < NARROWEST:
        return None
    return float(f"{0.5 * (low + high):.4g}")


def interval(index, value):
    """Index of the interval that holds value, the first or last one outside the grid."""
    index = np.asarray(index, dtype=float)
    if index.size < 2 or np.any(np.diff(index) <= 0):
        raise GridError("an index needs two or more increasing points")
    return int(np.clip(np.searchsorted(index, value, side="right") - 1, 0, index.size - 2))


def bilinear(index_1, index_2, values, x, y):
    """Table lookup as OpenSTA does it: bilinear inside, linear extrapolation outside."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise GridError(f"table shape {values.shape} does not match its index")
    i = interval(index_1, x)
    j = interval(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def crosses_zero(values, rows, columns):
    """Whether the table's values at the corners of a cell have both signs."""
    corners = [values[i][j] for i in rows for j in columns]
    return min(corners) < 0 < max(corners)


def shares(lookup, simulated, time_unit):
    """A lookup's error as shares of the refinement target and of the specification's bound, above 1 for a
    miss; values are in the Liberty's time unit."""
    difference = abs(lookup - simulated)
    target = bound.allowance(simulated, SHARE, FLOOR / time_unit)
    allowed = bound.allowance(simulated, bound.SHARE, bound.FLOOR / time_unit)
    return difference / target, difference / allowed


def probes(index_1, index_2):
    """The middle of every transition interval at every load, and the middle of every load interval at the
    middle of every transition interval and at the last transition."""
    found = []
    last = len(index_1) - 1
    middles = [0.5 * (index_1[i] + index_1[i + 1]) for i in range(last)]
    for i, slew in enumerate(middles):
        for j, load in enumerate(index_2):
            found.append(Probe(slew, load, (i, i + 1), (j,), "transition"))
    for j in range(len(index_2) - 1):
        load = 0.5 * (index_2[j] + index_2[j + 1])
        for i, slew in enumerate(middles):
            found.append(Probe(slew, load, (i, i + 1), (j, j + 1), "load"))
        found.append(Probe(index_1[last], load, (last,), (j, j + 1), "load"))
    return found


def case_probe(case, index_1, index_2):
    i = interval(index_1, case.transition)
    j = interval(index_2, case.load)
    return Probe(case.transition, case.load, (i, i + 1), (j, j + 1), "both", case.name)


def judge(probe, measured, edge, delay, transition, scale, time_unit):
    """Misses of one probe's run against the lookup of both tables of its edge, all in the Liberty's time unit."""
    index_1, index_2 = measured["index_1"], measured["index_2"]
    delay_table = f"cell_{edge}"
    zero = crosses_zero(measured["tables"][delay_table], probe.rows, probe.columns)
    found = []
    for table, simulated in ((delay_table, delay), (f"{edge}_transition", transition)):
        lookup = bilinear(index_1, index_2, measured["tables"][table], probe.slew, probe.load)
        share, over = shares(lookup, simulated, time_unit)
        if share <= 1:
            continue
        relative = [value / scale for value in index_1]
        found.append({
            "table": table, "axis": probe.axis, "case": probe.case, "slew": probe.slew, "load": probe.load,
            "share": share, "over": over, "over_bound": over > 1, "lookup": lookup, "simulated": simulated,
            "allowed": bound.allowance(simulated, bound.SHARE, bound.FLOOR / time_unit),
            "rows": probe.rows, "columns": probe.columns,
            "error": (lookup - simulated) / abs(simulated) if simulated else math.inf,
            "crosses_zero": zero and table == delay_table,
            "low": relative[probe.rows[0]], "high": relative[probe.rows[-1]],
            "transition_split": midpoint(relative, probe.rows[0]) if len(probe.rows) == 2
            and probe.axis in ("transition", "both") else None,
            "load_split": midpoint(index_2, probe.columns[0]) if len(probe.columns) == 2
            and probe.axis in ("load", "both") else None,
        })
    return found


def check_unit(unit, cases=()):
    """Runs between grid points of every arc of one cell at one corner, against the lookup of its tables."""
    setup = unit.setup
    bench = nldm.Bench(setup, unit.corner, unit.cell)
    try:
        result = nldm.characterise_on(bench, unit)
        if not result["screen"]["passed"] or result["failures"]:
            return {"cell": unit.cell, "corner": unit.corner.name, "misses": [], "cases": [], "unchecked": True}
        misses, judged = [], []
        for arc in cell_arcs(unit.cell, bench.group):
            measured = next(table for table in result["arcs"]
                            if table["related_pin"] == arc.related_pin and table["output"] == arc.output
                            and table["timing_sense"] == arc.timing_sense and table["when"] == arc.when)
            for output_rising in (True, False):
                edge = "rise" if output_rising else "fall"
                own = [case for case in cases if case.cell == unit.cell and case.corner == unit.corner.name
                       and case.related_pin == arc.related_pin and case.output == arc.output and case.edge == edge]
                chosen = probes(measured["index_1"], measured["index_2"]) + [
                    case_probe(case, measured["index_1"], measured["index_2"]) for case in own]
                for probe in chosen:
                    delay, transition = run_probe(bench, arc, output_rising, probe, measured, setup)
                    found = judge(probe, measured, edge, delay, transition, unit.scale, setup.time_unit)
                    misses += [{"arc": arc.name, **entry} for entry in found]
                    if probe.case:
                        judged.append({"case": probe.case, "delay": delay, "transition": transition,
                                       "missed": bool(found)})
        return {"cell": unit.cell, "corner": unit.corner.name, "misses": misses, "cases": judged, "unchecked": False}
    finally:
        bench.close()


def run_probe(bench, arc, output_rising, probe, measured, setup):
    """The slowest side state's delay and its transition at a probe, in the Liberty's time unit."""
    edge = "rise" if output_rising else "fall"
    expected = nldm.Expected(
        bilinear(measured["index_1"], measured["index_2"], measured["tables"][f"{edge}_transition"],
                 probe.slew, probe.load) * setup.time_unit,
        bilinear(measured["index_1"], measured["index_2"], measured["tables"][f"cell_{edge}"],
                 probe.slew, probe.load) * setup.time_unit)
    runs = []
    for state, input_rising in arc.states_for(output_rising):
        values = bench.edge(arc.related_pin, arc.output, state.as_dict(), input_rising,
                            probe.slew * setup.time_unit, probe.load * setup.capacitance_unit, expected,
                            retries=nldm.CELL_RETRIES)
        runs.append((values["delay"], values))
    delay, values = slowest(runs)
    return delay / setup.time_unit, values["transition"] / setup.time_unit


def splits(entry, misses):
    """Points to add for one cell and corner, worst miss first, within the caps.

    A miss between loads and between transitions splits its load interval unless a run at the same
    transition middle on one of its two grid loads missed too, which blames the transition axis.
    Returns the new entry and the misses that no added point answers: an interval too narrow to
    split, or a cap already reached. An interval in which the delay changes sign is split like any
    other, though near the crossing the bound falls to the floor and a cap may be reached first.
    """
    transitions, loads = set(entry.transitions), set(entry.loads)
    on_grid_loads = {(found.get("arc"), found["table"], found["rows"][0], found["columns"][0])
                     for found in misses if found["axis"] == "transition"}
    unanswered = []
    for found in sorted(misses, key=lambda item: -item["share"]):
        blamed = found["axis"] == "load" and len(found["rows"]) == 2 and any(
            (found.get("arc"), found["table"], found["rows"][0], column) in on_grid_loads for column in found["columns"])
        wanted = [("transition", found["transition_split"])]
        if not blamed:
            wanted.append(("load", found["load_split"]))
        wanted = [(axis, value) for axis, value in wanted if value is not None]
        added = blamed
        for axis, value in wanted:
            chosen, cap = (transitions, MOST_TRANSITIONS) if axis == "transition" else (loads, MOST_LOADS)
            if value in chosen:
                added = True
            elif len(chosen) < cap:
                chosen.add(value)
                added = True
        if not added:
            unanswered.append(found)
    return Points(tuple(sorted(transitions)), tuple(sorted(loads)), entry.left_out), unanswered


def left_out_reason(misses):
    """Why a cell stays out after the last round: its worst miss of the specification's bound, or empty."""
    outside = [found for found in misses if found["over_bound"]]
    if not outside:
        return ""
    worst = max(outside, key=lambda item: item["share"])
    where = f"case {worst['case']}" if worst["case"] else f"{worst['axis']} axis"
    return (f"between-points check misses the specification's bound in {len(outside)} lookups; "
            f"worst {worst['arc']} {worst['table']} at {worst['slew']:.4g} ns, {worst['load']:.4g} pF ({where}): "
            f"lookup {worst['lookup']:.4g} ns against run {worst['simulated']:.4g} ns, "
            f"{abs(worst['lookup'] - worst['simulated']):.3g} ns off where {worst['allowed']:.3g} ns is allowed "
            f"({worst['over']:.3g} times the bound)")


def write_report(results, points, corners, command, commit, date, path):
    """reports/grid.md: points added, cells left out, lookups that still miss and the fixed cases."""
    lines = [
        "# Lookup between grid points",
        "",
        f"Written by `{command}` at commit {commit} on {date}, at the corners {', '.join(corners)}.",
        "",
        "At every corner we run each arc between grid points and compare the run with the bilinear lookup",
        "of the table we wrote. The runs sit at the middle of every transition interval at every load, and",
        "at the middle of every load interval both at the middle of every transition interval and at the",
        "last transition, together with the fixed cases of tests/cases/between_points.toml. Where a lookup",
        f"misses {100 * SHARE:.1f} % or {FLOOR * 1e12:.1f} ps, whichever is larger, the middle of that interval joins",
        f"etacurve/grid.toml for that cell and corner, up to {MOST_TRANSITIONS} transitions and {MOST_LOADS} loads, and the",
        "check runs again, for a fixed number of rounds. Every delay is judged this way, so near a zero",
        "crossing, where a slow input makes the delay change sign, a lookup is allowed the floor alone. A lookup",
        f"that still misses the specification's {100 * bound.SHARE:.0f} % or {bound.FLOOR * 1e12:.0f} ps keeps the cell out of that",
        "corner's Liberty.",
        "",
        "## Points added",
        "",
        "| cell | corner | transitions added | loads added | left out |",
        "|---|---|---|---|---|",
    ]
    for result in results:
        entry = points.get((result["cell"], result["corner"]), Points())
        lines.append(f"| {result['cell']} | {result['corner']} | {len(entry.transitions)} | {len(entry.loads)} | "
                     f"{entry.left_out or 'no'} |")
    misses = [found | {"cell": result["cell"], "corner": result["corner"]} for result in results
              for found in result["misses"]]
    lines += ["", "## Lookups that still miss", ""]
    if not misses:
        lines.append("After the last round no lookup missed.")
    else:
        lines += [
            "Each row counts the runs between grid points of one table whose lookup still misses the refinement",
            "target after the last round, and those of them that miss the specification's "
            f"{100 * bound.SHARE:.0f} % of the run or {bound.FLOOR * 1e12:.0f} ps.",
            "It gives the worst of them, with the error allowed there. A table cell crosses zero where its four",
            "values have both signs.",
            "",
            "| cell | corner | arc | table | target missed | bound missed | in cells that cross zero | worst at "
            "transition (ns) | load (pF) | run (ns) | lookup (ns) | allowed (ns) | times the bound |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        grouped = {}
        for found in misses:
            grouped.setdefault((found["cell"], found["corner"], found["arc"], found["table"]), []).append(found)
        for (cell, corner, arc, table), found in grouped.items():
            worst = max(found, key=lambda item: item["over"])
            lines.append(
                f"| {cell} | {corner} | {arc} | {table} | {len(found)} | "
                f"{sum(item['over_bound'] for item in found)} | {sum(item['crosses_zero'] for item in found)} | "
                f"{worst['slew']:.5g} | {worst['load']:.5g} | {worst['simulated']:.5g} | {worst['lookup']:.5g} | "
                f"{worst['allowed']:.3g} | {worst['over']:.3g} |")
    cases = [case | {"cell": result["cell"], "corner": result["corner"]} for result in results
             for case in result["cases"]]
    lines += ["", "## Fixed cases", ""]
    if cases:
        lines += ["| case | cell | corner | run delay (ns) | run transition (ns) | missed |", "|---|---|---|---|---|---|"]
        lines += [f"| {case['case']} | {case['cell']} | {case['corner']} | {case['delay']:.5g} | "
                  f"{case['transition']:.5g} | {'yes' if case['missed'] else 'no'} |" for case in cases]
    else:
        lines.append("No fixed case names a cell and corner of this run.")
    Path(path).write_text("\n".join(lines) + "\n")
