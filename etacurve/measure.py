"""Threshold crossings, delay, transition and charge from sampled waveforms."""

import numpy as np


class MeasureError(RuntimeError):
    pass


def significant(value, digits=6):
    """A number rounded to a few significant digits, so that decks, keys and tables print it alike."""
    return float(f"{value:.{digits}g}")


def crossing(time, voltage, level, rising, after=0.0):
    """Time of the first crossing of level in the given sense at or after a time, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("waveform has fewer than two samples or unequal lengths")
    if not np.all(np.isfinite(voltage)):
        raise MeasureError("waveform holds a non-finite value")

    below = voltage < level
    if rising:
        candidates = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        candidates = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = voltage[candidates], voltage[candidates + 1]
    t0, t1 = time[candidates], time[candidates + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    times = times[times >= after]
    if times.size == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.6g} V after {after:.6g} s")
    return float(times[0])


def delay(time, input_voltage, output_voltage, vdd, input_rising, output_rising, thresholds, after=0.0):
    input_level = vdd * thresholds["input_threshold_pct_rise" if input_rising else "input_threshold_pct_fall"]
    output_level = vdd * thresholds["output_threshold_pct_rise" if output_rising else "output_threshold_pct_fall"]
    start = crossing(time, input_voltage, input_level, input_rising, after)
    return crossing(time, output_voltage, output_level, output_rising, after) - start


def transition(time, voltage, vdd, rising, thresholds, after=0.0):
    edge = "rise" if rising else "fall"
    lower = vdd * thresholds[f"slew_lower_threshold_pct_{edge}"]
    upper = vdd * thresholds[f"slew_upper_threshold_pct_{edge}"]
    if rising:
        span = crossing(time, voltage, upper, True, after) - crossing(time, voltage, lower, True, after)
    else:
        span = crossing(time, voltage, lower, False, after) - crossing(time, voltage, upper, False, after)
    return span / thresholds["slew_derate_from_library"]


def charge(time, current):
    """Charge carried by a current over the whole waveform, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise MeasureError("current waveform is empty, short or non-finite")
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))
