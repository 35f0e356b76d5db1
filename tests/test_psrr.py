import numpy as np
import pytest

from measure import post
from measure.wrdata import MeasureError


def write_psrr(path, frequency, difference, supply=None):
    if supply is None:
        supply = np.ones_like(frequency, dtype=complex)
    rows = np.column_stack([frequency, difference.real, difference.imag,
                            frequency, supply.real, supply.imag])
    np.savetxt(path, rows)


def first_order(frequency, low, corner):
    # a zero at `corner` above a floor of `low`: |H| = low * sqrt(1 + (f / corner)^2)
    return low * (1 + 1j * frequency / corner)


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


FREQUENCY = np.logspace(2, np.log10(20e6), 401)


def test_psrr_reads_a_known_first_order_rise(tmp_path, capsys):
    # 0.01 (40 dB) with a zero at 100 kHz: 20 dB at 1 MHz, 0.2 at 2 MHz, 0.8 at 8 MHz
    response = first_order(FREQUENCY, 0.01, 100e3)
    write_psrr(tmp_path / "psrr_0.txt", FREQUENCY, response)
    write_psrr(tmp_path / "psrr_12.5u.txt", FREQUENCY, response)
    post.psrr(tmp_path)
    figures = printed(capsys)
    assert figures["min_db"] == pytest.approx(-20 * np.log10(0.01 * np.sqrt(101)), abs=0.05)
    assert figures["at_2mhz_db"] == pytest.approx(-20 * np.log10(0.01 * np.sqrt(401)), abs=0.05)
    assert figures["at_8mhz_db"] == pytest.approx(-20 * np.log10(0.01 * np.sqrt(6401)), abs=0.05)


def test_psrr_divides_by_the_supply_signal(tmp_path, capsys):
    response = first_order(FREQUENCY, 0.01, 100e3)
    supply = np.full_like(FREQUENCY, 2.0 + 0j, dtype=complex)
    write_psrr(tmp_path / "psrr_0.txt", FREQUENCY, 2.0 * response, supply)
    write_psrr(tmp_path / "psrr_12.5u.txt", FREQUENCY, 2.0 * response, supply)
    post.psrr(tmp_path)
    assert printed(capsys)["min_db"] == pytest.approx(19.96, abs=0.05)


@pytest.mark.parametrize("floors", [(0.01, 0.001), (0.001, 0.01)])
def test_psrr_takes_the_worse_level_in_either_order(tmp_path, capsys, floors):
    for level, low in zip(("0", "12.5u"), floors):
        write_psrr(tmp_path / f"psrr_{level}.txt", FREQUENCY, first_order(FREQUENCY, low, 100e3))
    post.psrr(tmp_path)
    figures = printed(capsys)
    worse, better = -20 * np.log10(0.01 * np.sqrt(101)), -20 * np.log10(0.001 * np.sqrt(101))
    assert figures["min_db"] == pytest.approx(worse, abs=0.05)
    assert figures["min_dark_db"] == pytest.approx(worse if floors[0] > floors[1] else better, abs=0.05)
    assert figures["min_12p5u_db"] == pytest.approx(better if floors[0] > floors[1] else worse, abs=0.05)
    assert figures["at_8mhz_db"] == min(figures["at_8mhz_dark_db"], figures["at_8mhz_12p5u_db"])


def test_psrr_ignores_a_peak_above_1_mhz(tmp_path, capsys):
    # a resonance at 5 MHz lies outside the row's band but shows at 8 MHz
    response = 0.01 / (1 - (FREQUENCY / 5e6) ** 2 + 1j * 0.05 * FREQUENCY / 5e6)
    for level in ("0", "12.5u"):
        write_psrr(tmp_path / f"psrr_{level}.txt", FREQUENCY, response)
    post.psrr(tmp_path)
    figures = printed(capsys)
    assert figures["min_db"] == pytest.approx(-20 * np.log10(0.01 / (1 - 0.04)), abs=0.05)
    assert figures["at_8mhz_db"] == pytest.approx(-20 * np.log10(0.01 / abs(1 - 2.56 + 0.08j)), abs=0.3)


def test_psrr_without_the_second_level_fails(tmp_path):
    write_psrr(tmp_path / "psrr_0.txt", FREQUENCY, first_order(FREQUENCY, 0.01, 100e3))
    with pytest.raises(MeasureError):
        post.psrr(tmp_path)


def test_psrr_with_a_garbled_file_fails(tmp_path):
    write_psrr(tmp_path / "psrr_0.txt", FREQUENCY, first_order(FREQUENCY, 0.01, 100e3))
    (tmp_path / "psrr_12.5u.txt").write_text("1e2 0.01 0 1e2 1 0\nfreq nan ohm\n")
    with pytest.raises(MeasureError):
        post.psrr(tmp_path)


def test_psrr_with_a_short_sweep_fails(tmp_path):
    short = np.logspace(2, 6, 161)
    for level in ("0", "12.5u"):
        write_psrr(tmp_path / f"psrr_{level}.txt", short, first_order(short, 0.01, 100e3))
    with pytest.raises(MeasureError):
        post.psrr(tmp_path)


def test_psrr_with_a_quiet_supply_fails(tmp_path):
    for level in ("0", "12.5u"):
        write_psrr(tmp_path / f"psrr_{level}.txt", FREQUENCY, first_order(FREQUENCY, 0.01, 100e3),
                   np.zeros_like(FREQUENCY, dtype=complex))
    with pytest.raises(MeasureError):
        post.psrr(tmp_path)
