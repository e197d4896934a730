"""Channel-connected stages of a cell, read from the kit's netlist, and the stages an arc passes through."""

from dataclasses import dataclass

RAILS = ("VPWR", "VGND", "VPB", "VNB")


class StageError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    line: str


@dataclass(frozen=True)
class Stage:
    """The devices whose channels join at one driven net, and the nets on their gates."""

    cell: str
    output: str
    gates: tuple
    devices: tuple  # Device, in netlist order

    @property
    def name(self):
        return f"{self.cell}__stage_{node_name(self.output)}"

    @property
    def ports(self):
        rails = [rail for rail in RAILS if any(rail in (device.drain, device.source, device.body)
                                               for device in self.devices)]
        return list(self.gates) + [self.output] + rails

    def subcircuit(self):
        """The stage's devices as the kit writes them, in a subcircuit of their own."""
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines)


@dataclass(frozen=True)
class Path:
    """The stages from an arc's related pin to the cell's output: first is None for a one-stage arc."""

    first: Stage
    output: Stage

    @property
    def internal(self):
        return None if self.first is None else self.first.output


def node_name(net):
    """A net as a node name that ngspice's vectors and B-source expressions read plainly."""
    return "".join(character if character.isalnum() or character == "_" else "_" for character in net.lower())


def state_node(net):
    """The node a device-level model gives an internal net of the cell that is one of its states."""
    return f"state_{node_name(net)}"


def devices(netlist):
    """The transistors of a subcircuit, each with its four terminals."""
    lines = netlist.splitlines()
    if not lines or not lines[0].lower().startswith(".subckt"):
        raise StageError("the netlist does not open with a .subckt line")
    found = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower().startswith(".ends"):
            continue
        if words[0][0] not in "XxMm" or len(words) < 6:
            raise StageError(f"unreadable device line {line!r}")
        found.append(Device(words[0], words[1], words[2], words[3], words[4], line))
    if not found:
        raise StageError("the netlist holds no devices")
    return found


def stages(cell, netlist, ports):
    """Every stage of a cell: devices whose channels share a net other than a rail form one stage, and
    the net it drives is the one that is a cell port or the gate of another stage."""
    parts = devices(netlist)
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for device in parts:
        ends = [net for net in (device.drain, device.source) if net not in RAILS]
        for net in ends:
            root(net)
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])
    groups = {}
    for device in parts:
        ends = [net for net in (device.drain, device.source) if net not in RAILS]
        if not ends:
            raise StageError(f"{cell}: {device.name} has both channel terminals on rails")
        groups.setdefault(root(ends[0]), []).append(device)

    built = []
    for members in groups.values():
        nets = {net for device in members for net in (device.drain, device.source) if net not in RAILS}
        outside_gates = {device.gate for device in parts if device not in members}
        driven = sorted(net for net in nets if net in ports or net in outside_gates)
        if not driven:
            raise StageError(f"{cell}: the devices on {sorted(nets)} drive no port and no gate of another stage")
        if len(driven) > 1:
            raise StageError(f"{cell}: the stage of {sorted(nets)} drives {len(driven)} nets ({driven}), not one")
        gates = tuple(dict.fromkeys(device.gate for device in members))
        built.append(Stage(cell, driven[0], gates, tuple(members)))
    return built


def path(cell, netlist, ports, output, related_pin):
    """The stages between the related pin and the output. A gate of the output's stage that is not a
    port must be driven by another stage, and the arc is two-stage where that stage's gates hold the
    related pin."""
    found = stages(cell, netlist, ports)
    driving = {stage.output: stage for stage in found}
    if output not in driving:
        raise StageError(f"{cell}: no stage drives the output {output}")
    last = driving[output]
    firsts = []
    for gate in last.gates:
        if gate in ports:
            continue
        if gate not in driving:
            raise StageError(f"{cell}: the output stage's gate {gate} is neither a port nor driven by a stage")
        feeding = driving[gate]
        deeper = [net for net in feeding.gates if net not in ports]
        if deeper:
            raise StageError(f"{cell}: the stage driving {gate} has internal gates {deeper}; three stages are "
                             f"not built")
        if related_pin in feeding.gates:
            firsts.append(feeding)
    if len(firsts) > 1:
        raise StageError(f"{cell}: {related_pin} reaches the output through {len(firsts)} internal nets "
                         f"({[stage.output for stage in firsts]}); one is built")
    if related_pin not in last.gates and not firsts:
        raise StageError(f"{cell}: {related_pin} reaches no gate of the output stage")
    return Path(firsts[0] if firsts else None, last)
