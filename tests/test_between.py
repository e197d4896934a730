import pytest

from etacurve import grid
from etacurve.checks.between import CheckError, listed, unlisted_withheld, verdict, written_tables


def case(transition=100.0):
    return grid.Case("x", "sky130_fd_sc_hd__inv_1", "tt_n40C_0v40", "A", "Y", "fall", transition, 0.01)


@pytest.mark.parametrize("lookup, passed", [(10.5, True), (10.51, False), (9.5, True), (9.49, False)])
def test_delay_within_five_percent(lookup, passed):
    # the delay is 10 ns, above a tenth of the 50 ns input transition
    result = verdict(case(50.0), lookup, 10.0, 1e-9)

    assert result["class"] == "delay"
    assert result["passed"] is passed


@pytest.mark.parametrize("lookup, passed", [(0.0219, True), (0.0221, False), (0.0181, True), (0.0179, False)])
def test_short_delay_within_two_ps(lookup, passed):
    # 5 % of 0.02 ns is 1 ps, so the 2 ps floor governs
    assert verdict(case(0.1), lookup, 0.02, 1e-9)["passed"] is passed


ZERO_CLASS = "zero crossing, share of transition"


@pytest.mark.parametrize("delay, kind", [(9.99, ZERO_CLASS), (-9.99, ZERO_CLASS), (10.0, "delay")])
def test_delay_under_a_tenth_of_the_transition_counts_against_the_transition(delay, kind):
    assert verdict(case(100.0), delay, delay, 1e-9)["class"] == kind


@pytest.mark.parametrize("error, passed", [(0.5, True), (0.501, False), (-0.501, False), (-0.499, True)])
def test_zero_crossing_error_is_a_share_of_the_input_transition(error, passed):
    result = verdict(case(100.0), 1.0 + error, 1.0, 1e-9)

    assert result["error"] == pytest.approx(error / 100.0)
    assert result["passed"] is passed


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


@pytest.mark.parametrize("lookup, passed", [(10.5, True), (10.51, False)])
def test_transition_within_five_percent_even_when_short_against_the_input(lookup, passed):
    # a transition has no zero-crossing class, however short it is against the 500 ns input
    result = verdict(case(500.0), lookup, 10.0, 1e-9, is_delay=False)

    assert result["class"] == "transition"
    assert result["passed"] is passed


PENDING = """# a comment naming sky130_fd_sc_hd__nor3_1/tt_n40C_0v40/present
etacurve-hot-cold:liberty:sky130_fd_sc_hd__nor3_1/tt_n40C_0v40/present  misses 9.4 %
etacurve:liberty:sky130_fd_sc_hd__a21oi_2/*/present  not characterised yet
todo:csm:sky130_fd_sc_hd__inv_1  not built
"""


@pytest.mark.parametrize("cell, corner, found", [
    ("sky130_fd_sc_hd__nor3_1", "tt_n40C_0v40", True),
    ("sky130_fd_sc_hd__nor3_1", "tt_125C_0v25", False),
    ("sky130_fd_sc_hd__a21oi_2", "tt_025C_0v30", True),
    ("sky130_fd_sc_hd__inv_1", "tt_n40C_0v40", False),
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
