import numpy as np
import pytest

from etacurve.csm import build, emit, sweep
from etacurve.csm.device_model import GroupTables, conductance, emit_devices
from etacurve.csm.devices import GroupDeck, capacitance_axes, current_axes, fixed_shares, group_unit
from etacurve.csm.emit import ModelError, thermal_voltage
from etacurve.csm.states import find
from etacurve.kit import Kit

CELL = "sky130_fd_sc_hd__nor3_1"
SUPPLIES = (290, 310)
TEMPERATURE = 25


@pytest.fixture(scope="module")
def states():
    kit = Kit("sky130A")
    view = sweep.cell_view(kit, CELL)
    arc = next(arc for arc in sweep.arc_states(kit, CELL) if arc.related_pin == "B")
    return arc, view["ports"], find(CELL, kit.netlist(CELL), view["ports"], view["output"], "B", arc.side)


def group_named(states, name):
    return next(group for group in states.groups if group.name == name)


def grids(axes):
    return np.meshgrid(*axes, indexing="ij") if len(axes) > 1 else [axes[0]]


def plane(terms, points, vdd):
    """A multilinear function of the terminals and the supply whose corners all differ."""
    value = 1.0 + 7.0 * vdd
    for weight, point in zip(terms, points):
        value = value + weight * point
    if len(points) > 1:
        value = value + 5.0 * points[0] * points[1]
    if len(points) > 2:
        value = value + 13.0 * points[0] * points[2] + 17.0 * points[1] * points[2]
    return value


def raw_tables(states, group, g_scale=1e-9):
    """Branch currents of a channel with g = g_scale (1 + shares) and a small body current, and capacitances
    that are multilinear in the terminals and the supply."""
    roles = [role for role, _ in group.varying]
    fixed = dict(fixed_shares(states, group))
    per_supply = {}
    for mv in SUPPLIES:
        vdd = mv / 1000
        points = grids(current_axes(len(roles)))
        shares = {role: points[roles.index(role)] if role in roles else fixed[role] for role in ("first", "second")}
        drop = vdd * (shares["first"] - shares["second"])
        total = sum(points)
        channel = g_scale * (1 + 0.1 * total) * -np.expm1(-drop / thermal_voltage(TEMPERATURE))
        body = 1e-15 * (1 + total)
        raw = {"first": np.broadcast_to(channel + body / 2, points[0].shape).copy(),
               "second": np.broadcast_to(-channel + body / 2, points[0].shape).copy()}
        cap_points = grids(capacitance_axes(len(roles)))
        for index, held in enumerate(roles):
            for other, driven in enumerate(roles):
                terms = [2.0 + index, 3.0 + other, 11.0][:len(roles)]
                raw[f"c_{held}_{driven}"] = 1e-15 * plane(terms, cap_points, vdd)
        per_supply[mv] = raw
    return per_supply


def stage_tables(states):
    """Every group's synthetic tables, by fitted supply and group, as the build hands them to the emitter."""
    per_supply = {mv: {} for mv in SUPPLIES}
    for group in states.groups:
        for mv, raw in raw_tables(states, group).items():
            per_supply[mv][group.name] = raw
    return per_supply


@pytest.mark.parametrize("name, point", [
    ("x4", {"second": 0.4123, "first": 0.6789}),
    ("x4", {"second": 0.99, "first": 0.991}),
    ("x5", {"gate": 0.4123, "first": 0.6789, "second": 0.2468}),
    ("x5", {"gate": 0.97, "first": 0.95, "second": 0.93}),
    ("x0", {"second": 0.4123}),
    ("x0", {"second": 0.99}),
])
def test_capacitance_lookup_is_exact_for_a_multilinear_table(states, name, point):
    _, _, found = states
    group = group_named(found, name)
    tables = GroupTables(found, group, raw_tables(found, group), TEMPERATURE)
    roles = tables.roles
    points = [point[role] for role in roles]
    for vdd in (0.29, 0.3, 0.3071):
        for index, held in enumerate(roles):
            for other, driven in enumerate(roles):
                terms = [2.0 + index, 3.0 + other, 11.0][:len(roles)]
                expected = plane(terms, points, vdd)
                assert tables.lookup(f"c_{held}_{driven}", point, vdd) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("name", ["x4", "x5", "x0"])
def test_currents_come_back_at_grid_points(states, name):
    _, _, found = states
    group = group_named(found, name)
    raw = raw_tables(found, group)
    tables = GroupTables(found, group, raw, TEMPERATURE)
    axes = current_axes(len(tables.roles))
    for index in [(20,) * len(axes), (20, 7, 40)[:len(axes)], tuple(axis.size - 2 for axis in axes)]:
        shares = {role: float(axes[position][index[position]]) for position, role in enumerate(tables.roles)}
        first, second = tables.currents(shares, 0.31)
        assert first == pytest.approx(raw[310]["first"][index], rel=1e-9)
        assert second == pytest.approx(raw[310]["second"][index], rel=1e-9)


def test_channel_current_of_the_wrong_sign_inside_the_rails_fails(states):
    _, _, found = states
    group = group_named(found, "x4")
    raw = raw_tables(found, group)
    raw[290]["first"][30, 34], raw[290]["second"][30, 34] = raw[290]["second"][30, 34], raw[290]["first"][30, 34]
    with pytest.raises(ModelError, match="g is not positive at 1 points"):
        GroupTables(found, group, raw, TEMPERATURE)


def test_zero_drop_takes_the_limit_of_a_linear_channel_inside_and_at_the_axis_ends():
    vt = 0.0257
    limit = 2 * vt * 3e-6
    # zero drop inside the axis, at its start and at its end
    drop = np.array([[-0.1, 0.0, -0.2], [0.0, 0.1, -0.1], [0.1, 0.2, 0.0]])
    found = conductance(3e-6 * drop, drop, vt, 0)
    assert found[1, 0] == pytest.approx(limit, rel=1e-12)
    assert found[0, 1] == pytest.approx(limit, rel=1e-12)
    assert found[2, 2] == pytest.approx(limit, rel=1e-12)
    assert found[2, 0] == pytest.approx(3e-6 * 0.1 / np.tanh(0.1 / (2 * vt)), rel=1e-12)
    across = conductance(3e-6 * drop.T, drop.T, vt, 1)
    assert across[0, 1] == pytest.approx(limit, rel=1e-12) and across[2, 2] == pytest.approx(limit, rel=1e-12)



def test_the_model_names_its_states_and_every_table_parses(states, tmp_path):
    arc, ports, found = states
    per_supply = stage_tables(found)
    path = emit_devices(tmp_path, CELL, ports, arc, TEMPERATURE, found, per_supply, [(290, 310)])
    lines = path.read_text().splitlines()
    assert "* states: a_109_297# a_193_297#" in lines[:16]
    assert "output stage: a_109_297#, a_193_297#." in " ".join(lines[:3])
    model = emit.load(path)
    assert model.states == ("a_109_297#", "a_193_297#")
    assert model.related_pin == "B"
    text = path.read_text()
    assert "state_a_109_297_" in text and "state_a_193_297_" in text
    # ngspice refuses a subcircuit that names two elements alike
    names = [line.split()[0].lower() for line in lines if line and line[0] in "abcev"]
    assert len(names) == len(set(names))
    assert any(name.startswith("a_x5_c_gate_first_") for name in names)


def test_tables_for_other_groups_fail(states, tmp_path):
    arc, ports, found = states
    per_supply = {mv: {"x9": {}} for mv in SUPPLIES}
    with pytest.raises(ModelError, match="tables at 290 mV for groups"):
        emit_devices(tmp_path, CELL, ports, arc, TEMPERATURE, found, per_supply, [(290, 310)])


def test_emitting_twice_writes_the_same_tables(states, tmp_path):
    # the build emits each model again after its cuts, from the same measured tables
    arc, ports, found = states
    per_supply = stage_tables(found)
    first = emit_devices(tmp_path / "first", CELL, ports, arc, TEMPERATURE, found, per_supply, [(290, 310)])
    second = emit_devices(tmp_path / "second", CELL, ports, arc, TEMPERATURE, found, per_supply, [(290, 310)])
    names = sorted(path.name for path in first.parent.glob("*.table"))
    assert names == sorted(path.name for path in second.parent.glob("*.table"))
    for name in names:
        assert (first.parent / name).read_text() == (second.parent / name).read_text()


def linear_channel(states, group, supplies, siemens=2e-5):
    """Branch currents of a channel that conducts siemens at every bias, with a small body current and flat
    capacitances."""
    roles = [role for role, _ in group.varying]
    fixed = dict(fixed_shares(states, group))
    per_supply = {}
    for mv in supplies:
        points = grids(current_axes(len(roles)))
        shares = {role: points[roles.index(role)] if role in roles else fixed[role] for role in ("first", "second")}
        channel = siemens * (mv / 1000) * (shares["first"] - shares["second"])
        body = 1e-15 * (1 + sum(points))
        per_supply[mv] = {"first": np.broadcast_to(channel + body / 2, points[0].shape).copy(),
                          "second": np.broadcast_to(-channel + body / 2, points[0].shape).copy(),
                          **{f"c_{held}_{driven}": np.full(tuple(axis.size for axis in capacitance_axes(len(roles))),
                                                           1e-15) for held in roles for driven in roles}}
    return per_supply


@pytest.fixture(scope="module")
def stack_pfet():
    kit = Kit("sky130A")
    view = sweep.cell_view(kit, CELL)
    arc = next(arc for arc in sweep.arc_states(kit, CELL) if arc.related_pin == "A")
    found = find(CELL, kit.netlist(CELL), view["ports"], view["output"], "A", arc.side)
    return found, group_named(found, "x5")


@pytest.mark.parametrize("second", [0.5123, 0.5391, 0.5588, 0.5743, 0.5867])
def test_a_channel_through_forty_thermal_voltages_keeps_its_current(stack_pfet, second):
    # at -40 C and 1.8 V the drop of -0.80 V is 40 vT, where a rail factor held at exp(40) kinked ln g
    found, group = stack_pfet
    tables = GroupTables(found, group, linear_channel(found, group, (1750, 1800)), -40)
    shares = {"first": 0.1123, "second": second}
    first, other = tables.currents(shares, 1.8)
    expected = 2e-5 * 1.8 * (shares["first"] - shares["second"])
    assert abs((first - other) / 2 - expected) <= 0.02 * abs(expected)


def test_a_channel_half_a_step_from_zero_drop_keeps_its_current(stack_pfet):
    found, group = stack_pfet
    tables = GroupTables(found, group, linear_channel(found, group, (875, 900)), 25)
    shares = {"first": 0.5 + 1 / 80, "second": 0.5}
    first, other = tables.currents(shares, 0.875)
    expected = 2e-5 * 0.875 / 80
    assert abs((first - other) / 2 - expected) <= 0.02 * expected


def test_a_groups_stored_tables_do_not_hang_on_the_units_other_temperatures(stack_pfet, tmp_path):
    found, group = stack_pfet
    setup = build.setup_for(tmp_path / "csm.sqlite")
    alone = GroupDeck(group_unit(setup, CELL, found, group, [(25, 900)]))
    shared = GroupDeck(group_unit(setup, CELL, found, group, [(-40, 400), (25, 900)]))
    assert alone.key(25, 0.9) == shared.key(25, 0.9)
    assert alone.key(25, 0.9) != alone.key(125, 0.9)
