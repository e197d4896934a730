import numpy as np
import pytest

from etacurve.csm import emit, sweep
from etacurve.csm.device_model import GroupTables, conductance, emit_devices
from etacurve.csm.devices import capacitance_axes, current_axes, fixed_shares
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
    raw[290]["first"][30, 31], raw[290]["second"][30, 31] = raw[290]["second"][30, 31], raw[290]["first"][30, 31]
    with pytest.raises(ModelError, match="g is not positive at 1 points"):
        GroupTables(found, group, raw, TEMPERATURE)


def test_zero_drop_takes_its_neighbours_even_at_the_axis_ends():
    drop = np.array([[0.0, 0.1], [-0.1, 0.0]])
    current = np.array([[0.0, 2.0], [-3.0, 0.0]])
    found = conductance(current, drop, 0.025, 0)
    assert np.all(np.isfinite(found))
    assert found[0, 0] == pytest.approx(current[1, 0] / -np.expm1(0.1 / 0.025))
    assert found[1, 1] == pytest.approx(current[0, 1] / -np.expm1(-0.1 / 0.025))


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
