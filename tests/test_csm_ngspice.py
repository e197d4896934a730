import math
import re
from string import Template

import pytest

from etacurve.csm import build, emit, sweep
from etacurve.csm.tables import from_asinh, read
from etacurve.kit import Kit
from etacurve.spice.ngspice import instance
from etacurve.spice.pool import run_units

pytestmark = pytest.mark.ngspice

INVERTER = "sky130_fd_sc_hd__inv_1"
# 1.80 V with the fitted supply below it, since a table needs two
SUPPLIES_MV = (1750, 1800)
VDD = 1.8
AXIS = list(sweep.AXIS)


@pytest.fixture(scope="module")
def fitted(repository, tmp_path_factory):
    folder = tmp_path_factory.mktemp("csm")
    setup = build.setup_for(folder / "cache" / "csm.sqlite", repository)

    # The fit loads the models in a worker, so that this process loads them once, for its own deck.
    unit = sweep.FitUnit(setup, INVERTER, 25, SUPPLIES_MV, ("A",))
    [result] = run_units(sweep.fit, [unit], 1, folder / "runs")
    assert not isinstance(result, Exception), result
    arc, per_supply = next(iter(result["tables"].items()))
    kit = Kit(setup.kit, setup.pdk_root)
    path = emit.emit(folder / "models", INVERTER, kit.ports(INVERTER), arc, 25, per_supply, [(1750, 1800)])
    return {"setup": setup, "kit": kit, "tables": per_supply[1800], "model": path}




# Operating points of the direct runs and the AC runs, in shares of the supply
DIRECT_POINTS = ((0.5, 0.75), (0.7875 / VDD, 0.9 / VDD))
AC_POINTS = ((0.5, 0.5), (0.0, 0.25), (1.0, 0.75))
REST_LEVELS = (0.0, VDD)


def direct(simulator, vin, vout):
    """Supply and ground currents at one operating point."""
    simulator.command(f"alter v_in dc = {vin}")
    simulator.command(f"alter v_out dc = {vout}")
    simulator.command("op")
    currents = -float(simulator.vector("v_vpwr#branch")[0]), float(simulator.vector("v_vgnd#branch")[0])
    simulator.command("destroy all")
    return currents


def charge_capacitance(simulator, vout, step=1e-3):
    """The output's capacitance as the slope of the plain sum of the BSIM4 charges on its terminals."""
    charges = []
    for level in (vout - step, vout + step):
        simulator.command(f"alter v_out dc = {level}")
        simulator.command("op")
        total = 0.0
        for device in ("m.x_inv.x0.msky130_fd_pr__nfet_01v8", "m.x_inv.x1.msky130_fd_pr__pfet_01v8_hvt"):
            # the output is the source terminal of both devices
            total += float(simulator.command(f"print @{device}[qs]")[0].split("=")[1])
        charges.append(total)
        simulator.command("destroy all")
    return (charges[1] - charges[0]) / (2 * step)


def ac_terms(simulator, vin, vout):
    """Each held source's capacitance and its coupling to the other, in fF, from AC at 1 MHz, and the
    plain sum of the output's terminal charges."""
    simulator.command(f"alter v_in dc = {vin}")
    simulator.command(f"alter v_out dc = {vout}")
    omega = 2 * math.pi * 1e6
    terms = {}
    for source, other in (("v_in", "v_out"), ("v_out", "v_in")):
        simulator.command(f"alter @{source}[acmag] = 1")
        simulator.command("ac lin 1 1e6 1e6")
        terms[source] = -simulator.complex_vector(f"{source}#branch")[0].imag / omega / 1e-15
        terms[f"{other} per {source}"] = -simulator.complex_vector(f"{other}#branch")[0].imag / omega / 1e-15
        simulator.command("destroy all")
        simulator.command(f"alter @{source}[acmag] = 0")
    terms["summed"] = charge_capacitance(simulator, vout) / 1e-15
    return terms


def kit_side(job):
    """The kit's inv_1 held by sources, or inv_1 beside its model at rest. Each deck loads in a worker of
    its own, since a second model load in one libngspice takes about three times as long as the first."""
    kind, deck = job
    simulator = instance()
    simulator.load(deck)
    try:
        if kind == "held":
            return {"direct": {point: direct(simulator, point[0] * VDD, point[1] * VDD) for point in DIRECT_POINTS},
                    "ac": {point: ac_terms(simulator, point[0] * VDD, point[1] * VDD) for point in AC_POINTS}}
        rests = {}
        for vin in REST_LEVELS:
            simulator.command(f"alter v_in dc = {vin}")
            simulator.command("op", re.compile(r"^Warning: singular matrix:\s+check node out_model\s*$"))
            rests[vin] = float(simulator.vector("out_cell")[0]), float(simulator.vector("out_model")[0])
            simulator.command("destroy all")
        return rests
    finally:
        simulator.remove_circuit()


@pytest.fixture(scope="module")
def measured(cases, fitted, tmp_path_factory):
    kit = fitted["kit"]
    held = Template((cases / "inv_1_held.sp").read_text()).substitute(
        models=kit.models_path, netlist=kit.netlist(INVERTER), options=fitted["setup"].options, vdd=VDD,
        vin=0, vout=0)
    ports = " ".join({"A": "in", "Y": "{out}", "VGND": "0", "VNB": "0"}.get(port, "vpwr") for port in kit.ports(INVERTER))
    rest = "\n".join([
        "* inv_1 and its model at rest", f".lib {kit.models_path} tt", f".option {fitted['setup'].options}", ".temp 25",
        kit.netlist(INVERTER), f".include {fitted['model']}", ".option pivrel=1e-15", f"v_vpwr vpwr 0 {VDD}",
        "v_in in 0 0", f"x_cell {ports.format(out='out_cell')} {INVERTER}",
        f"x_model {ports.format(out='out_model')} {emit.load(fitted['model']).name}", ".end"])

    results = run_units(kit_side, [("held", held), ("rest", rest)], 2, tmp_path_factory.mktemp("kit") / "runs",
                        describe=lambda job: job[0])

    failed = [result for result in results if isinstance(result, Exception)]
    assert not failed, failed
    return {"held": results[0], "rest": results[1]}


def test_table_currents_match_a_direct_operating_point(fitted, measured):
    i, j = AXIS.index(0.5), AXIS.index(0.75)

    pull_up, pull_down = measured["held"]["direct"][DIRECT_POINTS[0]]

    assert fitted["tables"]["pull_up"][j, i] == pytest.approx(pull_up, rel=1e-6)
    assert fitted["tables"]["pull_down"][j, i] == pytest.approx(pull_down, rel=1e-6)


# The fit's AC runs at 1 Hz and these at 1 MHz, where inv_1, with no internal node, is still
# quasi-static.
@pytest.mark.parametrize("vin, vout", AC_POINTS)
def test_stored_capacitances_match_an_ac_run(fitted, measured, vin, vout):
    capacitance_axis = list(sweep.CAPACITANCE_AXIS)
    i, j = capacitance_axis.index(vin), capacitance_axis.index(vout)
    stored = emit.capacitances({name: fitted["tables"][name][j, i] for name in ("caa", "cay", "cya", "cyy")})

    terms = measured["held"]["ac"][(vin, vout)]
    summed = terms["summed"]

    assert stored["ci"] + stored["cm"] == pytest.approx(terms["v_in"], rel=0.02)
    assert stored["co"] + stored["cm"] == pytest.approx(terms["v_out"], rel=0.02)
    assert -stored["cm"] == pytest.approx(terms["v_in per v_out"], rel=0.02)
    assert -(stored["cm"] + stored["cd"]) == pytest.approx(terms["v_out per v_in"], rel=0.02)
    print(f"Vin {vin} VDD, Vout {vout} VDD: AC output {terms['v_out']:.4f} fF, summed charges {summed:.4f} fF")
    if (vin, vout) == (0.5, 0.5):
        # the plain sum of terminal charges is no output capacitance at the switching point
        assert abs(summed) < 0.5 * terms["v_out"] or abs(summed) > 2 * terms["v_out"]


def test_model_current_at_the_switching_point(fitted, measured):
    vin, vout = 0.7875, 0.9
    table = {name: read(fitted["model"].with_suffix(f".{name}.table")) for name in ("up", "down")}
    text = fitted["model"].read_text()
    scales = {name: float(text.split(f"b_{label} ")[1].split("i = ")[1].split(" ")[0])
              for name, label in (("up", "pull_up"), ("down", "net"))}
    drops = {"up": VDD - vout, "down": vout}
    modelled = {name: float(from_asinh(table[name](vin / VDD, vout / VDD, VDD), scales[name]) *
                            emit.rail_factor(drops[name], emit.thermal_voltage(25)))
                for name in ("up", "down")}

    pull_up, pull_down = measured["held"]["direct"][DIRECT_POINTS[1]]

    print(f"switching point: pull-up {modelled['up']:.6e} A against {pull_up:.6e} A, pull-down "
          f"{modelled['down']:.6e} A against {pull_down:.6e} A")
    assert modelled["up"] == pytest.approx(pull_up, rel=0.02)
    assert modelled["down"] == pytest.approx(pull_down, rel=0.02)


@pytest.mark.parametrize("vin", REST_LEVELS)
def test_model_rests_where_the_cell_rests(measured, vin):
    # Before the currents were divided by the rail factor, the models rested 1 to 3 % of the supply
    # off the cell's levels at 0.30 V. This runs at 1.80 V, the module's fitted supplies, and its
    # bound of 0.1 % of the supply was not tried on the earlier models.
    cell, model = measured["rest"][vin]

    print(f"Vin {vin} V: cell rests at {cell:.6f} V, model at {model:.6f} V")
    assert abs(model - cell) < 1e-3 * VDD
