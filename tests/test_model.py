import numpy as np
import pytest

from measure.wrdata import MeasureError
from model import extract

FREQUENCY = np.logspace(3, 8, 201)


# pole and impedance fits

def test_lowpass_fit_finds_gain_and_pole():
    response = 0.98 / (1 + 1j * FREQUENCY / 5e6)
    gain, pole = extract.fit_lowpass(FREQUENCY, response, 20e6)
    assert gain == pytest.approx(0.98, rel=1e-4)
    assert pole == pytest.approx(5e6, rel=1e-3)


def test_lowpass_fit_rejects_inverted_and_garbled_input():
    with pytest.raises(MeasureError):
        extract.fit_lowpass(FREQUENCY, -1 / (1 + 1j * FREQUENCY / 5e6), 20e6)
    garbled = 1 / (1 + 1j * FREQUENCY / 5e6)
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        extract.fit_lowpass(FREQUENCY, garbled, 20e6)
    with pytest.raises(MeasureError):
        extract.fit_lowpass(FREQUENCY[:3], garbled[:3], 20e6)


def test_y_terminal_fit_recovers_the_model_terminal():
    impedance = extract.y_terminal(FREQUENCY, 18.0, 12e3, 2.7e3, 15e6, 1.5e-12)
    r_y, f_y, r_cg, f_cg, c_y = extract.fit_y_terminal(FREQUENCY, impedance, 20e6)
    assert r_y == pytest.approx(18.0, rel=1e-3)
    assert f_y == pytest.approx(12e3, rel=1e-3)
    assert r_cg == pytest.approx(2.7e3, rel=1e-2)
    assert f_cg == pytest.approx(15e6, rel=2e-2)
    assert c_y == pytest.approx(1.5e-12, rel=2e-2)


def test_y_terminal_fit_rejects_a_falling_impedance():
    with pytest.raises(MeasureError):
        extract.fit_y_terminal(FREQUENCY, 1 / extract.y_terminal(FREQUENCY, 18.0, 12e3, 2.7e3, 15e6, 1.5e-12), 20e6)


def test_response_fit_recovers_pole_zero_and_pair():
    measured = extract.response(FREQUENCY, 0.99, 3e6, 1 / (2 * np.pi * 6e6), 20e6, 0.8)
    gain, f_pole, tz, f0, q = extract.fit_response(FREQUENCY, measured, 40e6)
    assert gain == pytest.approx(0.99, rel=1e-6)
    fitted = extract.response(FREQUENCY, gain, f_pole, tz, f0, q)
    band = FREQUENCY <= 40e6
    assert np.max(np.abs(fitted[band] / measured[band] - 1)) < 1e-3
    assert f_pole == pytest.approx(3e6, rel=1e-2)


def test_response_fit_tells_a_slow_pole_from_a_fast_one():
    slow = extract.fit_response(FREQUENCY, extract.response(FREQUENCY, 1.0, 2e6, 0.0, 30e6, 0.7), 40e6)
    fast = extract.fit_response(FREQUENCY, extract.response(FREQUENCY, 1.0, 4e6, 0.0, 30e6, 0.7), 40e6)
    assert slow[1] == pytest.approx(2e6, rel=1e-2)
    assert fast[1] == pytest.approx(4e6, rel=1e-2)


def test_response_fit_rejects_garbled_and_short_input():
    measured = extract.response(FREQUENCY, 1.0, 3e6, 0.0, 20e6, 0.8)
    with pytest.raises(MeasureError):
        extract.fit_response(FREQUENCY, -measured, 40e6)
    garbled = measured.copy()
    garbled[50] = np.nan
    with pytest.raises(MeasureError):
        extract.fit_response(FREQUENCY, garbled, 40e6)
    with pytest.raises(MeasureError):
        extract.fit_response(FREQUENCY[:4], measured[:4], 40e6)


def test_moving_value_passes_through_three_levels():
    levels = [0.5e-6, 12.5e-6, 25e-6]
    values = [2e-8, -1e-9, 5e-9]
    c0, k1, k2 = extract.moving_value(levels, values)
    for level, value in zip(levels, values):
        assert c0 + k1 * level + k2 * level ** 2 == pytest.approx(value, abs=1e-15)
    with pytest.raises(MeasureError):
        extract.moving_value([1.0, 1.0, 2.0], values)


# curvature and moving poles

def test_curvature_recovers_gain_and_both_terms():
    current = np.linspace(0, 30e-6, 121)
    copied = 3e-7 + 0.99 * current * (1 + 700 * current - 2.8e7 * current ** 2)
    gain, second, third = extract.curvature(current, copied, 0.5e-6, 25e-6)
    assert gain == pytest.approx(0.99, rel=1e-6)
    assert second == pytest.approx(700, rel=1e-4)
    assert third == pytest.approx(-2.8e7, rel=1e-4)


def test_curvature_needs_points_in_the_window():
    with pytest.raises(MeasureError):
        extract.curvature(np.linspace(0, 1e-6, 5), np.linspace(0, 1, 5), 0.5e-6, 25e-6)


def test_moving_pole_passes_through_three_levels():
    levels = [0.5e-6, 12.5e-6, 25e-6]
    poles = [5e6, 6e6, 10e6]
    f0, k1, k2 = extract.moving_pole(levels, poles)
    for level, pole in zip(levels, poles):
        assert f0 * np.exp(k1 * level + k2 * level ** 2) == pytest.approx(pole, rel=1e-9)


def test_moving_pole_rejects_repeated_levels_and_negative_poles():
    with pytest.raises(MeasureError):
        extract.moving_pole([1e-6, 1e-6, 2e-6], [1e6, 2e6, 3e6])
    with pytest.raises(MeasureError):
        extract.moving_pole([1e-6, 2e-6, 3e-6], [1e6, -2e6, 3e6])


# worst error

@pytest.mark.parametrize("model, expected", [([4.6, 4.0], 15.0), ([4.0, 3.0], 25.0)])
def test_worst_error_picks_the_larger_in_either_order(model, expected):
    assert extract.worst_error_pct(model, [4.0, 4.0]) == pytest.approx(expected)


def test_worst_error_counts_both_signs_and_rejects_a_bad_reference():
    assert extract.worst_error_pct([3.0, 4.0], [4.0, 4.0]) == pytest.approx(25.0)
    assert extract.worst_error_pct([5.0, 4.0], [4.0, 4.0]) == pytest.approx(25.0)
    with pytest.raises(MeasureError):
        extract.worst_error_pct([1.0, 2.0], [1.0, 0.0])
    with pytest.raises(MeasureError):
        extract.worst_error_pct([1.0, 2.0], [1.0])


# distortion

def sine_record(second, third, points=20001):
    time = np.sort(np.random.default_rng(1).uniform(0, 200e-6, points))
    phase = 2 * np.pi * 100e3 * time
    return time, 0.9 + 0.2 * (np.sin(phase) + second * np.sin(2 * phase) + third * np.cos(3 * phase))


def test_thd_of_known_harmonics_on_uneven_steps():
    time, value = sine_record(0.02, 0.01, points=200001)
    assert extract.thd_pct(time, value, 100e3, 10) == pytest.approx(100 * np.sqrt(0.02 ** 2 + 0.01 ** 2), rel=0.02)


def test_thd_of_a_pure_sine_is_small():
    time, value = sine_record(0.0, 0.0, points=200001)
    assert extract.thd_pct(time, value, 100e3, 10) < 0.01


def test_thd_rejects_a_short_or_garbled_record():
    time, value = sine_record(0.02, 0.0)
    with pytest.raises(MeasureError):
        extract.thd_pct(time, value, 100e3, 30)
    value[5] = np.inf
    with pytest.raises(MeasureError):
        extract.thd_pct(time, value, 100e3, 10)


# enable response

def test_enable_response_of_a_slewed_first_order_rise():
    time = np.linspace(0, 3e-6, 30001)
    rise = np.clip((time - 0.2e-6) * 1e8, 0, 0.5)
    settle = np.where(time > 0.2e-6 + 5e-9, 0.4 * (1 - np.exp(-np.clip(time - 0.205e-6, 0, None) / 100e-9)), 0)
    vcm = np.minimum(rise, 0.5) + settle
    slew, tau, delay = extract.enable_response(time, vcm, 0.1e-6, 0.9)
    assert slew == pytest.approx(1e8, rel=0.5)
    assert tau == pytest.approx(100e-9, rel=0.2)
    assert delay > 0.1e-6


def test_enable_response_rejects_a_falling_or_unsettled_record():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        extract.enable_response(time, 0.9 - 0.5 * time / 1e-6, 0.0, 0.4)
    with pytest.raises(MeasureError):
        extract.enable_response(time, 0.9 * time / 1e-6, 0.0, 1.0)


# defaults written from a run

def test_defaults_rewrite_only_named_parameters():
    from model import defaults
    source = "    parameter real r_g = 20e3 from (0:inf);\n    parameter real r_x = 2e6 from (0:inf);\n"
    values = defaults.parameters("bw_error_pct = 1.0\nparam_r_g = 19992\n")
    assert values == {"r_g": 19992.0}
    rewritten = defaults.rewrite(source, values)
    assert "parameter real r_g = 19992 from" in rewritten
    assert "parameter real r_x = 2e6 from" in rewritten


def test_defaults_reject_an_unknown_parameter_and_an_empty_log():
    from model import defaults
    with pytest.raises(ValueError):
        defaults.rewrite("    parameter real r_g = 20e3 from (0:inf);\n", {"r_unknown": 1.0})
    with pytest.raises(ValueError):
        defaults.parameters("bw_error_pct = 1.0\n")
