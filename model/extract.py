"""Fits that turn block simulations of the channel into parameters of the Verilog-A model."""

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


def response(frequency, gain, f_pole, tz, f0, q):
    """Response g (1 + s tz) / ((1 + s / wp) (1 + s / (q w0) + s^2 / w0^2)) of the model's beta and alpha."""
    s = 2j * np.pi * np.asarray(frequency, float)
    w0 = 2 * np.pi * f0
    return gain * (1 + s * tz) / ((1 + s / (2 * np.pi * f_pole)) * (1 + s / (q * w0) + (s / w0) ** 2))


def fit_response(frequency, measured, f_max):
    """Gain, pole, zero time constant, f0 and q of the model's beta or alpha fitted up to f_max.

    The gain is the response at the lowest frequency. The shape is fitted from f_max / 200 up, where
    the poles lie, so that the flat part below does not outweigh them. The zero's time constant
    may take either sign. The fit starts from a grid of pole, zero, f0 and q, and the best end
    point is kept.
    """
    frequency, measured = _window(frequency, measured, f_max)
    gain = measured[0]
    if gain.real <= 0:
        raise MeasureError("the response is not positive at the lowest frequency")
    gain = abs(gain)
    band = frequency >= f_max / 200
    if band.sum() < 5:
        raise MeasureError(f"fewer than five points from {f_max / 200:g} to {f_max:g} Hz")
    frequency, measured = frequency[band], measured[band]

    def residual(point):
        return _log_residual(measured, response(frequency, gain, *point))

    low, high = f_max / 200, 1e3 * f_max
    best = None
    for pole_start in (f_max / 10, f_max / 3):
        for zero_share in (0.0, 0.5, 0.9):
            for f0_start in (f_max / 2, 2 * f_max):
                for q_start in (0.3, 0.7, 1.5):
                    start = [pole_start, zero_share / pole_start, f0_start, q_start]
                    found = least_squares(residual, start, x_scale=[f_max, 1 / f_max, f_max, 1.0],
                                          bounds=([low, -10 / low, low, 0.05], [high, 10 / low, high, 20.0]))
                    if found.success and (best is None or found.cost < best.cost):
                        best = found
    if best is None:
        raise MeasureError("response fit failed")
    return (float(gain),) + tuple(float(value) for value in best.x)


def moving_value(levels, values):
    """c0, k1 and k2 of c = c0 + k1 x + k2 x^2 through values found at three or more levels."""
    levels, values = _checked(np.asarray(levels, float), np.asarray(values, float))
    if len(levels) < 3 or len(set(levels)) != len(levels):
        raise MeasureError("a moving value needs three distinct levels")
    k2, k1, offset = np.polyfit(levels, values, 2)
    return float(offset), float(k1), float(k2)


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


def moving_pole(levels, poles):
    """f0, k1 and k2 of ln(f) = ln(f0) + k1 x + k2 x^2 through a pole found at three or more levels."""
    levels, poles = _checked(np.asarray(levels, float), np.asarray(poles, float))
    if len(levels) < 3 or len(set(levels)) != len(levels):
        raise MeasureError("a moving pole needs three distinct levels")
    if np.any(poles <= 0):
        raise MeasureError("a pole frequency is not positive")
    k2, k1, offset = np.polyfit(levels, np.log(poles), 2)
    return float(np.exp(offset)), float(k1), float(k2)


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


def bias_lag(delay, target, slew, tau_vcm, step=1e-10):
    """Time constant of the model's bias lag that gives the mid-rail its measured delay to 10 %.

    The model's bias level follows enable as a first-order lag, and its mid-rail follows the
    target level times the bias with a slew limit, so the delay is solved for by bisection on
    the same two equations, integrated with a fixed step.
    """
    if not delay > 0:
        raise MeasureError(f"delay {delay!r} is not positive")

    def delay_of(tau_bias):
        level, vcm, t = 0.0, 0.0, 0.0
        width = slew * tau_vcm
        while vcm < 0.1 * target:
            level += step * (1 - level) / tau_bias
            vcm += step * width / tau_vcm * np.tanh((target * min(level, 1) - vcm) / width)
            t += step
            if t > 100 * delay:
                return np.inf
        return t

    low, high = delay * 1e-3, delay * 10
    if delay_of(low) > delay:
        return low
    for _ in range(40):
        middle = np.sqrt(low * high)
        if delay_of(middle) > delay:
            high = middle
        else:
            low = middle
    return float(np.sqrt(low * high))
