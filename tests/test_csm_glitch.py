from types import SimpleNamespace

import numpy as np
import pytest

from etacurve.csm import glitch
from etacurve.csm.playback import PlaybackError
from etacurve.measure import MeasureError

NS = 1e-9
TIME = np.linspace(0.0, 10.0, 10001) * NS


def trapezoid(peak, rise=1.0, top=2.0, fall=1.0, start=1.0, vdd=1.0, up=True):
    """A pulse from rest to peak (a share of the supply) in rise ns, held for top ns and back in fall ns."""
    corners = [0.0, start, start + rise, start + rise + top, start + rise + top + fall, 10.0]
    shares = [0.0, 0.0, peak, peak, 0.0, 0.0]
    share = np.interp(TIME / NS, corners, shares)
    return vdd * share if up else vdd * (1 - share)


def test_full_pulse_crossings_width_and_transitions_by_hand(thresholds):
    measured = glitch.pulse(TIME, trapezoid(1.0), 1.0, thresholds, True)

    # leading edge 1 to 2 ns, trailing 4 to 5 ns: half the peak at 1.5 and 4.5 ns
    assert measured["peak"] == pytest.approx(1.0)
    assert measured["width"] == pytest.approx(3.0 * NS, rel=1e-6)
    assert measured["crossings"]["delay"] == pytest.approx((1.5 * NS, 4.5 * NS), rel=1e-6)
    assert measured["transitions"] == pytest.approx((0.6 * NS, 0.6 * NS), rel=1e-6)


def test_pulse_down_from_the_supply_is_measured_alike(thresholds):
    up = glitch.pulse(TIME, trapezoid(0.7, fall=2.0, vdd=1.8), 1.8, thresholds, True)
    down = glitch.pulse(TIME, trapezoid(0.7, fall=2.0, vdd=1.8, up=False), 1.8, thresholds, False)

    assert down["peak"] == pytest.approx(up["peak"])
    assert down["width"] == pytest.approx(up["width"], rel=1e-6)
    assert down["crossings"]["delay"] == pytest.approx(up["crossings"]["delay"], rel=1e-6)


def test_pulse_clearing_the_threshold_by_exactly_the_margin_has_crossings(thresholds):
    measured = glitch.pulse(TIME, trapezoid(0.6), 1.0, thresholds, True)

    assert "delay" in measured["crossings"]
    assert "upper" not in measured["crossings"]
    assert measured["transitions"] is None


def test_pulse_just_short_of_the_margin_has_no_crossing(thresholds):
    measured = glitch.pulse(TIME, trapezoid(0.5999), 1.0, thresholds, True)

    assert "delay" not in measured["crossings"]
    assert "lower" in measured["crossings"]
    assert measured["width"] == pytest.approx(3.0 * NS, rel=1e-3)


def test_pulse_that_never_falls_to_half_its_peak_raises(thresholds):
    volts = np.interp(TIME / NS, [0, 1, 2, 10], [0, 0, 0.8, 0.45])

    with pytest.raises(MeasureError, match="never falls back to half its peak"):
        glitch.pulse(TIME, volts, 1.0, thresholds, True)


def test_pulse_that_does_not_come_to_rest_raises(thresholds):
    volts = np.interp(TIME / NS, [0, 1, 2, 4, 10], [0, 0, 0.8, 0.3, 0.3])

    with pytest.raises(MeasureError, match="ends 0.300"):
        glitch.pulse(TIME, volts, 1.0, thresholds, True)


def test_pulse_that_does_not_start_at_rest_raises(thresholds):
    with pytest.raises(MeasureError, match="starts"):
        glitch.pulse(TIME, trapezoid(0.8) + 0.2, 1.0, thresholds, True)


def test_no_pulse_raises(thresholds):
    with pytest.raises(MeasureError, match="no pulse"):
        glitch.pulse(TIME, trapezoid(0.05), 1.0, thresholds, True)


@pytest.mark.parametrize("garbled", ["nan", "short"])
def test_garbled_waveform_raises(thresholds, garbled):
    volts = trapezoid(0.8)
    if garbled == "nan":
        volts[500] = np.nan
    else:
        volts = volts[:-1]
    with pytest.raises(MeasureError):
        glitch.pulse(TIME, volts, 1.0, thresholds, True)


def run_values(thresholds, cell_peak, model_peak, model_shift=0.0, model_top=2.0):
    cell = glitch.pulse(TIME, trapezoid(cell_peak), 1.0, thresholds, True)
    model = glitch.pulse(TIME, trapezoid(model_peak, start=1.0 + model_shift, top=model_top), 1.0, thresholds, True)
    return {"cell": cell, "model": model, "a_time": 0.5 * NS, "b_time": 3.0 * NS, "slew": 0.2 * NS}


def test_clearing_pulse_is_judged_by_both_crossings(thresholds):
    # the model's pulse is 0.1 ns late on its leading edge and 0.3 ns late on its trailing edge
    row = glitch.compare(run_values(thresholds, 1.0, 1.0, model_shift=0.1, model_top=2.2))

    assert row["judged"] == "crossings"
    # leading delay 1.0 ns from A, 0.1 ns late; trailing delay 1.5 ns from B, 0.3 ns late
    assert row["delay_pct"] == pytest.approx(20.0, rel=1e-4)
    assert row["slew_pct"] == pytest.approx(0.0, abs=1e-6)


def test_pulse_below_the_margin_is_judged_by_peak_and_width(thresholds):
    row = glitch.compare(run_values(thresholds, 0.5, 0.53, model_top=2.3))

    assert row["judged"] == "peak"
    assert row["peak_pct"] == pytest.approx(3.0, rel=1e-6)
    # widths at half the peak: 3.0 ns against 3.3 ns
    assert row["width_pct"] == pytest.approx(10.0, rel=1e-4)
    assert row["delay_pct"] is None


def test_model_short_of_the_margin_where_the_cell_clears_raises(thresholds):
    with pytest.raises(PlaybackError, match="does not pass the output threshold"):
        glitch.compare(run_values(thresholds, 0.7, 0.59))


def test_missing_side_raises(thresholds):
    values = run_values(thresholds, 0.7, 0.7)
    del values["model"]
    values["model_failure"] = "no pulse"

    with pytest.raises(PlaybackError, match="no pulse"):
        glitch.compare(values)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_takes_the_worst_of_each_judged_figure(order):
    rows = [{"judged": "crossings", "delay_pct": 4.0, "slew_pct": 1.0, "peak_pct": 9.0, "width_pct": 9.0},
            {"judged": "crossings", "delay_pct": 2.0, "slew_pct": 3.0, "peak_pct": 0.1, "width_pct": 0.1},
            {"judged": "peak", "delay_pct": None, "slew_pct": None, "peak_pct": 1.5, "width_pct": 2.5},
            {"judged": "peak", "delay_pct": None, "slew_pct": None, "peak_pct": 0.5, "width_pct": 4.5}]
    ordered = [rows[index] for index in order] + rows[2:][::1 if order[0] == 0 else -1]

    figures = glitch.summary(ordered)

    assert figures["glitch_delay_error_pct"] == 4.0
    assert figures["glitch_slew_error_pct"] == 3.0
    # the crossing rows' peaks are reported, not judged
    assert figures["glitch_peak_error_pct"] == 1.5
    assert figures["glitch_width_error_pct"] == 4.5


def test_summary_without_a_peak_case_raises():
    rows = [{"judged": "crossings", "delay_pct": 4.0, "slew_pct": 1.0, "peak_pct": 0.0, "width_pct": 0.0}]

    with pytest.raises(PlaybackError, match="no glitch case judged peak_pct"):
        glitch.summary(rows)


def test_pulse_with_two_humps_on_one_edge_raises(thresholds):
    # a first hump to 0.7 and a dip to 0.3 before the peak would mix the 20 % and 80 % crossings of two edges
    volts = np.interp(TIME / NS, [0, 1, 1.5, 2.5, 3.0, 4.0, 5.0, 10], [0, 0, 0.7, 0.3, 1.0, 1.0, 0, 0])

    # half the peak, 0.5 of the supply, is crossed three times before the peak
    with pytest.raises(MeasureError, match="crosses 0.500 of the supply 3 times on one edge"):
        glitch.pulse(TIME, volts, 1.0, thresholds, True)


def recording_glitch(thresholds, peak_of_fraction):
    """A Glitch whose runs give the cell's peak as a function of the separation in upstream delays."""
    item = object.__new__(glitch.Glitch)
    item.chain = SimpleNamespace(name="made-up", thresholds=thresholds)
    item.runs, item.played = {}, {}
    item.levels = lambda kind: (0, True)
    item.upstream_delay = lambda kind: 1.0

    def run(kind, separation, both=False):
        peak = peak_of_fraction(separation)
        values = {"cell_peak": peak, "cell": {"transitions": (1.0, 1.0) if peak >= 0.9 else None}}
        (item.played if both else item.runs)[(kind, separation)] = values
        return values

    item.run = run
    return item


def test_cases_land_in_their_classes(thresholds):
    cases = recording_glitch(thresholds, lambda s: min(s / 2, 1.0)).cases("low")
    peaks = {name: values["cell_peak"] for name, _, _, values in cases}

    assert peaks["full"] == 1.0
    assert abs(peaks["clearing"] - 0.7) <= glitch.TARGET_TOLERANCE
    assert abs(peaks["below"] - 0.5) <= glitch.TARGET_TOLERANCE


def test_below_case_above_the_threshold_at_every_separation_raises(thresholds):
    # a hazard of the upstream cell that lifts the peak past the threshold even at zero separation
    with pytest.raises(PlaybackError, match="no separation gives a low pulse whose peak lies between 0.10 and 0.60"):
        recording_glitch(thresholds, lambda s: 0.6 + 0.1 * s).cases("low")


def test_peak_jumping_past_the_below_class_raises(thresholds):
    # a regenerative driven stage whose peak jumps from 0.05 to 0.95 within one step of the search
    # neither partial class holds a run: the clearing search is the first to find none
    with pytest.raises(PlaybackError, match="no separation gives a low pulse whose peak lies between 0.60 and inf"):
        recording_glitch(thresholds, lambda s: 0.05 if s < 1.234 else 0.95).cases("low")


def test_model_without_a_pulse_where_the_cell_stays_below_is_scored(thresholds):
    cell = glitch.pulse(TIME, trapezoid(0.45), 1.0, thresholds, True)
    values = {"cell": cell, "model_peak": 0.04, "model_failure": "no pulse: the output moves 0.040 of the supply",
              "a_time": 0.5 * NS, "b_time": 3.0 * NS, "slew": 0.2 * NS}

    row = glitch.compare(values)

    assert row["peak_pct"] == pytest.approx(41.0)
    assert row["width_pct"] == 100.0


def test_given_fractions_play_both_sides_without_a_search(thresholds):
    item = recording_glitch(thresholds, lambda s: min(s / 2, 1.0))

    cases = item.cases("low", {"full": 3.0, "clearing": 1.4, "below": 1.0})

    assert [(name, fraction) for name, fraction, _, _ in cases] == [("full", 3.0), ("clearing", 1.4), ("below", 1.0)]
    assert item.runs == {}
    assert sorted(item.played) == [("low", 1.0), ("low", 1.4), ("low", 3.0)]


@pytest.mark.parametrize("up", [True, False])
def test_rest_time_is_the_last_moment_away_from_the_rail(up):
    # a pulse whose tail decays from 0.8 of the supply with a time constant of 1 ns from 2 ns on
    share = np.where(TIME < 2 * NS, np.interp(TIME / NS, [0, 1, 2], [0, 0, 0.8]), 0.8 * np.exp(-(TIME - 2 * NS) / NS))
    volts = 1.8 * (share if up else 1 - share)

    # 0.8 exp(-t / 1 ns) falls to 0.1 at t = ln 8 ns after 2 ns
    assert glitch.rest_time(TIME, volts, 1.8, up, 0.0) == pytest.approx((2 + np.log(8)) * NS, abs=0.002 * NS)
