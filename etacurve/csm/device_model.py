"""Models whose states are the internal nodes of the output stage, built from each device group's own tables."""

from pathlib import Path

import numpy as np

from .. import decks
from .devices import capacitance_axes, current_axes, fixed_shares
from .emit import (CAPACITANCE_UNIT, Blend, ModelError, checked_ranges, clamped_sinh, header_fields, held,
                   thermal_voltage, weight)
from .stages import RAILS, node_name, state_node
from .supplies import name as supply_name
from .tables import Table, to_asinh

# asinh(g / I0) is logarithmic down to I0, so I0 sits a decade below the smallest g strictly inside the rails.
SCALE_SHARE = 0.1
# A table over fewer than two moving terminals takes a constant second axis, which node 0 feeds.
CONSTANT_AXIS = np.array([0.0, 1.0])


def channel_factor(drop, vt):
    """tanh(drop / 2 vT): odd and bounded, so g = I / tanh(drop / 2 vT) stays smooth for either orientation
    of a channel. 1 - exp(-drop / vT) grows without bound for a negative drop, and held at an exponent
    of 40 it kinked ln g inside one grid step and made nor3_1's B and C models fail at -40 C and 1.775 V."""
    return np.tanh(np.asarray(drop, dtype=float) / (2 * vt))


def conductance(current, drop, vt, axis):
    """current / tanh(drop / 2 vT). Where the drop is zero the quotient is 0 / 0, and there it takes its
    limit 2 vT dI / d(drop) from the neighbours along the axis, from the one it has at the axis's ends."""
    current = np.asarray(current, dtype=float)
    drop = np.broadcast_to(drop, current.shape)
    zero = np.abs(drop) <= 1e-9 * float(np.abs(drop).max())
    quotient = np.where(zero, np.nan, current / np.where(zero, 1.0, channel_factor(drop, vt)))
    moved_current, moved_drop = (np.moveaxis(values, axis, 0) for values in (current, drop))

    def shifted(values, step):
        edge = np.full_like(values[:1], np.nan)
        return np.concatenate([edge, values[:-1]]) if step < 0 else np.concatenate([values[1:], edge])

    before_current, after_current = shifted(moved_current, -1), shifted(moved_current, 1)
    before_drop, after_drop = shifted(moved_drop, -1), shifted(moved_drop, 1)
    upper_current = np.where(np.isfinite(after_current), after_current, moved_current)
    upper_drop = np.where(np.isfinite(after_drop), after_drop, moved_drop)
    lower_current = np.where(np.isfinite(before_current), before_current, moved_current)
    lower_drop = np.where(np.isfinite(before_drop), before_drop, moved_drop)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = (upper_current - lower_current) / (upper_drop - lower_drop)
    filled = np.where(zero, np.moveaxis(2 * vt * slope, 0, axis), quotient)
    if not np.all(np.isfinite(filled)):
        raise ModelError("a channel current divided by tanh(drop / 2 vT) holds a non-finite value")
    return filled


def channel_expression(scale, table, limit, drop, vt):
    """The B-source text of a channel current: sinh of its table value times I0 and tanh(drop / 2 vT)."""
    return f"{scale} * {clamped_sinh(table, limit)} * tanh(({drop}) / {2 * vt:.6e})"


class GroupTables:
    """One group's channel and body currents and its capacitances over its moving terminals, at every
    fitted supply, derived from the branch currents the group deck stored.

    The current into the group at its first channel terminal is Ich + Ib / 2 and at its second -Ich + Ib / 2:
    Ich, the channel current from first to second, keeps the sign of the drop across the channel, and Ib
    leaves through the body. Ich is stored as asinh(g / I0) with g = Ich / tanh(drop / 2 vT).
    """

    def __init__(self, states, group, per_supply, temperature):
        self.group = group
        self.roles = tuple(role for role, _ in group.varying)
        self.fixed = dict(fixed_shares(states, group))
        self.supplies = tuple(sorted(per_supply))
        self.vt = thermal_voltage(temperature)
        self.current_axes = current_axes(len(self.roles))
        self.capacitance_axes = capacitance_axes(len(self.roles))
        name = group.name
        shape = tuple(axis.size for axis in self.current_axes)
        channel, body = [], []
        for mv in self.supplies:
            raw = per_supply[mv]
            first, second = (np.asarray(raw[role], dtype=float) for role in ("first", "second"))
            if first.shape != shape or second.shape != shape:
                raise ModelError(f"group {name} at {mv} mV holds currents of shape {first.shape}, not {shape}")
            drop = (mv / 1000) * (self.share_grid("first") - self.share_grid("second"))
            moving = [position for position, role in enumerate(self.roles) if role in ("first", "second")]
            if not moving:
                raise ModelError(f"group {name} has no moving channel terminal")
            channel.append(conductance((first - second) / 2, drop, self.vt, moving[0]))
            body.append(first + second)
        channel, body = np.stack(channel), np.stack(body)
        inside = np.broadcast_to(self.inside(), channel.shape)
        wrong = channel[inside] <= 0
        if np.any(wrong):
            raise ModelError(f"group {name}: g is not positive at {int(np.count_nonzero(wrong))} points inside "
                             f"the rails")
        self.scales = {"channel": SCALE_SHARE * float(channel[inside].min())}
        nonzero = np.abs(body[inside])[np.abs(body[inside]) > 0]
        if nonzero.size == 0:
            raise ModelError(f"group {name}: no body current inside the rails gives asinh a scale")
        self.scales["body"] = SCALE_SHARE * float(nonzero.min())
        self.values = {"channel": to_asinh(channel, self.scales["channel"]), "body": to_asinh(body, self.scales["body"])}
        for held_role in self.roles:
            for driven in self.roles:
                key = f"c_{held_role}_{driven}"
                self.values[key] = np.stack([np.asarray(per_supply[mv][key], dtype=float)
                                             for mv in self.supplies]) / CAPACITANCE_UNIT
        self.tables = {key: self.built(key, values) for key, values in self.values.items()}

    def share_grid(self, role):
        """A terminal's voltage as a share of the supply over the current grid."""
        if role in self.fixed:
            return np.full(tuple(axis.size for axis in self.current_axes), self.fixed[role])
        position = self.roles.index(role)
        across = [1] * len(self.roles)
        across[position] = -1
        return np.broadcast_to(self.current_axes[position].reshape(across),
                               tuple(axis.size for axis in self.current_axes))

    def inside(self):
        """Points where every moving terminal lies strictly between the rails."""
        grids = [self.share_grid(role) for role in self.roles]
        return np.logical_and.reduce([(grid > 0) & (grid < 1) for grid in grids])

    def axes_of(self, key):
        return self.current_axes if key in ("channel", "body") else self.capacitance_axes

    def built(self, key, values):
        """A Table over the terminals and the supply, or with three terminals a Blend of one per supply."""
        axes = self.axes_of(key)
        z = np.array(self.supplies) / 1000
        if len(axes) == 1:
            return Table(axes[0], CONSTANT_AXIS, z, np.stack([values, values], axis=1))
        if len(axes) == 2:
            return Table(axes[0], axes[1], z, np.swapaxes(values, 1, 2))
        return Blend(self.supplies, tuple(Table(*axes, np.transpose(plane, (2, 1, 0))) for plane in values))

    def lookup(self, key, shares, vdd):
        """A table's value at the moving terminals' shares of the supply, as the model reads it."""
        point = [shares[role] for role in self.roles]
        table = self.tables[key]
        if isinstance(table, Blend):
            return table(*point, vdd)
        point += [0.0] * (2 - len(point))
        return table(*point, vdd)

    def currents(self, shares, vdd):
        """The currents into the first and second channel terminals at the given shares of the supply."""
        held_share = {}
        for role in ("first", "second"):
            if role in self.fixed:
                held_share[role] = self.fixed[role]
            else:
                axis = self.current_axes[self.roles.index(role)]
                held_share[role] = min(max(shares[role], axis[0]), axis[-1])
        drop = vdd * (held_share["first"] - held_share["second"])
        channel = self.scales["channel"] * np.sinh(self.lookup("channel", shares, vdd)) * channel_factor(drop, self.vt)
        body = self.scales["body"] * np.sinh(self.lookup("body", shares, vdd))
        return channel + body / 2, -channel + body / 2


def normalised(net):
    return f"(v({net}) - v(VGND)) / max(v(VPWR) - v(VGND), 1e-3)"


def emit_devices(folder, cell, ports, arc, temperature, states, per_supply, valid):
    """Write a model whose states are the internal nodes of the output stage. per_supply maps each fitted
    supply to each group's raw tables."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = arc.model_name(cell)
    groups = {group.name: group for group in states.groups}
    supplies = sorted(per_supply)
    for mv in supplies:
        if set(per_supply[mv]) != set(groups):
            raise ModelError(f"{name}: tables at {mv} mV for groups {sorted(per_supply[mv])}, where the stage "
                             f"has {sorted(groups)}")
    ranges = checked_ranges(name, per_supply, valid)
    nets = {states.related_pin: states.related_pin, states.output: states.output}
    nets.update({net: state_node(net) for net in states.nodes})
    signal = {net: f"s_{node_name(net)}" for net in nets}

    def node(net):
        return nets.get(states.merged.get(net, net), net)

    normalised_lines = [f"b_{signal[net][2:]} {signal[net]} 0 v = {normalised(node)}" for net, node in nets.items()]
    weights = [f"b_weight_{index} w_{index} 0 v = {weight(supplies, index)}" for index in range(len(supplies))]
    lines, models, blends, currents, capacitive = [], [], [], [], {}
    vt = thermal_voltage(temperature)
    for group_name, group in groups.items():
        derived = GroupTables(states, group, {mv: per_supply[mv][group_name] for mv in supplies}, temperature)
        inputs = [signal[net] for net in group.axes]
        for key, table in derived.tables.items():
            label = f"{group_name}_{key}"
            if isinstance(table, Blend):
                for index, (mv, plane) in enumerate(zip(supplies, table.tables)):
                    path = folder / f"{name}.{label}.{supply_name(mv)}.table"
                    plane.write(path, f"{name} {label} at {mv / 1000:g} V: written by etacurve csm")
                    lines.append(f"a_{label}_{index} {' '.join(inputs)} %v(t_{label}_{index}) {name}__{label}_{index}")
                    models.append(f'.model {name}__{label}_{index} table3d (order=2 file="{path}")')
                blends.append(f"b_blend_{label} t_{label} 0 v = " + " + ".join(
                    f"v(w_{index}) * v(t_{label}_{index})" for index in range(len(supplies))))
            else:
                path = folder / f"{name}.{label}.table"
                table.write(path, f"{name} {label}: written by etacurve csm")
                padded = inputs + ["0"] * (2 - len(inputs))
                lines.append(f"a_{label} {' '.join(padded)} s_vdd %v(t_{label}) {name}__{label}")
                models.append(f'.model {name}__{label} table3d (order=2 file="{path}")')

        def share(role):
            if role in derived.fixed:
                return f"{derived.fixed[role]:g}"
            return held(signal[group.net(role)], derived.current_axes[derived.roles.index(role)])

        limits = {key: f"{float(np.abs(derived.values[key]).max()) + 1:.4g}" for key in ("channel", "body")}
        first, second = node(group.first), node(group.second)
        currents.append(f"b_{group_name}_channel {first} {second} i = " + channel_expression(
            f"{derived.scales['channel']:.6e}", f"t_{group_name}_channel", limits["channel"],
            f"v(s_vdd) * ({share('first')} - {share('second')})", vt))
        body = f"{derived.scales['body'] / 2:.6e} * {clamped_sinh(f't_{group_name}_body', limits['body'])}"
        for role, terminal in (("first", first), ("second", second)):
            if group.net(role) != group.body:
                currents.append(f"b_{group_name}_body_{role} {terminal} {group.body} i = {body}")
        for held_role, held_net in group.varying:
            if held_net in RAILS:
                continue
            for driven_role, driven_net in group.varying:
                capacitive.setdefault(node(held_net), []).append(
                    f"v(t_{group_name}_c_{held_role}_{driven_role}) * i(v_rate_{node_name(driven_net)})")

    rates = []
    for net, node_text in nets.items():
        rates += [f"e_copy_{node_name(net)} s_copy_{node_name(net)} 0 {node_text} VGND 1",
                  f"c_rate_{node_name(net)} s_copy_{node_name(net)} s_sense_{node_name(net)} 1e-15",
                  f"v_rate_{node_name(net)} s_sense_{node_name(net)} 0 0"]
    guards = [f"b_guard_{node_name(net)} {node_text} VGND i = 1e-6 * (max(v({node_text}) - v(VGND) - 1.2 * v(s_vdd), 0) "
              f"+ min(v({node_text}) - v(VGND) + 0.2 * v(s_vdd), 0))" for net, node_text in nets.items()
              if net != states.related_pin]
    text = decks.render(
        "csm_device_model", name=name, ports=" ".join(ports), states=states.text(),
        states_text=", ".join(" and ".join(state) + (" (held at one voltage)" if len(state) > 1 else "")
                              for state in states.states),
        normalised="\n".join(normalised_lines), weights="\n".join(weights),
        tables="\n".join(lines + models), blends="\n".join(blends), currents="\n".join(currents),
        rates="\n".join(rates),
        capacitive="\n".join(f"b_capacitive_{node_name(node_text)} {node_text} VGND i = " + " + ".join(terms)
                             for node_text, terms in capacitive.items()),
        guards="\n".join(guards), **header_fields(cell, arc, temperature, ranges))
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path
