"""Wall time of one libngspice worker against one ngspice batch process per point, on the same transients."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import library, nldm
from ..arcs import cell_arcs
from ..corners import Corner
from ..measure import significant as number
from ..spice.pool import run_units

CELL = "sky130_fd_sc_hd__nor3_1"
CORNER = "tt_025C_0v30"
RELATED_PIN = "A"
OUTPUT = "Y"
SIDE_STATE = {"B": 0, "C": 0}
# Each output edge takes the first five transition points at the first two loads, row by row as
# sweep_arc fills its table, so that nldm.expect gives the pool the estimates the characteriser uses.
TRANSITION_POINTS = 5
LOAD_POINTS = 2
# Both sides solve the same transient with the same options, so this bounds a second simulation
# and not a method error.
AGREEMENT = 0.005
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
SPICEINIT_ECHO = "Compatibility modes selected: hs a"


class SpeedError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    output_rising: bool
    input_rising: bool
    transition_point: int
    load_point: int
    slew: float
    load: float

    @property
    def name(self):
        return f"{'rise' if self.output_rising else 'fall'}_{self.transition_point}_{self.load_point}"


@dataclass
class Job:
    setup: nldm.Setup
    corner: Corner
    points: tuple


def choose_points(plan, corner, scale):
    arc = next(arc for arc in cell_arcs(CELL, plan.kit_cells[CELL]) if arc.related_pin == RELATED_PIN)
    slews = nldm.transition_points(arc, nldm.Unit(plan.setup, corner, CELL, scale=scale))[:TRANSITION_POINTS]
    loads = arc.load_index[:LOAD_POINTS]
    points = []
    for output_rising in (True, False):
        (input_rising,) = [rising for state, rising in arc.states_for(output_rising) if state.as_dict() == SIDE_STATE]
        points += [Point(output_rising, input_rising, i, j, slew * plan.setup.time_unit,
                         load * plan.setup.capacitance_unit)
                   for i, slew in enumerate(slews) for j, load in enumerate(loads)]
    return tuple(points)


def run_pool_side(job):
    """Every point through one Bench, with the step and stop rule of nldm.settle."""
    bench = nldm.Bench(job.setup, job.corner, CELL)
    measured = {}
    try:
        for output_rising in (True, False):
            points = [point for point in job.points if point.output_rising == output_rising]
            loads = [point.load for point in points[:LOAD_POINTS]]
            delays = np.zeros((TRANSITION_POINTS, LOAD_POINTS))
            transitions = np.zeros_like(delays)
            for point in points:
                i, j = point.transition_point, point.load_point
                expected = nldm.expect(delays, transitions, loads, i, j, point.slew)
                values = bench.edge(RELATED_PIN, OUTPUT, SIDE_STATE, point.input_rising, point.slew, point.load,
                                    expected, retries=nldm.CELL_RETRIES)
                delays[i, j], transitions[i, j] = values["delay"], values["transition"]
                measured[point.name] = {key: values[key] for key in ("delay", "transition", "step", "stop", "attempts")}
    finally:
        bench.close()
    return {"points": measured, **nldm.session_figures(bench.session)}


def batch_deck(bench, point, step, stop):
    """Bench's deck with the point's sources and load written in, its transient and its .meas lines."""
    vdd = bench.corner.vdd
    edge = point.slew / nldm.ramp_share(bench.setup.thresholds)
    start = number(nldm.START_FRACTION * edge)
    first, second = (0.0, vdd) if point.input_rising else (vdd, 0.0)
    sources = {RELATED_PIN: nldm.ramp_points(first, second, start, edge, nldm.segments(edge, step))}
    sources |= {pin: nldm.held(level * vdd) for pin, level in SIDE_STATE.items()}
    elements = {f"v_{pin.lower()}": f"v_{pin.lower()} {pin.lower()} 0 pwl({nldm.pwl_text(corners)})"
                for pin, corners in sources.items()}
    output = OUTPUT.lower()
    elements[f"c_{output}"] = f"c_{output} {output} 0 {number(point.load)}"

    lines = [elements.pop(line.split(" ", 1)[0], line) for line in bench.deck().splitlines()]
    if elements or lines[-1] != ".end":
        raise SpeedError(f"Bench's deck has no line for {', '.join(elements) or '.end'}")
    analysis = [f".tran {step} {stop} 0 {step}", *measurements(point, vdd, bench.setup.thresholds)]
    return "\n".join(lines[:-1] + analysis + [".end"]) + "\n"


def measurements(point, vdd, thresholds):
    """.meas lines for the delay between the 50 % crossings and the output's 20 % to 80 % span."""
    input_edge = "rise" if point.input_rising else "fall"
    output_edge = "rise" if point.output_rising else "fall"

    def level(name):
        return f"{number(vdd * thresholds[name]):g}"

    lower = level(f"slew_lower_threshold_pct_{output_edge}")
    upper = level(f"slew_upper_threshold_pct_{output_edge}")
    trigger, target = (lower, upper) if point.output_rising else (upper, lower)
    related, output = RELATED_PIN.lower(), OUTPUT.lower()
    return [
        f".meas tran delay trig v({related}) val={level(f'input_threshold_pct_{input_edge}')} {input_edge}=1 "
        f"targ v({output}) val={level(f'output_threshold_pct_{output_edge}')} {output_edge}=1",
        f".meas tran span trig v({output}) val={trigger} {output_edge}=1 targ v({output}) val={target} {output_edge}=1",
    ]


def load_only(deck):
    """The deck with one operating point in place of its transient, since a batch deck needs an analysis."""
    lines = [line for line in deck.splitlines() if not line.startswith((".tran", ".meas"))]
    return "\n".join(lines[:-1] + [".op", ".end"]) + "\n"


def measured(output):
    """Delay and 20 % to 80 % span printed by .meas, each exactly once."""
    values = {}
    for name in ("delay", "span"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", output, re.MULTILINE)
        if len(found) != 1:
            raise SpeedError(f"ngspice printed {len(found)} {name} measurements, not one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SpeedError(f"ngspice printed {name} as {found[0]!r}") from None
        if not math.isfinite(values[name]):
            raise SpeedError(f"ngspice printed {name} as {found[0]!r}")
    return values


def run_batch(ngspice, folder, deck_name):
    started = time.monotonic()
    done = subprocess.run([ngspice, "-b", deck_name], cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    seconds = time.monotonic() - started
    (folder / f"{Path(deck_name).stem}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise SpeedError(f"ngspice -b {folder / deck_name} exited with status {done.returncode}")
    if SPICEINIT_ECHO not in done.stdout:
        raise SpeedError(f"ngspice -b {folder / deck_name} did not read .spiceinit")
    return done.stdout, seconds


def difference(first, second):
    """Relative difference over the smaller magnitude, so that neither order of the two passes more easily."""
    if first == second:
        return 0.0
    smaller = min(abs(first), abs(second))
    return abs(first - second) / smaller if smaller else math.inf


def compare(pool, batch):
    rows, failures = {}, []
    for name, values in pool.items():
        rows[name] = {}
        for quantity in ("delay", "transition"):
            share = difference(values[quantity], batch[name][quantity])
            rows[name][quantity] = {"pool": values[quantity], "batch": batch[name][quantity], "difference": share}
            if share > AGREEMENT:
                failures.append(f"{name} {quantity} {values[quantity]:.6g} s in the pool and "
                                f"{batch[name][quantity]:.6g} s in batch ({share:.3%})")
    if failures:
        raise SpeedError(f"the sides differ by over {AGREEMENT:.1%}: " + "; ".join(failures))
    return rows


def corner_scale(plan, corner, lib):
    summary = Path(lib) / f"etacurve__{corner.name}.json"
    data = json.loads(summary.read_text()) if summary.is_file() else {}
    if "scale" in data:
        return data["scale"], str(summary)
    scales, skipped, _ = library.measure_scales(plan)
    if corner in skipped:
        raise SpeedError(f"{corner.name}: {skipped[corner]}")
    return scales[corner], "measured with library.measure_scales"


def measure(folder="build/speed", config="signoff/etacurve.toml", lib="build/lib"):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpeedError("the ngspice program is not on PATH")
    Path(folder).mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix="run-", dir=folder)).resolve()
    corner = Corner.parse(CORNER)
    plan = library.prepare(config, CORNER, CELL, run / "scale.sqlite", 1, run / "scale")
    scale, scale_from = corner_scale(plan, corner, lib)
    setup = replace(plan.setup, cache=str(run / "cache.sqlite"))
    points = choose_points(plan, corner, scale)

    # pool side
    started = time.monotonic()
    (result,) = run_units(run_pool_side, [Job(setup, corner, points)], 1, run / "pool",
                          describe=lambda job: f"{CELL} {job.corner.name}, {len(job.points)} points")
    pool_seconds = time.monotonic() - started
    if isinstance(result, Exception):
        raise SpeedError(f"the pool side failed: {result}") from result

    # batch side
    bench = nldm.Bench(setup, corner, CELL)
    batch, batch_seconds, load_seconds = {}, 0.0, []
    for point in points:
        pool_point = result["points"][point.name]
        point_folder = run / point.name
        point_folder.mkdir()
        (point_folder / ".spiceinit").write_text(SPICEINIT)
        deck = batch_deck(bench, point, pool_point["step"], pool_point["stop"])
        (point_folder / "point.sp").write_text(deck)
        (point_folder / "load.sp").write_text(load_only(deck))
        output, seconds = run_batch(ngspice, point_folder, "point.sp")
        batch_seconds += seconds
        values = measured(output)
        batch[point.name] = {"delay": values["delay"],
                             "transition": values["span"] / setup.thresholds["slew_derate_from_library"]}
        load_seconds.append(run_batch(ngspice, point_folder, "load.sp")[1])

    rows = compare(result["points"], batch)
    return {
        "cell": CELL,
        "corner": CORNER,
        "scale": scale,
        "scale_from": scale_from,
        "run_folder": str(run),
        "points": len(points),
        "pool_seconds": pool_seconds,
        "pool_analyses": result["runs"],
        "batch_seconds": batch_seconds,
        "batch_runs": len(points),
        "ratio": batch_seconds / pool_seconds,
        "pool_load_seconds": result["load_seconds"],
        "pool_load_method": "time of the worker's one load of the deck into libngspice (Session.load_seconds)",
        "batch_load_seconds": float(np.mean(load_seconds)),
        "batch_load_method": "mean wall time of an ngspice -b process per point that loads its deck "
                             "and solves one operating point",
        "per_point": [{"name": point.name, "slew": point.slew, "load": point.load,
                       "step": result["points"][point.name]["step"], "stop": result["points"][point.name]["stop"],
                       **rows[point.name]} for point in points],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etacurve.report.speed",
                                     description=f"time {CELL} at {CORNER} in one libngspice worker and in "
                                                 "one ngspice batch process per point")
    parser.add_argument("--output", required=True, help="JSON file for the figures")
    parser.add_argument("--folder", default="build/speed", help="folder that holds this run's own folder")
    parser.add_argument("--config", default="signoff/etacurve.toml",
                        help="signoff configuration to take the [spice] options from")
    parser.add_argument("--lib", default="build/lib",
                        help="folder of an etacurve lib run whose corner summary gives the slew scale "
                             "(measured afresh when it has none)")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.folder, arguments.config, arguments.lib)
    except SpeedError as error:
        print(f"etacurve speed: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(json.dumps(figures, indent=1) + "\n")
    print(f"etacurve speed: pool {figures['pool_seconds']:.1f} s, batch {figures['batch_seconds']:.1f} s, "
          f"ratio {figures['ratio']:.1f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
