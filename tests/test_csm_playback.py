from types import SimpleNamespace

import numpy as np
import pytest

from etacurve.csm import playback, supplies
from etacurve.csm.playback import PlaybackError, Point, state_errors
from etacurve.csm.supplies import SupplyError
from etacurve.measure import MeasureError

PS = 1e-12
NS = 1e-9
VDD = 1.8
TIME = np.linspace(0.0, 1.0, 1001) * NS
START = 0.05 * NS
# The seven input transitions of inv_1 in the sky130 hd Liberty.
TRANSITIONS = np.array([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]) * NS


def point(slew=100 * PS, input_rising=True):
    return Point("a_none", "A", input_rising, "ramp", slew, 5e-15)


def edge(delay, transition=50 * PS):
    return {"delay": delay, "transition": transition}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_greatest_whichever_comes_first(order):
    rows = [{"delay_pct": 4.9, "slew_pct": 3.2, "case": "first"}, {"delay_pct": 5.1, "slew_pct": 1.0, "case": "second"}]
    ordered = [rows[index] for index in order]

    assert playback.worst(ordered, "delay_pct")["case"] == "second"
    assert playback.worst(ordered, "slew_pct")["case"] == "first"


def test_worst_of_no_rows_raises():
    with pytest.raises(PlaybackError, match="no point was played"):
        playback.worst(iter([]), "delay_pct")


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("miss, pct", [(1.9 * PS, 4.75), (2.1 * PS, 5.25)])
def test_delay_near_zero_is_held_to_the_floor(sign, miss, pct):
    # a cell delay of 1 ps, however long the input: 2 ps is allowed
    figures = playback.error(edge(sign * PS), edge(sign * PS + miss))

    assert figures["delay_pct"] == pytest.approx(pct)


def test_crossing_case_by_hand():
    # inv_1 at -40 C and 0.425 V: cell +37.11 us, model -76.15 us at the crossing of a 41.72 ms ramp;
    # 5 % of the cell's delay allows 1.856 us, so 113.26 us is 305 % on the bound's scale
    figures = playback.error(edge(37.11e-6), edge(-76.15e-6))

    assert figures["delay_pct"] == pytest.approx(5 * 113.26 / 1.8555, rel=1e-4)


def played(case, delay_pct, slew_pct):
    return {"case": case, "delay_pct": delay_pct, "slew_pct": slew_pct}


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_case_counts_in_the_worst_delay_and_is_given_again(order):
    rows = [played("drawn", 2.0, 1.0), played("crossing", 305.0, 4.0), played("drawn", 3.0, 0.5),
            played("crossing", 8.0, 1.0)][::order]

    figures = playback.summary(rows)

    assert figures["delay_error_pct"] == 305.0
    assert figures["crossing_delay_error_pct"] == 305.0
    assert figures["slew_error_pct"] == 4.0
    assert (figures["points"], figures["crossing_points"]) == (4, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_drawn_delay_worse_than_the_crossing_case_is_the_worst(order):
    rows = [played("drawn", 5.01, 1.0), played("crossing", 4.99, 1.0)][::order]

    figures = playback.summary(rows)

    assert (figures["delay_error_pct"], figures["crossing_delay_error_pct"]) == (5.01, 4.99)


def test_rows_without_a_crossing_case_have_no_crossing_figure():
    figures = playback.summary([played("drawn", 2.0, 1.0)])

    assert "crossing_delay_error_pct" not in figures and figures["crossing_points"] == 0


@pytest.mark.parametrize("cell_delay, miss, pct", [
    (40 * PS, 1.9 * PS, 4.75), (40 * PS, 2.1 * PS, 5.25), (20 * PS, 1.9 * PS, 4.75), (20 * PS, 2.1 * PS, 5.25)])
def test_two_picosecond_floor(cell_delay, miss, pct):
    cell = edge(cell_delay, transition=cell_delay)
    model = edge(cell_delay + miss, transition=cell_delay - miss)

    figures = playback.error(cell, model)

    assert figures["delay_pct"] == pytest.approx(pct)
    assert figures["slew_pct"] == pytest.approx(pct)


def test_plain_relative_error_above_the_floor():
    figures = playback.error(edge(100 * PS, 80 * PS), edge(97 * PS, 84 * PS))

    assert figures["delay_pct"] == pytest.approx(3.0)
    assert figures["delay_error_pct"] == pytest.approx(-3.0)
    assert figures["slew_pct"] == pytest.approx(5.0)


def ramp(start, top):
    """A rise of one supply per 100 ps from start that stops at top, as a share of the supply."""
    return VDD * np.clip((TIME - start) / (0.1 * NS), 0.0, top)


def output(rising, reach):
    """An output that runs from its rail to reach, a share of the supply, from 0.2 ns."""
    return ramp(0.2 * NS, reach) if rising else VDD - ramp(0.2 * NS, 1 - reach)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("share", [0.2, 0.5, 0.8])
@pytest.mark.parametrize("beyond, passed", [(1e-6, True), (-1e-6, False)])
def test_threshold_is_passed_by_a_tenth_of_the_supply(rising, share, beyond, passed):
    reach = share + 0.1 + beyond if rising else share - 0.1 - beyond

    assert playback.passes(output(rising, reach), VDD, share, rising) is passed


@pytest.mark.parametrize("output_rising, reach", [(True, 0.9 + 1e-6), (False, 0.1 - 1e-6)])
def test_full_output_edge_is_measured(thresholds, output_rising, reach):
    input_rising = not output_rising
    vin = ramp(0.1 * NS, 1.0) if input_rising else VDD - ramp(0.1 * NS, 1.0)

    measured = playback.output_edge(TIME, vin, output(output_rising, reach), VDD, point(input_rising=input_rising),
                                    output_rising, thresholds, START)

    # input at 50 % at 0.15 ns, output at 50 % at 0.25 ns, 20 % and 80 % 60 ps apart
    assert measured["delay"] == pytest.approx(0.1 * NS, rel=1e-6)
    assert measured["transition"] == pytest.approx(0.06 * NS, rel=1e-6)


@pytest.mark.parametrize("output_rising, reach, short", [(True, 0.9 - 1e-6, "upper"), (False, 0.1 + 1e-6, "lower")])
def test_partial_output_pulse_raises(thresholds, output_rising, reach, short):
    vin = ramp(0.1 * NS, 1.0) if not output_rising else VDD - ramp(0.1 * NS, 1.0)

    with pytest.raises(MeasureError, match=f"its {short} threshold"):
        playback.output_edge(TIME, vin, output(output_rising, reach), VDD, point(input_rising=not output_rising),
                             output_rising, thresholds, START)


def test_draws_lie_inside_the_range_and_off_the_grid():
    values = np.array(playback.draw(np.random.default_rng(11), TRANSITIONS[0], TRANSITIONS[-1], TRANSITIONS, 200))

    assert values.size == 200
    assert np.all((values >= TRANSITIONS[0]) & (values <= TRANSITIONS[-1]))
    assert np.all(np.abs(values[:, np.newaxis] / TRANSITIONS - 1) > 0.01)


def test_same_seed_gives_the_same_draws():
    first = playback.draw(np.random.default_rng(11), TRANSITIONS[0], TRANSITIONS[-1], TRANSITIONS, 6)
    second = playback.draw(np.random.default_rng(11), TRANSITIONS[0], TRANSITIONS[-1], TRANSITIONS, 6)

    assert first == second


# Between two grid points a ratio r apart, a value 1 % from both needs r above 1.01 squared.
@pytest.mark.parametrize("ratio, room", [(1.025, True), (1.02, False)])
def test_draw_needs_room_between_grid_points(ratio, room):
    grid = [1.0, ratio]
    rng = np.random.default_rng(3)

    if room:
        assert all(1.01 < value < ratio / 1.01 for value in playback.draw(rng, 1.0, ratio, grid, 6))
    else:
        with pytest.raises(PlaybackError, match="cannot draw"):
            playback.draw(rng, 1.0, ratio, grid, 6)


def test_dense_grid_leaves_no_room():
    grid = np.geomspace(TRANSITIONS[0], 2 * TRANSITIONS[0], 50)

    with pytest.raises(PlaybackError, match="cannot draw"):
        playback.draw(np.random.default_rng(3), grid[0], grid[-1], grid, 1)


@pytest.mark.parametrize("floor_mv, opening", [(250, (250, 270, 290)), (300, (300, 310, 330)), (390, (390, 400, 450)),
                                                (400, (400, 450, 500))])
def test_fitted_supplies_start_at_the_floor(floor_mv, opening):
    fitted = supplies.fitted(floor_mv)

    assert fitted[:3] == opening
    assert fitted[-1] == 1800


def test_fitted_supplies_from_the_nominal_floor():
    assert supplies.fitted(1800) == (1800,)


@pytest.mark.parametrize("floor_mv", [0, 1801])
def test_floor_outside_the_supplies_is_refused(floor_mv):
    with pytest.raises(SupplyError, match="outside"):
        supplies.fitted(floor_mv)


def test_middles_above_the_lowest_floor():
    expected = list(range(260, 381, 20)) + [395] + list(range(425, 1776, 50))

    assert supplies.middles(250) == expected


@pytest.mark.parametrize("played_mv, needed", [(875, (850, 900)), (395, (390, 400)), (305, (300, 310)),
                                               (900, (850, 900)), (300, (300, 310)), (1800, (1750, 1800))])
def test_around_a_played_supply(played_mv, needed):
    assert supplies.around(played_mv, 300) == needed


@pytest.mark.parametrize("played_mv", [299, 1801, 250])
def test_around_outside_the_fitted_range_raises(played_mv):
    with pytest.raises(SupplyError, match="outside the fitted range"):
        supplies.around(played_mv, 300)


@pytest.mark.parametrize("mv, spelled", [(300, "0v30"), (875, "0v875"), (1800, "1v80"), (395, "0v395"),
                                         (250, "0v25")])
def test_supply_names(mv, spelled):
    assert supplies.name(mv) == spelled


def test_supply_list_in_volts():
    assert supplies.millivolts_list("0.3, 0.875,1.8") == (300, 875, 1800)


@pytest.mark.parametrize("text", ["0.3001", "-1", "0", "0.3,,0.9", "0v30", "nan"])
def test_supply_list_refuses_what_is_not_whole_positive_millivolts(text):
    with pytest.raises(SupplyError):
        supplies.millivolts_list(text)


def test_supply_list_refuses_an_infinite_supply():
    with pytest.raises(SupplyError):
        supplies.millivolts_list("inf")


class Waveforms:
    """A stand-in for the simulator that hands back fixed vectors by name."""

    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        return self.vectors[name]


@pytest.mark.parametrize("input_slew, expected_delay", [(1.0 * NS, 0.1 * NS), (0.1 * NS, 0.05 * NS)])
def test_step_of_a_short_delay_follows_the_input_transition(thresholds, input_slew, expected_delay):
    # input at 50 % at 0.15 ns, output at 50 % at 0.20 ns: a delay of 50 ps, which under a 1 ns input
    # transition is stepped no finer than a delay of a tenth of that transition
    vin = VDD - ramp(0.1 * NS, 1.0)
    vout = np.clip((TIME - 0.17 * NS) / (0.06 * NS), 0.0, 1.0) * VDD
    slow = Point("a_none", "A", False, "ramp", input_slew, 5e-15)
    nodes = {"input": "in", "cell": "cell", "model": "model"}
    measurement = playback.Measurement(slow, nodes, VDD, True, thresholds, START, TIME[-1])

    values = measurement(Waveforms({"time": TIME, "in": vin, "cell": vout, "model": vout}))

    assert values["cell_delay"] == pytest.approx(0.05 * NS, rel=1e-6)
    assert values["delay"] == pytest.approx(expected_delay, rel=1e-6)


def test_source_alters_hold_ramp_and_refuse_an_unknown_shape():
    assert playback.source_alters("a", 0.3)[0] == "alter @v_a[pwl] = [ 0 0.3 1e+06 0.3 ]"
    assert playback.source_alters("a", ("ramp", 0.0, 0.3, 1e-9, 2e-9))[0] == \
        "alter @v_a[pwl] = [ 0 0 1e-09 0 3e-09 0.3 1e+06 0.3 ]"
    with pytest.raises(PlaybackError, match="unknown stimulus shape 'step'"):
        playback.source_alters("a", ("step", 0.0, 0.3, 1e-9, 2e-9))


def test_state_errors_take_the_largest_difference_over_the_run():
    waveforms = Waveforms({name: np.array(values) for name, values in {
        "x_cell.a": [0.0, 0.10, 0.30], "x_m.state_a": [0.0, 0.105, 0.30],
        "x_cell.b": [0.2, 0.2, 0.2], "x_m.state_b": [0.2, 0.17, 0.2]}.items()})
    errors = state_errors(waveforms, (("a", "x_cell.a", "x_m.state_a"), ("b", "x_cell.b", "x_m.state_b")),
                                   0.3)
    assert errors == pytest.approx({"a": 0.005 / 0.3, "b": 0.03 / 0.3})


def test_a_missing_or_broken_state_waveform_fails():
    with pytest.raises(KeyError):
        state_errors(Waveforms({"x_cell.a": np.array([0.0])}), (("a", "x_cell.a", "x_m.state_a"),), 0.3)
    with pytest.raises(PlaybackError, match="no finite waveform of a"):
        state_errors(Waveforms({"x_cell.a": np.array([0.0, np.nan]), "x_m.state_a": np.array([0.0, 0.0])}),
                              (("a", "x_cell.a", "x_m.state_a"),), 0.3)


def test_a_played_row_keeps_the_worst_state_in_either_order():
    point = Point("a", "A", True, "ramp", 1e-9, 1e-15)
    edges = {"output_rising": False, "cell": {"delay": 1e-9, "transition": 1e-9},
             "model": {"delay": 1e-9, "transition": 1e-9}}
    for states, net in (({"n1": 0.03, "n2": 0.01}, "n1"), ({"n1": 0.01, "n2": 0.03}, "n2")):
        row = playback.played_row(point, {**edges, "states": states})
        assert row["state_net"] == net and row["state_error_pct"] == pytest.approx(3.0)
    assert "state_error_pct" not in playback.played_row(point, edges)


def test_rows_with_and_without_states_share_one_file(tmp_path):
    rows = [{"model": "a", "delay_pct": 1.0}, {"model": "b", "delay_pct": 2.0, "state_error_pct": 0.5}]
    playback.write_csv(rows, tmp_path / "rows.csv")
    lines = (tmp_path / "rows.csv").read_text().splitlines()
    assert lines == ["model,delay_pct,state_error_pct", "a,1.0,", "b,2.0,0.5"]



class CellSearch:
    """A playback that records each zero-crossing search."""

    cell = "sky130_fd_sc_hd__inv_1"
    models = {"a_none": SimpleNamespace(related_pin="A")}

    def __init__(self):
        self.searched = []

    def zero_crossing(self, key, related_pin, input_rising, load, ranges):
        self.searched.append((key, input_rising))
        return 3.3e-9 if input_rising else None


def test_the_crossing_case_plays_where_the_search_found_it():
    ranges = {"a_none": playback.Ranges(transitions=(1e-9, 2e-9, 4e-9, 8e-9), loads=(1e-15, 2e-15, 4e-15, 8e-15))}
    search = CellSearch()

    points = playback.points_for(search, ranges, 25, 300)

    crossing = [point for point in points if point.case == "crossing"]
    assert [(point.input_rising, point.slew, point.load) for point in crossing] == [(True, 3.3e-9, 1e-15)]
    assert search.searched == [("a_none", True), ("a_none", False)]
    assert len(points) == 4 * playback.DRAWS + 1


def test_the_zero_crossing_is_searched_on_the_cell_deck_alone():
    # the cell's delay falls through zero at an input transition of 2 ns
    item = object.__new__(playback.Playback)
    decks = []

    def run(point, kind, side=None, states=False):
        decks.append(kind)
        return {"cell_delay": 2e-9 - point.slew}

    item.run = run
    ranges = playback.Ranges(transitions=(1e-9, 8e-9), loads=(1e-15, 8e-15))

    found = item.zero_crossing("a_none", "A", True, 1e-15, ranges)

    assert found == pytest.approx(2e-9, rel=0.1)
    assert decks == ["cell"] * (2 + playback.CROSSING_STEPS)
