from dataclasses import dataclass

import pytest

from etacurve.csm import build, sweep
from etacurve.csm.device_model import GroupTables
from etacurve.csm.devices import fit_group, group_unit
from etacurve.csm.states import find
from etacurve.kit import Kit
from etacurve.spice.ngspice import instance
from etacurve.spice.pool import run_units

pytestmark = pytest.mark.ngspice

CELL = "sky130_fd_sc_hd__nor3_1"
SUPPLIES = (310, 330)
VDD = 0.31
# Off the 1/40 VDD grid in both channel axes, with the B pfet between them and its gate at 0 V.
NODES = {"a_109_297#": 0.1571, "a_193_297#": 0.2137, "Y": 0.0503}
BOUND = 0.02


@dataclass(frozen=True)
class DirectUnit:
    setup: object


def direct(unit):
    """The nor3_1 netlist's own lines at top level, every net held, with X5's drain current read through a
    zero-volt source."""
    kit = Kit(unit.setup.kit, unit.setup.pdk_root)
    body = []
    for line in kit.netlist(CELL).splitlines()[1:]:
        words = line.split()
        if not words or words[0].lower().startswith(".ends"):
            continue
        if words[0] == "X5":
            words[1] = "sense"
        body.append(" ".join(words))
    held = {"VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0, "A": 0.0, "B": 0.0, "C": 0.0, **NODES}
    deck = "\n".join([
        "* X5 of nor3_1 in the cell at one bias",
        f".lib {kit.models_path} {unit.setup.section}",
        f".option {unit.setup.options}",
        ".temp 25",
        *(f"v_{index} {net} 0 {volts}" for index, (net, volts) in enumerate(held.items())),
        "v_sense sense a_109_297# 0",
        *body,
        ".end"])
    simulator = instance()
    simulator.load(deck)
    simulator.command("op")
    # the branch current flows from sense into a_109_297#, so X5's drain takes minus it
    current = -float(simulator.vector("v_sense#branch")[0])
    simulator.remove_circuit()
    return current


def work(unit):
    return {"current": direct(unit)} if isinstance(unit, DirectUnit) else fit_group(unit)


@pytest.fixture(scope="module")
def measured(repository, tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    setup = build.setup_for(folder / "cache" / "csm.sqlite", repository)
    kit = Kit(setup.kit, setup.pdk_root)
    view = sweep.cell_view(kit, CELL)
    arc = next(arc for arc in sweep.arc_states(kit, CELL) if arc.related_pin == "A")
    states = find(CELL, kit.netlist(CELL), view["ports"], view["output"], "A", arc.side)
    group = next(group for group in states.groups if group.name == "x5")
    unit = group_unit(setup, CELL, states, group, [(25, mv) for mv in SUPPLIES])
    fitted, direct_result = run_units(work, [unit, DirectUnit(setup)], 2, folder / "runs")
    for result in (fitted, direct_result):
        if isinstance(result, Exception):
            raise result
    return GroupTables(states, group, {mv: fitted["tables"][(25, mv)] for mv in SUPPLIES}, 25), direct_result["current"]


def test_the_b_pfet_table_matches_its_operating_point_in_the_cell(measured):
    tables, current = measured
    assert tables.group.first == "a_109_297#"
    first, second = tables.currents({role: NODES[tables.group.net(role)] / VDD for role in tables.roles}, VDD)
    # the channel carries current from a_193_297# down to a_109_297#, so none flows into a_109_297#
    assert current < 0
    assert abs(first - current) <= BOUND * abs(current), (first, current)
