"""signoff's playback bench: our models against the netlist and model header that signoff hands over."""

import argparse
import os
import sys
from pathlib import Path

from ..kit import Kit, KitError
from ..measure import MeasureError
from ..nldm import CharacterisationError
from ..spice.cache import CacheError
from ..spice.deck_text import DeckTextError
from ..spice.ngspice import NgspiceError
from ..spice.pool import run_units
from . import build, glitch, playback, sweep
from .emit import ModelError
from .stages import StageError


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


FAILURES = (build.CsmError, CacheError, DeckTextError, sweep.SweepError, playback.PlaybackError, ModelError, KitError,
            CharacterisationError, NgspiceError, MeasureError, StageError, OSError, ValueError)


def reference_cache(path):
    """etacurve csm's cache, where the kit cell's runs are found when their deck is the same; without it
    every run is simulated."""
    if not Path(path).is_file():
        print(f"csm bench: no cache at {path}, so the kit cell's runs are simulated", file=sys.stderr)
        return None
    return str(Path(path).resolve())


def print_counts(results):
    """How many of the kit cell's runs came from etacurve csm's cache, and how many runs were simulated."""
    counts = {}
    for result in results:
        for name, value in result.get("counts", {}).items():
            counts[name] = counts.get(name, 0) + value
    print(f"csm bench: kit cell runs found {counts.get('cell_found', 0)}, simulated {counts.get('cell_simulated', 0)}; "
          f"model runs simulated {counts.get('model_simulated', 0)}; runs of the cell and a model with states "
          f"together simulated {counts.get('joint_simulated', 0)}", file=sys.stderr)


def chains(arguments, setup, kit, temperature, mv, scale, header, netlist, folder, cache):
    """inv_1's model driving each model of the cell; a chain whose models are not both delivered is
    counted as missing and plays nothing."""
    first, last = build.CHAIN
    if arguments.cell != last:
        raise playback.PlaybackError(f"the chain ends in {last}, not in {arguments.cell}")
    first_arc = sweep.arc_states(kit, first)[0]
    first_scale = scale_of(arguments.models, first, temperature, mv)
    first_ranges = build.ranges_for(sweep.cell_view(kit, first), first_scale, setup, first, temperature,
                                    mv)[first_arc.related_pin]
    last_ranges = build.ranges_for(sweep.cell_view(kit, last), scale, setup, last, temperature, mv)
    units = [build.ChainUnit(setup, temperature, mv, str(Path(arguments.models).resolve()),
                             ((first, first_arc.related_pin, first_arc.side), (last, arc.related_pin, arc.side)),
                             (first_ranges, last_ranges[arc.related_pin]), str(header), str(netlist), cache)
             for arc in sweep.arc_states(kit, last)]
    results = run_units(build.play_chain, units, 1, folder / "runs")
    missing = [result for result in results if isinstance(result, build.NotDelivered)]
    failed = [result for result in results if isinstance(result, Exception) and result not in missing]
    for result in missing:
        print(f"csm bench: {result}", file=sys.stderr)
    if failed:
        raise playback.PlaybackError(str(failed[0]))
    rows = [row for result in results if not isinstance(result, Exception) for row in result["rows"]]
    print_counts([result for result in results if not isinstance(result, Exception)])
    if rows:
        playback.write_csv(rows, folder / "chains.csv")
        figures = playback.summary(rows)
        print(f"chain_delay_error_pct = {figures['delay_error_pct']:.4g}")
        print(f"chain_slew_error_pct = {figures['slew_error_pct']:.4g}")
    print(f"chains_missing = {len(missing)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etacurve.csm.bench")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--models", default="build/csm", help="the folder etacurve csm wrote")
    parser.add_argument("--cache", default="build/cache/csm.sqlite", help="the cache etacurve csm wrote")
    kind = parser.add_mutually_exclusive_group()
    kind.add_argument("--glitch", action="store_true", help="the glitch cases of the cell's delivered models")
    kind.add_argument("--chain", action="store_true", help="inv_1's model driving each of the cell's models")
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
        if not models and not arguments.chain:
            # no figure but the count: the figures' spec rows then fail as unmeasured
            print(f"{'glitch_cases = 0' if arguments.glitch else f'models_missing = {len(missing)}'}")
            return 0
        scale = scale_of(arguments.models, arguments.cell, temperature, mv)
        if arguments.chain:
            return chains(arguments, setup, kit, temperature, mv, scale, header, netlist, folder,
                          reference_cache(arguments.cache))
        ranges = build.ranges_for(view, scale, setup, arguments.cell, temperature, mv)
        # each model plays in a fresh process of its own, as etacurve csm played it
        kind = "glitch" if arguments.glitch else "edges"
        fractions = {key: None for key in models}
        if arguments.glitch:
            # the bench plays the separations etacurve csm found, on signoff's netlist
            found = build.read_fractions(Path(arguments.models) / "glitch.json")
            try:
                fractions = {key: found[arguments.cell][str(temperature)][str(mv)][key] for key in models}
            except KeyError as error:
                raise playback.PlaybackError(f"{arguments.models}/glitch.json has no glitch cases for {error} of "
                                             f"{arguments.cell} at {temperature} C and {mv} mV") from None
        cache = reference_cache(arguments.cache)
        units = [build.PlayUnit(setup, arguments.cell, temperature, mv, str(Path(arguments.models).resolve()), key,
                                ranges, str(header), str(netlist), kind, fractions[key], cache) for key in models]
        results = run_units(build.play, units, 1, folder / "runs")
        failed = [result for result in results if isinstance(result, Exception)]
        if failed:
            raise playback.PlaybackError(str(failed[0]))
        rows = [row for result in results for row in result["rows"]]
        print_counts(results)
        if arguments.glitch:
            playback.write_csv(rows, folder / "glitch.csv")
            for name, value in glitch.summary(rows).items():
                print(f"{name} = {value:.4g}")
            return 0
    except FAILURES as error:
        print(f"csm bench: {error}", file=sys.stderr)
        return 1

    playback.write_csv(rows, folder / "playback.csv")
    figures = playback.summary(rows)
    print(f"delay_error_pct = {figures['delay_error_pct']:.4g}")
    print(f"slew_error_pct = {figures['slew_error_pct']:.4g}")
    if "state_error_pct" in figures:
        print(f"state_error_pct = {figures['state_error_pct']:.4g}")
    print(f"points = {figures['points']}")
    print(f"models_missing = {len(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
