"""The etacurve command line."""

import argparse
import datetime
import os
import subprocess
import sys

from .checks.between import CheckError
from .config import ConfigError
from .grid import GridError
from .kit import KitError
from .nldm import CharacterisationError
from .report.cost import ReportError

CI_CONFIGS = ("signoff/etacurve.toml", "signoff/etacurve-hot-cold.toml")


def common(arguments):
    return {name: getattr(arguments, name) for name in ("config", "corners", "cells", "jobs", "cache", "runs")}


def lib_command(arguments):
    from .library import build, by_configuration

    settings = common(arguments)
    selections = by_configuration(settings.pop("config") or list(CI_CONFIGS), settings.pop("corners"),
                                  settings.pop("cells"))
    return build(list(selections), output=arguments.output, **settings)


def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def this_run():
    """The command, commit and date that a generated report names."""
    return {"command": "etacurve " + " ".join(sys.argv[1:]), "commit": commit(),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")}


def grid_command(arguments):
    from .library import refine

    settings = common(arguments)
    settings["configs"] = settings.pop("config") or list(CI_CONFIGS)
    return refine(rounds=arguments.rounds, cases=arguments.cases, report=arguments.report, **this_run(), **settings)


def floor_command(arguments):
    from .floor import FloorError, run

    try:
        return run(
            jobs=arguments.jobs,
            cache=arguments.cache,
            runs=arguments.runs,
            report_path=arguments.report,
            folder=arguments.signoff,
            **this_run(),
        )
    except FloorError as error:
        print(f"etacurve floor: {error}", file=sys.stderr)
        return 1


def csm_command(arguments):
    from .csm.build import CELLS, CI_GLITCH, CsmError, ci_sample, run
    from .csm.supplies import SupplyError, TEMPERATURES, millivolts_list
    from .csm.emit import ModelError
    from .csm.stages import StageError
    from .csm.sweep import SweepError

    try:
        cells = selected_names(arguments.cells, CELLS)
        temperatures = [int(value) for value in selected_names(arguments.temperatures, [str(t) for t in TEMPERATURES])]
        unknown = [temperature for temperature in temperatures if temperature not in TEMPERATURES]
        if unknown:
            raise SupplyError(f"temperatures {unknown} are not among the grid's {list(TEMPERATURES)}")
        if arguments.full:
            played, glitches = None, None
        elif arguments.supplies:
            supplies = millivolts_list(arguments.supplies)
            played = {cell: {temperature: supplies for temperature in temperatures} for cell in cells}
            glitches = {25: supplies} if 25 in temperatures else {}
        else:
            played = ci_sample(cells, temperatures, arguments.whole_sample)
            glitches = CI_GLITCH
        return run(cells, temperatures, played, arguments.jobs, arguments.cache, arguments.runs, arguments.output,
                   two_voltage=arguments.two_voltage, pending=arguments.pending, glitches=glitches,
                   sides=arguments.sides, **this_run())
    except (CsmError, SupplyError, SweepError, StageError, ModelError, ValueError) as error:
        print(f"etacurve csm: {error}", file=sys.stderr)
        return 2


def selected_names(text, default):
    if not text:
        return list(default)
    return [name.strip() for name in text.split(",") if name.strip()]


def lut_command(arguments):
    from .lut import TableError, run

    try:
        return run(arguments.full, selected_names(arguments.devices, []), arguments.jobs, arguments.cache,
                   arguments.runs, arguments.output, arguments.pending, **this_run())
    except TableError as error:
        print(f"etacurve lut: {error}", file=sys.stderr)
        return 2


def check_command(arguments):
    from .checks import between

    if arguments.kind == "lut":
        from .checks import lut
        from .lut import TableError

        try:
            return lut.check(arguments.full, arguments.tables, arguments.pending, arguments.jobs,
                             arguments.cache or "build/cache", arguments.runs, output=arguments.output,
                             run=this_run(), cases_path=arguments.points)
        except (lut.LutCheckError, TableError) as error:
            print(f"etacurve check lut: {error}", file=sys.stderr)
            return 2
    return between.check(arguments.config or list(CI_CONFIGS), arguments.cases, arguments.lib, arguments.jobs,
                         arguments.cache or "build/cache/ngspice.sqlite", arguments.runs, arguments.pending)


def report_command(arguments):
    if arguments.kind == "lut":
        return lut_report_command(arguments)
    from .report import cost

    missing = [option for option in ("speed_run", "commit", "run", "date") if getattr(arguments, option) is None]
    if missing:
        print(f"etacurve report cost: needs {', '.join('--' + option.replace('_', '-') for option in missing)}",
              file=sys.stderr)
        return 2
    cost.write(arguments.lib, arguments.output or "reports/cost.md", arguments.commit, arguments.run, arguments.date,
               arguments.times, arguments.speed, arguments.speed_run, arguments.signoff, csm_summary=arguments.csm,
               csm_signoff=arguments.csm_signoff, csm_sweeps=arguments.csm_sweeps,
               earlier=(arguments.earlier_lib, arguments.earlier_run) if arguments.earlier_lib else None,
               lut_summary=arguments.lut)
    return 0


def lut_report_command(arguments):
    from .lut import TableError
    from .report import lut

    try:
        lut.write(lut.read_build(arguments.tables), arguments.output or "reports/lut.md", arguments.figures, this_run())
    except (lut.ReportError, TableError) as error:
        print(f"etacurve report lut: {error}", file=sys.stderr)
        return 2
    return 0


def add_common(parser):
    parser.add_argument("--config", action="append",
                        help="signoff configuration to take corners, cells and [spice] options from, "
                             f"once or more (default: {' and '.join(CI_CONFIGS)})")
    parser.add_argument("--corners", help="comma-separated corner names (default: the configuration's)")
    parser.add_argument("--cells", help="comma-separated cell names (default: the configuration's)")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--cache", default="build/cache/ngspice.sqlite")
    parser.add_argument("--runs", default="build/runs")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="etacurve")
    commands = parser.add_subparsers(dest="command", required=True)

    lib = commands.add_parser("lib", help="characterise cells and write Liberty NLDM, one file per corner")
    add_common(lib)
    lib.add_argument("--output", default="build/lib")
    lib.set_defaults(function=lib_command)

    refine = commands.add_parser("grid", help="add transition points and loads where lookup between grid points "
                                 "misses, and rewrite etacurve/grid.toml")
    add_common(refine)
    refine.add_argument("--rounds", type=int, default=6)
    refine.add_argument("--cases", default="tests/cases/between_points.toml",
                        help="fixed points of the between-points check")
    refine.add_argument("--report", default="reports/grid.md")
    refine.set_defaults(function=grid_command)

    screen = commands.add_parser("floor", help="screen every combinational cell at every corner of the grid, "
                                 "write reports/floor.md and split the full configuration by the cells that pass")
    screen.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    screen.add_argument("--cache", default="build/cache/floor.sqlite")
    screen.add_argument("--runs", default="build/runs/floor")
    screen.add_argument("--report", default="reports/floor.md")
    screen.add_argument("--signoff", default="signoff",
                        help="folder of the etacurve-full*.toml files to read and rewrite")
    screen.set_defaults(function=floor_command)

    csm = commands.add_parser("csm", help="fit, emit and play back current-source models into build/csm")
    csm.add_argument("--cells", help="comma-separated cell names (default: the six CSM cells)")
    csm.add_argument("--temperatures", help="comma-separated temperatures in C (default: -40, 25 and 125)")
    csm.add_argument("--supplies", help="comma-separated supplies in volts to play at every temperature, with "
                     "the glitch cases at 25 C (default: the CI sample's)")
    csm.add_argument("--full", action="store_true", help="fit every supply from each floor and play every "
                     "never-fitted supply")
    csm.add_argument("--two-voltage", action="store_true", help="fit every arc over its input and output "
                     "alone, with no internal node as a state, to compare with the models that have them")
    csm.add_argument("--sides", action="store_true", help="also play each model against the cell held in the "
                     "other side states of its arc, for the report")
    csm.add_argument("--whole-sample", action="store_true", help="play the two-stage cells xnor2_1, buf_8 and "
                     "mux2i_1 at every supply of the CI sample, as the other cells play, where CI plays buf_8 at "
                     "0.30 V and 25 C only")
    csm.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    csm.add_argument("--cache", default="build/cache/csm.sqlite")
    csm.add_argument("--runs", default="build/runs")
    csm.add_argument("--output", default="build/csm")
    csm.add_argument("--pending", default="signoff/pending", help="the pending list that must name every cut")
    csm.set_defaults(function=csm_command)

    tables = commands.add_parser("lut", help="device look-up tables of the flavours and sizes the cells "
                                 "instantiate, into build/lut")
    tables.add_argument("--full", action="store_true", help="every device of the seven cells (default: the six "
                        "current-source model cells' devices), each with the 5 V nfet")
    tables.add_argument("--devices", help="comma-separated device names of the set, such as "
                        "sky130_fd_pr__nfet_01v8__w650_l150")
    tables.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    tables.add_argument("--cache", default="build/cache", help="folder of the stored sweeps")
    tables.add_argument("--runs", default="build/runs")
    tables.add_argument("--output", default="build/lut")
    tables.add_argument("--pending", default="signoff/pending", help="the pending list whose todo:lut:left-out: "
                        "rows keep a device's tables out of the output")
    tables.set_defaults(function=lut_command)

    checks = commands.add_parser("check", help="the project's own accuracy checks on what lib and lut wrote")
    checks.add_argument("kind", choices=["between", "lut"], help="between: the fixed between-points cases "
                        "against the written Liberty; lut: the device tables against direct operating points")
    checks.add_argument("--config", action="append",
                        help=f"configurations that hold the cases' corners (default: {' and '.join(CI_CONFIGS)})")
    checks.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    checks.add_argument("--cache", help="between: the cache file (default build/cache/ngspice.sqlite); lut: the "
                        "cache folder (default build/cache)")
    checks.add_argument("--runs", default="build/runs")
    checks.add_argument("--cases", default="tests/cases/between_points.toml")
    checks.add_argument("--tables", default="build/lut", help="lut: folder of the device tables")
    checks.add_argument("--points", default="tests/cases/lut_points.toml", help="lut: fixed points found in "
                        "review, beside the seeded ones")
    checks.add_argument("--full", action="store_true", help="lut: every device of the seven cells, as make study "
                        "builds them")
    checks.add_argument("--output", default="build/lut/check.json", help="lut: every point's figures, for the report")
    checks.add_argument("--lib", default="build/lib", help="folder of the written Liberty and its summaries")
    checks.add_argument("--pending", default="signoff/pending", help="the pending list that must name a left-out cell")
    checks.set_defaults(function=check_command)

    report = commands.add_parser("report", help="write reports/cost.md from a run's corner summaries, or "
                                 "reports/lut.md from the device tables and their check")
    report.add_argument("kind", choices=["cost", "lut"])
    report.add_argument("--lib", default="build/lib", help="cost: folder of the run's etacurve__CORNER.json files")
    report.add_argument("--times", default="build/ci-times", help="cost: the step stamps that make test wrote")
    report.add_argument("--speed", default="build/speed.json", help="cost: figures of python -m etacurve.report.speed")
    report.add_argument("--speed-run", help="cost, required: the command, commit and date that made the speed figures")
    report.add_argument("--signoff", nargs="+", default=["build/signoff/etacurve/report.json",
                                                         "build/signoff/etacurve-hot-cold/report.json"])
    report.add_argument("--csm", default="build/csm/summary.json", help="etacurve csm's summary of the same run")
    report.add_argument("--csm-signoff", default="build/signoff/csm/report.json")
    report.add_argument("--lut", default="build/lut/summary.json", help="cost: etacurve lut's summary of the same run")
    report.add_argument("--csm-sweeps", help="summary of the etacurve csm run whose three-voltage sweeps to price, "
                        "where the CI run has none (default: the same run's)")
    report.add_argument("--earlier-lib", help="folder of an earlier run's corner summaries, made with another "
                        "etacurve/grid.toml, to set its units beside these")
    report.add_argument("--earlier-run", help="the command, commit and date of that earlier run")
    report.add_argument("--output", help="the report (default reports/cost.md or reports/lut.md)")
    report.add_argument("--commit", help="cost, required")
    report.add_argument("--run", help="cost, required: the command that made the run")
    report.add_argument("--date", help="cost, required")
    report.add_argument("--tables", default="build/lut", help="lut: folder of the tables, summary.json and check.json")
    report.add_argument("--figures", default="reports/lut", help="lut: folder of the figures")
    report.set_defaults(function=report_command)

    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except (ConfigError, KitError, GridError, CharacterisationError, ReportError, CheckError) as error:
        print(f"etacurve: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
