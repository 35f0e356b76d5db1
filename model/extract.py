"""Fits that turn block simulations of the channel into parameters of the Verilog-A model."""

import math

import numpy as np
from scipy.optimize import least_squares

from measure.analysis import _checked
from measure.wrdata import MeasureError


def _window(frequency, response, f_max):
    frequency, response = _checked(np.asarray(frequency, float), np.asarray(response, complex))
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    window = frequency <= f_max
    if window.sum() < 5:
        raise MeasureError(f"fewer than five points up to {f_max:g} Hz")
    if np.any(response[window] == 0):
        raise MeasureError("zero response inside the fit window")
    return frequency[window], response[window]


def _log_residual(measured, fitted):
    ratio = np.log(measured / fitted)
    return np.concatenate([ratio.real, ratio.imag])


def fit_lowpass(frequency, response, f_max):
    """Gain and pole frequency of g / (1 + jf/fp) fitted to a complex response up to f_max.

    The fit weighs the logarithm of the ratio, so magnitude and phase count alike at every point.
    """
    frequency, response = _window(frequency, response, f_max)
    gain = response[0]
    if gain.real <= 0:
        raise MeasureError("the response is not positive at the lowest frequency")

    def residual(point):
        return _log_residual(response, point[0] / (1 + 1j * frequency / point[1]))

    start = [abs(gain), f_max]
    found = least_squares(residual, start, x_scale=[1.0, f_max],
                          bounds=([1e-6 * abs(gain), frequency[1]], [1e3 * abs(gain), 1e3 * f_max]))
    if not found.success:
        raise MeasureError(f"low-pass fit failed: {found.message}")
    return float(found.x[0]), float(found.x[1])


BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19

# drawn values of the current buffer and the follower (spice/cbuf.spice, spice/vbuf.spice)
C_SMO = 4.8e-12
R_SOURCE = 21e3
SLOPE_FACTOR = 1.3
I_FOLLOWER = 2.5e-6


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


def class_ab_split(current, i_ab):
    """Currents of M4 and M3 for a current into Y, with I4 - I3 = I(Y) and I3 I4 = i_ab^2."""
    current = np.asarray(current, float)
    i4 = 0.5 * current + np.sqrt(0.25 * current ** 2 + i_ab ** 2)
    return i4, i4 - current


def beta_response(frequency, current, i_ab, k_mirror, c_gate6, c_copy, ut, c_smo=C_SMO, r_source=R_SOURCE, n=SLOPE_FACTOR):
    """Copy from Y into X of the model's current buffer, unity at DC, at a current into Y.

    The M4 share passes the M6, M8 loop, whose poles are gm6 / c_smo and gm6 / c_gate6 with
    gm6 = sqrt(k_mirror I4) in strong inversion. The M3 share passes the MN3 diode, degenerated
    by r_source, with gm3 = I3 / (n Ut) in weak inversion.
    """
    s = 2j * np.pi * np.asarray(frequency, float)
    i4, i3 = class_ab_split(current, i_ab)
    gm6 = np.sqrt(k_mirror * i4)
    mirror = 1 / (1 + s * c_smo / gm6 + s ** 2 * c_smo * c_gate6 / gm6 ** 2)
    gm3 = i3 / (n * ut)
    copy = 1 / (1 + s * c_copy * (1 + gm3 * r_source) / gm3)
    return (i4 * mirror + i3 * copy) / (i4 + i3)


def y_conductance(current, i_ab, n_y, ut):
    """Conductance into Y of the common-gate device and the pull-down, (I3 + I4) / (n_y Ut)."""
    i4, i3 = class_ab_split(current, i_ab)
    return (i3 + i4) / (n_y * ut)


def follower_response(frequency, g_follower, c_follower, c_zero, c_output, c_load):
    """Follower from X to Z: a zero at g / c_zero, a pole at g / c_follower and the output pair."""
    s = 2j * np.pi * np.asarray(frequency, float)
    g = g_follower
    return (1 + s * c_zero / g) / ((1 + s * c_follower / g) * (1 + s * c_output / g + s ** 2 * c_output * c_load / g ** 2))


def _fit_positive(residual, starts, low, high, name):
    """Least squares over the logarithms of positive parameters, from every start; the best end point."""
    low, high = np.log(low), np.log(high)
    best = None
    for start in starts:
        found = least_squares(residual, np.clip(np.log(start), low, high), bounds=(low, high))
        if found.success and (best is None or found.cost < best.cost):
            best = found
    if best is None:
        raise MeasureError(f"{name} fit failed")
    return np.exp(best.x)


def _levels(levels, responses):
    levels = np.asarray(levels, float)
    if len(levels) < 3 or len(set(levels)) != len(levels) or len(responses) != len(levels):
        raise MeasureError("the fit needs a response at each of three or more distinct levels")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("non-finite levels")
    return levels


def fit_beta(frequency, levels, responses, f_max, ut):
    """i_ab, k_mirror, c_gate6 and c_copy of beta_response fitted to every level at once up to f_max.

    Each response is normalised to its value at the lowest frequency.
    """
    levels = _levels(levels, responses)
    windows = [_window(frequency, response, f_max) for response in responses]
    windows = [(f[f >= f_max / 200], r[f >= f_max / 200] / r[0]) for f, r in windows]

    def residual(logs):
        point = np.exp(logs)
        return np.concatenate([_log_residual(r, beta_response(f, level, *point, ut)) for level, (f, r) in zip(levels, windows)])

    starts = [(9e-6, k, c, 1e-13) for k in (3e-4, 1e-3) for c in (1e-12, 4e-12)]
    found = _fit_positive(residual, starts, [1e-6, 1e-6, 1e-14, 1e-15], [100e-6, 1.0, 1e-10, 1e-10], "beta")
    return tuple(float(value) for value in found)


def y_terminal_at(frequency, current, i_ab, n_y, a_y, f_y, c_cg, c_y, ut, n=SLOPE_FACTOR):
    """Impedance of the model's Y terminal at a current into Y.

    r_cg is the inverse of y_conductance, r_y = r_cg / a_y below the loop's crossover f_y, and the
    current of M3 falls off above gm3 / c_cg with gm3 = I3 / (n Ut).
    """
    i4, i3 = class_ab_split(current, i_ab)
    r_cg = 1 / y_conductance(current, i_ab, n_y, ut)
    f_cg = i3 / (n * ut) / (2 * np.pi * c_cg)
    return y_terminal(frequency, r_cg / a_y, f_y, r_cg, f_cg, c_y)


def fit_y_over_levels(frequency, levels, impedances, f_max, i_ab, ut):
    """n_y, a_y, f_y, c_cg and c_y of y_terminal_at fitted to every level at once up to f_max."""
    levels = _levels(levels, impedances)
    windows = [_window(frequency, impedance, f_max) for impedance in impedances]
    for _, impedance in windows:
        if impedance[0].real <= 0:
            raise MeasureError("the Y impedance is not a positive resistance")

    def residual(logs):
        point = np.exp(logs)
        return np.concatenate([_log_residual(z, y_terminal_at(f, level, i_ab, *point, ut)) for level, (f, z) in zip(levels, windows)])

    starts = [(n_y, 100.0, 1e4, c_cg, 1.5e-12) for n_y, c_cg in ((1.0, 1e-12), (3.0, 3e-12))]
    found = _fit_positive(residual, starts, [0.3, 1.0, 1e2, 1e-15, 1e-15], [30.0, 1e5, 1e8, 1e-10, 1e-10], "Y terminal")
    return tuple(float(value) for value in found)


def fit_follower(frequency, responses, f_max, g_follower):
    """c_follower, c_zero, c_output and c_load of follower_response fitted to every level at once.

    The fit runs from f_max / 200 to f_max, and each response is normalised to its lowest frequency.
    """
    if len(responses) < 1:
        raise MeasureError("no follower response")
    windows = [_window(frequency, response, f_max) for response in responses]
    windows = [(f[f >= f_max / 200], r[f >= f_max / 200] / r[0]) for f, r in windows]
    if min(len(f) for f, _ in windows) < 5:
        raise MeasureError(f"fewer than five points from {f_max / 200:g} to {f_max:g} Hz")
    unit = g_follower / (2 * np.pi * f_max)

    def residual(logs):
        point = np.exp(logs)
        return np.concatenate([_log_residual(r, follower_response(f, g_follower, *point)) for f, r in windows])

    starts = [(c, z, unit, unit) for c in (3 * unit, 10 * unit) for z in (0.1 * unit, unit)]
    found = _fit_positive(residual, starts, [unit / 1e3] * 4, [unit * 1e3] * 4, "follower")
    return tuple(float(value) for value in found)


def y_terminal(frequency, r_y, f_y, r_cg, f_cg, c_y):
    """Impedance of the Y terminal as the model builds it."""
    s = 2j * np.pi * np.asarray(frequency, float)
    admittance = (1 / (r_y * (1 + s / (2 * np.pi * f_y))) + 1 / r_cg) / (1 + s / (2 * np.pi * f_cg))
    return 1 / (admittance + s * c_y)


def fit_y_terminal(frequency, impedance, f_max):
    """r_y, f_y, r_cg, f_cg and c_y of the model's Y terminal fitted to a measured impedance up to f_max.

    Below the local loop's crossover f_y the terminal is r_y. Above it the impedance rises like an
    inductor until the common-gate device alone (r_cg) takes over, whose current falls off above
    f_cg, and c_y shunts it at the top. c_y is held above 0.1 fF so that it can move with the level
    as a ratio.
    """
    frequency, impedance = _window(frequency, impedance, f_max)
    low = abs(impedance[0])
    high = float(np.max(np.abs(impedance)))
    if impedance[0].real <= 0 or not high > low:
        raise MeasureError("the Y impedance is not a positive resistance rising with frequency")

    def residual(point):
        return _log_residual(impedance, y_terminal(frequency, *point))

    best = None
    for f_cg in (f_max / 4, f_max, 10 * f_max):
        start = [low, frequency[1] * 10, high, f_cg, 1e-13]
        found = least_squares(residual, start, x_scale=[low, frequency[1] * 10, high, f_max, 1e-13],
                              bounds=([low / 10, frequency[0] / 10, low, frequency[1], 1e-16],
                                      [low * 10, 10 * f_max, 1e3 * high, 1e4 * f_max, 1e-10]))
        if found.success and (best is None or found.cost < best.cost):
            best = found
    if best is None:
        raise MeasureError("Y terminal fit failed")
    return tuple(float(value) for value in best.x)


def curvature(x, y, low, high):
    """Gain and normalised curvature of y(x) over low <= x <= high.

    A cubic fit y = c0 + c1 x + c2 x^2 + c3 x^3 gives (c1, c2 / c1, c3 / c1), the form
    g x (1 + k2 x + k3 x^2) in which the model writes beta and alpha. The offset c0 is left out.
    """
    x, y = _checked(np.asarray(x, float), np.asarray(y, float))
    window = (x >= low) & (x <= high)
    if window.sum() < 6:
        raise MeasureError(f"fewer than six points between {low:g} and {high:g}")
    c3, c2, c1, _ = np.polyfit(x[window], y[window], 3)
    if c1 == 0:
        raise MeasureError("no gain to normalise the curvature by")
    return float(c1), float(c2 / c1), float(c3 / c1)


def distinct_times(time, value):
    """Time and value with repeated time stamps dropped; a step back in time fails.

    wrdata prints 11 digits, so the simulator's shortest steps can repeat a time stamp.
    """
    time, value = _checked(np.asarray(time, float), np.asarray(value, float))
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time steps back")
    keep = np.concatenate([[True], step > 0])
    return time[keep], value[keep]


def settle_time(time, value, start, final, tolerance=0.01):
    """Time from start to the last time that value lies outside tolerance of its rise to final."""
    time, value = _checked(np.asarray(time, float), np.asarray(value, float))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    after = time >= start
    rise = final - float(value[after][0]) if after.any() else 0.0
    if not abs(rise) > 0:
        raise MeasureError("no rise after the start")
    outside = np.nonzero(after & (np.abs(value - final) > tolerance * abs(rise)))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == len(time) - 1:
        raise MeasureError("the value does not settle inside the run")
    return float(time[outside[-1] + 1] - start)


def worst_error_pct(model, reference):
    """Largest |model - reference| / reference over paired values, in percent."""
    model, reference = _checked(np.asarray(model, float), np.asarray(reference, float))
    if np.any(reference <= 0):
        raise MeasureError("a reference value is not positive")
    return float(np.max(np.abs(model - reference) / reference) * 100)


def thd_pct(time, value, frequency, periods, harmonics=9):
    """Total harmonic distortion of the last `periods` whole periods of a waveform, in percent.

    The waveform is resampled on a uniform grid of 64 points a period per harmonic, so the
    simulator's own steps need not be uniform, and every harmonic falls on one FFT bin.
    """
    time, value = _checked(np.asarray(time, float), np.asarray(value, float))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"the run holds under {periods} periods of {frequency:g} Hz")
    count = periods * 64 * harmonics
    grid = time[-1] - span + np.arange(count) * span / count
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value))) / count
    bins = periods * np.arange(1, harmonics + 1)
    fundamental = spectrum[bins[0]]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return float(100 * np.sqrt(np.sum(spectrum[bins[1:]] ** 2)) / fundamental)


def enable_response(time, vcm, enable_at, final, tolerance=0.01):
    """Slew rate, time constant and delay of the mid-rail's rise after enable.

    The delay runs to 10 % of the rise and the slew is taken from 10 to 50 %. The time constant
    is the approach from the first 90 % to the last time outside `tolerance` of the rise, taken
    as a linear settling from 10 % to 1 %, so that an overshoot counts as slower settling.
    """
    time, vcm = _checked(np.asarray(time, float), np.asarray(vcm, float))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    rise = final - vcm[0]
    if not rise > 0:
        raise MeasureError("the mid-rail does not rise after enable")
    after = time >= enable_at
    share = (vcm - vcm[0]) / rise

    def first(level):
        index = np.nonzero(after & (share >= level))[0]
        if index.size == 0:
            raise MeasureError(f"the mid-rail never reaches {100 * level:g} % of its rise")
        k = index[0]
        if k == 0:
            return time[0]
        return time[k - 1] + (level - share[k - 1]) * (time[k] - time[k - 1]) / (share[k] - share[k - 1])

    outside = np.nonzero(after & (np.abs(share - 1) > tolerance))[0]
    if outside.size == 0 or outside[-1] == len(time) - 1:
        raise MeasureError("the mid-rail does not settle inside the run")
    settled = time[outside[-1] + 1]
    start, half, ninety = first(0.1), first(0.5), first(0.9)
    slew = 0.4 * rise / (half - start)
    tau = (settled - ninety) / np.log(0.1 / tolerance)
    if not tau > 0:
        raise MeasureError("no settling after the rise")
    return float(slew), float(tau), float(start - enable_at)


def _enable_trace(tau_bias, tau_vcm, slew, target, done, limit, step):
    """Time at which done(vcm) first holds for the model's mid-rail after enable, or inf past limit.

    The bias level is the exact first-order lag, because tau_bias can be shorter than the step.
    """
    vcm, t = 0.0, 0.0
    width = slew * tau_vcm
    while not done(vcm):
        t += step
        level = 1 - math.exp(-t / tau_bias)
        vcm += step * width / tau_vcm * math.tanh((target * level - vcm) / width)
        if t > limit:
            return math.inf
    return t


def bias_lag(delay, target, slew, tau_vcm, step=1e-10):
    """Time constant of the model's bias lag that gives the mid-rail its measured delay to 10 %.

    The model's bias level follows enable as a first-order lag, and its mid-rail follows the
    target level times the bias with a slew limit, so the delay is solved for by bisection on
    the same two equations, integrated with a fixed step.
    """
    if not delay > 0:
        raise MeasureError(f"delay {delay!r} is not positive")

    def delay_of(tau_bias):
        return _enable_trace(tau_bias, tau_vcm, slew, target, lambda vcm: vcm >= 0.1 * target, 100 * delay, step)

    low, high = delay * 1e-3, delay * 10
    if delay_of(low) > delay:
        return low
    for _ in range(40):
        middle = math.sqrt(low * high)
        if delay_of(middle) > delay:
            high = middle
        else:
            low = middle
    return float(math.sqrt(low * high))


def settling_lag(settle, target, slew, tau_bias, tolerance=0.01, step=1e-10):
    """Time constant of the model's mid-rail that gives it the measured settling within tolerance.

    The same two equations as bias_lag are integrated from enable until the mid-rail comes within
    tolerance of target, and the time constant is found by bisection. A slew too slow for the
    settling time fails.
    """
    if not settle > 0 or not target > 0 or not slew > 0:
        raise MeasureError("settling time, target and slew must be positive")

    def settle_of(tau_vcm):
        return _enable_trace(tau_bias, tau_vcm, slew, target, lambda vcm: abs(target - vcm) <= tolerance * target,
                             10 * settle, step)

    low, high = settle * 1e-3, settle
    if settle_of(low) > settle:
        raise MeasureError(f"the mid-rail cannot settle in {settle:g} s at a slew of {slew:g} V/s")
    for _ in range(30):
        middle = math.sqrt(low * high)
        if settle_of(middle) > settle:
            high = middle
        else:
            low = middle
    return float(math.sqrt(low * high))
