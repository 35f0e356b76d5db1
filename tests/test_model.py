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


# class-AB split and fits over every level

LEVELS = [0.5e-6, 12.5e-6, 25e-6]
UT = extract.thermal_voltage(27.0)


def test_thermal_voltage_at_room_temperature():
    assert UT == pytest.approx(25.85e-3, rel=1e-3)


def test_class_ab_split_keeps_difference_and_product():
    i4, i3 = extract.class_ab_split(np.array([-5e-6, 0.0, 25e-6]), 9e-6)
    assert np.allclose(i4 - i3, [-5e-6, 0.0, 25e-6], rtol=0, atol=1e-15)
    assert np.allclose(i4 * i3, 81e-12, rtol=1e-9)
    assert i4[1] == pytest.approx(9e-6)
    assert np.all(i3 > 0)


def test_beta_fit_recovers_the_circuit_quantities():
    known = (10e-6, 5e-4, 2.2e-12, 3e-13)
    responses = [extract.beta_response(FREQUENCY, level, *known, UT) for level in LEVELS]
    found = extract.fit_beta(FREQUENCY, LEVELS, responses, 10e6, UT)
    for value, expected in zip(found, known):
        assert value == pytest.approx(expected, rel=0.02)


def test_beta_response_at_the_mirror_resonance_when_dark():
    i_ab, k_mirror, c_gate6 = 9e-6, 5e-4, 1.2e-12
    f0 = np.sqrt(k_mirror * i_ab) / np.sqrt(extract.C_SMO * c_gate6) / (2 * np.pi)
    q = np.sqrt(c_gate6 / extract.C_SMO)
    value = extract.beta_response([f0], 0.0, i_ab, k_mirror, c_gate6, 1e-20, UT)[0]
    assert value == pytest.approx((1 - 1j * q) / 2, rel=1e-6)


def test_beta_response_is_unity_at_dc_and_faster_with_the_level():
    low, high = (extract.beta_response([1.0, 4e6], level, 10e-6, 5e-4, 2.2e-12, 3e-13, UT) for level in (0.5e-6, 25e-6))
    assert abs(low[0]) == pytest.approx(1.0, abs=1e-9)
    assert abs(high[1]) > abs(low[1])


def test_beta_fit_rejects_garbled_and_missing_levels():
    responses = [extract.beta_response(FREQUENCY, level, 10e-6, 5e-4, 2.2e-12, 3e-13, UT) for level in LEVELS]
    with pytest.raises(MeasureError):
        extract.fit_beta(FREQUENCY, LEVELS[:2], responses[:2], 10e6, UT)
    with pytest.raises(MeasureError):
        extract.fit_beta(FREQUENCY, [1e-6, 1e-6, 2e-6], responses, 10e6, UT)
    garbled = [response.copy() for response in responses]
    garbled[1][20] = np.nan
    with pytest.raises(MeasureError):
        extract.fit_beta(FREQUENCY, LEVELS, garbled, 10e6, UT)
    with pytest.raises(MeasureError):
        extract.fit_beta(FREQUENCY, LEVELS, [responses[0], -responses[1], responses[2]], 10e6, UT)


def test_y_fit_over_levels_recovers_the_loop_and_the_conductance():
    i_ab, known = 10e-6, (2.4, 120.0, 4e-12, 1.8e-12, 1.7e-12)
    impedances = [extract.y_terminal_at(FREQUENCY, level, i_ab, *known, UT) for level in LEVELS]
    found = extract.fit_y_over_levels(FREQUENCY, LEVELS, impedances, 20e6, i_ab, UT)
    for value, expected in zip(found, known):
        assert value == pytest.approx(expected, rel=0.02)
    with pytest.raises(MeasureError):
        extract.fit_y_over_levels(FREQUENCY, LEVELS, [-impedance for impedance in impedances], 20e6, i_ab, UT)


def test_y_terminal_at_matches_the_terminal_of_its_currents():
    i_ab, n_y, a_y, c_rgo, c_cg, c_y = 9e-6, 2.0, 100.0, 4e-12, 2e-12, 1.5e-12
    r_cg = 2.0 * UT / 18e-6
    f_y = 1.25e-6 / (extract.SLOPE_FACTOR * UT) / (2 * np.pi * a_y * c_rgo)
    f_cg = 9e-6 / (extract.SLOPE_FACTOR * UT) / (2 * np.pi * c_cg)
    expected = extract.y_terminal(FREQUENCY, r_cg / a_y, f_y, r_cg, f_cg, c_y)
    assert np.allclose(extract.y_terminal_at(FREQUENCY, 0.0, i_ab, n_y, a_y, c_rgo, c_cg, c_y, UT), expected, rtol=1e-9)


def test_y_conductance_rises_with_the_level():
    low, high = extract.y_conductance(np.array([0.0, 25e-6]), 10e-6, 2.0, UT)
    assert low == pytest.approx(20e-6 / (2.0 * UT))
    assert high > low


def test_follower_fit_recovers_its_capacitances():
    g = extract.I_FOLLOWER / (extract.SLOPE_FACTOR * UT)
    known = (2.4e-12, 4e-13, 6e-13, 5e-13)
    response = extract.follower_response(FREQUENCY, g, *known)
    found = extract.fit_follower(FREQUENCY, [response, response], 20e6, g)
    for value, expected in zip(found, known):
        assert value == pytest.approx(expected, rel=0.02)


def test_follower_fit_rejects_an_inverted_or_garbled_response():
    g = extract.I_FOLLOWER / (extract.SLOPE_FACTOR * UT)
    response = extract.follower_response(FREQUENCY, g, 2.4e-12, 4e-13, 6e-13, 5e-13)
    garbled = response.copy()
    garbled[30] = np.inf
    with pytest.raises(MeasureError):
        extract.fit_follower(FREQUENCY, [garbled], 20e6, g)
    with pytest.raises(MeasureError):
        extract.fit_follower(FREQUENCY, [], 20e6, g)
    with pytest.raises(MeasureError):
        extract.fit_follower(FREQUENCY, [-response], 20e6, g)


# curvature

def test_curvature_recovers_gain_and_both_terms():
    current = np.linspace(0, 30e-6, 121)
    copied = 3e-7 + 0.99 * current * (1 + 700 * current - 2.8e7 * current ** 2)
    gain, second, third = extract.curvature(current, copied, 0.5e-6, 25e-6)
    assert gain == pytest.approx(0.99, rel=1e-6)
    assert second == pytest.approx(700, rel=1e-4)
    assert third == pytest.approx(-2.8e7, rel=1e-4)


def test_curvature_with_headroom_recovers_the_knee_of_m7():
    current = np.linspace(0, 30e-6, 241)
    i4 = extract.class_ab_split(current, 10e-6)[0]
    headroom = 0.9 - 0.03 * current / 1e-6
    copied = 0.99 * current * (1 + 700 * current - 2.8e7 * current ** 2) - extract.headroom_loss(i4, headroom, 0.1)
    gain, second, third, v_dsat = extract.curvature_with_headroom(current, copied, headroom, i4, 0.5e-6, 25e-6)
    assert v_dsat == pytest.approx(0.1, rel=0.01)
    assert gain == pytest.approx(0.99, rel=1e-3)
    assert second == pytest.approx(700, rel=0.02)
    assert third == pytest.approx(-2.8e7, rel=0.02)


def test_headroom_loss_is_none_with_room_and_grows_towards_the_rail():
    assert extract.headroom_loss(30e-6, 0.9, 0.1) < 1e-12
    assert extract.headroom_loss(30e-6, 0.1, 0.1) == pytest.approx(30e-6 * (1 - np.tanh(1.0)))
    with pytest.raises(MeasureError):
        extract.curvature_with_headroom(np.linspace(0, 1e-6, 5), np.ones(5), np.ones(5), np.ones(5), 0.5e-6, 25e-6)


def test_curvature_needs_points_in_the_window():
    with pytest.raises(MeasureError):
        extract.curvature(np.linspace(0, 1e-6, 5), np.linspace(0, 1, 5), 0.5e-6, 25e-6)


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


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 3e-6, 3001)
    value = np.where(time > 0.1e-6, 0.9 * (1 - np.exp(-np.clip(time - 0.1e-6, 0, None) / 100e-9)), 0)
    assert extract.settle_time(time, value, 0.1e-6, 0.9) == pytest.approx(100e-9 * np.log(100), rel=0.01)
    with pytest.raises(MeasureError):
        extract.settle_time(time, 0.8 * time / 3e-6, 0.1e-6, 0.9)


def test_distinct_times_drop_repeats_and_reject_a_step_back():
    time, value = extract.distinct_times([0.0, 1.0, 1.0, 2.0], [5.0, 6.0, 7.0, 8.0])
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(value) == [5.0, 6.0, 8.0]
    with pytest.raises(MeasureError):
        extract.distinct_times([0.0, 2.0, 1.0], [5.0, 6.0, 7.0])


def test_settling_lag_recovers_the_time_constant_of_its_own_equations():
    target, slew, tau_bias, tau_vcm = 0.9, 1e8, 3e-11, 120e-9
    settle = extract._enable_trace(tau_bias, tau_vcm, slew, target, lambda vcm: abs(target - vcm) <= 0.01 * target, 1e-5, 1e-10)
    assert extract.settling_lag(settle, target, slew, tau_bias) == pytest.approx(tau_vcm, rel=0.01)
    # 5 ns is shorter than the slew alone takes, so the shortest time constant of the search comes back
    assert extract.settling_lag(5e-9, target, slew, tau_bias) == pytest.approx(5e-12)
    with pytest.raises(MeasureError):
        extract.settling_lag(-1e-7, target, slew, tau_bias)


def test_bias_lag_recovers_a_lag_shorter_and_longer_than_the_step():
    for tau_bias in (5e-11, 50e-9):
        delay = extract._enable_trace(tau_bias, 120e-9, 1e8, 0.9, lambda vcm: vcm >= 0.09, 1e-5, 1e-10)
        found = extract._enable_trace(extract.bias_lag(delay, 0.9, 1e8, 120e-9), 120e-9, 1e8, 0.9, lambda vcm: vcm >= 0.09, 1e-5, 1e-10)
        assert found == pytest.approx(delay, rel=0.01)


# temperature of the run

def test_temperature_from_the_header(tmp_path):
    from model import bench
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.option seed=1\n.temp 85\n.param vdd=1.62\n")
    assert bench.temperature(header) == 85.0
    header.write_text("* ss_hot\n.param vdd=1.62\n")
    with pytest.raises(MeasureError):
        bench.temperature(header)
    header.write_text(".temp hot\n")
    with pytest.raises(MeasureError):
        bench.temperature(header)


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
