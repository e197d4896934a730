import math

import numpy as np
import pytest
from liberty.parser import parse_liberty

from etacurve import liberty
from etacurve.corners import Corner
from etacurve.liberty import LibertyError

CORNER = Corner.parse("tt_025C_0v30")
SCALE = 1000.0
SHARE = 0.6
INVERTER = "sky130_fd_sc_hd__inv_1"
NOR3 = "sky130_fd_sc_hd__nor3_1"
XNOR2 = "sky130_fd_sc_hd__xnor2_1"
TRANSITIONS = [10.0, 23.0506, 53.1329, 122.474, 282.311, 650.743, 1500.0]
LOADS = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284]
GROUND = {"VSS", "VGND", "VNB"}


def unquoted(value):
    return str(value).strip('"')


def pin(library, name):
    return next(pin for pin in library.get_groups("cell")[0].get_groups("pin") if unquoted(pin.args[0]) == name)


def tables(transitions, offset=0.0):
    """Four tables whose entries all differ, so that an exchanged table shows."""
    base = np.add.outer(np.arange(len(transitions)) * 10.0, np.arange(len(LOADS)))
    return {name: (base + 1000.0 * (number + 1) + offset).tolist()
            for number, name in enumerate(liberty.TABLES)}


def arc(related_pin, timing_sense, transitions=TRANSITIONS, offset=0.0):
    return {
        "related_pin": related_pin, "output": "Y", "timing_sense": timing_sense, "timing_type": "combinational",
        "when": None, "template": "del_1_7_7", "index_1": list(transitions), "index_2": list(LOADS),
        "tables": tables(transitions, offset),
    }


def inverter(transitions=TRANSITIONS):
    return {"cell": INVERTER, "arcs": [arc("A", "negative_unate", transitions)],
            "pin_capacitance": {"A": {"rise": 0.0024, "fall": 0.0022}}}


def write(kit_structure, measured, left_out=None):
    """The Liberty text, after checking that every measured cell was written."""
    header, cells = kit_structure
    text, unwritten = liberty.write(header, cells, CORNER, SCALE, "sky130_fd_sc_hd", SHARE, measured, left_out or {})
    assert unwritten == {}
    return text


@pytest.fixture(scope="module")
def written(kit_structure):
    text = write(kit_structure, [inverter()], {NOR3: "fails the functional screen: Y at A=0 B=0 C=0 is 41.0% of "
                                                     "the rail, expected 1"})
    return text, parse_liberty(text)


def test_library_is_named_for_the_corner(written):
    _, library = written

    assert unquoted(library.args[0]) == "etacurve__sky130_fd_sc_hd__tt_025C_0v30"
    assert unquoted(library["default_operating_conditions"]) == "tt_025C_0v30"
    conditions = library.get_groups("operating_conditions")
    assert [unquoted(group.args[0]) for group in conditions] == ["tt_025C_0v30"]
    assert float(conditions[0]["voltage"]) == 0.3
    assert float(conditions[0]["temperature"]) == 25.0


def test_nominal_conditions_follow_the_corner(written):
    _, library = written

    assert float(library["nom_voltage"]) == 0.3
    assert float(library["nom_temperature"]) == 25.0


def test_voltage_maps_follow_the_corner(written):
    _, library = written
    supplies = {unquoted(name): float(volts) for name, volts in library.get_attributes("voltage_map")}

    assert {"VGND", "VPWR", "VPB"} <= supplies.keys()
    for name, volts in supplies.items():
        assert volts == (0.0 if name in GROUND else 0.3), name


def test_default_max_transition_is_scaled(written, kit_structure):
    header, _ = kit_structure
    _, library = written

    assert float(library["default_max_transition"]) == pytest.approx(header.number("default_max_transition") * SCALE)


def test_driver_waveform_is_scaled(written, kit_structure):
    header, _ = kit_structure
    _, library = written
    kit_waveform = header.group.get_groups("normalized_driver_waveform")[0]
    waveform = library.get_groups("normalized_driver_waveform")[0]
    transitions = waveform.get_array("index_1").ravel()
    voltages = waveform.get_array("index_2").ravel()

    assert transitions == pytest.approx(kit_waveform.get_array("index_1").ravel() * SCALE, rel=1e-5)
    assert waveform.get_array("values") == pytest.approx(np.outer(transitions, voltages) / 0.6, rel=1e-5)


def test_tables_keep_their_edges(written):
    _, library = written
    timing = pin(library, "Y").get_groups("timing")[0]
    expected = tables(TRANSITIONS)

    assert unquoted(timing["related_pin"]) == "A"
    for name in liberty.TABLES:
        table = timing.get_groups(name)[0]
        assert unquoted(table.args[0]) == "del_1_7_7"
        assert table.get_array("values") == pytest.approx(np.array(expected[name]), rel=1e-6), name
        assert table.get_array("index_1").ravel() == pytest.approx(TRANSITIONS, rel=1e-6)


def test_input_pin_capacitance(written):
    _, library = written
    related = pin(library, "A")

    assert float(related["rise_capacitance"]) == pytest.approx(0.0024)
    assert float(related["fall_capacitance"]) == pytest.approx(0.0022)
    assert float(related["capacitance"]) == pytest.approx(0.0023)


def test_left_out_comment_names_the_cell(written):
    text, library = written

    assert f"{NOR3}: fails the functional screen" in text
    assert [unquoted(cell.args[0]) for cell in library.get_groups("cell")] == [INVERTER]


def test_table_with_nan_raises():
    values = np.ones((len(TRANSITIONS), len(LOADS)))
    values[2, 3] = math.nan

    with pytest.raises(LibertyError, match="cell_fall"):
        liberty.table("cell_fall", "del_1_7_7", TRANSITIONS, LOADS, values)


def test_cell_with_a_nan_table_is_left_out(kit_structure):
    header, cells = kit_structure
    measured = inverter()
    measured["arcs"][0]["tables"]["cell_fall"][2][3] = math.nan

    text, unwritten = liberty.write(header, cells, CORNER, SCALE, "sky130_fd_sc_hd", SHARE, [measured], {})

    assert "cell_fall" in unwritten[INVERTER]
    assert f"{INVERTER}: not written" in text
    assert parse_liberty(text).get_groups("cell") == []


def test_grown_grid_gets_a_template_of_its_size(kit_structure):
    grown = sorted(TRANSITIONS + [466.5])
    library = parse_liberty(write(kit_structure, [inverter(grown)]))
    templates = {unquoted(group.args[0]): group for group in library.get_groups("lu_table_template")}
    timing = pin(library, "Y").get_groups("timing")[0]

    assert templates["del_1_8_7"].get_array("index_1").size == 8
    assert unquoted(timing.get_groups("cell_rise")[0].args[0]) == "del_1_8_7"


def test_arcs_of_both_senses_on_one_pin_are_written(kit_structure):
    senses = [("A", "negative_unate"), ("A", "positive_unate"), ("B", "negative_unate"), ("B", "positive_unate")]
    measured = {
        "cell": XNOR2,
        "arcs": [arc(related, sense, offset=100.0 * number) for number, (related, sense) in enumerate(senses)],
        "pin_capacitance": {"A": {"rise": 0.0045, "fall": 0.0044}, "B": {"rise": 0.0043, "fall": 0.0042}},
    }

    library = parse_liberty(write(kit_structure, [measured]))

    first_delays = {(unquoted(timing["related_pin"]), unquoted(timing["timing_sense"])):
                    float(timing.get_groups("cell_rise")[0].get_array("values")[0, 0])
                    for timing in pin(library, "Y").get_groups("timing")}
    assert first_delays == {key: 1000.0 + 100.0 * number for number, key in enumerate(senses)}


def test_measured_arc_without_a_timing_group_leaves_the_cell_out(kit_structure):
    header, cells = kit_structure
    measured = inverter()
    measured["arcs"].append(arc("A", "positive_unate"))

    text, unwritten = liberty.write(header, cells, CORNER, SCALE, "sky130_fd_sc_hd", SHARE, [measured], {})

    assert INVERTER in unwritten and "2 measured arcs but 1 timing groups" in unwritten[INVERTER]
    assert f'cell ("{INVERTER}")' not in text


def nor3(offset=0.0):
    return {"cell": NOR3, "arcs": [arc(pin, "negative_unate", offset=offset + 100.0 * number)
                                   for number, pin in enumerate("ABC")],
            "pin_capacitance": {pin: {"rise": 0.002, "fall": 0.002} for pin in "ABC"}}


def test_withheld_arc_is_left_out_and_named(kit_structure):
    header, cells = kit_structure
    withheld = {NOR3: {("A", "Y"): "tool: a reason"}}

    text, unwritten = liberty.write(header, cells, CORNER, SCALE, "sky130_fd_sc_hd", SHARE, [nor3()], {}, withheld)

    assert unwritten == {}
    assert f"{NOR3} A to Y: tool: a reason" in text
    related = [unquoted(timing["related_pin"]) for timing in pin(parse_liberty(text), "Y").get_groups("timing")]
    assert related == ["B", "C"]


def test_withheld_arc_the_cell_lacks_leaves_the_cell_unwritten(kit_structure):
    header, cells = kit_structure

    _, unwritten = liberty.write(header, cells, CORNER, SCALE, "sky130_fd_sc_hd", SHARE, [nor3()], {},
                                 {NOR3: {("D", "Y"): "a reason"}})

    assert "no arc from D to Y to withhold" in unwritten[NOR3]
