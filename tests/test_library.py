import pytest

from etacurve import library, nldm
from etacurve.config import ConfigError
from etacurve.corners import Corner
from etacurve.library import by_configuration, expected_cost, left_out_reason


def screen(share):
    """A nor3_1 screen in which Y at A=B=C=0 reaches the given share of the rail."""
    passed = share >= 0.9
    return {"passed": passed, "states": [
        {"inputs": {"A": 0, "B": 0, "C": 0},
         "outputs": {"Y": {"expected": 1, "volts": share * 0.25, "share": share, "passed": passed}}},
        {"inputs": {"A": 1, "B": 0, "C": 0},
         "outputs": {"Y": {"expected": 0, "volts": 0.001, "share": 0.004, "passed": True}}},
    ]}


def result(share=0.99, failures=()):
    return {"cell": "sky130_fd_sc_hd__nor3_1", "corner": "tt_125C_0v25", "screen": screen(share),
            "failures": list(failures), "arcs": [], "pin_capacitance": {}}


def test_passing_result_goes_in():
    assert left_out_reason(result()) is None


def test_failed_screen_gives_the_measured_share():
    reason = left_out_reason(result(share=0.4567))

    assert "functional screen" in reason
    assert "Y at A=0 B=0 C=0" in reason
    assert "45.7%" in reason


def test_one_failed_arc_leaves_the_cell_out_and_names_the_arc():
    failure = {"arc": "B->Y", "reason": "did not settle after 10 doublings"}

    reason = left_out_reason(result(failures=[failure]))

    assert reason is not None
    assert "B->Y: did not settle after 10 doublings" in reason


def test_exception_gives_a_reason():
    reason = left_out_reason(nldm.CharacterisationError("no slew at the nominal corner"))

    assert "no slew at the nominal corner" in reason


CONFIGS = ["signoff/etacurve.toml", "signoff/etacurve-hot-cold.toml"]


def test_corners_and_cells_go_to_the_configuration_that_holds_them(repository, monkeypatch):
    monkeypatch.chdir(repository)

    assert by_configuration(CONFIGS, None, None) == [(CONFIGS[0], None, None), (CONFIGS[1], None, None)]
    assert by_configuration(CONFIGS, "tt_n40C_0v40,tt_025C_0v30", None) == [
        (CONFIGS[0], "tt_025C_0v30", None), (CONFIGS[1], "tt_n40C_0v40", None)]
    # a21oi_2 stands only in the first configuration
    assert by_configuration(CONFIGS, None, "sky130_fd_sc_hd__a21oi_2") == [
        (CONFIGS[0], None, "sky130_fd_sc_hd__a21oi_2")]
    assert by_configuration(CONFIGS, "tt_125C_0v25", "sky130_fd_sc_hd__inv_1") == [
        (CONFIGS[1], "tt_125C_0v25", "sky130_fd_sc_hd__inv_1")]


@pytest.mark.parametrize("corners, cells, message", [
    ("tt_025C_0v35", None, "corner tt_025C_0v35"),
    (None, "sky130_fd_sc_hd__nand2_1", "cell sky130_fd_sc_hd__nand2_1"),
])
def test_corner_or_cell_that_no_configuration_holds_is_refused(repository, monkeypatch, corners, cells, message):
    monkeypatch.chdir(repository)

    with pytest.raises(ConfigError, match=message):
        by_configuration(CONFIGS, corners, cells)


def test_withheld_arcs_by_corner_and_cell(tmp_path):
    path = tmp_path / "withheld.toml"
    path.write_text('[[arc]]\ncell = "sky130_fd_sc_hd__nor3_1"\ncorner = "tt_n40C_0v40"\nrelated_pin = "A"\n'
                    'output = "Y"\nreason = "tool: a reason"\n')

    assert library.load_withheld(path) == {"tt_n40C_0v40": {"sky130_fd_sc_hd__nor3_1": {("A", "Y"): "tool: a reason"}}}


@pytest.mark.parametrize("text", ['[[arc]]\ncell = "x"\n', '[[arc]\n', '[[arc]]\ncell = "x"\ncorner = "y"\n'
                                  'related_pin = "A"\noutput = "Y"\nreason = ""\n'])
def test_garbled_withheld_file_fails(tmp_path, text):
    path = tmp_path / "withheld.toml"
    path.write_text(text)

    with pytest.raises(library.WithheldError):
        library.load_withheld(path)


def test_missing_withheld_file_fails(tmp_path):
    with pytest.raises(library.WithheldError):
        library.load_withheld(tmp_path / "absent.toml")


def test_committed_withheld_file_reads():
    assert library.load_withheld()


class Transistors:
    def devices(self, cell):
        return ["x"] * {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__nor3_1": 6}[cell]


@pytest.mark.parametrize("first", [0, 1])
def test_the_unit_with_more_transistors_and_points_ranks_first(first):
    corner = Corner.parse("tt_n40C_0v40")
    small = nldm.Unit(None, corner, "sky130_fd_sc_hd__inv_1", extra_transitions=(1.0, 2.0), extra_loads=(1.0,))
    large = nldm.Unit(None, corner, "sky130_fd_sc_hd__nor3_1", extra_transitions=(1.0, 2.0), extra_loads=(1.0,))
    units = [small, large] if first == 0 else [large, small]

    ranked = sorted(units, key=lambda unit: -expected_cost(Transistors(), unit))

    assert ranked == [large, small]
    assert expected_cost(Transistors(), large) == 6 * 3 * 2
