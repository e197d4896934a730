import math

import numpy as np
import pytest

from etacurve.measure import MeasureError, charge, crossing, delay, transition

NS = 1e-9
VDD = 1.8
TIME = np.linspace(0.0, 12 * NS, 1201)


def ramp(start, duration, first, last):
    return np.interp(TIME, [start * NS, (start + duration) * NS], [first, last])


def test_crossing_just_below_the_last_sample_is_found():
    time = [0.0, 1 * NS]
    voltage = [0.0, 1.0]

    assert crossing(time, voltage, 1.0 - 1e-9, rising=True) == pytest.approx(1 * NS, rel=1e-6)
    with pytest.raises(MeasureError):
        crossing(time, voltage, 1.0 + 1e-9, rising=True)


def test_crossing_is_interpolated_between_samples():
    time = [0.0, 2 * NS, 4 * NS]
    voltage = [0.1, 0.5, 1.7]

    # 2 ns + (0.9 - 0.5) / (1.7 - 0.5) * 2 ns
    assert crossing(time, voltage, 0.9, rising=True) == pytest.approx(2 * NS + 2 * NS / 3, rel=1e-12)


def test_crossing_follows_the_sense():
    time = [0.0, 1.0, 2.0, 3.0]
    pulse = [0.0, 1.0, 1.0, 0.0]

    assert crossing(time, pulse, 0.5, rising=True) == pytest.approx(0.5)
    assert crossing(time, pulse, 0.5, rising=False) == pytest.approx(2.5)


def test_crossing_after_skips_an_earlier_crossing():
    time = [0.0, 1.0, 2.0, 3.0]
    twice = [0.0, 1.0, 0.0, 1.0]

    assert crossing(time, twice, 0.5, rising=True) == pytest.approx(0.5)
    assert crossing(time, twice, 0.5, rising=True, after=1.5) == pytest.approx(2.5)


def test_crossing_after_is_honoured_inside_a_segment():
    time = [0.0, 1.0, 2.0, 3.0]
    twice = [0.0, 1.0, 0.0, 1.0]

    assert crossing(time, twice, 0.5, rising=True, after=0.8) == pytest.approx(2.5)


def test_waveform_that_never_crosses_raises():
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing([0.0, 1.0, 2.0], [0.0, 0.4, 0.45], 0.5, rising=True)


def test_waveform_with_nan_raises():
    with pytest.raises(MeasureError, match="non-finite"):
        crossing([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5, rising=True)


def test_waveforms_of_unequal_length_raise():
    with pytest.raises(MeasureError, match="unequal lengths"):
        crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, rising=True)


def test_delay_and_transition_of_a_falling_output(thresholds):
    vin = ramp(1, 2, 0.0, VDD)
    vout = ramp(2.5, 4, VDD, 0.0)

    # input at 50 % at 2 ns, output at 50 % at 4.5 ns, 80 % at 3.3 ns and 20 % at 5.7 ns
    assert delay(TIME, vin, vout, VDD, True, False, thresholds) == pytest.approx(2.5 * NS, rel=1e-6)
    assert transition(TIME, vout, VDD, False, thresholds) == pytest.approx(2.4 * NS, rel=1e-6)


def test_delay_and_transition_of_a_rising_output(thresholds):
    vin = ramp(1, 2, VDD, 0.0)
    vout = ramp(3, 1, 0.0, VDD)

    # input at 50 % at 2 ns, output at 50 % at 3.5 ns, 20 % at 3.2 ns and 80 % at 3.8 ns
    assert delay(TIME, vin, vout, VDD, False, True, thresholds) == pytest.approx(1.5 * NS, rel=1e-6)
    assert transition(TIME, vout, VDD, True, thresholds) == pytest.approx(0.6 * NS, rel=1e-6)


def test_trip_points_are_read_by_edge(thresholds):
    skewed = thresholds | {"input_threshold_pct_rise": 0.3, "input_threshold_pct_fall": 0.9,
                           "output_threshold_pct_rise": 0.9, "output_threshold_pct_fall": 0.7}
    vin = ramp(1, 2, 0.0, VDD)
    vout = ramp(2.5, 4, VDD, 0.0)

    # input at 30 % at 1.6 ns, output at 70 % at 3.7 ns
    assert delay(TIME, vin, vout, VDD, True, False, skewed) == pytest.approx(2.1 * NS, rel=1e-6)


def test_transition_is_divided_by_the_slew_derate(thresholds):
    vout = ramp(2.5, 4, VDD, 0.0)

    derated = thresholds | {"slew_derate_from_library": 0.5}
    assert transition(TIME, vout, VDD, False, derated) == pytest.approx(4.8 * NS, rel=1e-6)


def test_output_ahead_of_input_gives_negative_delay(thresholds):
    vin = ramp(0, 10, 0.0, VDD)
    vout = ramp(2, 1, 0.0, VDD)

    # output at 50 % at 2.5 ns, before the slow input reaches 50 % at 5 ns
    assert delay(TIME, vin, vout, VDD, True, True, thresholds) == pytest.approx(-2.5 * NS, rel=1e-6)


def test_charge_by_trapezoid():
    time = [0.0, 1 * NS, 3 * NS, 4 * NS]
    current = [0.0, 2e-3, 2e-3, 0.0]

    # 1 pC on each slope and 4 pC on the flat top
    assert charge(time, current) == pytest.approx(6e-12, rel=1e-12)


def test_charge_of_a_non_finite_current_raises():
    with pytest.raises(MeasureError):
        charge([0.0, 1.0], [0.0, math.inf])
