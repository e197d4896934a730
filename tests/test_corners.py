import pytest

from etacurve.corners import Corner, CornerError, grid, millivolts, round_significant, slew_scale


@pytest.mark.parametrize("name, process, temperature, vdd_mv", [
    ("tt_025C_1v80", "tt", 25, 1800),
    ("tt_n40C_0v25", "tt", -40, 250),
    ("tt_125C_0v40", "tt", 125, 400),
])
def test_corner_names_round_trip(name, process, temperature, vdd_mv):
    corner = Corner.parse(name)

    assert (corner.process, corner.temperature, corner.vdd_mv) == (process, temperature, vdd_mv)
    assert corner.name == name
    assert Corner(process, temperature, vdd_mv).name == name


@pytest.mark.parametrize("name", ["tt_25C_1v80", "tt_025C_1v8", "xx_025C_1v80", "tt_n00C_1v80", "tt_025c_1v80", ""])
def test_corner_parse_rejects_other_spellings(name):
    with pytest.raises(CornerError):
        Corner.parse(name)


@pytest.mark.parametrize("text, expected", [("0.25", 250), ("1.8", 1800), (0.3, 300), ("1.80", 1800)])
def test_millivolts(text, expected):
    assert millivolts(text) == expected


@pytest.mark.parametrize("text", ["0.2555", "-0.3", "0", "abc", "", "nan"])
def test_millivolts_rejects(text):
    with pytest.raises(CornerError):
        millivolts(text)


def test_grid_has_51_corners():
    corners = grid(1800)
    supplies = sorted({corner.vdd_mv for corner in corners})

    assert len(corners) == 51
    assert len({corner.name for corner in corners}) == 51
    assert supplies == list(range(250, 401, 10)) + [1800]
    assert {corner.temperature for corner in corners} == {-40, 25, 125}


@pytest.mark.parametrize("corner, nominal, expected", [
    (3.14159e-6, 1e-12, 3.14e6),
    (1.0, 3.0, 0.333),
    (2.0, 2.0, 1.0),
    (9.996, 1.0, 10.0),
])
def test_slew_scale_keeps_three_significant_digits(corner, nominal, expected):
    assert slew_scale(corner, nominal) == expected


@pytest.mark.parametrize("corner, nominal", [(0.0, 1e-10), (1e-10, 0.0), (-1e-10, 1e-10)])
def test_slew_scale_rejects_non_positive_transitions(corner, nominal):
    with pytest.raises(CornerError):
        slew_scale(corner, nominal)


def test_round_significant_rejects_non_positive():
    with pytest.raises(CornerError):
        round_significant(-1.0)


def test_supply_off_the_10_mv_steps_has_no_name():
    with pytest.raises(CornerError, match="255 mV"):
        Corner("tt", 25, 255)
