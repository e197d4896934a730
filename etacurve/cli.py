"""The etacurve command line."""

import argparse
import os
import sys

from .config import ConfigError
from .grid import GridError
from .kit import KitError
from .nldm import CharacterisationError


def lib_command(arguments):
    from .library import build

    return build(
        config=arguments.config,
        corners=arguments.corners,
        cells=arguments.cells,
        jobs=arguments.jobs,
        output=arguments.output,
        cache=arguments.cache,
        runs=arguments.runs,
    )


def grid_command(arguments):
    from .library import refine

    return refine(
        config=arguments.config,
        corners=arguments.corners,
        cells=arguments.cells,
        jobs=arguments.jobs,
        cache=arguments.cache,
        runs=arguments.runs,
        rounds=arguments.rounds,
    )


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
    refine.add_argument("--rounds", type=int, default=3)
    refine.set_defaults(function=grid_command)

    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except (ConfigError, KitError, GridError, CharacterisationError) as error:
        print(f"etacurve: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
