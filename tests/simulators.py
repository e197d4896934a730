class Recorder:
    """Stands in for libngspice and counts the decks loaded and the transients run."""

    def __init__(self, version="ngspice-45"):
        self.version = version
        self.loads = []
        self.analyses = 0

    def load(self, deck):
        self.loads.append(deck)

    def command(self, text, tolerate=None):
        if text.startswith("tran"):
            self.analyses += 1
        if text.startswith("rusage"):
            return ["Transient analysis time = 0", "Transient timepoints = 0"]
        return []

    def remove_circuit(self):
        pass


class Settled:
    key = "settled/1"

    def __call__(self, simulator):
        return {"settled": True}
