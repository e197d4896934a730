"""etacurve floor: the DC functional screen over the whole grid, and the full configuration split by it."""

import math
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from . import library, nldm
from .config import ConfigError, load
from .corners import GRID_TEMPERATURES, grid, millivolts
from .kit import Kit
from .spice.pool import run_units

FAMILY = "etacurve-full"
INCLUDE = "signoff/common.toml"
LIB = "build/lib/etacurve__{corner}.lib"

# Groups by which the kit's Liberty marks a cell as holding state.
STATE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")


class FloorError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    command: str
    commit: str
    date: str

    def __str__(self):
        return f"`{self.command}` at commit {self.commit} on {self.date}"


@dataclass(frozen=True)
class Level:
    """One output level outside its band in one input state."""

    output: str
    inputs: tuple
    volts: float
    share: float
    expected: int

    def state(self):
        return " ".join(f"{pin}={value}" for pin, value in self.inputs) or "none"


def short(cell):
    return cell.split("__")[-1]


def holds_state(group):
    return any(group.get_groups(name) for name in STATE_GROUPS)


def family(folder):
    """The files of the full configuration as they stand, the all-cell file first."""
    folder = Path(folder)
    paths = [folder / f"{FAMILY}.toml"] + sorted(folder.glob(f"{FAMILY}-without-*.toml"))
    return [path for path in paths if path.is_file()]


def plan_cells(folder):
    """Every cell of the full configuration over its files, in the order they first appear, and the options."""
    paths = family(folder)
    if not paths:
        raise ConfigError(f"no {FAMILY}*.toml in {folder}")
    cells, options = [], set()
    for path in paths:
        project = load(path)
        cells += [cell for cell in project.cells if cell not in cells]
        options.add(project.options)
    if len(options) != 1:
        raise ConfigError(f"the {FAMILY} files disagree on their [spice] options")
    return cells, options.pop()


def screen(unit):
    """The DC functional screen of one cell at one corner."""
    bench = nldm.Bench(unit.setup, unit.corner, unit.cell)
    try:
        result = {"cell": unit.cell, "corner": unit.corner.name, "screen": bench.screen()}
    finally:
        bench.close()
    return result | nldm.session_figures(bench.session)


def failing_levels(result, unit):
    """The levels outside their band in a screen result, none where it passed.

    A crashed unit, a result for another unit, or a screen whose levels are missing, not finite or
    at odds with its verdict raises, so that no corner is kept or dropped on a broken run.
    """
    where = f"{unit.cell} at {unit.corner.name}"
    if isinstance(result, BaseException):
        raise FloorError(f"{where}: the screen crashed: {result}")
    if not isinstance(result, dict) or not isinstance(result.get("screen"), dict):
        raise FloorError(f"{where}: no screen result")
    if result.get("cell") != unit.cell or result.get("corner") != unit.corner.name:
        raise FloorError(f"{where}: the result belongs to {result.get('cell')} at {result.get('corner')}")

    states = result["screen"].get("states")
    verdict = result["screen"].get("passed")
    if not isinstance(states, list) or not states or not isinstance(verdict, bool):
        raise FloorError(f"{where}: the screen holds no states or no verdict")
    if not all(isinstance(state, dict) and isinstance(state.get("inputs"), dict)
               and isinstance(state.get("outputs"), dict) for state in states):
        raise FloorError(f"{where}: a state of the screen has no inputs or outputs")
    pins = {tuple(state["inputs"]) for state in states}
    vectors = {tuple(state["inputs"].values()) for state in states}
    if len(pins) != 1 or len(vectors) != len(states) or len(states) != 2 ** len(pins.pop()):
        raise FloorError(f"{where}: the screen does not cover every input state once")

    failing = []
    outputs = set(states[0]["outputs"])
    for state in states:
        if not outputs or set(state["outputs"]) != outputs:
            raise FloorError(f"{where}: the screen's outputs differ between input states")
        for pin, level in state["outputs"].items():
            if not isinstance(level, dict):
                raise FloorError(f"{where}: {pin} at {state['inputs']} has no decided level")
            volts, share = level.get("volts"), level.get("share")
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (volts, share)) \
                    or level.get("expected") not in (0, 1) or not isinstance(level.get("passed"), bool):
                raise FloorError(f"{where}: {pin} at {state['inputs']} has no decided level")
            if not level["passed"]:
                failing.append(Level(pin, tuple(state["inputs"].items()), volts, share, level["expected"]))
    if verdict == bool(failing):
        raise FloorError(f"{where}: the screen's verdict disagrees with its levels")
    return failing


def floor(passes):
    """The lowest supply at and above which every supply passes, or None where the highest fails.

    passes maps each supply of one temperature, in mV, to whether the cell passes there. A pass
    below a failing supply does not lower the floor.
    """
    lowest = None
    for supply in sorted(passes, reverse=True):
        if not passes[supply]:
            break
        lowest = supply
    return lowest


def split(corners, cells, passing):
    """Corners grouped by the cells that stand there, each group in grid order, in the order groups first appear."""
    groups = {}
    for corner in corners:
        present = tuple(cell for cell in cells if cell in passing[corner])
        if not present:
            raise FloorError(f"no cell stands at {corner.name}, so no configuration can hold it")
        groups.setdefault(present, []).append(corner)
    return list(groups.items())


def file_name(cells, present):
    lacking = [short(cell) for cell in cells if cell not in present]
    if not lacking:
        return f"{FAMILY}.toml"
    return f"{FAMILY}-without-{'-'.join(lacking)}.toml"


def listing(names):
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def configuration(cells, present, corners, unscreened, run):
    lacking = [short(cell) for cell in cells if cell not in present]
    sentences = [f"Generated by {run}.",
                 "Rerun the command rather than edit this file. reports/floor.md gives the measured levels."]
    if len(lacking) == 1:
        sentences.append(f"At these corners {lacking[0]} fails the DC functional screen, so this library "
                         "leaves it out.")
    elif lacking:
        sentences.append(f"At these corners {listing(lacking)} fail the DC functional screen, so this library "
                         "leaves them out.")
    else:
        sentences.append("At these corners every screened cell passes the DC functional screen.")
    if unscreened:
        verb = "stands" if len(unscreened) == 1 else "stand"
        sentences.append(f"{listing(short(cell) for cell in unscreened)} {verb} at every corner, since the "
                         "screen of a cell that holds state is not built yet.")
    lines = [line for sentence in sentences
             for line in textwrap.wrap(sentence, width=100, initial_indent="# ", subsequent_indent="# ",
                                       break_on_hyphens=False)]
    lines += [f'include = "{INCLUDE}"', "", "[library]", "cells = ["]
    lines += [f'    "{cell}",' for cell in present]
    lines.append("]")
    for corner in corners:
        lines += [
            "",
            "[[corner]]",
            f'name = "{corner.name}"',
            f'process = "{corner.process}"',
            f"vdd = {corner.vdd_mv / 1000:g}",
            f"temp = {corner.temperature}",
            f'lib = ["{LIB.format(corner=corner.name)}"]',
        ]
    return "\n".join(lines) + "\n"


def write_configurations(folder, cells, groups, unscreened, run):
    """One file per group, and no file of an earlier split left beside them."""
    folder = Path(folder)
    written = []
    for present, corners in groups:
        path = folder / file_name(cells, present)
        path.write_text(configuration(cells, present, corners, unscreened, run))
        written.append(path)
    for stale in family(folder):
        if stale not in written:
            stale.unlink()
    return written


def supply_text(mv):
    return f"{mv / 1000:.2f} V"


def paragraph(text):
    return textwrap.fill(text, width=100, break_on_hyphens=False)


def report(cells, unscreened, corners, failures, files, run):
    """reports/floor.md from the failing levels of every screened cell and corner."""
    screened = [cell for cell in cells if cell not in unscreened]
    supplies = sorted({corner.vdd_mv for corner in corners})
    lines = [
        "# Functional floor",
        "",
        f"Written by {run}, over the {len(corners)} corners of the grid.",
        "",
        paragraph(
            "A cell can be characterised at a corner only where its static output lies within "
            f"{nldm.SCREEN_FRACTION:.0%} of the right rail in every input state. We run this DC screen "
            "(Bench.screen in etacurve/nldm.py) for every combinational cell at every corner, and the full "
            "configuration names each cell only at the corners where it passes, in one file for each set "
            "of cells that stand together."),
        "",
        "## Floors",
        "",
        paragraph(
            "A cell's floor at a temperature is the lowest supply of the grid at and above which it passes "
            "at every supply. Should a cell fail at one supply and pass again below it, the floor stays "
            "above that failure, and the lower pass is listed under the passes below the floor. Each floor "
            "is a supply of the grid, and the real one lies between it and the next supply below. A floor of "
            f"{supply_text(supplies[0])} means that the cell passes at every supply of the grid, and one of "
            f"{supply_text(supplies[-1])} only that it fails at {supply_text(supplies[-2])}, since the grid "
            "has no supply in between. None means that the cell fails at the highest supply."),
        "",
        "| cell | " + " | ".join(f"{temperature} C" for temperature in GRID_TEMPERATURES) + " |",
        "|---|" + "---|" * len(GRID_TEMPERATURES),
    ]
    below = []
    for cell in screened:
        row = []
        for temperature in GRID_TEMPERATURES:
            passes = {corner.vdd_mv: not failures[cell, corner] for corner in corners
                      if corner.temperature == temperature}
            found = floor(passes)
            row.append("none" if found is None else supply_text(found))
            below += [(cell, corner) for corner in corners if corner.temperature == temperature
                      and found is not None and corner.vdd_mv < found and passes[corner.vdd_mv]]
        lines.append(f"| {short(cell)} | " + " | ".join(row) + " |")

    lines += [
        "",
        "## Corners that fail",
        "",
        paragraph(
            "Each row is one output level outside its band. The share is the static output over the "
            "supply, and the expected level is the one that the cell's function gives in that input state."),
        "",
    ]
    rows = [(cell, corner, level) for cell in screened for corner in corners for level in failures[cell, corner]]
    if rows:
        lines += ["| cell | corner | output | inputs | share of the rail | expected |", "|---|---|---|---|---|---|"]
        lines += [f"| {short(cell)} | {corner.name} | {level.output} | {level.state()} | {level.share:.1%} | "
                  f"{'high' if level.expected else 'low'} |" for cell, corner, level in rows]
    else:
        lines.append("Every screened cell passes at every corner.")

    if below:
        lines += [
            "",
            "## Passes below the floor",
            "",
            paragraph(
                "These cells pass at a supply below their floor. Each corner is judged on its own, so the "
                "configuration names them there, but the floor does not count these passes."),
            "",
            "| cell | corner |",
            "|---|---|",
        ]
        lines += [f"| {short(cell)} | {corner.name} |" for cell, corner in below]

    lines += [
        "",
        "## Configurations",
        "",
        paragraph(
            "The command rewrites these files and removes any file of an earlier split. Each keeps the "
            "grid's order of corners, and together they name every corner once."),
        "",
        "| file | cells left out | corners | where |",
        "|---|---|---|---|",
    ]
    for path, present, group in files:
        lacking = listing(short(cell) for cell in cells if cell not in present)
        where = ", ".join(corner.name for corner in group) if lacking else "the rest of the grid"
        lines.append(f"| {path} | {lacking or 'none'} | {len(group)} | {where} |")

    if unscreened:
        lines += [
            "",
            "## Cells that hold state",
            "",
            paragraph(
                f"The screen of {listing(short(cell) for cell in unscreened)} is a transient sequence that "
                "writes and holds each level, and it is not built yet. This run does not screen such a cell, "
                "and every configuration keeps it at every corner."),
        ]
    return "\n".join(lines) + "\n"


def run(jobs, cache, runs, report_path, folder, command, commit, date):
    record = Run(command, commit, date)
    folder = Path(folder)
    cells, options = plan_cells(folder)
    kit = Kit(library.KIT)
    header, kit_cells = kit.liberty_structure(cells)
    unscreened = [cell for cell in cells if holds_state(kit_cells[cell])]
    screened = [cell for cell in cells if cell not in unscreened]
    setup = nldm.Setup(
        kit=library.KIT,
        pdk_root=str(kit.root.parent),
        section=library.SECTION,
        options=options,
        cache=str(Path(cache).resolve()),
        thresholds=header.thresholds(),
        time_unit=header.time_unit,
        capacitance_unit=header.capacitance_unit,
    )
    corners = grid(millivolts(f"{header.nominal_voltage:.4f}"))

    # screen every combinational cell at every corner
    units = [nldm.Unit(setup, corner, cell) for corner in corners for cell in screened]
    print(f"etacurve floor: {len(units)} screens on {jobs} workers", file=sys.stderr)
    results = run_units(screen, units, jobs, runs)
    failures, errors = {}, []
    for unit, result in zip(units, results):
        try:
            failures[unit.cell, unit.corner] = failing_levels(result, unit)
        except FloorError as error:
            errors.append(str(error))
    if errors:
        raise FloorError(f"{len(errors)} of {len(units)} screens gave no verdict: " + "; ".join(errors))

    # group the corners by the cells that stand there
    passing = {corner: {cell for cell in cells if cell in unscreened or not failures[cell, corner]}
               for corner in corners}
    nowhere = [cell for cell in screened if not any(cell in present for present in passing.values())]
    if nowhere:
        # Such a cell would drop out of every file, and the next run would no longer screen it.
        raise FloorError(f"no corner of the grid passes {listing(nowhere)} in the screen")
    groups = split(corners, cells, passing)

    # write the configurations, then the report
    paths = write_configurations(folder, cells, groups, unscreened, record)
    files = [(f"{folder.name}/{path.name}", present, group) for path, (present, group) in zip(paths, groups)]
    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(cells, unscreened, corners, failures, files, record))
    for path, present, group in files:
        print(f"etacurve floor: wrote {path} with {len(present)} cells at {len(group)} corners", file=sys.stderr)
    print(f"etacurve floor: wrote {report_path}", file=sys.stderr)
    return 0
