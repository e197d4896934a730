"""The etacurve command line."""

import argparse
import datetime
import os
import subprocess
import sys

from .config import ConfigError
from .grid import GridError
from .kit import KitError
from .nldm import CharacterisationError
from .report.cost import ReportError


def common(arguments):
    return {name: getattr(arguments, name) for name in ("config", "corners", "cells", "jobs", "cache", "runs")}


def lib_command(arguments):
    from .library import build

    return build(output=arguments.output, **common(arguments))


def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def grid_command(arguments):
    from .library import refine

    return refine(
        rounds=arguments.rounds,
        report=arguments.report,
        command="etacurve " + " ".join(sys.argv[1:]),
        commit=commit(),
        date=datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
        **common(arguments),
    )


def report_command(arguments):
    from .report import cost

    cost.write(arguments.lib, arguments.output, arguments.commit, arguments.run, arguments.date)
    return 0


def add_common(parser):
    parser.add_argument("--config", default="signoff/etacurve.toml",
                        help="signoff configuration to take corners, cells and [spice] options from")
    parser.add_argument("--corners", help="comma-separated corner names (default: the configuration's)")
    parser.add_argument("--cells", help="comma-separated cell names (default: the configuration's)")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--cache", default="build/cache/ngspice.sqlite")
    parser.add_argument("--runs", default="build/runs")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="etacurve")
    commands = parser.add_subparsers(dest="command", required=True)

    lib = commands.add_parser("lib", help="characterise cells and write Liberty NLDM, one file per corner")
    add_common(lib)
    lib.add_argument("--output", default="build/lib")
    lib.set_defaults(function=lib_command)

    refine = commands.add_parser("grid", help="add transition points where lookup between grid points misses, "
                                 "and rewrite etacurve/grid.toml")
    add_common(refine)
    refine.add_argument("--rounds", type=int, default=5)
    refine.add_argument("--report", default="reports/grid.md")
    refine.set_defaults(function=grid_command)

    report = commands.add_parser("report", help="write reports/cost.md from a run's corner summaries")
    report.add_argument("kind", choices=["cost"])
    report.add_argument("--lib", default="build/lib", help="folder of the run's etacurve__CORNER.json files")
    report.add_argument("--output", default="reports/cost.md")
    report.add_argument("--commit", required=True)
    report.add_argument("--run", required=True, help="the command that made the run")
    report.add_argument("--date", required=True)
    report.set_defaults(function=report_command)

    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except (ConfigError, KitError, GridError, CharacterisationError, ReportError) as error:
        print(f"etacurve: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
