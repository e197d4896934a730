"""signoff's playback bench: our models against the netlist and model header that signoff hands over."""

import argparse
import json
import os
import sys
from pathlib import Path

from ..kit import Kit, KitError
from ..measure import MeasureError
from ..nldm import CharacterisationError
from ..spice.ngspice import NgspiceError
from ..spice.pool import run_units
from . import build, playback
from .emit import ModelError


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise playback.PlaybackError(f"{name} is not set; signoff runs this bench")
    return value


def scale_of(folder, cell, temperature, mv):
    path = Path(folder) / "ranges.json"
    try:
        scales = json.loads(path.read_text())["scales"]
        return scales[cell][str(temperature)][str(mv)]
    except OSError as error:
        raise playback.PlaybackError(f"cannot read {path}: {error}") from None
    except (KeyError, ValueError, TypeError):
        raise playback.PlaybackError(f"{path} has no slew scale of {cell} at {temperature} C and {mv} mV; "
                                     f"etacurve csm did not play that supply") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etacurve.csm.bench")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--models", default="build/csm", help="the folder etacurve csm wrote")
    arguments = parser.parse_args(argv)
    try:
        vdd = float(environment("SIGNOFF_VDD"))
        temperature = int(float(environment("SIGNOFF_TEMP")))
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
        mv = round(vdd * 1000)
        setup = build.setup_for(folder / "cache.sqlite")
        kit = Kit(setup.kit, setup.pdk_root)
        view = build.cell_view(kit, arguments.cell)
        found = build.models_in(arguments.models, arguments.cell, temperature)
        models = {key: model for key, model in found.items() if model.covers(mv)}
        for key in sorted(set(found) - set(models)):
            print(f"csm bench: {found[key].name} is not delivered at {mv} mV", file=sys.stderr)
        if not models:
            raise playback.PlaybackError(f"no model of {arguments.cell} at {temperature} C in {arguments.models} "
                                         f"covers {mv} mV")
        ranges = build.ranges_for(view, scale_of(arguments.models, arguments.cell, temperature, mv), setup)
        # each model plays in a fresh process of its own, as etacurve csm played it
        units = [build.PlayUnit(setup, arguments.cell, temperature, mv, str(Path(arguments.models).resolve()), key,
                                ranges, str(header), str(netlist)) for key in models]
        results = run_units(build.play, units, 1, folder / "runs")
        failed = [result for result in results if isinstance(result, Exception)]
        if failed:
            raise playback.PlaybackError(str(failed[0]))
        rows = [row for result in results for row in result["rows"]]
    except (playback.PlaybackError, ModelError, KitError, CharacterisationError, NgspiceError, MeasureError,
            OSError, ValueError) as error:
        print(f"csm bench: {error}", file=sys.stderr)
        return 1

    playback.write_csv(rows, folder / "playback.csv")
    figures = playback.summary(rows)
    print(f"delay_error_pct = {figures['delay_error_pct']:.4g}")
    print(f"slew_error_pct = {figures['slew_error_pct']:.4g}")
    print(f"points = {figures['points']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
