import json

import pytest

from etacurve.report.cost import ReportError, planned_runs, read_times, signoff_seconds

STEPS = ["start", "installed", "unit", "lib", "check", "csm", "signoff"]


def stamps(tmp_path, names, times=None):
    times = times or [1000 + 60 * index for index in range(len(names))]
    path = tmp_path / "ci-times"
    path.write_text("".join(f"{time} {name}\n" for time, name in zip(times, names)))
    return path


def test_step_seconds_from_the_stamps(tmp_path):
    seconds = read_times(stamps(tmp_path, STEPS, [100, 130, 190, 790, 800, 1100, 1300]))

    assert seconds == {"installed": 30, "unit": 60, "lib": 600, "check": 10, "csm": 300, "signoff": 200}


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
