import re
import tomllib
from pathlib import Path

import pytest

from etacurve.grid import Points, load as load_grid
from etacurve.checks.between import listed
from etacurve.config import load
from etacurve.corners import grid
from etacurve.library import METHOD_CELLS

PENDING = Path(__file__).parents[1] / "signoff" / "pending"


def rows(text):
    parsed = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"pending row without a reason: {line!r}")
        parsed.append((key, reason.strip()))
    return parsed


def test_every_row_has_a_key_and_a_reason():
    assert rows(PENDING.read_text())


def test_a_row_without_reason_is_refused():
    with pytest.raises(ValueError):
        rows("etacurve:liberty:sky130_fd_sc_hd__buf_8/*/present\n")


def test_no_accuracy_figure_is_pending():
    for key, _ in rows(PENDING.read_text()):
        assert not re.match(r"^[^:]+:(arcs|reference)(:|$)", key), key


def test_no_wildcard_row_covers_a_cell_taken_through_the_method():
    for key, _ in rows(PENDING.read_text()):
        if key.endswith("/*/present"):
            assert not any(cell in key for cell in METHOD_CELLS), key


def test_every_corner_outside_ci_has_a_row():
    keys = {key for key, _ in rows(PENDING.read_text())}
    ci = {corner.name for name in ("etacurve.toml", "etacurve-hot-cold.toml")
          for corner in load(PENDING.parent / name).corners}
    for corner in grid(1800):
        if corner.name not in ci:
            assert f"todo:corner:{corner.name}" in keys


def test_every_cell_the_grid_file_leaves_out_stands_on_the_list():
    text = PENDING.read_text()
    for (cell, corner), entry in load_grid().items():
        if entry.left_out:
            assert listed(text, cell, corner), (cell, corner)


def test_no_planted_fault_targets_a_cell_the_grid_file_leaves_out():
    points = load_grid()
    for fault in tomllib.loads((PENDING.parent / "etacurve.toml").read_text())["fault"]:
        if "fails" not in fault:
            continue
        _, _, item = fault["fails"].partition(":")
        cell, corner = item.split("/")[:2]
        assert not points.get((cell, corner), Points()).left_out, fault["name"]
