import re
import shutil
import subprocess
from string import Template

import numpy as np
import pytest

from etacurve import library, nldm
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


def test_edge_that_never_settles_raises(repository, tmp_path, monkeypatch):
    plan = prepare(repository, tmp_path, monkeypatch, NOMINAL)
    bench = nldm.Bench(plan.setup, Corner.parse(NOMINAL), nldm.SCALE_CELL)

    try:
        with pytest.raises(nldm.CharacterisationError, match="did not settle"):
            bench.edge("A", "Y", {}, True, 0.01e-9, 0.0095206e-12, estimate=1e-15, retries=0)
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

    with subprocess.Popen([shutil.which("ngspice"), "-b", "inv_1_charge.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as batch:
        bench = nldm.Bench(plan.setup, Corner.parse(NOMINAL), nldm.SCALE_CELL)
        try:
            measured = {edge: bench.edge("A", "Y", {}, edge == "rise", 0.01e-9, 0.0005e-12, estimate=1e-11,
                                         retries=4)["charge"] for edge in ("rise", "fall")}
        finally:
            bench.close()
        output, _ = batch.communicate(timeout=600)

    assert batch.returncode == 0, output
    printed = {name: float(value) for name, value in re.findall(r"^(charge_\w+) = (\S+)$", output, re.MULTILINE)}
    # the source's branch current flows into its positive node from outside, so the delivered charge is its negative
    assert measured["rise"] == pytest.approx(-printed["charge_rise"], rel=0.02)
    assert measured["fall"] == pytest.approx(-printed["charge_fall"], rel=0.02)
    assert measured["rise"] > 0 > measured["fall"]
