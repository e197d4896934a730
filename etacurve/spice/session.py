"""A testbench loaded once, with points applied by alter and answered from the cache where possible."""

import re
import time
from dataclasses import dataclass

from .cache import point_key
from .ngspice import NgspiceError, instance

USAGE = {"analysis_seconds": ("trantime", "Transient analysis time"),
         "timepoints": ("tranpoints", "Transient timepoints")}


@dataclass
class SimulationSetup:
    """What every worker needs to rebuild the kit, the cache and the decks."""

    kit: str
    pdk_root: str
    section: str
    options: str
    cache: str


# ngspice runs alter and tran on the circuit loaded last, so a session whose circuit is not that one
# would run another deck's points. Only one session is loaded at a time.
_loaded = None


class Session:
    """keyed, where given, stands for the deck in the cache key: the deck as ngspice reads it, so that
    the same circuit from files in other places finds the same points."""

    def __init__(self, deck, cache, model_digest, tolerate=None, keyed=None):
        self.deck = deck
        self.keyed = deck if keyed is None else keyed
        self.tolerate = tolerate
        self.cache = cache
        self.model_digest = model_digest
        self.loaded = False
        self.runs = 0
        self.load_seconds = 0.0
        self.run_seconds = 0.0
        self.analysis_seconds = 0.0
        self.timepoints = 0

    def key(self, alters, analysis, measurement):
        return point_key(
            self.keyed, list(alters), analysis, measurement.key, instance().version, self.model_digest
        )

    def run(self, alters, analysis, measurement):
        key = self.key(alters, analysis, measurement)
        cached = self.cache.get(key)
        if cached is not None:
            return cached

        simulator = self.load()
        if _loaded is not self:
            raise NgspiceError("another deck was loaded after this one and is still loaded")
        start = time.monotonic()
        for line in alters:
            simulator.command(line, self.tolerate)
        simulator.command(analysis, self.tolerate)
        self.runs += 1
        values = measurement(simulator)
        self.run_seconds += time.monotonic() - start
        self.cache.put(key, values)
        simulator.command("destroy all")
        return values

    def load(self):
        """The simulator with this deck loaded, which happens the first time only."""
        global _loaded
        simulator = instance()
        if not self.loaded:
            # the table decks remove their circuit themselves and clear loaded
            if _loaded is not None and _loaded.loaded:
                raise NgspiceError("a deck is still loaded, so this one cannot load until it is closed")
            start = time.monotonic()
            simulator.load(self.deck)
            self.load_seconds += time.monotonic() - start
            self.loaded = True
            _loaded = self
        return simulator

    def usage(self):
        """ngspice's own count of transient time and time points over every run of the loaded deck."""
        simulator = instance()
        found = {}
        for name, (keyword, label) in USAGE.items():
            text = " ".join(simulator.command(f"rusage {keyword}"))
            match = re.search(re.escape(label) + r"\s*=\s*(\S+)", text)
            if match is None:
                raise NgspiceError(f"rusage {keyword} printed no {label!r}: {text!r}")
            found[name] = float(match.group(1))
        return found

    def close(self):
        global _loaded
        if self.loaded:
            try:
                usage = self.usage()
                self.analysis_seconds = usage["analysis_seconds"]
                self.timepoints = int(usage["timepoints"])
            finally:
                self.loaded = False
                _loaded = None
                instance().remove_circuit()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
