import pytest

from etacurve import grid
from etacurve.checks.between import CheckError, listed, unlisted_withheld, verdict, written_tables


@pytest.mark.parametrize("lookup, passed", [(10.5, True), (10.51, False), (9.5, True), (9.49, False)])
def test_within_five_percent(lookup, passed):
    result = verdict(lookup, 10.0, 1e-9)

    assert result["allowed"] == pytest.approx(0.5)
    assert result["passed"] is passed


@pytest.mark.parametrize("lookup, passed", [(0.0219, True), (0.0221, False), (0.0181, True), (0.0179, False)])
def test_short_value_within_two_ps(lookup, passed):
    # 5 % of 0.02 ns is 1 ps, so the 2 ps floor governs
    assert verdict(lookup, 0.02, 1e-9)["passed"] is passed


@pytest.mark.parametrize("lookup, passed", [(-0.7677, True), (-0.8485, False), (-0.8483, True), (-0.7675, False)])
def test_delay_near_zero_crossing_is_held_to_five_percent(lookup, passed):
    # the run is -0.808 ns; 40.4 ps is allowed whatever the input transition
    result = verdict(lookup, -0.808, 1e-9)

    assert result["error"] == pytest.approx((lookup + 0.808) / 0.808)
    assert result["passed"] is passed


def test_zero_run_is_held_to_the_floor():
    assert verdict(0.0019, 0.0, 1e-9)["passed"] is True
    assert verdict(0.0021, 0.0, 1e-9)["passed"] is False


def test_tables_are_read_from_a_written_library(cases):
    tables = written_tables(cases / "between_arc.lib", "sky130_fd_sc_hd__inv_1", "A", "Y")

    assert tables["index_1"] == [1.0, 3.0]
    assert tables["index_2"] == [0.1, 0.2, 0.4]
    assert tables["tables"]["cell_fall"] == [[2.0, 3.0, 5.0], [4.0, 7.0, 13.0]]
    # off the grid in both axes, in the last load interval: u = 0.5, v = 0.5
    lookup = grid.bilinear(tables["index_1"], tables["index_2"], tables["tables"]["cell_fall"], 2.0, 0.3)
    assert lookup == pytest.approx((3.0 + 5.0 + 7.0 + 13.0) / 4)


def test_absent_cell_gives_none(cases):
    assert written_tables(cases / "between_arc.lib", "sky130_fd_sc_hd__nor3_1", "A", "Y") is None


def test_absent_arc_raises(cases):
    with pytest.raises(CheckError, match="no arc"):
        written_tables(cases / "between_arc.lib", "sky130_fd_sc_hd__inv_1", "B", "Y")


def test_garbled_library_raises(tmp_path, cases):
    path = tmp_path / "garbled.lib"
    path.write_text((cases / "between_arc.lib").read_text()[:-40])

    with pytest.raises(CheckError, match="does not parse"):
        written_tables(path, "sky130_fd_sc_hd__inv_1", "A", "Y")


def test_missing_library_raises(tmp_path):
    with pytest.raises(CheckError):
        written_tables(tmp_path / "absent.lib", "sky130_fd_sc_hd__inv_1", "A", "Y")


PENDING = """# a comment naming sky130_fd_sc_hd__nor3_1/tt_n40C_0v40/present
etacurve-hot-cold:liberty:sky130_fd_sc_hd__nor3_1/tt_n40C_0v40/present  misses 9.4 %
etacurve:liberty:sky130_fd_sc_hd__a21oi_2/*/present  not characterised yet
etacurve:liberty:tt_025C_0v30/present  no cell holds: sky130_fd_sc_hd__nor3_1 misses by 14.9 times
todo:csm:sky130_fd_sc_hd__inv_1  not built
"""


@pytest.mark.parametrize("cell, corner, found", [
    ("sky130_fd_sc_hd__nor3_1", "tt_n40C_0v40", True),
    ("sky130_fd_sc_hd__nor3_1", "tt_125C_0v25", False),
    ("sky130_fd_sc_hd__a21oi_2", "tt_025C_0v30", True),
    ("sky130_fd_sc_hd__inv_1", "tt_n40C_0v40", False),
    # a row of the whole corner lists the cells its reason names, and no other
    ("sky130_fd_sc_hd__nor3_1", "tt_025C_0v30", True),
    ("sky130_fd_sc_hd__inv_1", "tt_025C_0v30", False),
    # a name inside a longer name is not the cell's
    ("sky130_fd_sc_hd__nor3", "tt_025C_0v30", False),
])
def test_left_out_cell_must_stand_on_the_pending_list(cell, corner, found):
    assert listed(PENDING, cell, corner) is found


def withheld_summary(folder, corner="tt_n40C_0v40"):
    (folder / f"etacurve__{corner}.json").write_text(
        '{"corner": "%s", "cells": {"sky130_fd_sc_hd__nor3_1": {"left_out": null, "withheld": {"A-Y": "tool: x"}}}}'
        % corner)


def test_withheld_arc_listed_in_pending_passes(tmp_path):
    withheld_summary(tmp_path)

    assert unlisted_withheld(tmp_path, "withheld:sky130_fd_sc_hd__nor3_1/tt_n40C_0v40/A-Y  tool: x\n") == []


def test_withheld_arc_missing_from_pending_is_named(tmp_path):
    withheld_summary(tmp_path)

    assert unlisted_withheld(tmp_path, "withheld:sky130_fd_sc_hd__nor3_1/tt_025C_0v30/A-Y  tool: x\n") == [
        "withheld:sky130_fd_sc_hd__nor3_1/tt_n40C_0v40/A-Y"]


def test_garbled_summary_fails(tmp_path):
    (tmp_path / "etacurve__tt_n40C_0v40.json").write_text('{"corner": ')

    with pytest.raises(CheckError, match="etacurve__tt_n40C_0v40.json"):
        unlisted_withheld(tmp_path, "")
