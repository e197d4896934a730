"""The fixed between-points cases against the Liberty just written, to the specification's bound."""

import json
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from fnmatch import fnmatch
from pathlib import Path

from liberty.parser import parse_liberty

from .. import bound, grid, nldm
from ..arcs import cell_arcs, text
from ..corners import Corner
from ..library import prepare, withheld_key
from ..spice.pool import run_units

class CheckError(RuntimeError):
    pass


@dataclass
class Job:
    setup: nldm.Setup
    corner: Corner
    cell: str
    cases: list
    tables: dict


def written_tables(path, cell, related_pin, output):
    """Index and tables of one arc of one cell in a written Liberty file, or None if the cell is absent."""
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise CheckError(f"{path} does not parse: {error}") from None
    groups = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if not groups:
        return None
    for pin in groups[0].get_groups("pin"):
        if text(pin.args[0]) != output:
            continue
        for timing in pin.get_groups("timing"):
            if text(timing.get("related_pin")) != related_pin:
                continue
            found = {}
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                tables = timing.get_groups(name)
                if len(tables) != 1:
                    raise CheckError(f"{path}: {cell} {related_pin} to {output} has {len(tables)} {name} tables")
                found[name] = tables[0]
            first = found["cell_rise"]
            return {"index_1": [float(value) for value in first.get_array("index_1").ravel()],
                    "index_2": [float(value) for value in first.get_array("index_2").ravel()],
                    "tables": {name: table.get_array("values").tolist() for name, table in found.items()}}
    raise CheckError(f"{path}: {cell} has no arc from {related_pin} to {output}")


def verdict(lookup, run, time_unit):
    """Error of the lookup as a share of the run, the error allowed, and whether it holds the
    specification's bound, by grid.shares."""
    _, over = grid.shares(lookup, run, time_unit)
    return {"error": (lookup - run) / abs(run) if run else math.inf,
            "allowed": bound.allowance(run, bound.SHARE, bound.FLOOR / time_unit), "passed": over <= 1}


def listed(pending, cell, corner):
    """Whether a row of the pending list holds cell at corner as not present, under any configuration:
    a row of the cell, or a row of the whole corner whose reason names the cell."""
    for line in pending.splitlines():
        key, _, reason = line.partition(" ")
        name, _, item = key.partition(":liberty:")
        if not name or line.startswith("#"):
            continue
        named = re.search(rf"(?<!\w){re.escape(cell)}(?!\w)", reason)
        if fnmatch(f"{cell}/{corner}/present", item) or (item == f"{corner}/present" and named):
            return True
    return False


def unlisted_withheld(lib_folder, pending):
    """The pending keys of arcs that a written Liberty leaves out and signoff/pending does not list."""
    keys = {line.split(" ", 1)[0] for line in pending.splitlines() if line and not line.startswith("#")}
    missing = []
    for path in sorted(Path(lib_folder).glob("etacurve__*.json")):
        try:
            summary = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise CheckError(f"{path}: {error}") from None
        for cell, entry in summary.get("cells", {}).items():
            for arc in (entry or {}).get("withheld", {}):
                related_pin, _, output = arc.partition("-")
                key = withheld_key(cell, summary.get("corner"), related_pin, output)
                if key not in keys:
                    missing.append(key)
    return missing


def run_job(job):
    bench = nldm.Bench(job.setup, job.corner, job.cell)
    try:
        arcs = cell_arcs(job.cell, bench.group)
        rows = []
        for case in job.cases:
            arc = next((arc for arc in arcs if arc.related_pin == case.related_pin and arc.output == case.output), None)
            if arc is None:
                raise CheckError(f"case {case.name}: {job.cell} has no arc from {case.related_pin} to {case.output}")
            measured = job.tables[case.name]
            probe = grid.case_probe(case, measured["index_1"], measured["index_2"])
            delay, transition = grid.run_probe(bench, arc, case.edge == "rise", probe, measured, job.setup)
            for table, run in ((f"cell_{case.edge}", delay), (f"{case.edge}_transition", transition)):
                lookup = grid.bilinear(measured["index_1"], measured["index_2"], measured["tables"][table],
                                       case.transition, case.load)
                rows.append({"case": case.name, "table": table, "run": run, "lookup": lookup,
                             **verdict(lookup, run, job.setup.time_unit)})
        return rows
    finally:
        bench.close()


def check(configs, cases_path, lib_folder, jobs, cache, runs, pending_path, stream=sys.stdout):
    """Run every fixed case; a case whose cell is left out must stand on the pending list. Returns the exit status."""
    cases = grid.load_cases(cases_path)
    try:
        pending = Path(pending_path).read_text()
    except OSError as error:
        raise CheckError(f"pending list {pending_path}: {error}") from None
    missing = unlisted_withheld(lib_folder, pending)
    if missing:
        raise CheckError(f"{pending_path} lacks the rows of withheld arcs: {', '.join(missing)}")
    plans = {}
    for config in configs:
        plan = prepare(config, None, None, cache, jobs, runs)
        plans.update({corner.name: plan for corner in plan.corners})

    grouped = defaultdict(list)
    left_out = []
    for case in cases:
        if case.corner not in plans:
            raise CheckError(f"case {case.name}: no configuration holds corner {case.corner}")
        path = Path(lib_folder) / f"etacurve__{case.corner}.lib"
        summary_path = path.with_suffix(".json")
        if not path.is_file() or not summary_path.is_file():
            raise CheckError(f"case {case.name}: {path} or its summary is missing")
        tables = written_tables(path, case.cell, case.related_pin, case.output)
        if tables is None:
            reason = json.loads(summary_path.read_text()).get("cells", {}).get(case.cell, {}).get("left_out")
            if not reason:
                raise CheckError(f"case {case.name}: {case.cell} is missing from {path} with no reason recorded")
            if not listed(pending, case.cell, case.corner):
                raise CheckError(f"case {case.name}: {case.cell} is left out at {case.corner} ({reason}) but no row of "
                                 f"{pending_path} lists it")
            left_out.append((case, reason))
            continue
        grouped[case.corner, case.cell].append((case, tables))

    work = [Job(plans[corner].setup, Corner.parse(corner), cell, [case for case, _ in entries],
                {case.name: tables for case, tables in entries})
            for (corner, cell), entries in sorted(grouped.items())]
    results = run_units(run_job, work, jobs, runs, describe=lambda job: f"between-points cases {job.cell} "
                                                                         f"{job.corner.name}")
    status = 0
    print("| case | table | run (ns) | lookup (ns) | error | allowed (ns) | verdict |", file=stream)
    print("|---|---|---|---|---|---|---|", file=stream)
    for job, rows in zip(work, results):
        if isinstance(rows, Exception):
            print(f"| {job.cell} {job.corner.name} | | | | | | failed: {rows} |", file=stream)
            status = 1
            continue
        for row in rows:
            status |= 0 if row["passed"] else 1
            print(f"| {row['case']} | {row['table']} | {row['run']:.6g} | {row['lookup']:.6g} | "
                  f"{100 * row['error']:+.2f} % | {row['allowed']:.3g} | {'pass' if row['passed'] else 'MISS'} |",
                  file=stream)
    for case, reason in left_out:
        print(f"| {case.name} | | | | | | {case.cell} left out at {case.corner} and listed: {reason} |", file=stream)
    return status
