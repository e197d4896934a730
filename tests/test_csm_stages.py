import pytest

from etacurve.csm import build, stages, sweep
from etacurve.csm.stages import StageError
from etacurve.csm.sweep import SweepError
from etacurve.kit import Kit

PREFIX = "sky130_fd_sc_hd__"


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


def path_of(kit, cell, output, pin):
    name = PREFIX + cell
    return stages.path(name, kit.netlist(name), kit.ports(name), output, pin)


@pytest.mark.parametrize("cell, output, pin, internal", [
    ("xnor2_1", "Y", "A", "a_47_47#"),
    ("xnor2_1", "Y", "B", "a_47_47#"),
    ("buf_8", "X", "A", "a_27_47#"),
    ("mux2i_1", "Y", "S", "a_283_205#"),
    ("mux2i_1", "Y", "A0", None),
    ("mux2i_1", "Y", "A1", None),
    ("inv_1", "Y", "A", None),
    ("nor3_1", "Y", "B", None),
    ("a21oi_2", "Y", "B1", None),
])
def test_internal_net_is_read_from_the_netlist(kit, cell, output, pin, internal):
    assert path_of(kit, cell, output, pin).internal == internal


@pytest.mark.parametrize("cell, output, pin, first, last", [
    ("xnor2_1", "Y", "A", {"X3", "X5", "X6", "X7"}, {"X0", "X1", "X2", "X4", "X8", "X9"}),
    ("buf_8", "X", "A", {"X13", "X14", "X15", "X16", "X18", "X19"}, None),
    ("mux2i_1", "Y", "S", {"X0", "X6"}, {"X1", "X2", "X3", "X4", "X5", "X7", "X8", "X9"}),
])
def test_each_stage_holds_the_devices_on_its_nets(kit, cell, output, pin, first, last):
    path = path_of(kit, cell, output, pin)

    assert {device.name for device in path.first.devices} == first
    if last is not None:
        assert {device.name for device in path.output.devices} == last
    assert len(path.first.devices) + len(path.output.devices) == len(kit.devices(PREFIX + cell))


def test_output_stage_gates_hold_the_related_pin_where_it_reaches_them(kit):
    xnor = path_of(kit, "xnor2_1", "Y", "A").output
    buffer = path_of(kit, "buf_8", "X", "A").output

    assert set(xnor.gates) == {"A", "B", "a_47_47#"}
    assert buffer.gates == ("a_27_47#",)


def test_stage_subcircuit_copies_the_kit_lines(kit):
    name = PREFIX + "xnor2_1"
    first = path_of(kit, "xnor2_1", "Y", "B").first
    text = first.subcircuit()
    kit_lines = set(kit.netlist(name).splitlines())

    assert text.splitlines()[0] == f".subckt {name}__stage_a_47_47_ A B a_47_47# VPWR VGND VPB VNB"
    assert all(line in kit_lines for line in text.splitlines()[1:-1])
    assert text.splitlines()[-1] == f".ends {name}__stage_a_47_47_"


def test_netlist_without_the_internal_net_fails(kit):
    # the first stage's devices drive a net that no gate names
    name = PREFIX + "buf_8"
    netlist = kit.netlist(name)
    renamed = "\n".join(line.replace(" a_27_47# ", " a_9_9# ") if line.split()[0] in {"X13", "X14", "X15", "X16",
                                                                                      "X18", "X19"} else line
                        for line in netlist.splitlines())

    with pytest.raises(StageError, match=r"devices on \['a_9_9#'\] drive no port and no gate"):
        stages.path(name, renamed, kit.ports(name), "X", "A")


def test_netlist_without_a_first_stage_fails(kit):
    name = PREFIX + "xnor2_1"
    kept = [line for line in kit.netlist(name).splitlines() if line.split()[0] not in {"X3", "X5", "X6", "X7"}]

    with pytest.raises(StageError, match="a_47_47# is neither a port nor driven by a stage"):
        stages.path(name, "\n".join(kept), kit.ports(name), "Y", "A")


def test_unreadable_device_line_fails():
    netlist = ".subckt cell A Y VGND VPWR\nX0 Y A VGND\n.ends"

    with pytest.raises(StageError, match="unreadable device line"):
        stages.devices(netlist)


def test_netlist_without_a_subckt_line_fails():
    with pytest.raises(StageError, match="does not open with a .subckt line"):
        stages.devices("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1")


def test_related_pin_off_the_output_stage_fails():
    netlist = "\n".join([
        ".subckt cell A B Y VGND VNB VPB VPWR",
        "X0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1",
        "X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1",
        ".ends"])

    with pytest.raises(StageError, match="A reaches no gate of the output stage"):
        stages.path("cell", netlist, ["A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"], "Y", "A")


def test_node_names_lose_the_netlist_hash():
    assert stages.node_name("a_47_47#") == "a_47_47_"
    assert stages.node_name("A1") == "a1"


class Simulator:
    """Stands in for ngspice: it records which deck is loaded."""

    def __init__(self):
        self.loaded = []

    def load(self, deck):
        self.loaded.append(deck)

    def command(self, line):
        return line

    def remove_circuit(self):
        self.loaded.pop()


def test_a_second_deck_cannot_load_while_one_is_loaded(kit, repository, tmp_path, monkeypatch):
    # alter and dc act on the circuit loaded last, so a second loaded deck would take the first one's lines
    simulator = Simulator()
    monkeypatch.setattr(sweep, "instance", lambda: simulator)
    setup = build.setup_for(tmp_path / "cache.sqlite", repository)
    path = path_of(kit, "buf_8", "X", "A")
    first = sweep.HeldDeck(setup, PREFIX + "buf_8", 25, stage=path.first)
    second = sweep.HeldDeck(setup, PREFIX + "buf_8", 25, stage=path.output)

    first.supply(1.8)
    with pytest.raises(SweepError, match="still loaded"):
        second.supply(1.8)
    first.close()
    second.supply(1.8)
    second.close()

    assert simulator.loaded == []


def test_second_internal_net_off_the_path_fails():
    # both inputs reach the output through inverters of their own, as in nand4bb's A_N and B_N
    netlist = "\n".join([
        ".subckt cell A B Y VGND VNB VPB VPWR",
        "X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1",
        "X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1",
        "X2 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1",
        "X3 n2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1",
        "X4 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1",
        "X5 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1",
        "X6 Y n1 m VNB sky130_fd_pr__nfet_01v8 w=1 l=1",
        "X7 m n2 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1",
        ".ends"])
    path = stages.path("cell", netlist, ["A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"], "Y", "A")
    arc = sweep.ArcState("A", "Y", "positive_unate", (("B", 1),))

    assert path.internal == "n1"
    with pytest.raises(StageError, match=r"gates \['n2'\] are internal nets off the arc's path"):
        sweep.stage_arcs(path, arc)
