from pathlib import Path

import pytest

from etacurve.kit import Kit
from etacurve.spice import session

REPOSITORY = Path(__file__).resolve().parent.parent

# Cells whose kit Liberty groups the writer and arc tests read.
STRUCTURE_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor3_1", "sky130_fd_sc_hd__xnor2_1")


@pytest.fixture(autouse=True)
def no_deck_loaded():
    # A test that fails with a session loaded would otherwise stop every later test of its worker from loading.
    session._loaded = None
    yield
    session._loaded = None


@pytest.fixture(scope="session")
def repository():
    return REPOSITORY


@pytest.fixture(scope="session")
def cases():
    return REPOSITORY / "tests" / "cases"


@pytest.fixture(scope="session")
def signoff_config():
    return REPOSITORY / "signoff" / "etacurve.toml"


@pytest.fixture(scope="session")
def thresholds():
    """The sky130_fd_sc_hd trip points in the form Header.thresholds() returns."""
    return {
        "input_threshold_pct_rise": 0.5,
        "input_threshold_pct_fall": 0.5,
        "output_threshold_pct_rise": 0.5,
        "output_threshold_pct_fall": 0.5,
        "slew_lower_threshold_pct_rise": 0.2,
        "slew_lower_threshold_pct_fall": 0.2,
        "slew_upper_threshold_pct_rise": 0.8,
        "slew_upper_threshold_pct_fall": 0.8,
        "slew_derate_from_library": 1.0,
    }


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def kit_structure(kit):
    """Header and cell groups of the kit Liberty at its own corner, cut once per session."""
    return kit.liberty_structure(list(STRUCTURE_CELLS))
