import numpy as np
import pytest

from etacurve.csm import tables
from etacurve.csm.tables import Table, TableError

X = np.array([0.0, 0.1, 0.4, 1.0])
Y = np.array([-0.2, 0.5, 0.75])
Z = np.array([0.3, 0.9])


def multilinear(x, y, z):
    return 1 + 2 * x + 3 * y + 5 * z + 7 * x * y + 11 * y * z + 13 * x * z + 17 * x * y * z


def small_table():
    z, y, x = np.meshgrid(Z, Y, X, indexing="ij")
    return Table(X, Y, Z, multilinear(x, y, z))


def test_small_table_has_no_two_equal_values():
    values = small_table().values

    assert np.unique(values).size == values.size


@pytest.mark.parametrize("x, y, z", [
    (0.1, 0.5, 0.3), (1.0, 0.75, 0.9), (0.05, -0.1, 0.3), (0.25, 0.6, 0.9), (0.05, 0.1, 0.45),
    (0.7, 0.6, 0.8), (0.999, 0.749, 0.899), (0.4, 0.5, 0.6)])
def test_lookup_is_exact_for_a_multilinear_function(x, y, z):
    # Trilinear lookup reproduces a function that is linear in each axis, inside every cell.
    assert small_table()(x, y, z) == pytest.approx(multilinear(x, y, z), rel=1e-12)


def test_lookup_between_two_supplies_is_linear_in_the_supply():
    table = small_table()

    low, high = table(0.25, 0.6, 0.3), table(0.25, 0.6, 0.9)

    assert table(0.25, 0.6, 0.45) == pytest.approx(0.75 * low + 0.25 * high, rel=1e-12)


@pytest.mark.parametrize("outside, edge", [
    ((-0.5, 0.6, 0.45), (0.0, 0.6, 0.45)), ((1.5, 0.6, 0.45), (1.0, 0.6, 0.45)),
    ((0.25, -0.3, 0.45), (0.25, -0.2, 0.45)), ((0.25, 2.0, 0.45), (0.25, 0.75, 0.45)),
    ((0.25, 0.6, 0.0), (0.25, 0.6, 0.3)), ((0.25, 0.6, 1.8), (0.25, 0.6, 0.9)),
    ((-1.0, 9.0, 9.0), (0.0, 0.75, 0.9))])
def test_lookup_is_held_at_the_edge_outside_the_axes(outside, edge):
    table = small_table()

    assert table(*outside) == pytest.approx(multilinear(*edge), rel=1e-12)


@pytest.mark.parametrize("current", [0.0, 1e-18, -1e-18, 1e-3, -1e-3])
def test_asinh_round_trip(current):
    value = tables.to_asinh(current, 1e-16)

    assert tables.from_asinh(value, 1e-16) == pytest.approx(current, rel=1e-12, abs=0)
    assert tables.to_asinh(-current, 1e-16) == -value


def test_asinh_rises_through_zero():
    currents = np.array([-1e-3, -1e-18, 0.0, 1e-18, 1e-3])

    values = tables.to_asinh(currents, 1e-16)

    assert np.all(np.diff(values) > 0)
    assert tables.from_asinh(values, 1e-16) == pytest.approx(currents, rel=1e-12, abs=0)


def test_asinh_scale_is_a_tenth_of_the_smallest_current_inside_the_rails():
    currents = [[5e-9, -2e-9, 7e-9], [1e-12, 3e-9, 0.0]]
    inside = [[True, True, True], [False, True, False]]

    assert tables.asinh_scale(currents, inside) == pytest.approx(2e-10)


def test_asinh_scale_refuses_a_zero_current_inside_the_rails():
    with pytest.raises(TableError, match="no scale"):
        tables.asinh_scale([[5e-9, 0.0]], [[True, True]])


def test_asinh_scale_refuses_a_table_with_no_point_inside():
    with pytest.raises(TableError, match="no grid point"):
        tables.asinh_scale([[5e-9, 3e-9]], [[False, False]])


def test_written_table_reads_back(tmp_path):
    table = small_table()
    path = tmp_path / "small.table"

    table.write(path, "small: made-up values")
    again = tables.read(path)

    assert again.x.tolist() == X.tolist()
    assert again.y.tolist() == Y.tolist()
    assert again.z.tolist() == Z.tolist()
    assert again.values == pytest.approx(table.values, rel=1e-9)


def garbled(tmp_path, edit):
    lines = small_table().text("small: made-up values").splitlines()
    path = tmp_path / "garbled.table"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_first_word(word):
    return lambda lines: lines[:-1] + [" ".join([word] + lines[-1].split()[1:])]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "5 table rows"),
    (lambda lines: lines + [lines[-1]], "7 table rows"),
    (lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:-1])], "3 numbers, not 4"),
    (replace_first_word("n/a"), "not a row of numbers"),
    (replace_first_word("nan"), "non-finite"),
    (lambda lines: ["4.5" if line == "4" else line for line in lines], "not counts"),
    (lambda lines: lines[:9], "fewer than six"),
])
def test_garbled_table_is_refused(tmp_path, edit, message):
    with pytest.raises(TableError, match=message):
        tables.read(garbled(tmp_path, edit))


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        tables.read(tmp_path / "absent.table")


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_table_refuses_a_non_finite_value(bad):
    values = small_table().values.copy()
    values[1, 2, 3] = bad

    with pytest.raises(TableError, match="non-finite"):
        Table(X, Y, Z, values)


@pytest.mark.parametrize("axes", [(X[::-1], Y, Z), (X, Y[::-1], Z), (X, Y, Z[::-1]), (X, [-0.2, 0.5, 0.5], Z)])
def test_table_refuses_an_axis_that_does_not_increase(axes):
    with pytest.raises(TableError, match="not increasing"):
        Table(*axes, small_table().values)
