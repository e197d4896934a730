import math
import re

import numpy as np
import pytest
from numpy.polynomial import polynomial

from etacurve import lut
from etacurve.checks import lut as check
from etacurve.checks.lut import LutCheckError
from etacurve.config import read
from etacurve.kit import Device, Kit, KitError, device_of, spice_number
from etacurve.lut import Table, TableError

NFET = Device("sky130_fd_pr__nfet_01v8", 650, 150)
PFET = Device("sky130_fd_pr__pfet_01v8", 550, 150)
RUN = {"command": "pytest tests/test_lut.py", "commit": None, "date": None}

# Coefficients of Vgs^i Vds^j in volts, indexed [i, j]. Each is cubic at most in either voltage and has
# cross terms, so a cubic spline reproduces it to rounding and no two of them are alike.
LOG_G = np.array([[-22.0, 3.0, 0.0, -4.0],
                  [14.0, 5.0, 0.0, 0.0],
                  [-9.0, 0.0, -7.0, 0.0],
                  [6.0, 0.0, 0.0, 2.0]])
CAPACITANCE_POLYNOMIALS = {
    "cgg": 1e-16 * np.array([[5.0, 0.4, 0.0, 0.0], [2.0, -1.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0], [1.0, 0.0, 0.0, 0.5]]),
    "cgs": 1e-16 * np.array([[1.0, -0.6, 0.3, 0.0], [3.0, 0.0, 0.0, 0.0], [0.0, 2.0, 0.0, 0.0], [-2.0, 0.0, 0.0, 0.0]]),
    "cgd": 1e-16 * np.array([[2.0, 1.5, 0.0, -1.0], [-0.5, 0.0, 4.0, 0.0], [0.0, 0.0, 0.0, 0.0], [0.0, 1.0, 0.0, 0.0]]),
    "cdd": 1e-16 * np.array([[3.0, -2.0, 1.0, 0.0], [0.0, 0.7, 0.0, 0.0], [1.5, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, -3.0]]),
}
# Both axes run to 0.50 V, the last 50 mV in 25 mV steps.
TOP_MV = 500


def fake_kit(root, netlist):
    path = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    path.parent.mkdir(parents=True)
    path.write_text(netlist)
    return Kit(pdk_root=str(root))


def synthetic(folder, log_g=LOG_G, temperature=25):
    """A table of the polynomials above, written by the project's writer."""
    axis_mv = lut.axis(TOP_MV)
    # capacitances on a coarser Vgs axis of their own, which the reader allows
    gate_axis_mv = axis_mv[axis_mv % 25 == 0]
    vgs, vds = np.meshgrid(axis_mv / 1000, axis_mv / 1000, indexing="ij")
    gate, drain = np.meshgrid(gate_axis_mv / 1000, axis_mv / 1000, indexing="ij")
    currents = {"g": np.exp(polynomial.polyval2d(vgs, vds, log_g))}
    capacitances = {name: polynomial.polyval2d(gate, drain, coefficients)
                    for name, coefficients in CAPACITANCE_POLYNOMIALS.items()}
    return lut.write(folder, NFET, temperature, axis_mv, gate_axis_mv, currents, capacitances, RUN)


def stored(path):
    with np.load(path) as data:
        return {name: data[name] for name in data.files}


def test_device_of_a_kit_line():
    device = device_of("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u")
    wide = device_of("X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u")

    assert device == NFET
    assert device.name == "sky130_fd_pr__nfet_01v8__w650_l150"
    assert (wide.width_nm, wide.length_nm) == (1000, 150)
    assert wide.sign == -1 and device.sign == 1


@pytest.mark.parametrize("line", [
    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u nf=2",
    "X0 VGND A Y VNB VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
])
def test_device_of_refuses_other_lines(line):
    with pytest.raises(KitError, match=re.escape(line)):
        device_of(line)


@pytest.mark.parametrize("text", ["", "u", "1.2.3u", "65o000u", "1e", "w=1", "1 u"])
def test_garbled_spice_number_raises(text):
    with pytest.raises(KitError, match="unreadable SPICE value"):
        spice_number(text)


def test_device_list_follows_the_netlists(tmp_path, cases):
    kit = fake_kit(tmp_path, (cases / "lut_cells.spice").read_text())

    assert lut.devices(kit, ["small_inv_1"]) == [NFET, PFET, Device("sky130_fd_pr__nfet_g5v0d10v5", 1000, 500)]


def test_blank_line_in_a_cell_is_no_device(tmp_path, cases):
    kit = fake_kit(tmp_path, (cases / "lut_cells.spice").read_text())

    assert kit.device_sizes(["small_inv_spaced"]) == [NFET, PFET]


def test_synthetic_table_corners_all_differ(tmp_path):
    data = stored(synthetic(tmp_path))

    for name in ("g", *lut.CAPACITANCES):
        corners = data[name][[0, 0, -1, -1], [0, -1, 0, -1]]
        assert np.unique(corners).size == 4, name


@pytest.mark.parametrize("vgs, vds", [
    (0.1237, 0.2871),
    (0.4862, 0.0911),
    (0.2093, 0.4917),
    (0.4981, 0.4752),
    (0.3311, 0.0026),
    (0.0031, 0.0007),
], ids=["inside", "last vgs interval", "last vds interval", "last of both", "first vds interval", "first of both"])
def test_table_reproduces_cubics_off_the_grid(tmp_path, vgs, vds):
    table = Table(synthetic(tmp_path))
    vt = lut.thermal_voltage(25)
    slope = polynomial.polyder(LOG_G, axis=0)

    assert table.current(vgs, vds) == pytest.approx(
        math.exp(polynomial.polyval2d(vgs, vds, LOG_G)) * -math.expm1(-vds / vt), rel=1e-9)
    assert table.efficiency(vgs, vds) == pytest.approx(polynomial.polyval2d(vgs, vds, slope), rel=1e-9)
    for name, coefficients in CAPACITANCE_POLYNOMIALS.items():
        assert table.capacitance(name, vgs, vds) == pytest.approx(
            polynomial.polyval2d(vgs, vds, coefficients), rel=1e-9), name


def test_table_does_not_exchange_its_axes(tmp_path):
    table = Table(synthetic(tmp_path))
    vgs, vds = 0.4123, 0.1042
    read_back = {"log g": math.log(table.current(vgs, vds) / -math.expm1(-vds / table.thermal_voltage)),
                 **{name: table.capacitance(name, vgs, vds) for name in CAPACITANCE_POLYNOMIALS}}

    for name, coefficients in {"log g": LOG_G, **CAPACITANCE_POLYNOMIALS}.items():
        wanted = polynomial.polyval2d(vgs, vds, coefficients)
        exchanged = polynomial.polyval2d(vds, vgs, coefficients)
        assert abs(exchanged - wanted) > 0.05 * abs(wanted), name
        assert read_back[name] == pytest.approx(wanted, rel=1e-9), name


def test_current_near_zero_vds_follows_the_thermal_factor(tmp_path):
    flat = np.zeros_like(LOG_G)
    flat[:, 0] = LOG_G[:, 0]
    table = Table(synthetic(tmp_path, log_g=flat, temperature=-40))
    vt = lut.thermal_voltage(-40)
    g = math.exp(polynomial.polyval(0.3, flat[:, 0]))

    assert table.thermal_voltage == vt
    assert table.current(0.3, 0.0025) == pytest.approx(g * (1 - math.exp(-0.0025 / vt)), rel=1e-9)
    assert table.current(0.3, 0.0) == 0.0


@pytest.mark.parametrize("side", [1, -1], ids=["table above", "table below"])
@pytest.mark.parametrize("direct, offset, within", [
    (1e-6, 0.0201e-6, False),
    (1e-6, 0.0199e-6, True),
    (1e-15, 1.01e-12, False),
    (1e-15, 0.99e-12, True),
], ids=["2.01 %", "1.99 %", "1.01 pA from 1 fA", "0.99 pA from 1 fA"])
def test_current_verdict_at_its_limits(side, direct, offset, within):
    share, passed = check.current_verdict(direct + side * offset, direct)

    assert passed is within
    assert share == pytest.approx(100 * side * offset / direct)


@pytest.mark.parametrize("side", [1, -1], ids=["table above", "table below"])
@pytest.mark.parametrize("share, within", [(0.0201, False), (0.0199, True)], ids=["2.01 %", "1.99 %"])
def test_capacitance_verdict_at_its_limit(side, share, within):
    direct = 0.5e-15

    assert check.capacitance_verdict(direct * (1 + side * share), direct)[1] is within


@pytest.mark.parametrize("side", [1, -1], ids=["table above", "table below"])
@pytest.mark.parametrize("share, within", [(0.0201, False), (0.0199, True)], ids=["2.01 %", "1.99 %"])
def test_negative_transcapacitance_is_judged_on_its_magnitude(side, share, within):
    direct = -14.7e-18
    table = direct + side * share * abs(direct)

    found, passed = check.capacitance_verdict(table, direct)

    assert passed is within
    assert found == pytest.approx(100 * side * share)


def test_zero_direct_capacitance_allows_no_error():
    assert check.capacitance_verdict(0.0, 0.0)[1] is True
    assert check.capacitance_verdict(1e-21, 0.0)[1] is False


@pytest.mark.parametrize("verdict", [check.current_verdict, check.capacitance_verdict])
@pytest.mark.parametrize("value", [math.nan, math.inf, "1e-15"])
def test_verdicts_refuse_what_is_not_a_finite_number(verdict, value):
    with pytest.raises(LutCheckError):
        verdict(value, 1e-15)
    with pytest.raises(LutCheckError):
        verdict(1e-15, value)


def test_missing_table_is_named(tmp_path):
    with pytest.raises(TableError, match="absent.npz"):
        Table(tmp_path / "absent.npz")


def test_garbled_table_is_named(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(np.random.default_rng(7).bytes(4096))

    with pytest.raises(TableError, match="garbled.npz"):
        Table(path)


def test_table_without_an_array_names_it(tmp_path):
    path = synthetic(tmp_path)
    arrays = stored(path)
    del arrays["cdd"]
    np.savez(path, **arrays)

    with pytest.raises(TableError, match=f"{re.escape(path.name)} has no cdd"):
        Table(path)


def test_table_with_nan_names_the_quantity(tmp_path):
    path = synthetic(tmp_path)
    arrays = stored(path)
    arrays["g"][20, 30] = math.nan
    np.savez(path, **arrays)

    with pytest.raises(TableError, match="g holds a non-finite value"):
        Table(path)


def test_table_of_the_wrong_shape_names_the_quantity(tmp_path):
    path = synthetic(tmp_path)
    arrays = stored(path)
    arrays["cgd"] = arrays["cgd"][:, :-1]
    np.savez(path, **arrays)

    with pytest.raises(TableError, match=r"cgd is \(21, 92\), not \(21, 93\)"):
        Table(path)


@pytest.mark.parametrize("read_back, message", [
    (lambda table: table.current(0.501, 0.2), "Vgs 0.501 V lies outside 0 to 0.5 V"),
    (lambda table: table.current(0.2, -0.001), "Vds -0.001 V lies outside"),
    (lambda table: table.efficiency(-0.001, 0.2), "Vgs -0.001 V lies outside"),
    (lambda table: table.capacitance("cgg", 0.2, 0.6), "Vds 0.6 V lies outside"),
], ids=["current Vgs", "current Vds", "efficiency Vgs", "capacitance Vds"])
def test_point_outside_the_axes_is_refused(tmp_path, read_back, message):
    table = Table(synthetic(tmp_path))

    with pytest.raises(TableError, match=re.escape(message)):
        read_back(table)


def test_writer_refuses_nan(tmp_path):
    axis_mv = lut.axis(TOP_MV)
    gate_axis_mv = axis_mv[axis_mv % 25 == 0]
    g = np.full((axis_mv.size, axis_mv.size), 1e-9)
    g[5, 5] = math.nan
    capacitances = {name: np.full((gate_axis_mv.size, axis_mv.size), 1e-16) for name in lut.CAPACITANCES}

    with pytest.raises(TableError, match="g holds a non-finite value"):
        lut.write(tmp_path, NFET, 25, axis_mv, gate_axis_mv, {"g": g}, capacitances, RUN)
    assert not lut.table_path(tmp_path, NFET, 25).exists()


def test_fixed_points_of_every_device(kit, repository, signoff_config):
    cells = read(signoff_config, repository)["library"]["cells"]
    devices = kit.device_sizes(cells) + [lut.HIGH_VOLTAGE]

    for device in devices:
        axis_mv = lut.device_axis(device, 1800)
        gate_axis_mv = axis_mv[axis_mv % 25 == 0]
        top = axis_mv[-1]
        fixed = check.points(device, axis_mv)
        vgs = np.array([point.vgs for point in fixed]) * 1000
        vds = np.array([point.vds for point in fixed]) * 1000

        assert check.points(device, axis_mv) == fixed
        assert np.min(np.abs(vgs[:, None] - axis_mv[None, :])) > 1e-3, device
        assert np.min(np.abs(vds[:, None] - axis_mv[None, :])) > 1e-3, device
        assert np.min(np.abs(vgs[:, None] - gate_axis_mv[None, :])) > 1e-3, device
        assert np.all((vgs > 0) & (vgs < top) & (vds > 0) & (vds < top)), device
        assert np.any(vds < axis_mv[1]), device
        assert np.any(vgs > axis_mv[-2]) and np.any(vds > axis_mv[-2]), device
        assert np.any(np.abs(vgs - vds) > top / 4), device


def test_left_out_reads_only_its_own_rows():
    pending = "\n".join([
        "# Rows under todo: are the project's own.",
        "# todo:lut:left-out:sky130_fd_pr__nfet_01v8__w420_l150 in a comment is no row",
        "todo:lut:left-out:sky130_fd_pr__special_nfet_01v8__w360_l150  the reason, in words",
        "todo:lut:other:sky130_fd_pr__nfet_01v8__w650_l150  another list",
        "todo:csm:cut:inv_1  see todo:lut:left-out:sky130_fd_pr__pfet_01v8_hvt__w1000_l150",
        "lut:left-out:sky130_fd_pr__nfet_01v8__w640_l150  no todo",
        "",
        "todo:lut:left-out:sky130_fd_pr__nfet_g5v0d10v5__w1000_l500",
    ])

    assert lut.left_out(pending) == {"sky130_fd_pr__special_nfet_01v8__w360_l150",
                                     "sky130_fd_pr__nfet_g5v0d10v5__w1000_l500"}


def test_fixed_points_of_the_review_are_read(repository):
    cases = check.load_cases(repository / "tests" / "cases" / "lut_points.toml")

    assert {point.name for _, _, point in cases} >= {"pfet_w1000_cgs_ridge", "nfet_w650_strong_first_interval"}
    assert all(temperature in lut.TEMPERATURES for _, temperature, _ in cases)


@pytest.mark.parametrize("text, match", [
    ('[[point]]\nname = "a"\ndevice = "x"\ntemperature = 25\nvgs = 0.3\nreason = "r"\n', "vds"),
    ('[[point]]\nname = "a"\ndevice = "x"\ntemperature = 30\nvgs = 0.3\nvds = 0.1\nreason = "r"\n', "30 C"),
    ('[[point]]\nname = "a"\ndevice = "x"\ntemperature = 25\nvgs = "high"\nvds = 0.1\nreason = "r"\n', "high"),
    ('[[point]\nname = "a"\n', "lut_points"),
])
def test_garbled_fixed_points_fail(tmp_path, text, match):
    path = tmp_path / "lut_points.toml"
    path.write_text(text)

    with pytest.raises(LutCheckError, match=match):
        check.load_cases(path)


def test_missing_fixed_points_file_fails(tmp_path):
    with pytest.raises(LutCheckError, match="absent.toml"):
        check.load_cases(tmp_path / "absent.toml")


def test_a_table_under_another_devices_name_is_refused(tmp_path):
    written = synthetic(tmp_path)
    other = Device("sky130_fd_pr__nfet_01v8", 640, 150)
    written.rename(lut.table_path(tmp_path, other, 25))

    with pytest.raises(TableError, match="not sky130_fd_pr__nfet_01v8__w640_l150 at 25 C"):
        lut.read(tmp_path, other, 25)
