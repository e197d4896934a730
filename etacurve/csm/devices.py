"""Channel currents and capacitances of one device group of a cell, over its moving terminals, from the kit's lines."""

import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import decks
from ..kit import Kit, device_of
from ..lut import FORWARD_VDS
from ..measure import significant as number
from ..spice.cache import point_key
from ..spice.ngspice import instance
from ..spice.session import Session
from .stages import RAILS
from .sweep import AC_FREQUENCY, AXIS, CAPACITANCE_AXIS, CUBE_AXIS, GATE_AXIS, store_arrays, stored_arrays

VERSION = "csm-devices/2"
ROLES = ("gate", "first", "second")
HIGH_RAILS = ("VPWR", "VPB")


class DeviceError(RuntimeError):
    pass


def current_axes(count):
    """The current table's axes as shares of the supply. With three moving terminals the gate takes the
    coarser gate axis of the two-stage models, which keeps a table near 80 000 points per supply."""
    return (AXIS,) * count if count < 3 else (GATE_AXIS, AXIS, AXIS)


def capacitance_axes(count):
    return (CAPACITANCE_AXIS,) * count if count < 3 else (CUBE_AXIS,) * 3


def rail_share(net):
    return 1.0 if net in HIGH_RAILS else 0.0


@dataclass(frozen=True)
class GroupUnit:
    """One device group of a cell at its fitted supplies and temperatures, in a process of its own: one model
    load serves every temperature, as in the device look-up tables."""

    setup: object
    cell: str
    lines: tuple  # the kit's device lines of the group
    roles: tuple  # for each line, the roles of its drain and its source
    varying: tuple  # moving roles, in axis order
    fixed: tuple  # ((role, share of the supply), ...) of the other terminals, the body included
    points: tuple  # ((temperature, mV), ...)

    def __str__(self):
        names = ", ".join(line.split()[0] for line in self.lines)
        temperatures = sorted({temperature for temperature, _ in self.points})
        return (f"{self.cell} {names} over {', '.join(self.varying) or 'nothing'} at "
                f"{', '.join(str(temperature) for temperature in temperatures)} C, {len(self.points)} supplies")

    @property
    def identity(self):
        """What makes two arcs' groups one unit, whatever their supplies and temperatures."""
        return self.cell, self.lines, self.roles, self.varying, self.fixed


def fixed_shares(states, group):
    """Each terminal of a group that does not move, at its rail or its side level as a share of the supply."""
    levels = dict(states.side)
    moving = dict(group.varying)
    return tuple((role, rail_share(group.net(role)) if group.net(role) in RAILS else float(levels[group.net(role)]))
                 for role in ROLES + ("body",) if role not in moving)


def group_unit(setup, cell, states, group, points):
    """The unit that tabulates one group of an arc and side state at the given (temperature, mV) points."""
    roles = tuple(tuple("first" if states.merged.get(net, net) == group.first else "second"
                        for net in (device.drain, device.source)) for device in group.devices)
    return GroupUnit(setup, cell, tuple(device.line for device in group.devices), roles,
                     tuple(role for role, _ in group.varying), fixed_shares(states, group), tuple(sorted(points)))


class GroupDeck:
    """The group's devices as the kit writes them, each terminal held by a source, loaded once."""

    def __init__(self, unit):
        self.unit = unit
        kit = Kit(unit.setup.kit, unit.setup.pdk_root)
        nodes = {"gate": "n_gate", "first": "n_first", "second": "n_second", "body": "n_body"}
        lines = []
        for index, (line, (drain, source)) in enumerate(zip(unit.lines, unit.roles)):
            lines.append(device_of(line).instance(f"_{index}", nodes[drain], nodes["gate"], nodes[source],
                                                  nodes["body"]))
        self.deck = decks.render("csm_devices", cell=unit.cell, group=", ".join(line.split()[0] for line in unit.lines),
                                 models=kit.models_path, section=unit.setup.section, options=unit.setup.options,
                                 devices="\n".join(lines))
        self.digest = kit.model_digest(unit.setup.section)
        self.session = Session(self.deck, None, self.digest)
        self.folder = Path(unit.setup.cache).parent / "csm_device_tables"
        self.seconds = {}
        self.simulated = 0

    def command(self, line):
        return self.session.load().command(line)

    def key(self, temperature, vdd):
        return point_key(VERSION, self.deck, self.unit.varying, self.unit.fixed, temperature, vdd,
                         [axis.tolist() for axis in current_axes(len(self.unit.varying))],
                         [axis.tolist() for axis in capacitance_axes(len(self.unit.varying))], AC_FREQUENCY,
                         instance().version, self.digest)

    def hold(self, values):
        for role, volts in values.items():
            self.command(f"alter v_{role} dc = {number(volts)}")

    def measure(self, temperature, vdd):
        """Branch currents of the channel terminals over the current axes and the capacitances among the
        moving terminals over the capacitance axes, at one temperature and supply; stored as ngspice gives
        them."""
        path = self.folder / f"{self.key(temperature, vdd)}.npz"
        cached = stored_arrays(path)
        if cached is not None:
            return cached
        start = time.monotonic()
        loading = self.session.load_seconds
        self.command(f"option temp={temperature}")
        self.hold({role: share * vdd for role, share in self.unit.fixed})
        result = self.currents(vdd)
        result.update(self.capacitances(vdd))
        for name, values in result.items():
            if not np.all(np.isfinite(values)):
                raise DeviceError(f"{self.unit} at {temperature} C and {vdd:g} V: {name} holds a non-finite value")
        store_arrays(path, result)
        self.simulated += 1
        self.seconds[(temperature, round(vdd * 1000))] = time.monotonic() - start - (self.session.load_seconds - loading)
        return result

    def sweep(self, roles, axes, vdd):
        """One nested DC sweep of two roles, or a plain one of a single role; branch currents indexed in
        the roles' order."""
        parts = []
        for role, axis in zip(roles, axes):
            volts = axis * vdd
            step = volts[1] - volts[0]
            parts.append(f"v_{role} {number(volts[0])} {number(volts[-1] + step / 2)} {number(step)}")
        self.command(f"dc {' '.join(parts)}")
        simulator = instance()
        shape = tuple(axis.size for axis in reversed(axes))
        for position, (role, axis) in enumerate(zip(roles, axes)):
            across = [1] * len(axes)
            across[len(axes) - 1 - position] = -1
            swept = simulator.vector(f"n_{role}")
            expected = np.broadcast_to(axis.reshape(across) * vdd, shape).ravel()
            if swept.size != expected.size or np.max(np.abs(swept - expected)) > 1e-6 * vdd:
                raise DeviceError(f"{self.unit}: the DC sweep of {role} did not run over its axis")
        # a source's branch current flows from its positive node through it, so into the device it is -i
        found = {role: -simulator.vector(f"v_{role}#branch").reshape(shape).T for role in ("first", "second")}
        self.command("destroy all")
        return found

    def currents(self, vdd):
        varying = self.unit.varying
        axes = current_axes(len(varying))
        if not varying:
            raise DeviceError(f"{self.unit}: no terminal moves, so the group needs no table")
        if len(varying) < 3:
            return self.sweep(varying, axes, vdd)
        found = {role: np.zeros(tuple(axis.size for axis in axes)) for role in ("first", "second")}
        for index, share in enumerate(axes[0]):
            self.hold({varying[0]: share * vdd})
            swept = self.sweep(varying[1:], axes[1:], vdd)
            for role in found:
                found[role][index] = swept[role]
        return found

    def capacitances(self, vdd):
        """c_I_J is the current into terminal I per volt per second on terminal J, from the imaginary part
        of I's current at 1 Hz with J alone driven."""
        simulator = instance()
        varying = self.unit.varying
        axes = capacitance_axes(len(varying))
        omega = 2 * math.pi * AC_FREQUENCY
        result = {f"c_{held}_{driven}": np.zeros(tuple(axis.size for axis in axes))
                  for held in varying for driven in varying}
        fixed = dict(self.unit.fixed)
        for index in np.ndindex(*(axis.size for axis in axes)):
            volts = {role: axis[position] * vdd for role, axis, position in zip(varying, axes, index)}
            first, second = (volts[role] if role in volts else fixed[role] * vdd for role in ("first", "second"))
            # BSIM4 exchanges source and drain at a zero drop, where the capacitances jump, so a moving channel
            # terminal is taken 1 uV inside the rails there, as the device look-up tables take Vds = 0
            if abs(first - second) < FORWARD_VDS / 2:
                nudged = "second" if "second" in volts else "first"
                volts[nudged] += -FORWARD_VDS if volts[nudged] > vdd / 2 else FORWARD_VDS
            self.hold(volts)
            for driven in varying:
                self.command(f"alter @v_{driven}[acmag] = 1")
                self.command(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
                for held in varying:
                    current = -simulator.complex_vector(f"v_{held}#branch")[0]
                    result[f"c_{held}_{driven}"][index] = current.imag / omega
                self.command("destroy all")
                self.command(f"alter @v_{driven}[acmag] = 0")
        return result

    def close(self):
        if self.session.loaded:
            instance().remove_circuit()
            self.session.loaded = False


def fit_group(unit):
    """Every temperature and fitted supply of one group, each answered from the stored tables where it can be."""
    deck = GroupDeck(unit)
    try:
        tables = {(temperature, mv): deck.measure(temperature, mv / 1000) for temperature, mv in unit.points}
    finally:
        deck.close()
    return {"tables": tables, "load_seconds": deck.session.load_seconds, "point_seconds": deck.seconds,
            "simulated": deck.simulated}
