import json

import pytest

from etacurve.report import cost
from etacurve.report.cost import ReportError, planned_runs, read_times, signoff_seconds

STEPS = ["start", "installed", "unit", "lib", "check", "lut", "csm", "signoff"]


def stamps(tmp_path, names, times=None):
    times = times or [1000 + 60 * index for index in range(len(names))]
    path = tmp_path / "ci-times"
    path.write_text("".join(f"{time} {name}\n" for time, name in zip(times, names)))
    return path


def test_step_seconds_from_the_stamps(tmp_path):
    seconds = read_times(stamps(tmp_path, STEPS, [100, 130, 190, 790, 800, 900, 1200, 1400]))

    assert seconds == {"installed": 30, "unit": 60, "lib": 600, "check": 10, "lut": 100, "csm": 300, "signoff": 200}


@pytest.mark.parametrize("names", [STEPS[:-1], STEPS[:2] + STEPS[3:] + ["unit"], ["start"]])
def test_missing_or_reordered_step_fails(tmp_path, names):
    with pytest.raises(ReportError, match="steps"):
        read_times(stamps(tmp_path, names))


def test_garbled_stamp_fails(tmp_path):
    path = tmp_path / "ci-times"
    path.write_text("100 start\nlater installed\n")

    with pytest.raises(ReportError, match="unreadable"):
        read_times(path)


def test_signoff_seconds_split_faults_from_the_rest(tmp_path):
    path = tmp_path / "report.json"
    checks = {name: {"seconds": 2.0} for name in ("logic", "liberty", "arcs", "reference", "rebuilt")}
    path.write_text(json.dumps({"checks": checks | {"faults": {"seconds": 90.0}}}))

    assert signoff_seconds(path) == (10.0, 90.0)


def test_signoff_report_without_faults_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"logic": {"seconds": 1.0}}}))

    with pytest.raises(ReportError, match="faults"):
        signoff_seconds(path)


def test_planned_transients_of_nor3_1(kit_structure):
    _, groups = kit_structure

    # three arcs, one side state each, both edges over a 9 by 8 table
    assert planned_runs("sky130_fd_sc_hd__nor3_1", groups["sky130_fd_sc_hd__nor3_1"], 9, 8) == 2 * 3 * 9 * 8


def test_csm_part_prices_screens_fits_and_playback(tmp_path):
    from etacurve.report.cost import csm_lines

    summary = tmp_path / "summary.json"
    summary.write_text(json.dumps({
        "seconds": {"inv_1 fit": 12.0, "nor3_1 fit": 80.0}, "screen_seconds": {"inv_1": 9.0},
        "records": [{"unit_seconds": 20.0}, {"unit_seconds": 30.0, "kind": "glitch"},
                    {"unit_seconds": 5.0, "kind": "edges"}, {"failed": "no operating point"}],
        "chains": [{"unit_seconds": 7.0}, {"failed": "no model", "missing": True}],
        "crossing_seconds": {"zero crossings of inv_1": 4.0, "zero crossings of nor3_1": 6.0}}))
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"seconds": 140.0}}}))

    text = "\n".join(csm_lines(summary, report, {"csm": 300}))

    assert "| zero-crossing searches, one per cell and supply | 2 | 10 |" in text
    assert "1 screen units (9 s), 2 fit units (92 s), 4 playback units" in text
    assert "and 2 chain units. 1 playback units failed" in text
    assert "| ramps and exponential edges | 2 | 25 |" in text
    assert "| glitch cases | 1 | 30 |" in text
    assert "| chains | 1 | 7 |" in text
    assert "took 300 s, and signoff's spec rows, which play the delivered models again, 140 s" in text


def test_csm_part_fails_on_a_summary_without_screen_times(tmp_path):
    from etacurve.report.cost import csm_lines

    summary = tmp_path / "summary.json"
    summary.write_text(json.dumps({"seconds": {}, "records": []}))
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"seconds": 1.0}}}))

    with pytest.raises(ReportError, match="lacks"):
        csm_lines(summary, report, {"csm": 1})


def test_csm_part_prices_each_three_voltage_sweep(tmp_path):
    from etacurve.report.cost import csm_lines

    summary = tmp_path / "summary.json"
    summary.write_text(json.dumps({
        "seconds": {"xnor2_1 fit": 200.0}, "screen_seconds": {"xnor2_1": 9.0}, "records": [],
        "three_voltage": [{"model": "xnor2_1__A_Y_positive_unate__B_1", "temperature": 25, "supplies": 4,
                           "dc_points": 4 * 29 * 49 * 49, "ac_points": 4 * 3 * 11 ** 3, "seconds": 150.0}]}))
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"seconds": 1.0}}}))

    text = "\n".join(csm_lines(summary, report, {"csm": 300}))

    assert "| xnor2_1__A_Y_positive_unate__B_1 | 25 | 4 | 278516 | 15972 | 150 | 37.5 |" in text
    assert "These figures come from the same run." in text


def test_csm_part_prices_the_three_voltage_sweeps_of_another_run(tmp_path):
    from etacurve.report.cost import csm_lines

    summary = tmp_path / "summary.json"
    summary.write_text(json.dumps({"seconds": {}, "screen_seconds": {}, "records": []}))
    other = tmp_path / "other.json"
    other.write_text(json.dumps({
        "command": "etacurve csm --whole-sample", "commit": "abc1234", "date": "2026-12-20", "three_voltage": [
            {"model": "mux2i_1__S_Y_negative_unate__A0_0_A1_1", "temperature": -40, "supplies": 2,
             "dc_points": 2 * 29 * 25 * 25, "ac_points": 2 * 3 * 11 ** 3, "seconds": 30.0}]}))
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"seconds": 1.0}}}))

    text = "\n".join(csm_lines(summary, report, {"csm": 1}, other))

    assert "| mux2i_1__S_Y_negative_unate__A0_0_A1_1 | -40 | 2 | 36250 | 7986 | 30 | 15.0 |" in text
    assert "from the run `etacurve csm --whole-sample` at commit abc1234 on 2026-12-20" in text
    (other).write_text(json.dumps({"three_voltage": []}))
    with pytest.raises(ReportError, match="lacks 'command'"):
        csm_lines(summary, report, {"csm": 1}, other)


def test_csm_part_fails_on_a_three_voltage_sweep_without_seconds(tmp_path):
    from etacurve.report.cost import csm_lines

    summary = tmp_path / "summary.json"
    summary.write_text(json.dumps({
        "seconds": {}, "screen_seconds": {}, "records": [],
        "three_voltage": [{"model": "xnor2_1__A_Y_positive_unate__B_1", "temperature": 25, "supplies": 4,
                           "dc_points": 1, "ac_points": 1}]}))
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {"seconds": 1.0}}}))

    with pytest.raises(ReportError, match="three-voltage sweep lacks 'seconds'"):
        csm_lines(summary, report, {"csm": 1})


def corner_summary(folder, runs, seconds, cell="sky130_fd_sc_hd__inv_1"):
    folder.mkdir()
    (folder / "etacurve__tt_025C_0v30.json").write_text(json.dumps(
        {"corner": "tt_025C_0v30", "cells": {cell: {"runs": runs, "unit_seconds": seconds}}}))
    return folder


def test_earlier_units_stand_beside_these(tmp_path):
    now = cost.read_run(corner_summary(tmp_path / "now", 573, 20.8))
    corner_summary(tmp_path / "before", 611, 22.4)

    lines = cost.earlier_lines(now, tmp_path / "before", "the run at 4c8a6bb")

    assert "| sky130_fd_sc_hd__inv_1 | tt_025C_0v30 | 611 | 573 | 22.4 | 20.8 |" in lines
    assert "| all | | 611 | 573 | 22 | 21 |" in lines
    assert not any("did not change" in line for line in lines)


def test_units_of_unchanged_transients_give_the_machine_speed(tmp_path):
    now = cost.read_run(corner_summary(tmp_path / "now", 611, 28.0))
    corner_summary(tmp_path / "before", 611, 22.4)

    lines = cost.earlier_lines(now, tmp_path / "before", "the run at 4c8a6bb")

    assert any("took 1.25 times as long" in line for line in lines)


def test_earlier_run_without_the_unit_fails(tmp_path):
    now = cost.read_run(corner_summary(tmp_path / "now", 573, 20.8))
    corner_summary(tmp_path / "before", 611, 22.4, cell="sky130_fd_sc_hd__nor3_1")

    with pytest.raises(cost.ReportError, match="no timed unit of sky130_fd_sc_hd__inv_1"):
        cost.earlier_lines(now, tmp_path / "before", "the run at 4c8a6bb")


def test_earlier_run_without_a_name_fails(tmp_path):
    now = cost.read_run(corner_summary(tmp_path / "now", 573, 20.8))

    with pytest.raises(cost.ReportError, match="needs its command"):
        cost.earlier_lines(now, corner_summary(tmp_path / "before", 611, 22.4), "")


def test_device_table_units_and_step(tmp_path):
    path = tmp_path / "summary.json"
    unit = {"device": "sky130_fd_pr__nfet_01v8__w650_l150", "kind": "currents", "points": 21025, "temperatures": 3,
            "simulated_temperatures": 3, "load_seconds": 9.5, "sweep_seconds": 2.5, "unit_seconds": 12.0}
    path.write_text(json.dumps({"units": [unit, unit | {"kind": "capacitances", "unit_seconds": 30.0}]}))

    lines = cost.lut_lines(path, {"lut": 95})

    assert "| sky130_fd_pr__nfet_01v8__w650_l150 | currents | 21025 | 3 | 3 | 9.5 | 2.5 | 12.0 |" in lines
    assert any("took 42 CPU-seconds" in line for line in lines)
    assert any("took 95 s" in line for line in lines)


@pytest.mark.parametrize("content", ['{"units": [{"device": "x"}]}', '{"units": []}', "not json"])
def test_garbled_device_table_summary_fails(tmp_path, content):
    path = tmp_path / "summary.json"
    path.write_text(content)

    with pytest.raises(ReportError):
        cost.lut_lines(path, {"lut": 95})


def test_budget_rows_hold_each_step_and_the_total():
    steps = {"installed": 60, "unit": 240, "lib": 300, "check": 60, "lut": 120, "csm": 1200, "signoff": 660}

    lines = cost.budget_lines(steps, {"lib": 120, "signoff": 60})
    rows = {line.split(" | ")[0].lstrip("| "): line for line in lines if line.startswith("| ")}

    assert rows["unit tests"] == "| unit tests | 3 | 4.0 | +1.0 | 4.0 |"
    assert rows["sample characterisation and the between-points check"].endswith("| 12 | 6.0 | -6.0 | 8.0 |")
    assert rows["counter, STA, SDF and path runs"] == "| counter, STA, SDF and path runs | 4 | not built | not built | 4.0 |"
    assert rows["total"] == "| total | 50 | 44.0 | -6.0 | 51.0 |"


def test_budget_without_a_step_fails():
    with pytest.raises(cost.ReportError, match="no step csm"):
        cost.budget_lines({"installed": 60, "unit": 240, "lib": 300, "check": 60, "lut": 120, "signoff": 660}, {})
