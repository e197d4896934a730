import re

import numpy as np
import pytest

from etacurve.csm import emit
from etacurve.csm.emit import ModelError
from etacurve.csm.sweep import AXIS, CAPACITANCE_AXIS, ArcState
from etacurve.csm.tables import from_asinh, read
from etacurve.spice.ngspice import instance

CELL = "sky130_fd_sc_hd__nor2_1"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
ARC = ArcState("A", "Y", "negative_unate", (("B", 0),))
NAME = ARC.model_name(CELL)
FITTED_MV = (300, 400, 900)
VALID_MV = [(900, 900), (300, 400)]

# Rows of the tables run over Vout / VDD and columns over Vin / VDD.
VIN = AXIS[np.newaxis, :]
VOUT = AXIS[:, np.newaxis]
# Capacitances are tabulated between the rails only.
FLAT = np.ones((CAPACITANCE_AXIS.size, CAPACITANCE_AXIS.size))


def made_up(mv):
    volts = mv / 1000
    return {"pull_up": 1e-6 * volts * (1.25 - VIN) * (1 - VOUT), "pull_down": 2e-6 * volts * (VIN + 0.25) * VOUT,
            "caa": 2.3e-15 * FLAT, "cay": -0.4e-15 * FLAT, "cya": -0.7e-15 * FLAT, "cyy": 3.1e-15 * FLAT}


def per_supply(supplies_mv=FITTED_MV):
    return {mv: made_up(mv) for mv in supplies_mv}


@pytest.fixture
def model_path(tmp_path):
    return emit.emit(tmp_path, CELL, PORTS, ARC, -40, per_supply(), VALID_MV)


def test_capacitances_return_the_four_ac_terms():
    measured = {"caa": np.array([2.3e-15, 1.9e-15]), "cay": np.array([-0.4e-15, -0.6e-15]),
                "cya": np.array([-0.7e-15, -0.5e-15]), "cyy": np.array([3.1e-15, 2.7e-15])}

    found = emit.capacitances(measured)

    assert found["ci"] + found["cm"] == pytest.approx(measured["caa"] / 1e-15)
    assert -found["cm"] == pytest.approx(measured["cay"] / 1e-15)
    assert found["co"] + found["cm"] == pytest.approx(measured["cyy"] / 1e-15)
    assert -(found["cm"] + found["cd"]) == pytest.approx(measured["cya"] / 1e-15)


def test_opening_lines_name_the_arc_supplies_side_inputs_and_temperature(model_path):
    lines = model_path.read_text().splitlines()

    assert lines[0] == f"* {NAME}"
    assert "Valid with side inputs B = VGND and for supplies 0.3 to 0.4 V, 0.9 V." in lines[2]
    assert lines[3:7] == ["* arc: A Y negative_unate", "* valid-supplies-mV: 300-400 900-900",
                          "* side-inputs: B=0", "* temperature-C: -40"]


def test_loaded_model_reads_its_opening_lines(model_path):
    model = emit.load(model_path)

    assert (model.name, model.related_pin, model.output, model.timing_sense) == (NAME, "A", "Y", "negative_unate")
    assert model.valid_mv == [(300, 400), (900, 900)]
    assert model.side == {"B": 0}
    assert model.temperature == -40


@pytest.mark.parametrize("mv, covered", [(299, False), (300, True), (400, True), (401, False), (899, False),
                                         (900, True), (901, False)])
def test_model_covers_its_valid_ranges_only(model_path, mv, covered):
    assert emit.load(model_path).covers(mv) is covered


def test_pull_up_table_returns_the_currents_through_its_scale(model_path):
    scale = float(re.search(r"^b_pull_up VPWR VGND i = (\S+) \*", model_path.read_text(), re.MULTILINE).group(1))
    table = read(model_path.parent / f"{NAME}.up.table")

    # The table holds g = I / (1 - exp(-(VDD - Vout) / vT)). At -40 C vT is 20.09 mV, and the smallest g
    # inside the rails is at 0.3 V, Vin = 0.975 VDD and Vout = 0.975 VDD, where the drop of 7.5 mV gives
    # the factor 1 - exp(-0.3733) = 0.3116.
    assert scale == pytest.approx(0.1 * 0.3e-6 * 0.275 * 0.025 / 0.3116, rel=1e-3)
    rail = int(np.nonzero(AXIS == 1)[0][0])
    for k, mv in enumerate(FITTED_MV):
        drop = mv / 1000 * (1 - VOUT)
        stored = from_asinh(table.values[k], scale)
        rows = np.arange(AXIS.size) != rail
        assert stored[rows] * emit.rail_factor(drop[rows], emit.thermal_voltage(-40)) == \
            pytest.approx(made_up(mv)["pull_up"][rows], rel=1e-6, abs=1e-20)
        # at the rail the current and the factor are both zero, and the row takes its neighbours' mean
        assert stored[rail] == pytest.approx((stored[rail - 1] + stored[rail + 1]) / 2, rel=1e-6)


def test_capacitance_tables_are_in_femtofarads(model_path):
    folder = model_path.parent

    assert read(folder / f"{NAME}.ci.table").values == pytest.approx(1.9)
    assert read(folder / f"{NAME}.cm.table").values == pytest.approx(0.4)
    assert read(folder / f"{NAME}.co.table").values == pytest.approx(2.7)
    assert read(folder / f"{NAME}.cd.table").values == pytest.approx(0.3)


@pytest.mark.parametrize("valid", [
    [(300, 350)], [(250, 400)], [(300, 400), (850, 900)], [], [(400, 300)],
])
def test_valid_range_must_start_and_end_at_fitted_supplies(tmp_path, valid):
    with pytest.raises(ModelError):
        emit.emit(tmp_path, CELL, PORTS, ARC, 25, per_supply(), valid)


def test_model_fitted_at_one_supply_is_refused(tmp_path):
    with pytest.raises(ModelError, match="two fitted supplies"):
        emit.emit(tmp_path, CELL, PORTS, ARC, 25, per_supply((900,)), [(900, 900)])


# Row 47 and column 9 are the grid points just inside the rails, at 0.975 VDD and 0.025 VDD.
@pytest.mark.parametrize("current", ["pull_up", "pull_down"])
@pytest.mark.parametrize("value", [0.0, -1e-12])
@pytest.mark.parametrize("row, column, refused", [(47, 9, True), (48, 9, False), (47, 8, False), (8, 9, False)])
def test_current_must_be_positive_strictly_inside_the_rails(tmp_path, current, value, row, column, refused):
    tables = per_supply()
    tables[400][current][row, column] = value

    if refused:
        with pytest.raises(ModelError, match="changes sign inside the rails"):
            emit.emit(tmp_path, CELL, PORTS, ARC, 25, tables, VALID_MV)
    else:
        emit.emit(tmp_path, CELL, PORTS, ARC, 25, tables, VALID_MV)


@pytest.mark.parametrize("key", emit.TABLES)
def test_load_refuses_a_missing_table(model_path, key):
    (model_path.parent / f"{NAME}.{key}.table").unlink()

    with pytest.raises(ModelError, match="cannot read table"):
        emit.load(model_path)


@pytest.mark.parametrize("key", emit.TABLES)
def test_load_refuses_a_table_cut_short(model_path, key):
    path = model_path.parent / f"{NAME}.{key}.table"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")

    with pytest.raises(ModelError, match="table rows"):
        emit.load(model_path)


def test_load_refuses_a_missing_model(tmp_path):
    with pytest.raises(ModelError, match="cannot read model"):
        emit.load(tmp_path / f"{NAME}.sp")


def inverter_tables():
    """Currents of about 100 uA that vanish at their own rail, and 1 fF for each capacitance."""
    pull_down = 100e-6 * (1e-3 + np.clip(VIN, 0, None) ** 2) * np.tanh(VOUT / 0.1)
    pull_up = 100e-6 * (1e-3 + np.clip(1 - VIN, 0, None) ** 2) * np.tanh((1 - VOUT) / 0.1)
    return {"pull_up": pull_up, "pull_down": pull_down, "caa": 2e-15 * FLAT, "cay": -1e-15 * FLAT,
            "cya": -1e-15 * FLAT, "cyy": 2e-15 * FLAT}


def inverter_deck(tmp_path, load):
    """A made-up inverter model driven by a 0.1 ns ramp into a load."""
    cell = "sky130_fd_sc_hd__inv_1"
    arc = ArcState("A", "Y", "negative_unate", ())
    path = emit.emit(tmp_path, cell, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], arc, 25,
                     {1700: inverter_tables(), 1800: inverter_tables()}, [(1700, 1800)])
    return f"""* made-up inverter model on {load}
.include {path}
.option pivrel=1e-15
v_vpwr vpwr 0 1.8
v_a a 0 pwl(0 0 1n 0 1.1n 1.8 10n 1.8)
x_model a 0 0 vpwr vpwr y {arc.model_name(cell)}
c_load y 0 {load}
.end
"""


# As in playback, the operating point from all nodes at 0 V warns once of a singular matrix at the
# model's output and completes by gmin stepping.
OUTPUT_PIVOT = re.compile(r"^Warning: singular matrix:\s+check node y\s*$")


@pytest.mark.ngspice
def test_emitted_model_switches_in_ngspice(tmp_path):
    deck = inverter_deck(tmp_path, "10f")
    simulator = instance()

    simulator.load(deck)
    try:
        simulator.command("tran 1p 3n", OUTPUT_PIVOT)
        time, output = simulator.vector("time"), simulator.vector("y")
    finally:
        simulator.remove_circuit()

    assert output[time <= 1e-9].min() > 0.9 * 1.8
    assert output[-1] < 0.1 * 1.8


@pytest.mark.ngspice
def test_a_second_transient_repeats_the_first(tmp_path):
    # ngspice's ddt() in a B-source keeps its history from one transient to the next, which made a
    # repeated run lose the capacitive current; the model's unit-capacitor rate sensors must not.
    deck = inverter_deck(tmp_path, "1f")
    simulator = instance()
    simulator.load(deck)
    outputs = []
    try:
        for edge in ("1.1n", "500n", "1.1n"):
            simulator.command(f"alter @v_a[pwl] = [ 0 0 1n 0 {edge} 1.8 1000n 1.8 ]")
            simulator.command("tran 1p 3n 0 1p", OUTPUT_PIVOT)
            outputs.append(np.interp(1.5e-9, simulator.vector("time"), simulator.vector("y")))
            simulator.command("destroy all")
    finally:
        simulator.remove_circuit()

    assert outputs[2] == pytest.approx(outputs[0], rel=1e-6)


def test_supply_weights_are_hats_between_neighbours():
    supplies = (290, 310, 850, 900)
    evaluate = [eval(emit.weight(supplies, index, vdd="vdd"), {"max": max, "min": min, "vdd": volts})
                for volts in (0.29, 0.30, 0.58, 0.875, 0.9) for index in range(len(supplies))]
    rows = np.array(evaluate).reshape(5, len(supplies))

    assert rows.sum(axis=1) == pytest.approx(1.0)
    assert rows[1] == pytest.approx([0.5, 0.5, 0, 0])
    assert rows[2] == pytest.approx([0, 0.5, 0.5, 0])
    assert rows[3] == pytest.approx([0, 0, 0.5, 0.5])
    assert rows[0] == pytest.approx([1, 0, 0, 0])
    assert rows[4] == pytest.approx([0, 0, 0, 1])


def test_zero_drop_at_a_table_edge_is_refused():
    # the rail row takes the mean of its two neighbours, and at the edge of an axis one is missing
    with pytest.raises(ModelError, match="lacks a neighbour"):
        emit.divided(np.array([5.0, 1.0, 2.0]), np.array([0.0, 0.1, 0.2]), 0.0257, axis=0)
