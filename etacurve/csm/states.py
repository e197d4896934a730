"""The states of a device-level model: every internal node of the output's stage, and its devices grouped by nets."""

import itertools
from dataclasses import dataclass

from .stages import RAILS, StageError, node_name, stages

# A device's gate and its two channel terminals may move, its body sits at a rail: a table never has
# more than three voltage axes.
MOST_AXES = 3


class StateError(StageError):
    pass


@dataclass(frozen=True)
class Group:
    """Devices in parallel on the same nets once equivalent nodes are merged: one channel current, one table.

    The channel runs from first to second, the two nets in sorted order. varying names the terminals whose
    voltage moves in the arc, each as (role, net) with role gate, first or second.
    """

    devices: tuple  # stages.Device, with the nets the kit gives them
    gate: str
    first: str
    second: str
    body: str
    varying: tuple

    @property
    def name(self):
        return "_".join(node_name(device.name) for device in self.devices)

    @property
    def axes(self):
        return tuple(net for _, net in self.varying)

    def net(self, role):
        return {"gate": self.gate, "first": self.first, "second": self.second, "body": self.body}[role]


@dataclass(frozen=True)
class States:
    """An arc and side state's output stage: its states, each a tuple of nets the stage holds at one
    voltage, and its device groups."""

    cell: str
    related_pin: str
    output: str
    side: tuple
    states: tuple
    groups: tuple
    merged: dict  # net: the state's first net

    @property
    def nodes(self):
        return tuple(state[0] for state in self.states)

    def text(self):
        return " ".join("=".join(state) for state in self.states)


def signature(device, swap=None):
    """A device as its model, size, gate, unordered channel nets and body, with two nets exchanged."""
    swap = swap or {}
    rename = lambda net: swap.get(net, net)
    words = device.line.split()
    return (" ".join(words[5:]), rename(device.gate), tuple(sorted((rename(device.drain), rename(device.source)))),
            rename(device.body))


def equivalent(devices, first, second):
    """Whether exchanging two nets maps the devices onto themselves, so that the stage holds both at one
    voltage in every state of its inputs."""
    swap = {first: second, second: first}
    return sorted(signature(device) for device in devices) == sorted(signature(device, swap) for device in devices)


def merge(devices, internal):
    """Each internal net's state as the first of the nets it is equivalent to."""
    parent = {net: net for net in internal}

    def root(net):
        while parent[net] != net:
            net = parent[net]
        return net

    for first, second in itertools.combinations(sorted(internal), 2):
        if root(first) != root(second) and equivalent(devices, first, second):
            low, high = sorted((root(first), root(second)))
            parent[high] = low
    return {net: root(net) for net in internal}


def find(cell, netlist, ports, output, related_pin, side):
    """The states and device groups of the stage that drives the output, for one arc and side state.

    A net moves if it is the related pin, the output, an internal node of the stage or a net that another
    stage drives; rails and side inputs are fixed. A device with more than MOST_AXES moving terminals fails.
    """
    side = tuple(side)
    levels = dict(side)
    found = {stage.output: stage for stage in stages(cell, netlist, ports)}
    if output not in found:
        raise StateError(f"{cell}: no stage drives the output {output}")
    stage = found[output]
    internal = sorted({net for device in stage.devices for net in (device.drain, device.source)
                       if net not in RAILS and net != output})
    for net in internal:
        if net in ports:
            raise StateError(f"{cell}: the port {net} lies inside the output's stage")
    merged = merge(stage.devices, internal)
    states = tuple(tuple(net for net in internal if merged[net] == head) for head in sorted(set(merged.values())))

    def moves(net):
        if net in RAILS or net in levels:
            return False
        if net == related_pin or net == output or net in merged or net not in ports:
            return True
        raise StateError(f"{cell} {related_pin}: the input {net} has no side level in {side}")

    grouped = {}
    for device in stage.devices:
        drain, source = (merged.get(net, net) for net in (device.drain, device.source))
        first, second = sorted((drain, source))
        grouped.setdefault((device.gate, first, second, device.body), []).append(device)
    groups = []
    for (gate, first, second, body), members in grouped.items():
        if first == second:
            raise StateError(f"{cell}: {members[0].line!r} has both channel terminals on {first}")
        varying = tuple((role, net) for role, net in (("gate", gate), ("first", first), ("second", second),
                                                      ("body", body)) if moves(net))
        if len(varying) > MOST_AXES:
            raise StateError(f"{cell} {related_pin}: {members[0].line!r} has {len(varying)} moving terminals "
                             f"({', '.join(net for _, net in varying)}), and a table takes {MOST_AXES}")
        if body not in RAILS:
            raise StateError(f"{cell}: {members[0].line!r} has its body on {body}, not on a rail")
        groups.append(Group(tuple(members), gate, first, second, body, varying))
    return States(cell, related_pin, output, side, states, tuple(groups), merged)
