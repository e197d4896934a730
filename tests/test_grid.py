import pytest

from etacurve import grid
from etacurve.grid import GridError, bilinear, interval, midpoint, shares

TRANSITIONS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0, 80.0]
TABLE = [
    [1.0, 3.0, 7.0, 15.0],
    [2.0, 5.0, 11.0, 23.0],
    [6.0, 13.0, 29.0, 61.0],
]


@pytest.mark.parametrize("transition, load, expected", [
    # first interval of both axes: (3 + 5 + 7 + 11) / 4
    (1.5, 30.0, 6.5),
    # last interval of both axes, u = 0.75 and v = 0.25: 24.5 + 0.25 * (51.5 - 24.5)
    (3.5, 50.0, 31.25),
    # on a grid point
    (2.0, 40.0, 11.0),
    # beyond both axes, u = v = 1.5: 38 + 1.5 * (80 - 38)
    (5.0, 100.0, 101.0),
    # below both axes, u = v = -0.5: 0.5 - 0.5 * (2 - 0.5)
    (0.5, 5.0, -0.25),
])
def test_bilinear_against_hand_values(transition, load, expected):
    assert bilinear(TRANSITIONS, LOADS, TABLE, transition, load) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("index", [[1.0, 1.0, 2.0], [2.0, 1.0], [1.0]])
def test_interval_rejects_an_index_that_does_not_increase(index):
    with pytest.raises(GridError):
        interval(index, 1.5)


def test_interval_clamps_outside_the_grid():
    assert [interval(TRANSITIONS, value) for value in (0.5, 1.0, 2.0, 3.9, 4.0, 9.0)] == [0, 0, 1, 1, 1, 1]


def test_table_shape_must_match_its_index():
    with pytest.raises(GridError, match="shape"):
        bilinear(LOADS, TRANSITIONS, TABLE, 1.5, 30.0)


def test_midpoint_of_the_kit_first_interval():
    assert midpoint([0.01, 0.0230506, 0.0531329], 0) == 0.01653
    assert midpoint([1.0, 1.05], 0) is None


def test_shares_of_the_target_and_of_the_bound():
    # 3.5 % of 1 ns is the target above the 1.4 ps floor, and 5 % the bound
    assert shares(1.035, 1.0, 1e-9) == pytest.approx((1.0, 0.7))
    # the floor governs short values
    assert shares(0.0114, 0.010, 1e-9) == pytest.approx((1.0, 0.7))


def test_shares_of_a_delay_near_zero_are_of_the_floor():
    # a 1 ps run at any input transition: 2 ps is allowed, so 3 ps off is 1.5 times the bound
    assert shares(0.004, 0.001, 1e-9) == pytest.approx((3 / 1.4, 1.5))


def test_load_of_a_garbled_file_raises(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text("[sky130_fd_sc_hd__inv_1.tt_025C_0v30\ntransitions = [0.1\n")

    with pytest.raises(GridError):
        grid.load(path)


def test_load_of_a_negative_load_raises(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text("[sky130_fd_sc_hd__inv_1.tt_025C_0v30]\nloads = [0.1, -0.2]\n")

    with pytest.raises(GridError, match="positive"):
        grid.load(path)


def test_load_of_an_unknown_key_raises(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text("[sky130_fd_sc_hd__inv_1.tt_025C_0v30]\nslews = [0.1]\n")

    with pytest.raises(GridError, match="only"):
        grid.load(path)


def test_load_of_a_missing_file_raises(tmp_path):
    with pytest.raises(GridError):
        grid.load(tmp_path / "grid.toml")


def test_save_then_load_round_trips(tmp_path):
    points = {
        ("sky130_fd_sc_hd__inv_1", "tt_025C_0v30"): grid.Points((0.01653, 0.2024, 1.075), (0.002134,)),
        ("sky130_fd_sc_hd__inv_1", "tt_n40C_0v40"): grid.Points((0.0878,)),
        ("sky130_fd_sc_hd__nor3_1", "tt_n40C_0v40"): grid.Points((), (0.0131,), 'misses "C->Y" by -6.0 %'),
    }
    path = tmp_path / "grid.toml"

    grid.save(points, path)

    assert grid.load(path) == points


def test_refinement_starts_from_the_points_already_added():
    held = {("inv_1", "tt_025C_0v30"): grid.Points((0.4, 0.2), (0.01,), "misses by 9 times the bound"),
            ("inv_1", "tt_025C_1v80"): grid.Points((0.5,), ())}

    start = grid.seeded(held, [("inv_1", "tt_025C_0v30"), ("nor3_1", "tt_025C_0v30")])

    assert start == {("inv_1", "tt_025C_0v30"): grid.Points((0.4, 0.2), (0.01,)),
                     ("nor3_1", "tt_025C_0v30"): grid.Points()}


def test_shipped_grid_file_loads():
    points = grid.load()

    assert points
    for entry in points.values():
        assert entry.transitions == tuple(sorted(entry.transitions))
        assert len(entry.transitions) <= grid.MOST_TRANSITIONS and len(entry.loads) <= grid.MOST_LOADS


def test_probes_cover_both_axes_between_grid_points():
    found = grid.probes(TRANSITIONS, LOADS)
    on_loads = [probe for probe in found if probe.axis == "transition"]
    between_loads = [probe for probe in found if probe.axis == "load"]

    # two transition intervals at four loads
    assert len(on_loads) == 8
    assert {(probe.slew, probe.load) for probe in on_loads} == {(slew, load) for slew in (1.5, 3.0) for load in LOADS}
    # three load intervals, each at two transition middles and at the last transition
    assert {(probe.slew, probe.load) for probe in between_loads} == {
        (slew, load) for slew in (1.5, 3.0, 4.0) for load in (15.0, 30.0, 60.0)}
    last = next(probe for probe in between_loads if probe.slew == 4.0 and probe.load == 60.0)
    assert last.rows == (2,) and last.columns == (2, 3)


def measured(delays):
    return {"index_1": TRANSITIONS, "index_2": LOADS, "tables": {"cell_fall": delays, "fall_transition": TABLE}}


def test_load_axis_miss_adds_the_middle_of_its_load_interval():
    # in the last interval of both axes the lookup gives (23 + 29 + 61) / 4 + ... = bilinear at (3.0, 60.0)
    probe = grid.Probe(3.0, 60.0, (1, 2), (2, 3), "load")
    lookup = bilinear(TRANSITIONS, LOADS, TABLE, 3.0, 60.0)
    assert lookup == pytest.approx((11.0 + 23.0 + 29.0 + 61.0) / 4)

    found = grid.judge(probe, measured(TABLE), "fall", delay=1.1 * lookup, transition=lookup, scale=1.0, time_unit=1e-9)

    assert [entry["table"] for entry in found] == ["cell_fall"]
    assert found[0]["load_split"] == 60.0 and found[0]["transition_split"] is None
    assert found[0]["crosses_zero"] is False
    entry, unanswered = grid.splits(grid.Points(), found)
    assert entry.loads == (60.0,) and entry.transitions == () and not unanswered


def test_lookup_within_the_bound_is_no_miss():
    probe = grid.Probe(3.0, 60.0, (1, 2), (2, 3), "load")
    lookup = bilinear(TRANSITIONS, LOADS, TABLE, 3.0, 60.0)

    assert grid.judge(probe, measured(TABLE), "fall", delay=lookup * 1.03, transition=lookup, scale=1.0, time_unit=1e-9) == []


@pytest.mark.parametrize("rows, sign_row, split", [((0, 1), 0, 1.5), ((1, 2), 2, 3.0)])
def test_interval_where_the_delay_changes_sign_is_split_like_any_other(rows, sign_row, split):
    # the delay turns negative in the first or in the last transition row
    delays = [list(row) for row in TABLE]
    delays[sign_row] = [-value for value in delays[sign_row]]
    probe = grid.Probe(0.5 * (TRANSITIONS[rows[0]] + TRANSITIONS[rows[1]]), 20.0, rows, (1,), "transition")

    found = [{"arc": "A->Y", **entry}
             for entry in grid.judge(probe, measured(delays), "fall", delay=50.0, transition=500.0, scale=1.0, time_unit=1e-9)]

    delay_miss = next(entry for entry in found if entry["table"] == "cell_fall")
    transition_miss = next(entry for entry in found if entry["table"] == "fall_transition")
    assert delay_miss["crosses_zero"] is True and transition_miss["crosses_zero"] is False
    entry, unanswered = grid.splits(grid.Points(), [delay_miss])
    assert entry.transitions == (split,) and unanswered == []
    assert "cell_fall" in grid.left_out_reason([delay_miss])


def miss_at(low, share):
    return {"crosses_zero": False, "share": share, "over": share, "over_bound": True, "allowed": 0.05,
            "transition_split": low + 0.05, "load_split": None, "rows": (0, 1), "columns": (0,),
            "arc": "A->Y", "table": "cell_fall", "axis": "transition", "case": "", "slew": low, "load": 0.01,
            "lookup": 1.0, "simulated": 1.0 + share / 10, "error": share / 10}


@pytest.mark.parametrize("order", [1, -1])
def test_cap_keeps_the_worst_misses(order, monkeypatch):
    monkeypatch.setattr(grid, "MOST_TRANSITIONS", 2)
    misses = [miss_at(0.1, 1.5), miss_at(0.2, 4.0), miss_at(0.3, 2.5)][::order]

    entry, unanswered = grid.splits(grid.Points(), misses)

    assert entry.transitions == (0.25, 0.35)
    assert [found["share"] for found in unanswered] == [1.5]
    assert "cell_fall" in grid.left_out_reason(unanswered)


def test_cap_counts_points_added_in_earlier_rounds(monkeypatch):
    monkeypatch.setattr(grid, "MOST_TRANSITIONS", 2)

    entry, unanswered = grid.splits(grid.Points((0.5, 0.6)), [miss_at(0.1, 3.0)])

    assert entry.transitions == (0.5, 0.6) and len(unanswered) == 1


def test_fixed_case_in_the_last_interval_splits_both_axes():
    case = grid.Case("last", "sky130_fd_sc_hd__inv_1", "tt_n40C_0v40", "A", "Y", "fall", 3.0, 70.0)

    probe = grid.case_probe(case, TRANSITIONS, LOADS)
    found = grid.judge(probe, measured(TABLE), "fall", delay=100.0, transition=100.0, scale=1.0, time_unit=1e-9)

    assert probe.rows == (1, 2) and probe.columns == (2, 3)
    assert found[0]["transition_split"] == 3.0 and found[0]["load_split"] == 60.0


def test_cases_file_of_the_project_loads(cases):
    loaded = grid.load_cases(cases / "between_points.toml")

    assert {case.cell for case in loaded} == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor3_1"}
    assert {case.corner for case in loaded} == {"tt_n40C_0v40", "tt_025C_0v30"}
    assert all(case.edge == "fall" for case in loaded)


@pytest.mark.parametrize("text, message", [
    ("", "no"),
    ('[[case]]\nname = "x"\ncell = "c"\n', "incomplete"),
    ('[[case]]\nname = "x"\ncell = "c"\ncorner = "k"\nrelated_pin = "A"\noutput = "Y"\nedge = "up"\n'
     'transition = 1.0\nload = 1.0\n', "edge"),
    ('[[case]]\nname = "x"\ncell = "c"\ncorner = "k"\nrelated_pin = "A"\noutput = "Y"\nedge = "rise"\n'
     'transition = "slow"\nload = 1.0\n', "garbled"),
])
def test_garbled_case_file_raises(tmp_path, text, message):
    path = tmp_path / "cases.toml"
    path.write_text(text)

    with pytest.raises(GridError, match=message):
        grid.load_cases(path)


@pytest.mark.parametrize("run, missed", [(0.0198, False), (0.0196, True)])
def test_short_delays_are_judged_against_the_floor_in_the_liberty_unit(run, missed):
    # a lookup of 0.0211 ns against runs 1.3 ps and 1.5 ps away, both more than 3.5 % off and both
    # above a tenth of the 0.015 ns input transition
    table = {"index_1": [0.01, 0.02, 0.04], "index_2": LOADS,
             "tables": {"cell_fall": [[0.0211] * 4] * 3, "fall_transition": [[0.0211] * 4] * 3}}
    probe = grid.Probe(0.015, 15.0, (0, 1), (0, 1), "load")

    found = grid.judge(probe, table, "fall", delay=run, transition=0.0211, scale=1.0, time_unit=1e-9)

    assert bool(found) is missed


# the transition table's own value at the probe (1.5, 15.0), so that only the delay can miss
ON_TABLE = (1.0 + 3.0 + 2.0 + 5.0) / 4


@pytest.mark.parametrize("run, missed", [(0.0203, False), (0.0196, True)])
def test_delay_near_zero_is_allowed_the_floor_alone(run, missed):
    # runs 0.0203 and 0.0196 ns against a lookup of 0.0222 ns, 1.9 and 2.6 ps away, at a 1.5 ns input
    # transition, where 0.5 % of the transition would have allowed 7.5 ps
    table = measured([[0.0222] * 4] * 3)
    probe = grid.Probe(1.5, 15.0, (0, 1), (0, 1), "load")

    found = [{"arc": "A->Y", **entry} for entry in
             grid.judge(probe, table, "fall", delay=run, transition=ON_TABLE, scale=1.0, time_unit=1e-9)]

    assert [entry["table"] for entry in found] == ["cell_fall"]
    assert found[0]["allowed"] == pytest.approx(0.002)
    assert bool(grid.left_out_reason(found)) is missed


@pytest.mark.parametrize("run, over", [(104.1, False), (106.0, True)])
def test_miss_between_target_and_bound_is_split_but_keeps_the_cell(run, over):
    # lookup 100 against runs 3.9 % and 5.7 % away
    table = measured([[100.0] * 4] * 3)
    probe = grid.Probe(1.5, 15.0, (0, 1), (0, 1), "load")

    found = [{"arc": "A->Y", **entry} for entry in
             grid.judge(probe, table, "fall", delay=run, transition=ON_TABLE, scale=1.0, time_unit=1e-9)]

    assert len(found) == 1 and found[0]["load_split"] == 15.0
    assert bool(grid.left_out_reason(found)) is over


def load_probe_miss(share, columns=(1, 2)):
    return {"arc": "A->Y", "table": "cell_fall", "axis": "load", "rows": (0, 1), "columns": columns,
            "crosses_zero": False, "share": share, "transition_split": 1.5, "load_split": 30.0}


def test_miss_between_loads_with_a_clean_grid_load_column_splits_the_load():
    entry, unanswered = grid.splits(grid.Points(), [load_probe_miss(2.0)])

    assert entry == grid.Points((1.5,), (30.0,)) and not unanswered


@pytest.mark.parametrize("column", [1, 2])
def test_miss_between_loads_blamed_on_the_transition_axis_adds_no_load(column):
    # the run at the same transition middle on grid load 1 or 2 missed as well
    neighbour = {"arc": "A->Y", "table": "cell_fall", "axis": "transition", "rows": (0, 1), "columns": (column,),
                 "crosses_zero": False, "share": 1.5, "transition_split": 1.5, "load_split": None}

    entry, unanswered = grid.splits(grid.Points(), [load_probe_miss(2.0), neighbour])

    assert entry == grid.Points((1.5,), ()) and not unanswered


def test_neighbour_of_another_arc_does_not_blame_the_transition_axis():
    neighbour = {"arc": "B->Y", "table": "cell_fall", "axis": "transition", "rows": (0, 1), "columns": (1,),
                 "crosses_zero": False, "share": 1.5, "transition_split": 1.5, "load_split": None}

    entry, _ = grid.splits(grid.Points(), [load_probe_miss(2.0), neighbour])

    assert entry.loads == (30.0,)


# nor3_1 C to Y cell_fall at tt_n40C_0v40 around the review's drawn point, in ns and pF: the table
# cell of the CI library at 4c8a6bb and the one that refinement at 4ff28d6 left, with the run there
DRAWN = grid.Case("nor3_1-c-fall-n40-zero-class", "sky130_fd_sc_hd__nor3_1", "tt_n40C_0v40", "C", "Y", "fall",
                  1.686e8, 0.01864)
DRAWN_RUN = 8.479e6
DRAWN_SCALE = 1.71e8


def drawn_table(index_1, index_2, delays, transition=1.0819e8):
    return {"index_1": index_1, "index_2": index_2,
            "tables": {"cell_fall": delays, "fall_transition": [[transition] * 2] * 2}}


def test_drawn_case_before_refinement_misses_the_bound_and_is_split():
    table = drawn_table([1.47556e8, 1.83825e8], [0.01757, 0.02081], [[1.09825e7, 1.74905e7], [6.01962e5, 1.01723e7]])
    probe = grid.case_probe(DRAWN, table["index_1"], table["index_2"])

    found = grid.judge(probe, table, "fall", DRAWN_RUN, 1.0819e8, DRAWN_SCALE, 1e-9)

    # the lookup is 7.695 ms against the run's 8.479 ms, 9.2 % off
    assert [entry["table"] for entry in found] == ["cell_fall"]
    assert found[0]["over_bound"] and found[0]["error"] == pytest.approx(-0.0925, abs=5e-4)
    entry, unanswered = grid.splits(grid.Points(), [{"arc": "C->Y", **found[0]}])
    assert unanswered == []
    assert entry.transitions == (0.969,) and entry.loads == (0.01919,)


def test_drawn_case_after_refinement_is_within_the_target():
    table = drawn_table([1.65699e8, 1.83825e8], [0.01757, 0.01919], [[6.34623e6, 1.06166e7], [6.03331e5, 5.71043e6]])
    probe = grid.case_probe(DRAWN, table["index_1"], table["index_2"])

    assert grid.judge(probe, table, "fall", DRAWN_RUN, 1.0819e8, DRAWN_SCALE, 1e-9) == []


# nor3_1 B to Y cell_fall at tt_025C_0v30 in ns and pF: the table cell of the library at c2a9210 that
# holds the case of the same name, whose four values change sign, and the run at its middle
SIGN_CHANGE_SCALE = 3.13e6
SIGN_CHANGE = grid.Case("nor3_1-b-fall-0v30-sign-change", "sky130_fd_sc_hd__nor3_1", "tt_025C_0v30", "B", "Y",
                        "fall", 3.03282e6, 0.00093873)


def test_sign_change_case_misses_by_the_lookup_of_its_four_values():
    # the run's fall transition, 748.4 us, stands in the transition table so that only the delay misses
    table = drawn_table([2.70088e6, 3.36475e6], [0.0007925, 0.00108496],
                        [[22280.0, 69170.0], [-79340.0, -24720.0]], transition=7.4836e5)
    probe = grid.case_probe(SIGN_CHANGE, table["index_1"], table["index_2"])

    found = grid.judge(probe, table, "fall", -808.0, 7.4836e5, SIGN_CHANGE_SCALE, 1e-9)

    # near the middle the lookup is near the mean of the four, -3152.5 ns, about 2345 ns off where
    # 40.4 ns is allowed
    assert [entry["table"] for entry in found] == ["cell_fall"]
    assert found[0]["lookup"] == pytest.approx(-3152.5, rel=1e-3)
    assert found[0]["allowed"] == pytest.approx(40.4)
    assert found[0]["over"] == pytest.approx(2345 / 40.4, rel=1e-3)
    assert found[0]["crosses_zero"]
    assert "(58.1 times the bound)" in grid.left_out_reason([{"arc": "B->Y", **found[0]}])


@pytest.mark.parametrize("order", [1, -1])
def test_report_counts_each_table_and_gives_its_worst_lookup(tmp_path, order):
    near = {**miss_at(1.0, 1.2), "over": 0.84, "over_bound": False, "slew": 1.5}
    far = {**miss_at(2.0, 3.0), "over": 2.1, "crosses_zero": True, "slew": 3.0, "lookup": 1.3, "simulated": 1.0}
    results = [{"cell": "inv_1", "corner": "tt_025C_0v30", "misses": [near, far][::order], "cases": []}]
    path = tmp_path / "grid.md"

    grid.write_report(results, {}, ["tt_025C_0v30"], "etacurve grid", "abc1234", "2026-12-22", path)

    text = path.read_text()
    assert "`etacurve grid` at commit abc1234 on 2026-12-22" in text
    assert "| inv_1 | tt_025C_0v30 | A->Y | cell_fall | 2 | 1 | 1 | 3 | 0.01 | 1 | 1.3 | 0.05 | 2.1 |" in text
