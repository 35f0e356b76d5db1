"""Figures of the transimpedance channel from simulated waveforms and sweeps."""

import numpy as np

from measure.wrdata import MeasureError


def _checked(*arrays):
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        raise MeasureError(f"arrays of unequal length {sorted(lengths)}")
    if min(lengths) < 2:
        raise MeasureError("fewer than two points")
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasureError("non-finite values")
    return arrays


def fit_slope(x, y, low, high):
    """Least-squares slope of y(x) over low <= x <= high.

    Each point is weighted by the span of x that it stands for (trapezoid weights), so the fit
    approaches the continuous one whatever the sweep's step. An unweighted fit of a curve that
    bends at the window's ends moves with the step.
    """
    x, y = _checked(np.asarray(x, float), np.asarray(y, float))
    window = (x >= low * (1 - 1e-9)) & (x <= high * (1 + 1e-9))
    if window.sum() < 3:
        raise MeasureError(f"fewer than three points in the fit window {low:g} to {high:g}")
    x, y = x[window], y[window]
    spans = np.diff(x)
    if np.any(spans <= 0):
        raise MeasureError("the sweep does not rise inside the fit window")
    weight = np.concatenate([[spans[0]], spans[:-1] + spans[1:], [spans[-1]]]) / 2
    x_mean = np.sum(weight * x) / weight.sum()
    y_mean = np.sum(weight * y) / weight.sum()
    return np.sum(weight * (x - x_mean) * (y - y_mean)) / np.sum(weight * (x - x_mean) ** 2)


def slope_error_pct(current, output, gain_resistance, low=0.5e-6, high=25e-6):
    """Signed error of the transimpedance slope against the gain resistor, in percent."""
    if not gain_resistance > 0:
        raise MeasureError(f"gain resistance {gain_resistance!r} is not positive")
    return 100.0 * (fit_slope(current, output, low, high) / gain_resistance - 1.0)


def bandwidth(frequency, response):
    """-3 dB frequency of a low-pass response, relative to its value at the lowest frequency."""
    frequency, response = _checked(np.asarray(frequency, float), np.asarray(response))
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    magnitude = np.abs(response)
    reference = magnitude[0]
    if reference <= 0:
        raise MeasureError("zero response at the lowest frequency")
    level = reference / np.sqrt(2.0)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise MeasureError("the response never falls 3 dB inside the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("the response is below its own reference at the first point")
    f0, f1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    m0, m1 = 20 * np.log10(magnitude[index - 1]), 20 * np.log10(magnitude[index])
    target = 20 * np.log10(level)
    return 10 ** (f0 + (target - m0) * (f1 - f0) / (m1 - m0))


def peaking_db(frequency, response):
    """Largest rise of |response| above its value at the lowest frequency, in dB (zero if none)."""
    frequency, response = _checked(np.asarray(frequency, float), np.asarray(response))
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    magnitude = np.abs(response)
    if magnitude[0] <= 0:
        raise MeasureError("zero response at the lowest frequency")
    return max(0.0, 20.0 * np.log10(magnitude.max() / magnitude[0]))


def overshoot_pct(time, value, start, stop, before, after):
    """Overshoot of a step that starts at `start`, in percent of the step.

    `before` and `after` are the settled levels either side of the step; the peak is read
    between start and stop on the side that the step moves towards. A step that never passes
    `after` gives zero.
    """
    time, value = _checked(np.asarray(time, float), np.asarray(value, float))
    step = after - before
    if step == 0:
        raise MeasureError("no step between the two levels")
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    beyond = (value[window] - after) / step
    return 100.0 * max(0.0, float(beyond.max()))


def excursion_after_crossing(time, value, final, after, until=None):
    """Largest distance of a waveform from `final` once it has first reached it after `after`.

    Only the span up to `until` (the run's end if None) is read. A waveform that never reaches
    `final` inside that span has no overshoot and gives zero.
    """
    time, value = _checked(np.asarray(time, float), np.asarray(value, float))
    until = time[-1] if until is None else until
    if not time[0] <= after < until <= time[-1]:
        raise MeasureError(f"{after:g} to {until:g} s is not a span inside the run")
    start = np.searchsorted(time, after)
    stop = np.searchsorted(time, until, side="right")
    side = np.sign(value[start:stop] - final)
    reached = np.nonzero(side != side[0])[0] if side[0] != 0 else np.array([0])
    if reached.size == 0:
        return 0.0
    return float(np.max(np.abs(value[start + reached[0]:stop] - final)))


def tian_loop_gain(v_sense_voltage_run, i_probe_voltage_run, v_node_current_run, i_probe_current_run):
    """Loop gain from the two runs of a Tian probe.

    The probe is a voltage source from the driving node to the sensing node (v_sense - v_drive = 1
    in the voltage run) and a unit current source into the sensing node (current run). The probe
    current is counted from the driving node to the sensing node. Returned T is positive at low
    frequency for negative feedback.
    """
    b1 = np.asarray(v_sense_voltage_run, complex)
    i1 = np.asarray(i_probe_voltage_run, complex)
    v2 = np.asarray(v_node_current_run, complex)
    i2 = np.asarray(i_probe_current_run, complex)
    _checked(b1, i1, v2, i2)
    if np.any(i1 == 0) or np.any(v2 == 0) or np.any(b1 == 0):
        raise MeasureError("a probe quantity is zero, so the loop is open or shorted")
    sense_impedance = b1 / i1
    drive_admittance = -i2 / v2
    ratio = (1.0 / b1) / (drive_admittance * sense_impedance + 1.0)
    gain = drive_admittance * sense_impedance * ratio - 1.0
    return gain / (1.0 + ratio)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of |T| going down.

    The phase is read from the loop gain at the crossing itself, wrapped into one turn, so a
    resonance elsewhere in the sweep cannot add a spurious turn. A lag of more than 180 degrees
    gives a negative margin.
    """
    frequency, loop_gain = _checked(np.asarray(frequency, float), np.asarray(loop_gain, complex))
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above one")
    if loop_gain[0].real <= 0:
        raise MeasureError("the loop gain is not positive at low frequency, so the feedback is not negative")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls below one inside the sweep")
    index = below[0]
    weight = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossing = loop_gain[index - 1] + weight * (loop_gain[index] - loop_gain[index - 1])
    phase = np.degrees(np.angle(crossing))
    return 180.0 + phase if phase <= 0 else phase - 180.0


def alpha_range(x, z, start, threshold=0.95):
    """Lowest and highest Z reached from `start` with dZ/dX >= threshold at every step.

    x must rise. The walk starts at the sweep point nearest `start` and stops at the first
    step, in each direction, whose gain falls below the threshold.
    """
    x, z = _checked(np.asarray(x, float), np.asarray(z, float))
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the X sweep does not rise")
    alpha = np.diff(z) / np.diff(x)
    begin = int(np.argmin(np.abs(x - start)))
    high = begin
    while high < len(alpha) and alpha[high] >= threshold:
        high += 1
    low = begin
    while low > 0 and alpha[low - 1] >= threshold:
        low -= 1
    if low == begin and high == begin:
        raise MeasureError(f"gain below {threshold} on both sides of the start point")
    return z[low], z[high]


def settle_time(time, output, reference, start, tolerance=0.01, tail=1e-6, margin=5e-6, drift_limit=1e-3):
    """Time from `start` until output stays within tolerance of its final value.

    The final value is the mean over the last `tail` seconds, and the step is taken against
    `reference` (the mid-rail level that the output leaves). The run must end at least `margin`
    after the settle, and the output may drift by at most drift_limit of the step per microsecond
    over the tail.
    """
    time, output = _checked(np.asarray(time, float), np.asarray(output, float))
    reference = np.broadcast_to(np.asarray(reference, float), time.shape)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise")
    tail_window = time >= time[-1] - tail
    if tail_window.sum() < 5:
        raise MeasureError("too few points in the final window")
    final = output[tail_window].mean()
    step = final - reference[tail_window].mean()
    if abs(step) <= 0:
        raise MeasureError("no step between the reference and the final value")
    drift = np.polyfit(time[tail_window] * 1e6, output[tail_window], 1)[0]
    if abs(drift) > drift_limit * abs(step):
        raise MeasureError(f"output still drifts {drift:.3g} V/us, more than {drift_limit:g} of the step per us")
    outside = np.nonzero((np.abs(output - final) > tolerance * abs(step)) & (time >= start))[0]
    settled_at = start if outside.size == 0 else time[min(outside[-1] + 1, len(time) - 1)]
    if time[-1] - settled_at < margin:
        raise MeasureError(f"run ends {1e6 * (time[-1] - settled_at):.2f} us after the settle, under {1e6 * margin:.1f} us")
    return settled_at - start, final, step


def step_across(x, y, at, half_width):
    """Change of y(x) from at - half_width to at + half_width, both inside a rising x sweep."""
    x, y = _checked(np.asarray(x, float), np.asarray(y, float))
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the sweep does not rise")
    low, high = at - half_width, at + half_width
    if low < x[0] or high > x[-1]:
        raise MeasureError(f"{low:g} to {high:g} is not inside the sweep {x[0]:g} to {x[-1]:g}")
    return float(np.interp(high, x, y) - np.interp(low, x, y))


def window_mean(time, value, low, high):
    """Mean of a waveform over low <= t <= high, weighted by the time steps."""
    time, value = _checked(np.asarray(time, float), np.asarray(value, float))
    window = (time >= low) & (time <= high)
    if window.sum() < 2:
        raise MeasureError(f"fewer than two points between {low:g} and {high:g} s")
    return np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0])


def value_at(time, value, at):
    """Linear interpolation of a waveform at one time inside the run."""
    time, value = _checked(np.asarray(time, float), np.asarray(value, float))
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s is outside the run")
    return float(np.interp(at, time, value))


def crossing_time(time, value, level, rising=True, after=0.0):
    """First time after `after` at which the waveform crosses level in the given direction."""
    time, value = _checked(np.asarray(time, float), np.asarray(value, float))
    above = value > level
    edges = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    index = edges[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
