import pytest

from etacurve.csm import build, sweep
from etacurve.csm.playback import PlaybackError
from etacurve.csm.states import StateError, find
from etacurve.kit import Kit

PREFIX = "sky130_fd_sc_hd__"
NOR3 = ("a_109_297#", "a_193_297#")
A21OI = ("a_114_47#=a_285_47#", "a_27_297#")


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


def states_of(kit, cell, pin, side):
    name = PREFIX + cell
    view = sweep.cell_view(kit, name)
    return find(name, kit.netlist(name), view["ports"], view["output"], pin, side)


def groups_by_devices(states):
    return {tuple(device.name for device in group.devices): group.axes for group in states.groups}


# Every internal node of the output's stage is a state in every side state (design review R19): nor3_1 B
# keeps a_193_297# though the A pfet ties it to VPWR.
@pytest.mark.parametrize("cell, pin, side, expected", [
    ("nor3_1", "A", (("B", 0), ("C", 0)), NOR3),
    ("nor3_1", "B", (("A", 0), ("C", 0)), NOR3),
    ("nor3_1", "C", (("A", 0), ("B", 0)), NOR3),
    ("a21oi_2", "A1", (("A2", 1), ("B1", 0)), A21OI),
    ("a21oi_2", "A2", (("A1", 1), ("B1", 0)), A21OI),
    ("a21oi_2", "B1", (("A1", 0), ("A2", 0)), A21OI),
    ("a21oi_2", "B1", (("A1", 0), ("A2", 1)), A21OI),
    ("a21oi_2", "B1", (("A1", 1), ("A2", 0)), A21OI),
    ("xnor2_1", "A", (("B", 0),), ("a_285_47#", "a_377_297#")),
    ("xnor2_1", "A", (("B", 1),), ("a_285_47#", "a_377_297#")),
    ("xnor2_1", "B", (("A", 0),), ("a_285_47#", "a_377_297#")),
    ("xnor2_1", "B", (("A", 1),), ("a_285_47#", "a_377_297#")),
])
def test_states_are_the_output_stages_internal_nodes(kit, cell, pin, side, expected):
    assert states_of(kit, cell, pin, side).text().split() == list(expected)


def test_every_arc_and_side_state_of_the_kit_is_covered(kit):
    covered = {(cell, arc.related_pin, arc.side) for cell in ("nor3_1", "a21oi_2", "xnor2_1")
               for arc in sweep.arc_states(kit, PREFIX + cell)}
    assert len(covered) == 12


def test_nor3_1_a_groups_move_with_the_arc(kit):
    states = states_of(kit, "nor3_1", "A", (("B", 0), ("C", 0)))
    assert groups_by_devices(states) == {
        ("X0",): ("A", "Y"), ("X1",): ("Y",), ("X2",): ("A", "a_193_297#"), ("X3",): ("Y",),
        ("X4",): ("Y", "a_109_297#"), ("X5",): ("a_109_297#", "a_193_297#")}


def test_nor3_1_b_gives_its_pfet_three_axes(kit):
    states = states_of(kit, "nor3_1", "B", (("A", 0), ("C", 0)))
    assert groups_by_devices(states)[("X5",)] == ("B", "a_109_297#", "a_193_297#")


def test_a21oi_2_parallel_stacks_fold_into_one_state_and_one_group_each(kit):
    states = states_of(kit, "a21oi_2", "A2", (("A1", 1), ("B1", 0)))
    assert states.merged["a_285_47#"] == "a_114_47#"
    assert groups_by_devices(states) == {
        ("X0", "X9"): ("A2", "a_114_47#"), ("X1", "X6"): ("a_27_297#",), ("X2", "X3"): ("A2", "a_27_297#"),
        ("X4", "X7"): ("Y", "a_27_297#"), ("X5", "X8"): ("Y",), ("X10", "X11"): ("Y", "a_114_47#")}


def test_a21oi_2_a1_nfet_pair_has_gate_output_and_node(kit):
    states = states_of(kit, "a21oi_2", "A1", (("A2", 1), ("B1", 0)))
    assert groups_by_devices(states)[("X10", "X11")] == ("A1", "Y", "a_114_47#")


def test_unequal_stacks_stay_two_states():
    netlist = "\n".join([
        ".subckt cell A B VGND VNB VPB VPWR Y",
        "X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X2 Y A n2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
        "X3 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
        "X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
        "X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
        ".ends"])
    states = find("cell", netlist, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], "Y", "A", (("B", 1),))
    assert states.text() == "n1 n2"


def test_a_fourth_moving_terminal_fails_with_the_device_line():
    netlist = "\n".join([
        ".subckt cell A VGND VNB VPB VPWR Y",
        "X0 Y A n1 n2 sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X1 n1 A n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X2 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
        ".ends"])
    with pytest.raises(StateError, match=r"'X0 Y A n1 n2 .*' has 4 moving terminals \(A, Y, n1, n2\)"):
        find("cell", netlist, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "Y", "A", ())


def test_a_body_off_its_rail_fails():
    netlist = "\n".join([
        ".subckt cell A B VGND VNB VPB VPWR Y",
        "X0 Y B n1 n1 sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
        ".ends"])
    with pytest.raises(StateError, match="body on n1, not on a rail"):
        find("cell", netlist, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], "Y", "A", (("B", 1),))


def test_a_side_input_without_a_level_fails(kit):
    with pytest.raises(StateError, match="the input C has no side level"):
        states_of(kit, "nor3_1", "A", (("B", 0),))


def test_the_state_arcs_are_the_plans(kit):
    held = {(cell, arc.related_pin, arc.side) for cell in build.CELLS for arc in sweep.arc_states(kit, cell)
            if sweep.holds_states(cell, arc)}
    assert held == {
        (PREFIX + "nor3_1", "A", (("B", 0), ("C", 0))), (PREFIX + "nor3_1", "B", (("A", 0), ("C", 0))),
        (PREFIX + "nor3_1", "C", (("A", 0), ("B", 0))),
        (PREFIX + "a21oi_2", "A1", (("A2", 1), ("B1", 0))), (PREFIX + "a21oi_2", "A2", (("A1", 1), ("B1", 0))),
        (PREFIX + "a21oi_2", "B1", (("A1", 1), ("A2", 0)))}


def state_rows(*errors):
    return [{"delay_pct": 1.0, "slew_pct": 1.0, "state_error_pct": value, "state_net": f"n{index}"}
            for index, value in enumerate(errors)]


def test_a_state_just_past_two_percent_misses():
    figures, missed = build.judged("edges", state_rows(0.5, 2.01))
    assert missed and figures["state_error_pct"] == 2.01 and figures["worst_state_point"]["state_net"] == "n1"


def test_a_state_just_inside_two_percent_passes():
    assert not build.judged("edges", state_rows(1.99, 0.5))[1]


def test_the_worst_state_is_picked_in_either_order():
    assert build.judged("edges", state_rows(3.0, 1.0))[0]["worst_state_point"]["state_net"] == "n0"
    assert build.judged("edges", state_rows(1.0, 3.0))[0]["worst_state_point"]["state_net"] == "n1"


def test_a_model_without_states_is_judged_on_delay_and_slew_alone():
    rows = [{"delay_pct": 4.9, "slew_pct": 1.0}]
    figures, missed = build.judged("edges", rows)
    assert not missed and "state_error_pct" not in figures


def test_no_played_point_fails():
    with pytest.raises(PlaybackError, match="no point was played"):
        build.judged("edges", [])
