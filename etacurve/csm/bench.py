"""signoff's playback bench: our models against the netlist and model header that signoff hands over."""

import argparse
import os
import sys
from pathlib import Path

from ..kit import Kit, KitError
from ..measure import MeasureError
from ..nldm import CharacterisationError
from ..spice.ngspice import NgspiceError
from ..spice.pool import run_units
from . import build, playback, sweep
from .emit import ModelError


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise playback.PlaybackError(f"{name} is not set; signoff runs this bench")
    return value


def scale_of(folder, cell, temperature, mv):
    scales = build.read_ranges(Path(folder) / "ranges.json")["scales"]
    try:
        return scales[cell][str(temperature)][str(mv)]
    except KeyError:
        raise playback.PlaybackError(f"{folder}/ranges.json has no slew scale of {cell} at {temperature} C and "
                                     f"{mv} mV; etacurve csm did not play that supply") from None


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
        if f".subckt {arguments.cell} ".lower() not in netlist.read_text().lower() or not header.read_text().strip():
            raise playback.PlaybackError(f"{netlist} holds no {arguments.cell}, or {header} is empty")
        setup = build.setup_for(folder / "cache.sqlite")
        kit = Kit(setup.kit, setup.pdk_root)
        view = sweep.cell_view(kit, arguments.cell)
        found = build.models_in(arguments.models, arguments.cell, temperature)
        models = {key: model for key, model in found.items() if model.covers(mv)}

        # every arc and side state of the cell owes a model; the count of those missing is a figure
        expected = [arc.model_name(arguments.cell) for arc in sweep.arc_states(kit, arguments.cell)]
        missing = sorted(set(expected) - {model.name for model in models.values()})
        for name in missing:
            print(f"csm bench: {name} is not delivered at {mv} mV and {temperature} C", file=sys.stderr)
        if not models:
            print(f"models_missing = {len(missing)}")
            return 0
        ranges = build.ranges_for(view, scale_of(arguments.models, arguments.cell, temperature, mv), setup)
        # each model plays in a fresh process of its own, as etacurve csm played it
        units = [build.PlayUnit(setup, arguments.cell, temperature, mv, str(Path(arguments.models).resolve()), key,
                                ranges, str(header), str(netlist)) for key in models]
        results = run_units(build.play, units, 1, folder / "runs")
        failed = [result for result in results if isinstance(result, Exception)]
        if failed:
            raise playback.PlaybackError(str(failed[0]))
        rows = [row for result in results for row in result["rows"]]
    except (build.CsmError, sweep.SweepError, playback.PlaybackError, ModelError, KitError, CharacterisationError, NgspiceError, MeasureError,
            OSError, ValueError) as error:
        print(f"csm bench: {error}", file=sys.stderr)
        return 1

    playback.write_csv(rows, folder / "playback.csv")
    figures = playback.summary(rows)
    print(f"delay_error_pct = {figures['delay_error_pct']:.4g}")
    print(f"slew_error_pct = {figures['slew_error_pct']:.4g}")
    print(f"points = {figures['points']}")
    print(f"models_missing = {len(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
