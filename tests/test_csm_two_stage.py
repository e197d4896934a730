import numpy as np
import pytest

from etacurve.csm import emit
from etacurve.csm.emit import Blend, ModelError
from etacurve.csm.playback import PlaybackError, check_model
from etacurve.csm.sweep import AXIS, CAPACITANCE_AXIS, CUBE_AXIS, GATE_AXIS, OUTPUT_AXIS, ArcState
from etacurve.csm.tables import Table
from etacurve.spice.ngspice import instance

CELL = "sky130_fd_sc_hd__xnor2_1"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
ARC = ArcState("A", "Y", "positive_unate", (("B", 1),))
SUPPLIES_MV = (290, 310, 850, 900)
X = np.array([0.0, 0.5, 1.0])
Y = np.array([0.0, 1.0, 2.0])
Z = np.array([-1.0, 0.0, 3.0])


def multilinear(index, x, y, z):
    """A different trilinear function at each fitted supply, so no two corners of any cell agree."""
    return (1 + index) * (1 + 0.3 * x + 0.7 * y + 1.1 * z + 0.5 * x * y + 0.2 * y * z + 0.13 * x * z
                          + 0.05 * x * y * z) + 10 * index


def blend_of(supplies=SUPPLIES_MV):
    grid = np.meshgrid(Z, Y, X, indexing="ij")
    tables = tuple(Table(X, Y, Z, multilinear(index, grid[2], grid[1], grid[0])) for index in range(len(supplies)))
    return Blend(supplies, tables)


def test_blend_at_a_fitted_supply_is_that_supply_table():
    assert blend_of()(0.25, 1.5, 2.0, 0.85) == pytest.approx(multilinear(2, 0.25, 1.5, 2.0), rel=1e-12)


def test_blend_between_fitted_supplies_weighs_both_neighbours():
    # 0.30 V lies halfway between 0.29 and 0.31 V, off every axis's grid
    expected = 0.5 * multilinear(0, 0.2, 0.3, -0.4) + 0.5 * multilinear(1, 0.2, 0.3, -0.4)

    assert blend_of()(0.2, 0.3, -0.4, 0.30) == pytest.approx(expected, rel=1e-12)


def test_blend_in_the_last_interval_of_every_axis():
    # 0.875 V is halfway between the last two supplies, and each coordinate lies in its axis's last interval
    x, y, z = 0.8, 1.9, 2.5
    expected = 0.5 * multilinear(2, x, y, z) + 0.5 * multilinear(3, x, y, z)

    assert blend_of()(x, y, z, 0.875) == pytest.approx(expected, rel=1e-12)


def test_blend_weights_unequal_shares_in_both_orders():
    near_first = blend_of()(0.1, 0.1, 0.1, 0.295)
    near_second = blend_of()(0.1, 0.1, 0.1, 0.305)

    assert near_first == pytest.approx(0.75 * multilinear(0, 0.1, 0.1, 0.1) + 0.25 * multilinear(1, 0.1, 0.1, 0.1))
    assert near_second == pytest.approx(0.25 * multilinear(0, 0.1, 0.1, 0.1) + 0.75 * multilinear(1, 0.1, 0.1, 0.1))


@pytest.mark.parametrize("vdd", [0.2899, 0.9001, 1.8])
def test_stage_asked_for_outside_its_supplies_fails(vdd):
    with pytest.raises(ModelError, match="asked for at"):
        blend_of()(0.5, 0.5, 0.5, vdd)


def first_stage():
    vin, vout = AXIS[np.newaxis, :], AXIS[:, np.newaxis]
    flat = np.ones((CAPACITANCE_AXIS.size, CAPACITANCE_AXIS.size))
    return {"pull_up": 1e-6 * (1e-3 + np.clip(1 - vin, 0, None) ** 2) * np.tanh((1 - vout) / 0.1),
            "pull_down": 1e-6 * (1e-3 + np.clip(vin, 0, None) ** 2) * np.tanh(vout / 0.1),
            "caa": 2e-15 * flat, "cay": -1e-15 * flat, "cya": -1e-15 * flat, "cyy": 2e-15 * flat}


def output_stage(index, vdd):
    """Currents whose quotient by the rail factor differs at every corner, and capacitances that do too."""
    output = OUTPUT_AXIS[:, None, None]
    second = GATE_AXIS[None, :, None]
    related = GATE_AXIS[None, None, :]
    vt = emit.thermal_voltage(25)
    g_up = 1e-7 * (1 + index) * (1.5 + np.cos(2 * second) + 0.2 * related + 0.1 * output * related)
    g_down = 2e-7 * (1 + index) * (1.5 + np.sin(2 * second) + 0.3 * related * second + 0.2 * output)
    cube = np.meshgrid(CUBE_AXIS, CUBE_AXIS, CUBE_AXIS, indexing="ij")
    tables = {"pull_up": g_up * emit.rail_factor(vdd * (1 - output), vt),
              "pull_down": g_down * emit.rail_factor(vdd * output, vt)}
    for number, key in enumerate(emit.THREE_PORT_CAPACITANCES):
        tables[key] = 1e-15 * (1 + number + index + cube[2] + 2 * cube[1] + 3 * cube[0])
    return tables


def per_supply():
    return {mv: {"first": {"arc": None, "second": None, "tables": first_stage()},
                 "output": {"arc": None, "second": "internal", "tables": output_stage(index, mv / 1000)}}
            for index, mv in enumerate(SUPPLIES_MV)}


@pytest.fixture
def model_path(tmp_path):
    return emit.emit_two_stage(tmp_path, CELL, PORTS, ARC, 25, per_supply(), [(290, 310), (850, 900)], "a_47_47#")


def test_opening_lines_name_the_internal_net(model_path):
    model = emit.load(model_path)

    assert model.internal == "a_47_47#"
    assert model.states == ()
    assert model.side == {"B": 1}
    assert model.valid_mv == [(290, 310), (850, 900)]


def test_two_stage_model_outside_its_supply_range_is_refused(model_path):
    model = emit.load(model_path)

    check_model(model, 0.30, 25)
    with pytest.raises(PlaybackError, match="not for 600 mV"):
        check_model(model, 0.60, 25)


def test_model_with_one_fitted_supply_is_refused(tmp_path):
    one = {290: per_supply()[290]}

    with pytest.raises(ModelError, match="two fitted supplies or more"):
        emit.emit_two_stage(tmp_path, CELL, PORTS, ARC, 25, one, [(290, 290)], "a_47_47#")


def expected_net_current(vin, vsecond, vout, vdd):
    """What the output stage draws out of its output node, from the same tables through Python."""
    blends, scales = emit.three_port_tables({mv: per_supply()[mv]["output"]["tables"] for mv in SUPPLIES_MV}, 25)
    vt = emit.thermal_voltage(25)
    x, y, z = vin / vdd, vsecond / vdd, vout / vdd
    up = scales["up"] * np.sinh(blends["up"](x, y, z, vdd)) * emit.rail_factor(vdd * (1 - z), vt)
    down = scales["down"] * np.sinh(blends["down"](x, y, z, vdd)) * emit.rail_factor(vdd * z, vt)
    return float(down - up)


@pytest.mark.ngspice
@pytest.mark.parametrize("vdd, vin, vsecond, vout", [
    (0.30, 0.1237, 0.2011, 0.1432),  # between the first two supplies, off the grid on every axis
    (0.875, 0.9461, 0.9507, 1.0311),  # last interval of the supplies, the gates and the output
    (0.85, 0.4003, 0.2208, 0.6119),  # at a fitted supply
    (0.31, 0.0512, 0.2913, 0.3037),  # output just below its own rail, where the rail factor is small
])
def test_output_stage_in_ngspice_follows_the_blend(model_path, vdd, vin, vsecond, vout):
    name = f"{ARC.model_name(CELL)}__output"
    deck = f"""* output stage held at one point
.include {model_path}
v_vpwr vpwr 0 {vdd}
v_in a 0 {vin}
v_second n 0 {vsecond}
v_out y 0 {vout}
x_stage a n y vpwr 0 {name}
.end
"""
    simulator = instance()
    simulator.load(deck)
    try:
        simulator.command("op")
        # the holding source delivers what the stage draws, so its branch current is minus that
        drawn = -float(simulator.vector("v_out#branch")[0])
    finally:
        simulator.remove_circuit()

    assert drawn == pytest.approx(expected_net_current(vin, vsecond, vout, vdd), rel=1e-3)
