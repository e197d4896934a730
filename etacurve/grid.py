"""Transition points added to the kit's index where bilinear lookup between grid points misses."""

import tomllib
from pathlib import Path

import numpy as np

from . import nldm
from .arcs import cell_arcs, slowest

GRID_FILE = Path(__file__).with_name("grid.toml")

# Seven tenths of the specification's 5 % or 2 ps, leaving room for the difference between our
# runs and signoff's.
SHARE = 0.035
FLOOR = 1.4e-12
NARROWEST = 1.1


class GridError(RuntimeError):
    pass


def load(path=GRID_FILE):
    """Kit-relative transition points to add, by cell and corner."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GridError(f"{path}: {error}") from None
    points = {}
    for cell, corners in data.items():
        if not isinstance(corners, dict):
            raise GridError(f"{path}: [{cell}] needs one list of transition points per corner")
        for corner, values in corners.items():
            if not isinstance(values, list) or not all(
                    isinstance(value, (int, float)) and value > 0 for value in values):
                raise GridError(f"{path}: {cell} {corner} needs a list of positive transition points")
            points[cell, corner] = tuple(sorted(float(value) for value in values))
    return points


def save(points, path=GRID_FILE):
    lines = [
        "# Written by etacurve grid from its own runs at the middle of each transition interval.",
        "# Each value is a transition in the kit's units at its own corner and is multiplied by the",
        "# corner's slew scale like the kit's index_1.",
    ]
    for cell in sorted({cell for cell, _ in points}):
        lines += ["", f"[{cell}]"]
        for (name, corner), values in sorted(points.items()):
            if name == cell and values:
                lines.append(f"{corner} = [" + ", ".join(f"{value:.4g}" for value in values) + "]")
    Path(path).write_text("\n".join(lines) + "\n")


def midpoint(index, i):
    """The middle of an interval of the kit-relative index, or None when it is too narrow to split."""
    low, high = index[i], index[i + 1]
    if high / low < NARROWEST:
        return None
    return float(f"{0.5 * (low + high):.4g}")


def write_report(misses, corners, command, commit, date, path):
    lines = [
        "# Lookup between transition points",
        "",
        f"Written by `{command}` at commit {commit} on {date}, at the corners {', '.join(corners)}.",
        "",
        "At every corner we run each arc at the middle of every transition interval, at every load of",
        "the kit's index, and compare the run with the bilinear lookup of the written table. Where a",
        f"lookup misses {100 * SHARE:.1f} % or {FLOOR * 1e12:.1f} ps, the middle of that interval joins",
        "etacurve/grid.toml for that cell and corner, and the check runs again, for a fixed number of rounds.",
        "",
    ]
    if not misses:
        lines.append("After the last round no lookup missed.")
    else:
        lines += [
            "These lookups still missed after the last round. Where the table's values at the two ends of",
            "the interval have opposite signs, the delay crosses zero inside it and a share of the delay",
            "means little. The table lists the run and the lookup in ns.",
            "",
            "| cell | corner | arc | table | interval (x scale) | load (pF) | crosses zero | run | lookup | error |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for miss in misses:
            lines.append(
                f"| {miss['cell']} | {miss['corner']} | {miss['arc']} | {miss['table']} | "
                f"{miss['low']:.4g} to {miss['high']:.4g} | {miss['load']:.4g} | "
                f"{'yes' if miss['crosses_zero'] else 'no'} | {miss['simulated']:.4g} | "
                f"{miss['lookup']:.4g} | {miss['lookup'] - miss['simulated']:+.3g} |")
    Path(path).write_text("\n".join(lines) + "\n")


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


def crosses_zero(measured, table, i, load):
    j = list(measured["index_2"]).index(load)
    values = measured["tables"][table]
    return values[i][j] * values[i + 1][j] < 0


def miss(table_value, simulated):
    """Error of a lookup against a run, as a share of the bound (above 1 is a miss)."""
    return abs(table_value - simulated) / max(SHARE * abs(simulated), FLOOR)


def check_midpoints(unit):
    """Runs at the middle of every transition interval at every load, against the lookup of the written table."""
    setup = unit.setup
    bench = nldm.Bench(setup, unit.corner, unit.cell)
    try:
        result = nldm.characterise_on(bench, unit)
        if not result["screen"]["passed"] or result["failures"]:
            return {"cell": unit.cell, "corner": unit.corner.name, "misses": [], "unchecked": True}
        misses = []
        for arc in cell_arcs(unit.cell, bench.group):
            measured = next(table for table in result["arcs"]
                            if table["related_pin"] == arc.related_pin and table["output"] == arc.output)
            slews = measured["index_1"]
            for output_rising in (True, False):
                edge = "rise" if output_rising else "fall"
                for i in range(len(slews) - 1):
                    slew = 0.5 * (slews[i] + slews[i + 1])
                    for load in measured["index_2"]:
                        lookup = {table: bilinear(slews, measured["index_2"], measured["tables"][table], slew, load)
                                  for table in (f"cell_{edge}", f"{edge}_transition")}
                        estimate = max(abs(value) for value in lookup.values()) * setup.time_unit
                        runs = []
                        for state, input_rising in arc.states_for(output_rising):
                            values = bench.edge(arc.related_pin, arc.output, state.as_dict(), input_rising,
                                                slew * setup.time_unit, load * setup.capacitance_unit,
                                                estimate=estimate, retries=nldm.CELL_RETRIES)
                            runs.append((values["delay"], values))
                        delay, values = slowest(runs)
                        for table, simulated in ((f"cell_{edge}", delay), (f"{edge}_transition", values["transition"])):
                            share = miss(lookup[table] * setup.time_unit, simulated)
                            if share > 1:
                                relative = [value / unit.scale for value in slews]
                                misses.append({"arc": arc.name, "table": table, "load": load, "share": share,
                                               "low": relative[i], "high": relative[i + 1],
                                               "split": midpoint(relative, i), "lookup": lookup[table],
                                               "simulated": simulated / setup.time_unit,
                                               "crosses_zero": crosses_zero(measured, table, i, load)})
        return {"cell": unit.cell, "corner": unit.corner.name, "misses": misses, "unchecked": False}
    finally:
        bench.close()
