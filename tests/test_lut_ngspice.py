from string import Template

import numpy as np
import pytest

from etacurve import lut
from etacurve.checks import lut as check
from etacurve.kit import Device, Kit
from etacurve.spice.ngspice import instance
from etacurve.spice.pool import run_units

pytestmark = pytest.mark.ngspice

PFET = Device("sky130_fd_pr__pfet_01v8_hvt", 1000, 150)
# Label in our deck, and the Vgs and Vds of the ramps (Vsg and Vsd for the pfet).
RAMPED = {
    "nfet": (Device("sky130_fd_pr__nfet_01v8", 650, 150), 0.45, 0.05),
    "pfet": (PFET, 0.30, 0.20),
    "special": (Device("sky130_fd_pr__special_nfet_01v8", 360, 150), 0.35, 1.20),
    "high": (Device("sky130_fd_pr__nfet_g5v0d10v5", 1000, 500), 0.60, 2.50),
}
PFET_SOURCE = 0.5
SWEPT_GATE_MV = (250, 300, 350)
RAMP_STEP = 2e-3
RAMP_TIME = 10e-12
RAMP_TOLERANCE = 0.05
RUN = {"command": "pytest tests/test_lut_ngspice.py", "commit": None, "date": None}


def work(unit):
    if isinstance(unit, str):
        return deck_values(unit)
    if isinstance(unit, check.DirectUnit):
        return {"points": check.direct(unit)}
    return lut.sweep(unit)


def deck_values(text):
    """The pfet's current out of its drain and each device's ramp charges, from our own deck."""
    simulator = instance()
    simulator.load(text)
    try:
        # source and body at 0.5 V
        simulator.command("alter v_gate_pfet dc = 0.2")
        simulator.command("alter v_drain_pfet dc = 0.3")
        simulator.command("op")
        out_of_drain = float(simulator.vector("v_drain_pfet#branch")[0])
        simulator.command("destroy all")

        ramps = {}
        for label in RAMPED:
            hold(simulator, label)
            ramps[label] = {terminal: ramp_charges(simulator, label, terminal) for terminal in ("gate", "drain")}
        return {"out_of_drain": out_of_drain, "ramps": ramps}
    finally:
        simulator.remove_circuit()


@pytest.fixture(scope="module")
def swept(repository, cases, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    setup = lut.setup_for(folder / "cache", repository)
    forward = tuple(check.Point(f"forward_{millivolts}", millivolts / 1000, lut.FORWARD_VDS)
                    for millivolts in SWEPT_GATE_MV)
    points = []
    for device, vgs, vds in RAMPED.values():
        extra = forward + (check.Point("exchanged", 0.30, 0.0),) if device == PFET else ()
        points.append(tuple((temperature, point) for temperature in (-40, 25)
                            for point in (check.Point("ramped", vgs, vds),) + extra))
    deck = Template((cases / "lut_devices.sp").read_text()).substitute(
        models=Kit().models_path, options=setup.options, low=-RAMP_STEP / 2, high=RAMP_STEP / 2, ramp_time=RAMP_TIME)
    units = [
        lut.SweepUnit(setup, PFET, "capacitances", (0, 5, 10), (-40,), SWEPT_GATE_MV),
        lut.SweepUnit(setup, PFET, "currents", tuple(int(value) for value in lut.axis(475)), (25,)),
        check.DirectUnit(setup, tuple(device for device, _, _ in RAMPED.values()), (-40, 25), tuple(points)),
        deck,
    ]

    # Every unit loads the models in a worker of its own, since a second model load in one libngspice
    # takes about three times as long as the first.
    capacitances, currents, direct, own = run_units(work, units, 4, folder / "runs",
                                                    describe=lambda unit: "our deck" if isinstance(unit, str) else str(unit))

    for result in (capacitances, currents, direct, own):
        assert not isinstance(result, Exception), result
    # the sweeps store branch currents, from which the writer's callers derive the tables
    return {"setup": setup, "capacitances": lut.capacitances(capacitances["tables"][-40]),
            "currents": {"g": lut.conductance(PFET, 25, lut.axis(475), currents["tables"][25])},
            "direct": direct["points"], "deck": own}


def test_zero_vds_capacitance_row_is_the_forward_limit(swept):
    table = swept["capacitances"]

    for row, millivolts in enumerate(SWEPT_GATE_MV):
        direct = swept["direct"][PFET.name, -40, f"forward_{millivolts}"]
        for name in lut.CAPACITANCES:
            assert table[name][row, 0] == pytest.approx(direct[name], rel=1e-3), (millivolts, name)

    forward = table["cdd"][SWEPT_GATE_MV.index(300), 0]
    exchanged = swept["direct"][PFET.name, -40, "exchanged"]["cdd"]
    print(f"pfet Cdd at Vsg 0.30 V and -40 C: {forward * 1e15:.4f} fF in the table, {exchanged * 1e15:.4f} fF "
          f"at Vsd = 0")
    assert abs(forward - exchanged) > 0.1 * exchanged


def test_pfet_table_holds_the_current_out_of_the_drain(swept, tmp_path):
    axis_mv = lut.axis(475)
    gate_axis_mv = axis_mv[axis_mv % 25 == 0]
    # The current sweep alone is under test, so the capacitances written beside it are placeholders.
    placeholders = {name: np.full((gate_axis_mv.size, axis_mv.size), 1e-16) for name in lut.CAPACITANCES}
    table = lut.Table(lut.write(tmp_path, PFET, 25, axis_mv, gate_axis_mv, swept["currents"], placeholders, RUN))

    out_of_drain = swept["deck"]["out_of_drain"]

    tabulated = float(table.current(0.30, 0.20))
    print(f"pfet at Vsg 0.30 V, Vsd 0.20 V: {tabulated:.9e} A in the table, {out_of_drain:.9e} A out of the drain")
    assert tabulated > 0
    assert tabulated == pytest.approx(out_of_drain, rel=1e-6)


def hold(simulator, label):
    device, vgs, vds = RAMPED[label]
    source = PFET_SOURCE if device.sign < 0 else 0.0
    simulator.command(f"alter v_gate_{label} dc = {source + device.sign * vgs:.9g}")
    simulator.command(f"alter v_drain_{label} dc = {source + device.sign * vds:.9g}")


def ramp_charges(simulator, label, terminal):
    """Charge into the gate and into the drain per volt of the ramp on one terminal, less the DC current's."""
    simulator.command(f"alter e_{terminal}_{label} gain = 1")
    # The run lasts twice the ramp, so that its last point gives the DC current at the ramp's end.
    simulator.command(f"tran {RAMP_TIME / 100:g} {2 * RAMP_TIME:g}")
    time = simulator.vector("time")
    charges = {}
    for held in ("gate", "drain"):
        # a source's branch current flows from its positive node through it, so into the device it is -i
        current = -simulator.vector(f"v_{held}_{label}#branch")
        steady = (current[0] + current[-1]) / 2 * RAMP_TIME + current[-1] * (time[-1] - RAMP_TIME)
        charges[held] = (np.trapezoid(current, time) - steady) / RAMP_STEP
    simulator.command("destroy all")
    simulator.command(f"alter e_{terminal}_{label} gain = 0")
    return charges


def within(value, reference):
    return abs(value - reference) <= RAMP_TOLERANCE * abs(reference)


@pytest.mark.parametrize("label", list(RAMPED))
def test_ac_capacitances_match_the_charge_of_a_ramp(swept, label):
    device, vgs, vds = RAMPED[label]

    gate_ramp = swept["deck"]["ramps"][label]["gate"]
    drain_ramp = swept["deck"]["ramps"][label]["drain"]

    ramped = {"cgg": gate_ramp["gate"], "cgd": -drain_ramp["gate"], "cdd": drain_ramp["drain"]}
    direct = swept["direct"][device.name, 25, "ramped"]
    for name, value in ramped.items():
        print(f"{device} at Vgs {vgs} V, Vds {vds} V: {name} {value * 1e15:.4f} fF from the ramp, "
              f"{direct[name] * 1e15:.4f} fF from AC")
        assert within(value, direct[name]), name
        assert not within(value, direct[name] / 2) and not within(value, 2 * direct[name]), name
