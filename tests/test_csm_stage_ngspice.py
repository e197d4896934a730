import pytest

from etacurve.csm import build, sweep
from etacurve.csm.sweep import AXIS
from etacurve.kit import Kit
from etacurve.spice.ngspice import instance
from etacurve.spice.pool import run_units

pytestmark = pytest.mark.ngspice

BUFFER = "sky130_fd_sc_hd__buf_8"
SUPPLIES_MV = (1800,)
VDD = 1.8


@pytest.fixture(scope="module")
def fitted(repository, tmp_path_factory):
    folder = tmp_path_factory.mktemp("stages")
    setup = build.setup_for(folder / "cache" / "csm.sqlite", repository)
    units = [sweep.FitUnit(setup, BUFFER, 25, SUPPLIES_MV, ("A",), stage=stage) for stage in ("first", "output")]
    results = run_units(sweep.fit, units, 2, folder / "runs")
    assert not any(isinstance(result, Exception) for result in results), results
    _, _, [result] = build.joined_stages(units, [None, None], results)
    arc, per_supply = next(iter(result["tables"].items()))
    return {"setup": setup, "internal": result["internal"][arc], "tables": per_supply[1800]}


def exposed(netlist, node):
    """The cell's subcircuit renamed with an internal node added as its last port, so a source can hold it."""
    lines = netlist.splitlines()
    head = lines[0].split()
    head[1] = f"{head[1]}__exposed"
    return "\n".join([" ".join(head + [node])] + lines[1:])


def whole_cell_currents(job):
    """Supply and ground currents of the kit's whole buf_8 with its input, internal net and output held,
    in a worker of its own, since a second model load in one libngspice takes about three times as
    long as the first."""
    setup, vin, vinternal, vout = job
    kit = Kit(setup.kit, setup.pdk_root)
    netlist = kit.netlist(BUFFER)
    deck = f"""* buf_8 with its internal net held
.lib {kit.models_path} {setup.section}
{netlist}
{exposed(netlist, 'a_27_47#')}
.option {setup.options}
.temp 25
v_vpwr vpwr 0 {VDD}
v_vgnd vgnd 0 0
v_in a 0 {vin}
v_internal n 0 {vinternal}
v_out x 0 {vout}
x_cell a vgnd vgnd vpwr vpwr x n {BUFFER}__exposed
.end
"""
    simulator = instance()
    simulator.load(deck)
    try:
        simulator.command("op")
        return -float(simulator.vector("v_vpwr#branch")[0]), float(simulator.vector("v_vgnd#branch")[0])
    finally:
        simulator.remove_circuit()


def test_buffer_internal_net_comes_from_the_netlist(fitted):
    assert fitted["internal"] == "a_27_47#"


def test_two_stage_tables_sum_to_the_whole_cell(fitted, tmp_path):
    # one off-centre grid point, where the first stage and the output stage both conduct in part
    i, j, k = list(AXIS).index(0.45), list(AXIS).index(0.625), list(AXIS).index(0.375)
    first = fitted["tables"]["first"]["tables"]
    last = fitted["tables"]["output"]["tables"]

    [result] = run_units(whole_cell_currents, [(fitted["setup"], AXIS[i] * VDD, AXIS[j] * VDD, AXIS[k] * VDD)], 1,
                         tmp_path / "runs", describe=lambda job: "buf_8 held")

    assert not isinstance(result, Exception), result
    up, down = result

    # the first stage sweeps A against the internal net, the output stage the net against X
    assert first["pull_up"][j, i] + last["pull_up"][k, j] == pytest.approx(up, rel=1e-3)
    assert first["pull_down"][j, i] + last["pull_down"][k, j] == pytest.approx(down, rel=1e-3)


def test_first_stage_follows_its_related_pin(fitted):
    first = fitted["tables"]["first"]["tables"]
    middle = list(AXIS).index(0.5)

    assert first["pull_up"][middle, list(AXIS).index(0.0)] > 1e3 * first["pull_up"][middle, list(AXIS).index(1.0)]
    assert first["pull_down"][middle, list(AXIS).index(1.0)] > 1e3 * first["pull_down"][middle, list(AXIS).index(0.0)]
