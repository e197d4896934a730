import pytest

from etacurve import grid
from etacurve.grid import GridError, bilinear, interval, midpoint, miss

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


def test_miss_is_a_share_of_the_bound():
    # 3.5 % of 1 ns is the bound above the 1.4 ps floor
    assert miss(1.035e-9, 1e-9) == pytest.approx(1.0)
    # the floor governs short delays
    assert miss(11.4e-12, 10e-12) == pytest.approx(1.0)


def test_load_of_a_garbled_file_raises(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text("[sky130_fd_sc_hd__inv_1\ntt_025C_0v30 = [0.1\n")

    with pytest.raises(GridError):
        grid.load(path)


def test_load_of_a_negative_point_raises(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text("[sky130_fd_sc_hd__inv_1]\ntt_025C_0v30 = [0.1, -0.2]\n")

    with pytest.raises(GridError, match="positive"):
        grid.load(path)


def test_load_of_a_missing_file_raises(tmp_path):
    with pytest.raises(GridError):
        grid.load(tmp_path / "grid.toml")


def test_save_then_load_round_trips(tmp_path):
    points = {
        ("sky130_fd_sc_hd__inv_1", "tt_025C_0v30"): (0.01653, 0.2024, 1.075),
        ("sky130_fd_sc_hd__inv_1", "tt_n40C_0v40"): (0.0878,),
        ("sky130_fd_sc_hd__nor3_1", "tt_125C_0v25"): (0.03809, 0.4665),
    }
    path = tmp_path / "grid.toml"

    grid.save(points, path)

    assert grid.load(path) == points


def test_shipped_grid_file_loads():
    points = grid.load()

    assert points
    assert all(values == tuple(sorted(values)) for values in points.values())
