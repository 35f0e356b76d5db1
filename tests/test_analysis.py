import numpy as np
import pytest

from measure import analysis
from measure.wrdata import MeasureError


# transimpedance slope

def test_slope_error_of_exact_line_is_zero():
    current = np.linspace(0, 30e-6, 61)
    output = 0.9 + 20e3 * current
    assert analysis.slope_error_pct(current, output, 20e3) == pytest.approx(0.0, abs=1e-9)


def test_slope_error_sign_and_size():
    current = np.linspace(0, 30e-6, 61)
    assert analysis.slope_error_pct(current, 0.9 + 19e3 * current, 20e3) == pytest.approx(-5.0)
    assert analysis.slope_error_pct(current, 0.9 + 40e3 * current, 20e3) == pytest.approx(100.0)


def test_slope_fit_ignores_points_outside_window():
    current = np.linspace(0, 30e-6, 61)
    output = 0.9 + 20e3 * current
    output[current > 25.01e-6] = 1.4
    output[current < 0.49e-6] = 0.0
    assert analysis.slope_error_pct(current, output, 20e3) == pytest.approx(0.0, abs=1e-9)


def test_skewed_gain_resistor_follows_its_own_value():
    # the channel's gain follows its own resistor, and the figure divides by that same value
    current = np.linspace(0.5e-6, 25e-6, 50)
    nominal = analysis.slope_error_pct(current, 0.9 + 0.99 * 20e3 * current, 20e3)
    skewed = analysis.slope_error_pct(current, 0.9 + 0.99 * 20.6e3 * current, 20.6e3)
    assert abs(skewed - nominal) < 0.1


def test_slope_fit_follows_the_continuous_fit_whatever_the_step():
    # the least-squares line through x**3 on 0 to 1 has a slope of 12 (1/5 - 1/8) = 0.9; nine
    # unweighted points give 0.934
    coarse = np.linspace(0, 1, 9)
    fine = np.linspace(0, 1, 401)
    assert analysis.fit_slope(coarse, coarse ** 3, 0, 1) == pytest.approx(0.9, abs=0.015)
    assert analysis.fit_slope(fine, fine ** 3, 0, 1) == pytest.approx(0.9, abs=1e-4)
    assert analysis.fit_slope(fine, -2 * fine ** 3, 0, 1) == pytest.approx(-1.8, abs=2e-4)


def test_slope_fit_rejects_a_sweep_that_turns_back():
    current = np.array([0.0, 1.0, 2.0, 1.5, 3.0, 4.0]) * 1e-6
    with pytest.raises(MeasureError):
        analysis.fit_slope(current, current, 0, 5e-6)


def test_slope_rejects_bad_resistance_and_empty_window():
    current = np.linspace(0, 30e-6, 61)
    with pytest.raises(MeasureError):
        analysis.slope_error_pct(current, current, 0.0)
    with pytest.raises(MeasureError):
        analysis.slope_error_pct(current * 1e-3, current, 20e3)


# bandwidth

def single_pole(frequency, pole, gain=20e3):
    return gain / (1 + 1j * frequency / pole)


def test_bandwidth_of_single_pole():
    frequency = np.logspace(3, 9, 601)
    assert analysis.bandwidth(frequency, single_pole(frequency, 3e6)) == pytest.approx(3e6, rel=0.01)
    assert analysis.bandwidth(frequency, single_pole(frequency, 1.5e6)) == pytest.approx(1.5e6, rel=0.01)


def test_bandwidth_fails_without_crossing():
    frequency = np.logspace(3, 5, 50)
    with pytest.raises(MeasureError):
        analysis.bandwidth(frequency, single_pole(frequency, 3e6))


def test_bandwidth_rejects_garbled_input():
    with pytest.raises(MeasureError):
        analysis.bandwidth([1, 2, 3], [1, 2])
    with pytest.raises(MeasureError):
        analysis.bandwidth([1, 3, 2], [1, 1, 0.1])
    with pytest.raises(MeasureError):
        analysis.bandwidth([1, 2, 3], [1, np.nan, 0.1])


# loop gain and phase margin

def probe_quantities(amplifier, drive_impedance, sense_impedance):
    """The four Tian probe readings of a loop v_drive = -A v_sense - i Z_drive, v_sense = i Z_sense."""
    a, zd, zs = amplifier, drive_impedance, sense_impedance
    sense_voltage = 1.0 / (1.0 + a + zd / zs)
    probe_current = sense_voltage / zs
    node_voltage = 1.0 / (1.0 / zs + (1.0 + a) / zd)
    node_current = -(1.0 + a) * node_voltage / zd
    return sense_voltage, probe_current, node_voltage, node_current


def test_tian_recovers_loaded_loop_gain():
    frequency = np.logspace(2, 9, 200)
    s = 2j * np.pi * frequency
    amplifier = 1e3 / (1 + s / (2 * np.pi * 1e5))
    drive = 5e3 / (1 + s * 5e3 * 1e-12)
    sense = 1.0 / (s * 2e-12) + 20e3
    expected = amplifier * sense / (sense + drive)
    measured = analysis.tian_loop_gain(*probe_quantities(amplifier, drive, sense))
    assert np.allclose(measured, expected, rtol=1e-9)


def two_pole_loop(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_two_pole():
    frequency = np.logspace(0, 10, 4001)
    # unity crossing at 1 MHz with the second pole at 1 MHz gives 45 degrees of margin
    first = 1e6 / 1000.0 * np.sqrt(2.0)
    loop = two_pole_loop(frequency, 1000.0, first, 1e6)
    assert analysis.phase_margin(frequency, loop) == pytest.approx(45.0, abs=0.3)
    # second pole at 3x the crossing gives about 72 degrees
    loop = two_pole_loop(frequency, 1000.0, 1e6 / 1000.0 * np.sqrt(1 + 1 / 9.0), 3e6)
    assert analysis.phase_margin(frequency, loop) == pytest.approx(71.6, abs=0.5)


def test_phase_margin_rejects_positive_feedback_and_open_loop():
    frequency = np.logspace(0, 10, 401)
    with pytest.raises(MeasureError):
        analysis.phase_margin(frequency, -two_pole_loop(frequency, 1000.0, 1e3, 1e6))
    with pytest.raises(MeasureError):
        analysis.phase_margin(frequency, two_pole_loop(frequency, 0.5, 1e3, 1e6))


# swing with the continuity rule

def test_alpha_range_clean_follower():
    x = np.linspace(0, 1.62, 1621)
    z = np.clip(x, 0.1, 1.5)
    low, high = analysis.alpha_range(x, z, 0.81)
    assert low == pytest.approx(0.1, abs=0.002)
    assert high == pytest.approx(1.5, abs=0.002)


def test_alpha_range_stops_at_a_dip():
    x = np.linspace(0, 1.62, 1621)
    z = x.copy()
    dip = (x > 0.5) & (x < 0.6)
    z[dip] = 0.5 + 0.5 * (x[dip] - 0.5)
    z[x >= 0.6] = x[x >= 0.6] - 0.05
    low, high = analysis.alpha_range(x, z, 0.81)
    # the region below the dip follows again, but only the part joined to mid-rail counts
    assert low == pytest.approx(0.55, abs=0.002)
    assert high == pytest.approx(1.57, abs=0.002)


def test_alpha_range_both_directions_unequal():
    x = np.linspace(0, 1.62, 1621)
    z = np.clip(x, 0.3, 1.45)
    low, high = analysis.alpha_range(x, z, 0.81)
    assert (low, high) == (pytest.approx(0.3, abs=0.002), pytest.approx(1.45, abs=0.002))
    z = np.clip(x, 0.15, 1.2)
    low, high = analysis.alpha_range(x, z, 0.81)
    assert (low, high) == (pytest.approx(0.15, abs=0.002), pytest.approx(1.2, abs=0.002))


def test_alpha_range_rejects_falling_sweep():
    x = np.linspace(1.62, 0, 100)
    with pytest.raises(MeasureError):
        analysis.alpha_range(x, x, 0.81)


# settling

def step_response(time, start, tau, level=0.4, base=0.9):
    out = np.full_like(time, base)
    after = time >= start
    out[after] = base + level * (1 - np.exp(-(time[after] - start) / tau))
    return out


def test_settle_time_of_exponential():
    time = np.linspace(0, 10e-6, 20001)
    out = step_response(time, 1e-6, 100e-9)
    settle, final, step = analysis.settle_time(time, out, 0.9, 0.0)
    # 1% of the step is reached after ln(100) time constants
    assert settle == pytest.approx(1e-6 + 100e-9 * np.log(100), abs=2e-9)
    assert step == pytest.approx(0.4, rel=1e-3)


def test_settle_time_doubles_with_tau():
    time = np.linspace(0, 12e-6, 24001)
    fast = analysis.settle_time(time, step_response(time, 0.5e-6, 100e-9), 0.9, 0.0)[0]
    slow = analysis.settle_time(time, step_response(time, 0.5e-6, 200e-9), 0.9, 0.0)[0]
    assert slow - 0.5e-6 == pytest.approx(2 * (fast - 0.5e-6), rel=0.01)


def test_settle_time_falling_step_and_late_glitch():
    time = np.linspace(0, 10e-6, 20001)
    out = 1.8 - step_response(time, 1e-6, 100e-9)
    settle, _, step = analysis.settle_time(time, out, 0.9, 0.0)
    assert step < 0
    assert settle == pytest.approx(1e-6 + 100e-9 * np.log(100), abs=2e-9)
    out = step_response(time, 1e-6, 100e-9)
    out[(time > 3e-6) & (time < 3.1e-6)] += 0.02
    assert analysis.settle_time(time, out, 0.9, 0.0)[0] == pytest.approx(3.1e-6, abs=2e-9)


def test_settle_time_rejects_drift_and_short_runs():
    time = np.linspace(0, 10e-6, 20001)
    drifting = step_response(time, 1e-6, 100e-9) + 0.01 * time / 1e-6
    with pytest.raises(MeasureError):
        analysis.settle_time(time, drifting, 0.9, 0.0)
    short = np.linspace(0, 4e-6, 8001)
    with pytest.raises(MeasureError):
        analysis.settle_time(short, step_response(short, 1e-6, 100e-9), 0.9, 0.0)


# windows and crossings

def test_window_mean_and_crossing():
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(time < 0.5e-6, 1.0, 3.0)
    assert analysis.window_mean(time, value, 0.6e-6, 0.9e-6) == pytest.approx(3.0)
    assert analysis.window_mean(time, value, 0.0, 1e-6) == pytest.approx(2.0, abs=0.01)
    ramp = time / 1e-6
    assert analysis.crossing_time(time, ramp, 0.25) == pytest.approx(0.25e-6, rel=1e-6)
    assert analysis.crossing_time(time, 1 - ramp, 0.25, rising=False) == pytest.approx(0.75e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        analysis.crossing_time(time, ramp, 0.25, rising=False)
    with pytest.raises(MeasureError):
        analysis.window_mean(time, value, 2e-6, 3e-6)


def test_phase_margin_ignores_a_resonance_below_the_crossing():
    frequency = np.logspace(0, 10, 401)
    s = 1j * frequency
    loop = 1e4 / (1 + s / 1e3) * (1 + s / 1e6 * 0.01 + (s / 1e6) ** 2) / (1 + s / 1e6 * 0.02 + (s / 1e6) ** 2)
    clean = 1e4 / (1 + s / 1e3)
    margin = analysis.phase_margin(frequency, loop * 1e0)
    assert margin == pytest.approx(analysis.phase_margin(frequency, clean), abs=1.0)
    assert -180 <= margin <= 180


def test_phase_margin_negative_beyond_180_degrees_of_lag():
    frequency = np.logspace(0, 10, 4001)
    s = 1j * frequency
    loop = 1e4 / ((1 + s / 1e2) * (1 + s / 1e4) * (1 + s / 1e5))
    assert analysis.phase_margin(frequency, loop) < 0


def test_peaking_of_second_order_and_flat_response():
    frequency = np.logspace(3, 9, 4001)
    s = 1j * frequency / 1e6
    assert analysis.peaking_db(frequency, 1 / (1 + 0.6 * s + s * s)) == pytest.approx(
        -20 * np.log10(2 * 0.3 * np.sqrt(1 - 0.09)), abs=0.01)
    assert analysis.peaking_db(frequency, 1 / (1 + s)) == 0.0
    with pytest.raises(MeasureError):
        analysis.peaking_db(frequency[::-1], 1 / (1 + s))


def test_overshoot_rising_and_falling_steps():
    time = np.linspace(0, 2e-6, 20001)
    ring = 1 - np.exp(-time / 200e-9) * np.cos(2 * np.pi * 5e6 * time)
    omega, tau = 2 * np.pi * 5e6, 200e-9
    at = (np.pi - np.arctan(1 / (omega * tau))) / omega
    peak = -100 * np.exp(-at / tau) * np.cos(omega * at)
    assert analysis.overshoot_pct(time, 0.2 + 0.4 * ring, 0, 2e-6, 0.2, 0.6) == pytest.approx(peak, rel=0.01)
    assert analysis.overshoot_pct(time, 0.6 - 0.4 * ring, 0, 2e-6, 0.6, 0.2) == pytest.approx(peak, rel=0.01)
    assert analysis.overshoot_pct(time, 0.2 + 0.4 * (1 - np.exp(-time / 1e-7)), 0, 2e-6, 0.2, 0.6) == 0.0
    with pytest.raises(MeasureError):
        analysis.overshoot_pct(time, time, 0, 2e-6, 0.3, 0.3)


# start-up excursion of the mid-rail

def piecewise(time, points):
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def test_excursion_reads_overshoot_or_undershoot_whichever_is_larger():
    time = np.linspace(0, 4e-6, 4001)
    over_first = piecewise(time, [(0, 0), (1e-6, 0.0), (1.2e-6, 1.2), (1.5e-6, 0.9), (2e-6, 1.0), (4e-6, 1.0)])
    under_larger = piecewise(time, [(0, 0), (1e-6, 0.0), (1.2e-6, 1.1), (1.5e-6, 0.7), (2e-6, 1.0), (4e-6, 1.0)])
    assert analysis.excursion_after_crossing(time, over_first, 1.0, 0.5e-6) == pytest.approx(0.2, abs=1e-6)
    assert analysis.excursion_after_crossing(time, under_larger, 1.0, 0.5e-6) == pytest.approx(0.3, abs=1e-6)
    doubled = 1.0 + 2 * (over_first - 1.0)
    assert analysis.excursion_after_crossing(time, doubled, 1.0, 0.5e-6) == pytest.approx(0.4, abs=1e-6)


def test_excursion_of_falling_approach_and_of_monotonic_one():
    time = np.linspace(0, 4e-6, 4001)
    falling = piecewise(time, [(0, 1.5), (1e-6, 0.9), (2e-6, 1.0), (4e-6, 1.0)])
    assert analysis.excursion_after_crossing(time, falling, 1.0, 0.0) == pytest.approx(0.1, abs=1e-6)
    monotonic = 1.0 - np.exp(-time / 0.2e-6)
    assert analysis.excursion_after_crossing(time, monotonic, 1.0, 0.0) == 0.0


def test_excursion_ignores_what_comes_before_its_start():
    time = np.linspace(0, 4e-6, 4001)
    early_spike = piecewise(time, [(0, 0), (0.2e-6, 1.5), (0.4e-6, 0.0), (1e-6, 0.0), (2e-6, 1.0), (4e-6, 1.0)])
    assert analysis.excursion_after_crossing(time, early_spike, 1.0, 0.5e-6) == pytest.approx(0.0, abs=1e-6)


def test_excursion_stops_at_its_end():
    time = np.linspace(0, 4e-6, 4001)
    late_kick = piecewise(time, [(0, 0), (1e-6, 1.03), (1.5e-6, 1.0), (2.5e-6, 1.0), (2.51e-6, 0.9), (2.6e-6, 1.0), (4e-6, 1.0)])
    assert analysis.excursion_after_crossing(time, late_kick, 1.0, 0.0, 2.4e-6) == pytest.approx(0.03, abs=1e-6)
    assert analysis.excursion_after_crossing(time, late_kick, 1.0, 0.0) == pytest.approx(0.1, abs=1e-6)


def test_excursion_rejects_start_outside_run_and_garbled_input():
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(MeasureError):
        analysis.excursion_after_crossing(time, np.ones_like(time), 1.0, 5e-6)
    with pytest.raises(MeasureError):
        analysis.excursion_after_crossing(time, np.ones_like(time), 1.0, 2e-6, 1e-6)
    garbled = np.ones_like(time)
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        analysis.excursion_after_crossing(time, garbled, 1.0, 0.0)
