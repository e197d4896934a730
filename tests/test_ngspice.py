import re
import shutil
import subprocess
from string import Template

import numpy as np
import pytest

from etacurve import library, nldm
from etacurve.arcs import cell_arcs
from etacurve.corners import Corner, slew_scale
from etacurve.spice.pool import run_units

pytestmark = pytest.mark.ngspice

NOMINAL = "tt_025C_1v80"
LOW = "tt_025C_0v30"


def prepare(repository, tmp_path, monkeypatch, corners):
    plan = library.prepare(repository / "signoff" / "etacurve.toml", corners, None,
                           tmp_path / "cache" / "ngspice.sqlite", 1, tmp_path / "runs")
    monkeypatch.chdir(tmp_path)
    return plan


def start_batch(cases, folder, plan):
    ngspice = shutil.which("ngspice")
    assert ngspice, "the ngspice program is not on PATH"
    folder.mkdir()
    deck = Template((cases / "inv_1_slew.sp").read_text()).substitute(
        pdk_root=plan.kit.root.parent, options=plan.project.options)
    (folder / "inv_1_slew.sp").write_text(deck)
    shutil.copy(cases / "spiceinit", folder / ".spiceinit")
    return subprocess.Popen([ngspice, "-b", "inv_1_slew.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def batch_transition(printed, name):
    supply = name.rsplit("_", 1)[1]
    return np.mean([printed[f"rise_{supply}"], printed[f"fall_{supply}"]])


def test_slew_scale_agrees_with_an_independent_run(repository, cases, tmp_path, monkeypatch):
    plan = prepare(repository, tmp_path, monkeypatch, f"{NOMINAL},{LOW}")

    # Measure each corner in a worker of its own, because a second model load in one libngspice
    # takes about three times as long as the first.
    with start_batch(cases, tmp_path / "batch", plan) as batch:
        units = [nldm.Unit(plan.setup, Corner.parse(name), nldm.SCALE_CELL) for name in (NOMINAL, LOW)]
        results = run_units(nldm.measure_scale_transition, units, 2, tmp_path / "runs")
        output, _ = batch.communicate(timeout=600)

    failed = [result for result in results if isinstance(result, Exception)]
    assert not failed, failed
    measured = {result["corner"]: result["transition"] for result in results}
    assert batch.returncode == 0, output
    assert re.search(r"^ngbehavior hsa$", output, re.MULTILINE), "ngspice did not read .spiceinit"
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    scale = slew_scale(measured[LOW], measured[NOMINAL])
    batch_scale = slew_scale(batch_transition(printed, LOW), batch_transition(printed, NOMINAL))

    assert scale == pytest.approx(batch_scale, rel=0.10)


def never_settled(unit):
    """The error of an edge whose run is far too short to settle, with no retry."""
    bench = nldm.Bench(unit.setup, unit.corner, nldm.SCALE_CELL)
    try:
        bench.edge("A", "Y", {}, True, 0.01e-9, 0.0095206e-12, nldm.Expected(1e-15), retries=0)
    except nldm.CharacterisationError as error:
        return str(error)
    finally:
        bench.close()
    return None


def test_edge_that_never_settles_raises(repository, tmp_path, monkeypatch):
    plan = prepare(repository, tmp_path, monkeypatch, NOMINAL)

    [error] = run_units(never_settled, [nldm.Unit(plan.setup, Corner.parse(NOMINAL), nldm.SCALE_CELL)], 1,
                        tmp_path / "runs")

    assert isinstance(error, str) and "did not settle" in error, error


def pin_charges(unit):
    """The charge the input source delivers on each edge of inv_1 A."""
    bench = nldm.Bench(unit.setup, unit.corner, nldm.SCALE_CELL)
    try:
        return {edge: bench.edge("A", "Y", {}, edge == "rise", 0.01e-9, 0.0005e-12, nldm.Expected(1e-11),
                                 retries=4)["charge"] for edge in ("rise", "fall")}
    finally:
        bench.close()


def test_pin_charge_agrees_with_an_independent_run(repository, cases, tmp_path, monkeypatch):
    plan = prepare(repository, tmp_path, monkeypatch, NOMINAL)
    folder = tmp_path / "charge"
    folder.mkdir()
    deck = Template((cases / "inv_1_charge.sp").read_text()).substitute(
        pdk_root=plan.kit.root.parent, options=plan.project.options)
    (folder / "inv_1_charge.sp").write_text(deck)
    shutil.copy(cases / "spiceinit", folder / ".spiceinit")

    # our run in a worker of its own, since a second model load in one libngspice takes about three
    # times as long as the first
    with subprocess.Popen([shutil.which("ngspice"), "-b", "inv_1_charge.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as batch:
        [measured] = run_units(pin_charges, [nldm.Unit(plan.setup, Corner.parse(NOMINAL), nldm.SCALE_CELL)], 1,
                               tmp_path / "runs")
        output, _ = batch.communicate(timeout=600)

    assert not isinstance(measured, Exception), measured
    assert batch.returncode == 0, output
    printed = {name: float(value) for name, value in re.findall(r"^(charge_\w+) = (\S+)$", output, re.MULTILINE)}
    # the source's branch current flows into its positive node from outside, so the delivered charge is its negative
    assert measured["rise"] == pytest.approx(-printed["charge_rise"], rel=0.02)
    assert measured["fall"] == pytest.approx(-printed["charge_fall"], rel=0.02)
    assert measured["rise"] > 0 > measured["fall"]


# One point per cell and supply near the middle of its table, the kit's fourth transition (0.1225 ns,
# times the slew scale of 3.13e6 at 0.30 V) into 7.5 fF, on the first arc. The last point is a
# short delay under a long transition: nor3_1 C rising at tt_125C_0v25 from a 41.7 us input into
# 0.5 fF, which came out 0.56 % off before the step followed short delays.
TENFOLD_POINTS = [
    (NOMINAL, "sky130_fd_sc_hd__inv_1", "A", 0.1225e-9, 7.5e-15),
    (NOMINAL, "sky130_fd_sc_hd__nor3_1", "A", 0.1225e-9, 7.5e-15),
    (LOW, "sky130_fd_sc_hd__inv_1", "A", 0.1225e-9 * 3.13e6, 7.5e-15),
    (LOW, "sky130_fd_sc_hd__nor3_1", "A", 0.1225e-9 * 3.13e6, 7.5e-15),
    ("tt_125C_0v25", "sky130_fd_sc_hd__nor3_1", "C", 41.7e-6, 0.5e-15),
]


def tenfold(job):
    """Each edge of one arc by the step rule, and again with a tenth of its step.

    The rule runs with the edge it expects from a first run, as a sweep expects from the points
    before, so that the step under test is the one the tables are made with.
    """
    unit, related_pin, slew, load = job
    bench = nldm.Bench(unit.setup, unit.corner, unit.cell)
    try:
        arc = next(arc for arc in cell_arcs(unit.cell, bench.group) if arc.related_pin == related_pin)
        pairs = []
        for output_rising in (True, False):
            state, input_rising = next(arc.states_for(output_rising))
            first = bench.edge(arc.related_pin, arc.output, state.as_dict(), input_rising, slew, load,
                               nldm.Expected(slew), retries=nldm.CELL_RETRIES)
            ruled = bench.edge(arc.related_pin, arc.output, state.as_dict(), input_rising, slew, load,
                               nldm.Expected(first["transition"], first["delay"]), retries=0)
            fine = bench.transient(arc.related_pin, arc.output, state.as_dict(), input_rising, slew, load,
                                   nldm.number(ruled["step"] / 10), ruled["stop"])
            pairs.append((output_rising, ruled, fine))
        return pairs
    finally:
        bench.close()


def test_step_rule_agrees_with_ten_times_the_points(repository, tmp_path, monkeypatch):
    plans = {NOMINAL: prepare(repository, tmp_path, monkeypatch, f"{NOMINAL},{LOW}")}
    plans["tt_125C_0v25"] = library.prepare(repository / "signoff" / "etacurve-hot-cold.toml", "tt_125C_0v25", None,
                                            tmp_path / "cache" / "ngspice.sqlite", 1, tmp_path / "runs")
    jobs = [(nldm.Unit(plans.get(corner, plans[NOMINAL]).setup, Corner.parse(corner), cell), pin, slew, load)
            for corner, cell, pin, slew, load in TENFOLD_POINTS]

    results = run_units(tenfold, jobs, 2, tmp_path / "runs", describe=lambda job: str(job[0]))

    failed = [result for result in results if isinstance(result, Exception)]
    assert not failed, failed
    for job, pairs in zip(jobs, results):
        for output_rising, ruled, fine in pairs:
            assert fine["settled"], (job, output_rising)
            for figure in ("delay", "transition"):
                assert ruled[figure] == pytest.approx(fine[figure], rel=0.003), (job, output_rising, figure)
