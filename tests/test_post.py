import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import analysis, post
from measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"


def expected_tian_case(frequency):
    s = 2j * np.pi * frequency
    amplifier = 1000.0 / (1 + s * 1e3 * 15.9155e-9)
    drive_gain = 1.0 / (1 + s * 1e3 * 2e-12)
    drive_impedance = 1e3 * drive_gain
    sense_impedance = 1.0 / (1.0 / 1e6 + s * 1e-12)
    return amplifier * drive_gain * sense_impedance / (sense_impedance + drive_impedance)


def test_tian_probe_deck_gives_known_margin(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "tian_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    post.worst_margin(tmp_path, "case", ["0"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    frequency = np.logspace(2, 10, 321)
    expected = analysis.phase_margin(frequency, expected_tian_case(frequency))
    assert float(printed["pm_deg"]) == pytest.approx(expected, abs=0.5)
    assert 20 < expected < 80


def write_probe_files(folder, prefix, point, loop_quantities, frequency):
    sense_voltage, probe_current, node_voltage, node_current = loop_quantities
    for run, voltage, current in (("voltage", sense_voltage, -probe_current),
                                  ("current", node_voltage, -node_current)):
        rows = np.column_stack([frequency, voltage.real, voltage.imag,
                                frequency, current.real, current.imag])
        np.savetxt(folder / f"{prefix}_{run}_{point}.txt", rows)


def synthetic_loop(frequency, second_pole):
    s = 1j * frequency
    amplifier = 1e4 / ((1 + s / 1e3) * (1 + s / second_pole))
    drive, sense = 10.0, 1e9
    a = amplifier
    sense_voltage = 1.0 / (1.0 + a + drive / sense)
    node_voltage = 1.0 / (1.0 / sense + (1.0 + a) / drive)
    return sense_voltage, sense_voltage / sense, node_voltage, -(1.0 + a) * node_voltage / drive


@pytest.mark.parametrize("order", [(3e7, 1e7), (1e7, 3e7)])
def test_worst_margin_picks_the_lower_in_either_order(tmp_path, capsys, order):
    frequency = np.logspace(1, 10, 901)
    for point, pole in zip(("a", "b"), order):
        write_probe_files(tmp_path, "loop", point, synthetic_loop(frequency, pole), frequency)
    post.worst_margin(tmp_path, "loop", ["a", "b"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    low = analysis.phase_margin(frequency, 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e7)))
    assert float(printed["pm_deg"]) == pytest.approx(low, abs=0.2)
    assert float(printed["pm_deg"]) < min(float(printed["pm_a_deg"]), float(printed["pm_b_deg"])) + 1e-6


@pytest.mark.parametrize("class_ab_pole, error_pole", [(1e7, 3e7), (3e7, 1e7)])
def test_rgc_loop_takes_the_worse_of_both_probes(tmp_path, capsys, class_ab_pole, error_pole):
    frequency = np.logspace(1, 10, 901)
    for point in ("0", "0.5u", "25u"):
        write_probe_files(tmp_path, "rgc_loop", point, synthetic_loop(frequency, error_pole), frequency)
    write_probe_files(tmp_path, "class_ab_loop", "25u", synthetic_loop(frequency, class_ab_pole), frequency)
    post.rgc_loop(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    low = analysis.phase_margin(frequency, 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e7)))
    assert float(printed["pm_deg"]) == pytest.approx(low, abs=0.2)
    assert float(printed["class_ab_pm_25u_deg"]) > float(printed["pm_25u_deg"]) if class_ab_pole > error_pole \
        else float(printed["class_ab_pm_25u_deg"]) < float(printed["pm_25u_deg"])


def test_rgc_loop_fails_without_the_class_ab_probe(tmp_path):
    frequency = np.logspace(1, 10, 91)
    for point in ("0", "0.5u", "25u"):
        write_probe_files(tmp_path, "rgc_loop", point, synthetic_loop(frequency, 1e7), frequency)
    with pytest.raises(MeasureError):
        post.rgc_loop(tmp_path)


@pytest.mark.parametrize("dark_pole, full_scale_pole", [(1e7, 3e7), (3e7, 1e7)])
def test_local_loop_takes_the_worse_point_of_each_loop(tmp_path, capsys, dark_pole, full_scale_pole):
    frequency = np.logspace(1, 10, 901)
    for point, pole in (("0", dark_pole), ("25u", full_scale_pole)):
        write_probe_files(tmp_path, "source_mirror", point, synthetic_loop(frequency, pole), frequency)
    for point, pole in (("0", 3e7), ("25u", 3e7)):
        write_probe_files(tmp_path, "copy_mirror", point, synthetic_loop(frequency, pole), frequency)
    post.local_loop(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    low = analysis.phase_margin(frequency, 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e7)))
    high = analysis.phase_margin(frequency, 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 3e7)))
    assert float(printed["source_mirror_pm_deg"]) == pytest.approx(low, abs=0.2)
    assert float(printed["copy_mirror_pm_deg"]) == pytest.approx(high, abs=0.2)
    assert high > low + 10


def test_local_loop_fails_without_the_copy_mirror_probe(tmp_path):
    frequency = np.logspace(1, 10, 91)
    for point in ("0", "25u"):
        write_probe_files(tmp_path, "source_mirror", point, synthetic_loop(frequency, 1e7), frequency)
    write_probe_files(tmp_path, "copy_mirror", "0", synthetic_loop(frequency, 1e7), frequency)
    with pytest.raises(MeasureError):
        post.local_loop(tmp_path)


def test_worst_margin_fails_on_missing_run(tmp_path):
    frequency = np.logspace(1, 10, 91)
    write_probe_files(tmp_path, "loop", "a", synthetic_loop(frequency, 1e7), frequency)
    (tmp_path / "loop_current_a.txt").unlink()
    with pytest.raises(MeasureError):
        post.worst_margin(tmp_path, "loop", ["a"])


@pytest.mark.parametrize("weak", ["0", "9"])
def test_follower_loop_takes_the_worst_of_ten_points(tmp_path, capsys, weak):
    frequency = np.logspace(1, 10, 901)
    for point in range(10):
        pole = 1e7 if str(point) == weak else 3e7
        write_probe_files(tmp_path, "follower_loop", str(point), synthetic_loop(frequency, pole), frequency)
    post.follower_loop(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(float(printed[f"pm_{weak}_deg"]))
    assert float(printed["pm_deg"]) < float(printed["pm_5_deg"]) - 5


def test_follower_loop_fails_without_a_fade_centre(tmp_path):
    frequency = np.logspace(1, 10, 91)
    for point in range(9):
        write_probe_files(tmp_path, "follower_loop", str(point), synthetic_loop(frequency, 3e7), frequency)
    with pytest.raises(MeasureError):
        post.follower_loop(tmp_path)


def write_columns(path, scale, *columns):
    rows = []
    for column in columns:
        rows += [scale, column]
    np.savetxt(path, np.column_stack(rows))


def test_tz_dc_divides_by_its_own_gain_resistor(tmp_path, capsys):
    current = np.arange(0, 30.01e-6, 0.25e-6)
    for resistance in (20e3, 20.6e3):
        vcm = np.full_like(current, 0.9)
        x = vcm + resistance * 0.99 * current
        out = x - 0.002
        write_columns(tmp_path / "tz_dc.txt", current, out, vcm, x, vcm, 0.99 * current, vcm + 0.225)
        post.tz_dc(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    errors = [float(line.split(" = ")[1]) for line in lines if line.startswith("slope_error_pct")]
    assert errors[0] == pytest.approx(1.0, abs=1e-6)
    assert abs(errors[1] - errors[0]) < 0.1


def test_tz_dc_catches_a_doubled_gain(tmp_path, capsys):
    current = np.arange(0, 30.01e-6, 0.25e-6)
    vcm = np.full_like(current, 0.9)
    x = vcm + 20e3 * current
    write_columns(tmp_path / "tz_dc.txt", current, vcm + 40e3 * current, vcm, x, vcm, current, vcm + 0.225)
    post.tz_dc(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["slope_error_pct"]) == pytest.approx(100.0, rel=1e-6)
    assert float(printed["alpha"]) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("step", [2e-3, -0.7e-3])
def test_tz_dc_reads_the_step_of_z_minus_x_at_vhigh(tmp_path, capsys, step):
    current = np.arange(0, 30.01e-6, 0.25e-6)
    vcm = np.full_like(current, 0.9)
    x = vcm + 20e3 * current
    out = x - 0.003 + np.where(x > 1.125, step, 0.0)
    write_columns(tmp_path / "tz_dc.txt", current, out, vcm, x, vcm, current, vcm + 0.225)
    post.tz_dc(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vhigh_v"]) == pytest.approx(1.125)
    assert float(printed["vhigh_step_signed_mv"]) == pytest.approx(1e3 * step, abs=1e-6)
    assert float(printed["vhigh_step_mv"]) == pytest.approx(1e3 * abs(step), abs=1e-6)


def test_tz_dc_refuses_vhigh_outside_the_sweep(tmp_path):
    current = np.arange(0, 30.01e-6, 0.25e-6)
    vcm = np.full_like(current, 0.9)
    x = vcm + 20e3 * current
    write_columns(tmp_path / "tz_dc.txt", current, x, vcm, x, vcm, current, vcm + 0.5)
    with pytest.raises(MeasureError):
        post.tz_dc(tmp_path)


def sequenced_run(time, out_tau=100e-9, ready_at=2.4e-6, vdd=1.8):
    request = np.where(time > 0.506e-6, vdd, 0.0)
    enable = np.where(time > 0.628e-6, vdd, 0.0)
    hold = np.where(time > 1.628e-6, 0.0, vdd)
    drive = np.where(time > 1.253e-6, vdd, 0.0)
    ready = np.where(time > ready_at, vdd, 0.0)
    vcm = np.full_like(time, vdd / 2)
    board = np.full_like(time, vdd / 2)
    out = np.full_like(time, vdd / 2)
    after = time > 1.628e-6
    out[after] += 0.4 * (1 - np.exp(-(time[after] - 1.628e-6) / out_tau))
    return [out, vcm, board, request, enable, hold, drive, ready]


def test_wake_settle_and_ready(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 9e-6, 9001)
    write_columns(tmp_path / "wake.txt", time, *sequenced_run(time))
    post.wake(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(1.628 - 0.506 + 0.1 * np.log(100), abs=0.003)
    assert float(printed["enable_latency_ns"]) == pytest.approx(122, abs=1.5)
    assert float(printed["ready_error_pct"]) < 0.1
    assert float(printed["hold_offset_mv"]) == pytest.approx(0.0, abs=1e-6)


def test_wake_reads_the_mid_rail_start_up_overshoot(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 9e-6, 9001)
    columns = sequenced_run(time)
    # clamped until enable at 0.628 us, then 35 mV past mid-rail and back over 0.5 us; the 60 mV kick
    # as HOLD falls at 1.628 us is not the start-up's
    columns[1] = np.interp(time, [0, 0.63e-6, 0.9e-6, 1.0e-6, 1.5e-6, 1.63e-6, 1.632e-6, 1.64e-6, 9e-6],
                           [0, 0, 0.9, 0.935, 0.9, 0.9, 0.84, 0.9, 0.9])
    write_columns(tmp_path / "wake.txt", time, *columns)
    post.wake(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vcm_overshoot_mv"]) == pytest.approx(35.0, abs=0.1)


def test_wake_flags_early_ready(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 9e-6, 9001)
    write_columns(tmp_path / "wake.txt", time, *sequenced_run(time, ready_at=1.7e-6))
    post.wake(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ready_error_pct"]) > 40


def test_z_swing_reports_both_rails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    x = np.linspace(0, 1.62, 811)
    z = np.clip(x, 0.12, 1.47)
    flat = np.full_like(x, 0.81)
    write_columns(tmp_path / "z_swing.txt", x, x, z, flat, flat + 0.27, flat - 0.31)
    post.z_swing(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["low_v"]) == pytest.approx(0.12, abs=0.003)
    assert float(printed["high_headroom_v"]) == pytest.approx(0.15, abs=0.003)


def test_post_without_supply_voltage_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    x = np.linspace(0, 1.62, 81)
    write_columns(tmp_path / "z_swing.txt", x, x, x, x, x, x)
    with pytest.raises(MeasureError):
        post.z_swing(tmp_path)


def test_supply_subtracts_load_current(tmp_path, capsys):
    time = np.linspace(0, 7.5e-6, 7501)
    drawn = np.where(time < 2.506e-6, 50e-9, 110e-6 + 61e-6)
    out = np.where(time < 2.506e-6, 0.9, 1.51)
    board = np.full_like(time, 0.9)
    active = time >= 2.506e-6
    core = np.where(active, 60e-6 + 61e-6, 20e-9)
    mid = np.where(active, 15e-6, 10e-9)
    references = np.where(active, 20e-6, 10e-9)
    logic = np.where(active, 5e-6, 10e-9)
    write_columns(tmp_path / "supply.txt", time, -drawn, out, board, core, mid, references, logic)
    post.supply(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["powerdown_na"]) == pytest.approx(50.0, rel=1e-6)
    assert float(printed["active_ua"]) == pytest.approx(110.0, rel=1e-3)
    assert float(printed["active_core_ua"]) == pytest.approx(60.0, rel=1e-3)
    assert float(printed["active_mid_ua"]) == pytest.approx(15.0, rel=1e-3)
    assert float(printed["active_references_ua"]) == pytest.approx(20.0, rel=1e-3)
    assert float(printed["active_logic_ua"]) == pytest.approx(5.0, rel=1e-3)
    assert float(printed["active_iref_ua"]) == pytest.approx(10.0, rel=1e-3)


def test_supply_without_block_currents_fails(tmp_path):
    time = np.linspace(0, 7.5e-6, 751)
    flat = np.full_like(time, 0.9)
    write_columns(tmp_path / "supply.txt", time, -np.full_like(time, 1e-4), flat, flat)
    with pytest.raises(MeasureError):
        post.supply(tmp_path)


def test_post_command_rejects_unknown_bench():
    with pytest.raises(SystemExit):
        post.main(["post", "no_such_bench"])


def pulse_run(time, gain_resistance=20e3, transfer=0.97, vdd=1.8, ready_at=2.4e-6):
    vcm = np.full_like(time, vdd / 2)
    light = (time >= 3.0e-6) & (time < 5.0e-6)
    gain_current = np.where(light, 20e-6, 0.0) + 1e-8
    x = vcm + gain_resistance * gain_current
    out = vcm + transfer * gain_resistance * np.where(light, 20e-6, 0.0) + 0.003
    hold = np.where((time > 0.6e-6) & (time < 1.6e-6), vdd, 0.0)
    hold[time <= 0.6e-6] = vdd
    ready = np.where((time > ready_at) & (time < 5.6e-6), vdd, 0.0)
    request = np.where((time > 0.5e-6) & (time < 5.5e-6), vdd, 0.0)
    vhigh = np.full_like(time, 0.625 * vdd)
    return [out, vcm, x, gain_current, hold, ready, request, vhigh]


def test_pulse_gain_error_both_signs(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 6.5e-6, 6501)
    for transfer in (0.97, 1.02):
        write_columns(tmp_path / "pulse.txt", time, *pulse_run(time, transfer=transfer))
        post.pulse(tmp_path)
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("gain_error_signed_pct")]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(-3.0, abs=1e-3)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(2.0, abs=1e-3)


def test_pulse_follows_its_own_gain_resistor(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 6.5e-6, 6501)
    write_columns(tmp_path / "pulse.txt", time, *pulse_run(time, gain_resistance=23.5e3, transfer=1.0))
    post.pulse(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_error_pct"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["step_v"]) == pytest.approx(0.47, rel=1e-3)
    # out in the light is 0.9 + 0.47 + 0.003 against VHIGH at 1.125
    assert float(printed["vhigh_clearance_v"]) == pytest.approx(0.248, abs=1e-3)


def test_pulse_overshoot_of_a_ringing_step(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 6.5e-6, 65001)
    columns = pulse_run(time, transfer=1.0)
    light = (time >= 3.0e-6) & (time < 5.0e-6)
    ring = 0.25 * np.exp(-(time - 3.0e-6) / 150e-9) * np.cos(2 * np.pi * 7e6 * (time - 3.0e-6))
    columns[0] = columns[0] - np.where(light, 0.4 * ring, 0.0)
    write_columns(tmp_path / "pulse.txt", time, *columns)
    post.pulse(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the ring starts 25 % under the final level and peaks near half a period later
    omega, tau = 2 * np.pi * 7e6, 150e-9
    at = (np.pi - np.arctan(1 / (omega * tau))) / omega
    expected = -25.0 * np.exp(-at / tau) * np.cos(omega * at)
    assert float(printed["overshoot_pct"]) == pytest.approx(expected, rel=0.02)


def test_pulse_refuses_a_late_ready(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 6.5e-6, 6501)
    write_columns(tmp_path / "pulse.txt", time, *pulse_run(time, ready_at=2.8e-6))
    with pytest.raises(MeasureError):
        post.pulse(tmp_path)


@pytest.mark.parametrize("poles", [(2e6, 5e6, 8e6), (8e6, 5e6, 2e6)])
def test_tz_ac_reports_the_lowest_bandwidth(tmp_path, capsys, poles):
    frequency = np.logspace(3, 9, 241)
    for level, pole in zip(("0.5u", "12.5u", "25u"), poles):
        response = 20e3 / (1 + 1j * frequency / pole)
        np.savetxt(tmp_path / f"tz_ac_{level}.txt",
                   np.column_stack([frequency, response.real, response.imag]))
    post.tz_ac(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bw_mhz"]) == pytest.approx(2.0, rel=0.01)
    assert float(printed["peaking_db"]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("damping", [(0.2, 0.5, 0.7), (0.7, 0.5, 0.2)])
def test_tz_ac_reports_the_highest_peaking(tmp_path, capsys, damping):
    frequency = np.logspace(3, 9, 2401)
    for level, zeta in zip(("0.5u", "12.5u", "25u"), damping):
        s = 1j * frequency / 5e6
        response = 20e3 / (1 + 2 * zeta * s + s * s)
        np.savetxt(tmp_path / f"tz_ac_{level}.txt",
                   np.column_stack([frequency, response.real, response.imag]))
    post.tz_ac(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # second-order peak 1 / (2 zeta sqrt(1 - zeta^2)): 8.14 dB at 0.2, 1.25 dB at 0.5
    assert float(printed["peaking_db"]) == pytest.approx(8.14, abs=0.05)
    assert float(printed["peaking_0p5u_db"]) + float(printed["peaking_25u_db"]) == pytest.approx(8.14, abs=0.05)
    assert float(printed["peaking_12p5u_db"]) == pytest.approx(1.25, abs=0.02)


def ramp_run(kick=None, half="rise"):
    """OUT and X of the bench's ramp, 12.5 us each way, with a 1 mV lag and a gentle bend, on a 10 ns grid.

    kick(x) adds to OUT - X in the chosen half only.
    """
    time = np.arange(0, 28e-6, 10e-9)
    current = np.interp(time, [0, 2e-6, 14.5e-6, 27e-6, 28e-6], [-6.25e-6, -6.25e-6, 25e-6, -6.25e-6, -6.25e-6])
    x = 0.9 + 20e3 * current
    rising = np.gradient(current) >= 0
    offset = np.where(rising, -1e-3, 1e-3) + 0.3e-3 * np.tanh((x - 1.08) / 0.05) + 2e-3 * (x - 0.9) ** 2
    if kick is not None:
        chosen = (time < 14.5e-6) if half == "rise" else (time > 14.5e-6)
        offset = offset + np.where(chosen, kick(time, x), 0.0)
    return time, x + offset, x


def ramp_figures(tmp_path, capsys, run):
    time, out, x = run
    write_columns(tmp_path / "ramp.txt", time, out, x)
    post.ramp(tmp_path)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_ramp_clean_curve_reads_near_zero(tmp_path, capsys):
    printed = ramp_figures(tmp_path, capsys, ramp_run())
    assert printed["departure_mv"] < 0.02
    assert printed["hysteresis_mv"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("half, other", [("rise", "fall"), ("fall", "rise")])
def test_ramp_reads_a_small_step_in_either_direction(tmp_path, capsys, half, other):
    step = ramp_run(lambda time, x: np.where(x > 1.0, 0.5e-3, 0.0) * (1 if half == "rise" else -1), half)
    printed = ramp_figures(tmp_path, capsys, step)
    assert printed[f"departure_{half}_mv"] == pytest.approx(0.5, abs=0.03)
    assert printed[f"departure_{other}_mv"] < 0.02
    assert printed["departure_mv"] == printed[f"departure_{half}_mv"]


@pytest.mark.parametrize("half", ["rise", "fall"])
def test_ramp_reads_a_glitch(tmp_path, capsys, half):
    start = 8e-6 if half == "rise" else 21e-6

    def glitch(time, x):
        after = np.clip(time - start, 0, None)
        return np.where(time >= start, 1e-3 * np.exp(-after / 100e-9), 0.0)

    printed = ramp_figures(tmp_path, capsys, ramp_run(glitch, half))
    assert printed["departure_mv"] == pytest.approx(1.0, abs=0.1)


def test_ramp_fails_without_its_file(tmp_path):
    with pytest.raises(MeasureError):
        post.ramp(tmp_path)


def test_ramp_fails_on_a_garbled_file(tmp_path):
    time, out, x = ramp_run()
    write_columns(tmp_path / "ramp.txt", time, out, x)
    lines = (tmp_path / "ramp.txt").read_text().splitlines()
    lines[100] = "Error: no such vector v(xdut.X)"
    (tmp_path / "ramp.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.ramp(tmp_path)


def test_ramp_fails_when_x_does_not_move(tmp_path):
    time = np.arange(0, 28e-6, 10e-9)
    x = np.full_like(time, 0.9)
    write_columns(tmp_path / "ramp.txt", time, x - 1e-3, x)
    with pytest.raises(MeasureError):
        post.ramp(tmp_path)


def test_tz_dc_reads_the_input_offset_at_zero_input(tmp_path, capsys):
    current = np.arange(-2e-6, 30.01e-6, 0.25e-6)
    vcm = np.full_like(current, 0.9)
    x = vcm + 20e3 * current
    # IN sits 4 mV above VCM at zero input and moves 100 ohm per ampere, so the first point reads 3.8 mV
    write_columns(tmp_path / "tz_dc.txt", current, x, vcm, x, vcm + 0.004 + 100.0 * current, current, vcm + 0.225)
    post.tz_dc(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["in_offset_mv"]) == pytest.approx(4.0, abs=1e-6)


def test_tz_dc_refuses_a_sweep_that_misses_zero(tmp_path):
    current = np.arange(1e-6, 30.01e-6, 0.25e-6)
    vcm = np.full_like(current, 0.9)
    x = vcm + 20e3 * current
    write_columns(tmp_path / "tz_dc.txt", current, x, vcm, x, vcm, current, vcm + 0.225)
    with pytest.raises(MeasureError):
        post.tz_dc(tmp_path)
