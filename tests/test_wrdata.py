import numpy as np
import pytest

from measure.wrdata import MeasureError, emit, read_columns


def test_reads_real_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 1 10 1 20\n 2 11 2 21\n")
    columns = read_columns(path, ["a", "b"])
    assert np.allclose(columns["a"], [10, 11])
    assert np.allclose(columns["b"], [20, 21])
    assert np.allclose(columns["scale"], [1, 2])


def test_reads_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1 1 2 1 3 4\n 10 0.5 0 10 0 1\n")
    columns = read_columns(path, ["h", "g"])
    assert columns["h"][0] == 1 + 2j
    assert columns["g"][1] == 1j


def test_missing_garbled_and_empty_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1 2\n 2 nonsense\n")
    with pytest.raises(MeasureError):
        read_columns(garbled, ["a"])
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(MeasureError):
        read_columns(empty, ["a"])
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(" 1 2 3 4 5\n")
    with pytest.raises(MeasureError):
        read_columns(wrong, ["a"])


def test_emit_refuses_non_finite(capsys):
    emit("bw_mhz", 3.14159)
    assert capsys.readouterr().out.strip() == "bw_mhz = 3.1416"
    with pytest.raises(MeasureError):
        emit("bw_mhz", float("nan"))
