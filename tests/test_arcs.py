import pytest
from liberty.boolean_functions import parse_boolean_function

from etacurve.arcs import ArcError, cell_arcs, side_states, slowest

NOR3 = parse_boolean_function("(!A&!B&!C)")
A21OI = parse_boolean_function("(!((A1&A2) | B1))")
XNOR2 = parse_boolean_function("(!(A^B))")


def levels(states):
    return {(state.levels, state.positive) for state in states}


@pytest.mark.parametrize("candidates", [
    [(2.0e-11, "B=0"), (3.5e-11, "B=1")],
    [(3.5e-11, "B=1"), (2.0e-11, "B=0")],
])
def test_slowest_takes_the_greatest_delay(candidates):
    assert slowest(candidates) == (3.5e-11, "B=1")


def test_slowest_of_nothing_raises():
    with pytest.raises(ArcError):
        slowest([])


def test_nor3_is_sensitised_with_the_other_inputs_low():
    states = side_states(NOR3, "A", ["B", "C"], "negative_unate")

    assert levels(states) == {((("B", 0), ("C", 0)), False)}


def test_a21oi_b1_has_three_side_states():
    states = side_states(A21OI, "B1", ["A1", "A2"], "negative_unate")

    assert levels(states) == {
        ((("A1", 0), ("A2", 0)), False),
        ((("A1", 0), ("A2", 1)), False),
        ((("A1", 1), ("A2", 0)), False),
    }


def test_a21oi_a1_needs_a2_high_and_b1_low():
    states = side_states(A21OI, "A1", ["A2", "B1"], "negative_unate")

    assert levels(states) == {((("A2", 1), ("B1", 0)), False)}


def test_xnor_non_unate_gives_both_senses():
    states = side_states(XNOR2, "A", ["B"], "non_unate")

    assert levels(states) == {((("B", 0),), False), ((("B", 1),), True)}


@pytest.mark.parametrize("sense, expected", [
    ("positive_unate", {((("B", 1),), True)}),
    ("negative_unate", {((("B", 0),), False)}),
])
def test_xnor_unate_sense_keeps_one_state(sense, expected):
    assert levels(side_states(XNOR2, "A", ["B"], sense)) == expected


def test_when_condition_restricts_the_states():
    states = side_states(XNOR2, "A", ["B"], "non_unate", when=parse_boolean_function("B"))

    assert levels(states) == {((("B", 1),), True)}


def test_sense_that_no_state_satisfies_raises():
    with pytest.raises(ArcError, match="positive_unate"):
        side_states(NOR3, "A", ["B", "C"], "positive_unate")


def test_when_condition_against_the_sense_raises():
    with pytest.raises(ArcError):
        side_states(XNOR2, "A", ["B"], "negative_unate", when=parse_boolean_function("B"))


def test_kit_inverter_has_one_arc_on_the_kit_grid(kit_structure):
    _, cells = kit_structure
    arcs = cell_arcs("sky130_fd_sc_hd__inv_1", cells["sky130_fd_sc_hd__inv_1"])

    assert [(arc.related_pin, arc.output, arc.timing_sense, arc.template) for arc in arcs] == [
        ("A", "Y", "negative_unate", "del_1_7_7")]
    assert arcs[0].transition_index[0] == pytest.approx(0.01)
    assert arcs[0].load_index[3] == pytest.approx(0.0095206, rel=1e-5)


def test_arc_states_pair_each_output_edge_with_its_input_edge(kit_structure):
    _, cells = kit_structure
    arcs = cell_arcs("sky130_fd_sc_hd__xnor2_1", cells["sky130_fd_sc_hd__xnor2_1"])
    positive = next(arc for arc in arcs if arc.related_pin == "A" and arc.timing_sense == "positive_unate")
    negative = next(arc for arc in arcs if arc.related_pin == "A" and arc.timing_sense == "negative_unate")

    assert [input_rising for _, input_rising in positive.states_for(True)] == [True]
    assert [input_rising for _, input_rising in negative.states_for(True)] == [False]


def test_arc_name_holds_sense_and_condition(kit_structure):
    header, cells = kit_structure
    arc = cell_arcs("sky130_fd_sc_hd__inv_1", cells["sky130_fd_sc_hd__inv_1"])[0]

    assert arc.name == "A->Y negative_unate"
