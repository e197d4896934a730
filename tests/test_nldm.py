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


@pytest.mark.parametrize("end, settled", [(0.179, True), (0.181, False)])
def test_output_that_reaches_its_level_in_the_last_step(thresholds, end, settled):
    # the last sample lies just inside or just outside 10 % of the 1.8 V rail
    values = falling_edge(thresholds)(Waveforms([VDD, VDD, VDD, 1.0, 0.3, end]))

    assert values["settled"] is settled


class Runs:
    """Stands in for a bench's transients: hands out prepared results and records each step and stop."""

    def __init__(self, *results):
        self.results = list(results)
        self.calls = []

    def __call__(self, step, stop):
        self.calls.append((step, stop))
        return self.results[min(len(self.calls), len(self.results)) - 1]


def settled(transition, delay=1e-9):
    return {"settled": True, "transition": transition, "delay": delay, "end": 0.0}


UNSETTLED = {"settled": False, "end": 0.9}
START, EDGE = 1e-10, 1e-9


def test_edge_that_settles_at_once_runs_once():
    runs = Runs(settled(2e-9))

    values = nldm.settle(runs, START, EDGE, nldm.Expected(2e-9, 1e-9), retries=3, describe="inv_1")

    # stop after the input edge, the positive delay and three transitions; steps of a fortieth of the
    # delay, which is shorter than the transition
    assert runs.calls == [(pytest.approx(2.5e-11), pytest.approx(8.1e-9))]
    assert values["attempts"] == 1


def test_edge_that_needs_one_doubling():
    runs = Runs(UNSETTLED, settled(3e-9, delay=-3e-9))

    values = nldm.settle(runs, START, EDGE, nldm.Expected(2e-9, -5e-9), retries=3, describe="inv_1")

    # a negative expected delay adds nothing to the stop, and one longer than the transition leaves
    # the transition as the span
    assert [stop for _, stop in runs.calls] == [pytest.approx(7.1e-9), pytest.approx(13.1e-9)]
    assert [step for step, _ in runs.calls] == [pytest.approx(5e-11), pytest.approx(1e-10)]
    assert values["attempts"] == 2


def test_edge_that_never_settles_raises_after_its_retries():
    runs = Runs(UNSETTLED)

    with pytest.raises(nldm.CharacterisationError, match="did not settle"):
        nldm.settle(runs, START, EDGE, nldm.Expected(2e-9), retries=4, describe="inv_1")
    assert len(runs.calls) == 5


@pytest.mark.parametrize("measured, runs_needed", [(1e-9, 1), (0.999e-9, 2)])
def test_transition_must_span_twenty_steps(measured, runs_needed):
    # the step is 2e-9 / 40 = 5e-11, so 1e-9 spans exactly twenty steps
    runs = Runs(settled(measured, delay=5e-9), settled(measured, delay=5e-9))

    values = nldm.settle(runs, START, EDGE, nldm.Expected(2e-9, 5e-9), retries=3, describe="inv_1")

    assert len(runs.calls) == runs_needed
    assert values["step"] <= measured / nldm.FEWEST_STEPS
    if runs_needed == 2:
        assert runs.calls[1][0] == pytest.approx(measured / nldm.STEPS_PER_TRANSITION)


@pytest.mark.parametrize("delay, runs_needed, second_step", [
    (-5e-10, 1, None), (-4.99e-10, 2, 4.99e-10 / 40), (0.0, 2, 2e-10 / 40)])
def test_short_delay_must_span_twenty_steps(delay, runs_needed, second_step):
    # the expected 1 ns delay under a 2 ns transition sets a step of 2.5e-11 s, so a measured delay
    # of 5e-10 s holds exactly twenty steps; a zero delay still spans a tenth of the transition
    runs = Runs(settled(2e-9, delay=delay), settled(2e-9, delay=delay))

    nldm.settle(runs, START, EDGE, nldm.Expected(2e-9, 1e-9), retries=3, describe="inv_1")

    assert len(runs.calls) == runs_needed
    if second_step:
        assert runs.calls[1][0] == pytest.approx(second_step)


@pytest.mark.parametrize("transition, delay, expected_span", [
    (2e-9, 5e-9, 2e-9), (2e-9, 1e-9, 1e-9), (2e-9, -1e-9, 1e-9), (2e-9, 1e-11, 2e-10), (2e-9, 0.0, 2e-10)])
def test_span_is_the_transition_or_a_shorter_delay(transition, delay, expected_span):
    assert nldm.span(transition, delay) == pytest.approx(expected_span)


def test_step_never_exceeds_a_million_input_edges():
    step, _ = nldm.timing(1e-12, 1e-11, nldm.Expected(1e-3, 1e-3))

    # a fortieth of the transition would be 2.5e-5 s
    assert step == pytest.approx(1e-5)


def test_step_grows_to_hold_a_run_in_five_thousand_steps():
    # a slow 10 ns input edge against a 20 ps output: a fortieth would need over 20000 steps
    step, stop = nldm.timing(0.0, 10e-9, nldm.Expected(20e-12, 20e-12))

    assert stop / step == pytest.approx(nldm.MOST_STEPS, rel=1e-5)


@pytest.mark.parametrize("delay, fails", [(1.999e-3, False), (2.001e-3, True)])
def test_run_beyond_five_thousand_steps_under_the_edge_cap_is_refused(delay, fails):
    # a 1 ps input edge caps the step at 1e-6 s, and a 1 ms transition after a 2 ms delay brings the
    # stop to just under or just over 5 ms
    expected = nldm.Expected(1e-3, delay)
    if fails:
        with pytest.raises(nldm.TooManySteps, match="5000 steps"):
            nldm.timing(0.0, 1e-12, expected)
    else:
        step, stop = nldm.timing(0.0, 1e-12, expected)
        assert step == pytest.approx(1e-6) and stop / step <= nldm.MOST_STEPS


def test_refused_run_counts_as_an_attempt_and_doubles_the_transition():
    runs = Runs(settled(2e-3, delay=2e-3))

    with pytest.raises(nldm.CharacterisationError, match="5000 steps"):
        nldm.settle(runs, 0.0, 1e-12, nldm.Expected(2e-3, 2e-3), retries=2, describe="inv_1")
    assert runs.calls == []


@pytest.mark.parametrize("edge_in_steps, count", [(0.1, 1), (0.49, 1), (0.5, 2), (1.0, 4), (2.4, 9), (2.5, 10),
                                                   (100.0, 10)])
def test_ramp_segments_are_never_shorter_than_a_quarter_step(edge_in_steps, count):
    assert nldm.segments(edge_in_steps * 1e-9, 1e-9) == count


@pytest.mark.parametrize("count", [1, 4, 10])
def test_ramp_corners_lie_on_one_straight_line(count):
    points = nldm.ramp_points(1.8, 0.0, 1e-10, 1e-9, count)
    times = [time for time, _ in points]

    assert len(points) == nldm.PWL_POINTS
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[0] == (0.0, 1.8)
    for time, volts in points[1:count + 2]:
        assert volts == pytest.approx(1.8 - 1.8 * (time - 1e-10) / 1e-9, abs=1e-12)
    assert all(volts == 0.0 for _, volts in points[count + 1:])


def test_pwl_of_the_wrong_length_is_refused():
    with pytest.raises(nldm.CharacterisationError, match="points"):
        nldm.pwl_text(nldm.held(0.3)[:-1])


def test_expected_edge_from_the_points_already_run():
    loads = [1.0, 2.0, 4.0]
    delays = np.array([[1.0, 2.0, 0.0], [3.0, 5.0, 0.0]])
    transitions = np.array([[10.0, 14.0, 0.0], [30.0, 50.0, 0.0]])

    assert nldm.expect(delays, transitions, loads, 0, 0, 7.0) == nldm.Expected(7.0)
    # twice the load, twice the first point
    assert nldm.expect(delays, transitions, loads, 0, 1, 7.0) == nldm.Expected(20.0, 2.0)
    # straight on from the two loads before: 14 + 2 * (14 - 10), 2 + 2 * (2 - 1)
    assert nldm.expect(delays, transitions, loads, 0, 2, 7.0) == nldm.Expected(22.0, 4.0)
    # a later row starts from the row before at the same load
    assert nldm.expect(delays, transitions, loads, 1, 1, 7.0) == nldm.Expected(14.0, 2.0)


def test_expected_transition_never_falls_below_the_last_load():
    loads = [1.0, 2.0, 4.0]
    transitions = np.array([[10.0, 8.0, 0.0]])
    delays = np.zeros_like(transitions)

    assert nldm.expect(delays, transitions, loads, 0, 2, 7.0).transition == 8.0
