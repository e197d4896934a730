import numpy as np
import pytest

from etacurve import nldm
from etacurve.spice.ngspice import NgspiceError

NS = 1e-9
VDD = 1.8
TIME = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 1.0]) * NS


class Waveforms:
    """Stands in for libngspice after a transient of inv_1 with a rising input."""

    def __init__(self, output, time=TIME):
        self.vectors = {
            "time": time,
            "a": np.array([0.0, 0.0, VDD, VDD, VDD, VDD]),
            "y": np.array(output),
            "v_a#branch": np.array([0.0, 0.0, -1e-6, 0.0, 0.0, 0.0]),
        }

    def vector(self, name):
        return self.vectors[name]


def falling_edge(thresholds):
    return nldm.Edge("A", "Y", True, False, VDD, 0.0, 0.1 * NS, 1.0 * NS, thresholds)


def test_ramp_share_of_the_kit_trip_points(thresholds):
    assert nldm.ramp_share(thresholds) == pytest.approx(0.6)
    assert nldm.ramp_share(thresholds | {"slew_derate_from_library": 0.5}) == pytest.approx(1.2)


def test_ramp_share_needs_one_share_for_both_edges(thresholds):
    with pytest.raises(nldm.CharacterisationError):
        nldm.ramp_share(thresholds | {"slew_lower_threshold_pct_fall": 0.1})


def test_settled_edge_gives_delay_transition_and_charge(thresholds):
    values = falling_edge(thresholds)(Waveforms([VDD, VDD, VDD, 0.0, 0.0, 0.0]))

    # input at 50 % at 0.15 ns, output at 50 % at 0.25 ns, 80 % at 0.22 ns and 20 % at 0.28 ns
    assert values["settled"] is True
    assert values["delay"] == pytest.approx(0.1 * NS, rel=1e-9)
    assert values["transition"] == pytest.approx(0.06 * NS, rel=1e-9)
    # 1 uA peak over two 0.1 ns slopes, delivered by the source
    assert values["charge"] == pytest.approx(1e-16, rel=1e-9)


def test_edge_far_from_its_target_is_not_settled(thresholds):
    values = falling_edge(thresholds)(Waveforms([VDD, VDD, VDD, 1.5, 1.2, 0.9]))

    assert values["settled"] is False
    assert "delay" not in values
    assert values["end"] == pytest.approx(0.9)


def test_transient_that_stopped_early_raises(thresholds):
    with pytest.raises(NgspiceError, match="stopped"):
        falling_edge(thresholds)(Waveforms([VDD, VDD, VDD, 0.0, 0.0, 0.0], time=TIME * 0.9))


def test_edge_keys_differ_by_target(thresholds):
    settled_low = nldm.Edge("A", "Y", True, False, VDD, 0.0, 0.1 * NS, 1.0 * NS, thresholds)
    settled_high = nldm.Edge("A", "Y", True, False, VDD, VDD, 0.1 * NS, 1.0 * NS, thresholds)

    assert settled_low.key != settled_high.key


def test_settled_edge_without_its_crossing_raises_at_once(thresholds):
    # the output sits at its target from the start, so its falling crossing is missing
    with pytest.raises(nldm.MeasureError, match="output settled"):
        falling_edge(thresholds)(Waveforms([0.0, 0.0, 0.0, 0.0, 0.0, 0.0]))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_tables_keep_the_slower_state_and_its_transition(order):
    slow = (np.array([[5.0, 1.0], [3.0, 8.0]]), np.array([[50.0, 10.0], [30.0, 80.0]]))
    fast = (np.array([[4.0, 2.0], [3.5, 7.0]]), np.array([[40.0, 20.0], [35.0, 70.0]]))
    states = [slow, fast]
    per_state = [states[index] for index in order]

    delays, transitions, _ = nldm.slowest_tables(per_state)

    assert delays.tolist() == [[5.0, 2.0], [3.5, 8.0]]
    assert transitions.tolist() == [[50.0, 20.0], [35.0, 80.0]]


@pytest.mark.parametrize("charges", [[2e-15, 3e-15], [3e-15, 2e-15]])
def test_pin_capacitance_takes_the_greatest_charge_over_the_swing(charges):
    found = nldm.pin_capacitances({"A": {"rise": charges, "fall": [1e-15]}}, vdd=0.5, unit=1e-12)

    assert found["A"]["rise"] == pytest.approx(0.006)
    assert found["A"]["fall"] == pytest.approx(0.002)
