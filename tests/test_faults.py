import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "etacurve.toml").read_text()).get("fault", [])


def test_faults_are_listed():
    assert {fault["name"] for fault in FAULTS} == {"swapped_rise_fall", "doubled_pulldown_length", "lut_axes_swapped",
                                                   "lut_millivolts_as_volts"}


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_patch_opens_by_saying_it_is_a_deliberate_test_bug(fault):
    opening = (ROOT / fault["patch"]).read_text().splitlines()[:3]
    assert "deliberate test bug" in " ".join(opening)


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_patch_still_applies(fault):
    applied = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", fault["patch"]], cwd=ROOT,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "offset" not in applied.stdout and "fuzz" not in applied.stdout, applied.stdout
