import json

import numpy as np
import pytest

from etacurve import lut
from etacurve.checks.lut import capacitance_verdict, current_verdict
from etacurve.kit import Device
from etacurve.report import lut as report

DEVICE = Device("sky130_fd_pr__nfet_01v8", 650, 150)
AXIS_MV = (0, 5, 25, 50, 100, 300, 600, 900, 1200, 1500, 1800)
LUT_RUN = {"command": "etacurve lut --full -j 4", "commit": "abc1234", "date": "2026-12-21"}
CHECK_RUN = {"command": "etacurve check lut --full -j 4", "commit": "abc1234", "date": "2026-12-21"}
REPORT_RUN = {"command": "etacurve report lut", "commit": "abc1234", "date": "2026-12-21"}


def capacitance(vgs, vds):
    return 1e-15 * (1 + 0.2 * vgs - 0.05 * vgs ** 3 + 0.1 * vds)


def unit(kind, simulated):
    return {"device": DEVICE.name, "kind": kind, "points": 36, "temperatures": 3, "load_seconds": 10.0,
            "sweep_seconds": 20.0, "unit_seconds": 30.0, "simulated_temperatures": simulated}


def record(point, quantity, table, direct, temperature=25):
    verdict = current_verdict if quantity == "Id" else capacitance_verdict
    share, within = verdict(table, direct)
    return {"device": DEVICE.name, "temperature": temperature, "point": point, "vgs": 0.3, "vds": 0.1,
            "quantity": quantity, "table": table, "direct": direct, "error_pct": share, "within": within}


# Two points of unequal error for each figure: above 50 pA, below it and in the capacitances.
RECORDS = [
    record("first", "Id", 1.005e-9, 1e-9),
    record("second", "Id", 1.97e-9, 2e-9),
    record("third", "Id", 1e-11 + 3e-15, 1e-11),
    record("fourth", "Id", 2e-11 - 7e-15, 2e-11),
    record("first", "cgs", 1.004e-15, 1e-15),
    record("second", "cgd", 0.988e-15, 1e-15),
]


def build_folder(folder, records, missed_share=0.0):
    volts = np.asarray(AXIS_MV) / 1000
    currents = {"g": 1e-12 * np.exp(10 * volts[:, None]) * (1 + volts[None, :])}
    capacitances = {name: capacitance(volts[:, None], volts[None, :]) for name in lut.CAPACITANCES}
    for temperature in lut.TEMPERATURES:
        stored = {name: values.copy() for name, values in capacitances.items()}
        if temperature == 125:
            stored["cgs"][AXIS_MV.index(5), 3] *= 1 + missed_share
        lut.write(folder, DEVICE, temperature, AXIS_MV, AXIS_MV, currents, stored, LUT_RUN)
    summary = {"run": LUT_RUN, "devices": [DEVICE.name], "left_out": [], "seconds": 50.0,
               "units": [unit("capacitances", 3), unit("currents", 0)]}
    (folder / "summary.json").write_text(json.dumps(summary))
    (folder / "check.json").write_text(json.dumps({"run": CHECK_RUN, "records": records}))
    return folder


def row(text, temperature):
    return next(line for line in text.splitlines() if line.startswith(f"| nfet_01v8__w650_l150 | {temperature} C |"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figures_whichever_point_comes_first(tmp_path, order):
    folder = build_folder(tmp_path / "lut", RECORDS[::order])
    output = tmp_path / "lut.md"

    report.write(report.read_build(folder), output, tmp_path / "figures", REPORT_RUN)

    text = output.read_text()
    assert row(text, 25) == ("| nfet_01v8__w650_l150 | 25 C | -1.5 % at second | -7 fA at fourth | "
                             "cgd -1.2 % at second | passes |")
    assert row(text, 125).endswith("| not checked |")
    assert "the run `etacurve lut --full -j 4` at commit abc1234 on 2026-12-21" in text
    assert "the run `etacurve check lut --full -j 4` at commit abc1234" in text
    assert "| nfet_01v8__w650_l150 | 20.0 | stored | 20.0 |" in text
    assert ("Every figure is within the check's 2 % bound for capacitances, so a 25 mV axis would have served these "
            "tables.") in text
    assert "A 1.8 V table holds 11 Vgs rows of capacitances, where a 25 mV axis would hold 10." in text
    assert (tmp_path / "figures" / "sky130_fd_pr__nfet_01v8.png").stat().st_size > 0


def test_a_miss_is_reported(tmp_path):
    folder = build_folder(tmp_path / "lut", RECORDS + [record("fifth", "cdd", 1.03e-15, 1e-15)])
    output = tmp_path / "lut.md"

    report.write(report.read_build(folder), output, tmp_path / "figures", REPORT_RUN)

    assert row(output.read_text(), 25).endswith("| cdd +3 % at fifth | misses |")


@pytest.mark.parametrize("name", ["summary.json", "check.json"])
def test_missing_input_fails(tmp_path, name):
    folder = build_folder(tmp_path / "lut", RECORDS)
    (folder / name).unlink()

    with pytest.raises(report.ReportError, match=f"no {folder / name}"):
        report.read_build(folder)


@pytest.mark.parametrize("garbled", ["1.97e-9x", None, True])
def test_garbled_number_fails(tmp_path, garbled):
    records = [dict(item) for item in RECORDS]
    records[1]["table"] = garbled
    folder = build_folder(tmp_path / "lut", records)

    with pytest.raises(report.ReportError, match="record 1's table .* not a finite number"):
        report.read_build(folder)


def test_a_coarse_axis_miss_is_reported(tmp_path):
    folder = build_folder(tmp_path / "lut", RECORDS, missed_share=0.03)
    output = tmp_path / "lut.md"

    report.write(report.read_build(folder), output, tmp_path / "figures", REPORT_RUN)

    text = output.read_text()
    assert "| -2.9 % at 0.005, 0.05 |" in text.split("## Capacitance Vgs axis")[1]
    assert "The worst error is -2.9 %, in cgs of nfet_01v8__w650_l150 at 125 C at 0.005 V and 0.05 V." in text
    assert ("1 of the 3 tables has a figure over the check's 2 % bound for capacitances, namely "
            "nfet_01v8__w650_l150 at 125 C. This is why the tables keep the 5 mV steps.") in text


@pytest.mark.parametrize("factors", [(0.99, 1.015), (1.015, 0.99)])
def test_axis_study_finds_the_worst_off_grid_point(tmp_path, factors):
    axis_mv = lut.axis(500)
    volts = axis_mv / 1000
    capacitances = {name: capacitance(volts[:, None], volts[None, :]) for name in lut.CAPACITANCES}
    row_of = {int(value): index for index, value in enumerate(axis_mv)}
    points = ((row_of[105], 3), (row_of[230], 7))
    for (row, column), factor in zip(points, factors):
        capacitances["cgd"][row, column] *= factor
    capacitances["cgs"][row_of[40], 2] = 0.001 * capacitances["cgg"][row_of[40], 2]
    lut.write(tmp_path, DEVICE, 25, axis_mv, axis_mv, {"g": np.ones((axis_mv.size, axis_mv.size))}, capacitances,
              LUT_RUN)

    result = report.compare_axis(axis_mv, axis_mv, report.stored_capacitances(lut.read(tmp_path, DEVICE, 25)))

    row, column = points[factors.index(1.015)]
    share, vgs, vds, spline, around = result["cgd"]["worst"]
    assert share == pytest.approx(100 * (1 / 1.015 - 1))
    assert (vgs, vds) == (volts[row], volts[column])
    assert spline == pytest.approx(capacitance(vgs, vds))
    assert [gate for gate, _ in around] == list(volts[row - 1:row + 2])
    assert around[1][1] == pytest.approx(1.015 * capacitance(vgs, vds))
    count, error, vgs, vds, lowest = result["cgs"]["small"]
    assert (count, vgs, vds) == (1, 0.04, volts[2])
    assert error == pytest.approx(0.999 * capacitance(0.04, volts[2]))
    assert lowest == pytest.approx(0.001 * capacitance(0.04, volts[2]))
    assert abs(result["cgg"]["worst"][0]) < 1e-9
    assert result["cgg"]["small"] is None


def test_axis_study_needs_points_off_the_coarse_grid(tmp_path):
    axis_mv = np.arange(0, 501, 25)
    volts = axis_mv / 1000
    capacitances = {name: capacitance(volts[:, None], volts[None, :]) for name in lut.CAPACITANCES}

    with pytest.raises(report.ReportError, match="21 points on the 25 mV grid and 0 off it"):
        report.compare_axis(axis_mv, axis_mv, capacitances)
