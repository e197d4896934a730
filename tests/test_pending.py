import re
from pathlib import Path

import pytest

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
    ci = {corner.name for corner in load("signoff/etacurve.toml").corners}
    for corner in grid(1800):
        if corner.name not in ci:
            assert f"todo:corner:{corner.name}" in keys
