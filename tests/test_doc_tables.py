import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import crossings_wake_table  # noqa: E402
import hold_sweep_table  # noqa: E402
import paths_table  # noqa: E402
import results_table  # noqa: E402
import samples_table  # noqa: E402

def hold_runs(folder, settles, ready=0.2):
    """settles: {(count, corner): settle in us, or None for a run whose post script stopped}."""
    for (count, corner), settle in settles.items():
        run = folder / "wake" / f"{corner}_hold_count_{count}.0_level_2e-05"
        run.mkdir(parents=True)
        text = ("wake: run ends 3.56 us after the settle, under 5.0 us\n" if settle is None
                else f"settle_us = {settle}\nready_error_pct = {ready * (1 + count)}\n")
        (run / "post.log").write_text(text)


def test_hold_sweep_counts_each_row_at_its_worst_corner(tmp_path):
    hold_runs(tmp_path, {(0, "tt"): None, (0, "ss_hot"): 1.4, (1, "tt"): 1.9, (1, "ss_hot"): 2.1,
                         (2, "tt"): 1.5, (2, "ss_hot"): 1.3})
    values = hold_sweep_table.read(tmp_path)
    corners = ["tt", "ss_hot"]
    assert hold_sweep_table.counts_within(values, corners, "settle_us", 2.0) == [2]
    assert hold_sweep_table.counts_within(values, ["ss_hot"], "settle_us", 2.0) == [0, 2]
    assert hold_sweep_table.counts_within(values, corners, "ready_error_pct", 0.5) == [1]


def test_hold_sweep_spans():
    assert hold_sweep_table.spans([0, 1, 2, 5, 7, 8]) == "0 to 2, 5, 7 to 8"
    assert hold_sweep_table.spans([]) == "none"


def test_hold_sweep_table_marks_a_run_with_no_figure(tmp_path, capsys):
    hold_runs(tmp_path, {(0, "tt"): None, (0, "ss_hot"): 1.4, (8, "tt"): 1.35, (8, "ss_hot"): 1.51})
    hold_sweep_table.main(tmp_path)
    text = capsys.readouterr().out
    assert "   * - 0\n     - over 3.5\n     - 1.40\n     - \n" in text
    assert "   * - 8\n     - 1.35\n     - 1.51\n     - 1.8\n" in text
    assert "for the counts 8." in text


def test_hold_sweep_rejects_an_empty_or_broken_run(tmp_path):
    with pytest.raises(SystemExit):
        hold_sweep_table.read(tmp_path)
    (tmp_path / "wake" / "tt_hold_count_3.0").mkdir(parents=True)
    with pytest.raises(SystemExit):
        hold_sweep_table.read(tmp_path)


def test_results_worst_follows_the_bound():
    assert results_table.worst({"max": 5}, [1.0, 3.0, 2.0]) == 3.0
    assert results_table.worst({"max": 5}, [3.0, 1.0]) == 3.0
    assert results_table.worst({"min": 45}, [52.0, 47.0, 60.0]) == 47.0
    assert results_table.worst({"min": 45}, [47.0, 52.0]) == 47.0


def test_results_rejects_a_garbled_run(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\ntz_slope,tt,abc,%,schematic\n")
    with pytest.raises(ValueError):
        results_table.read(garbled)


def test_results_span_of_a_row_with_both_bounds(tmp_path):
    run = tmp_path / "values.csv"
    run.write_text("row,where,value,unit,netlist\n"
                   'tz_slope_yield_ss_hot,"ss_hot, 3sigma of 30 samples",2.01,%,schematic\n'
                   'tz_slope_yield_ss_hot,"ss_hot, 3sigma of 30 samples",-2.91,%,schematic\n')
    row = {"name": "tz_slope_yield_ss_hot", "min": -5, "max": 5, "corners": ["ss_hot"]}
    found = results_table.read(run)["tz_slope_yield_ss_hot"]
    assert results_table.cells_of(row, found) == ["", "", "-2.91 to 2.01", "", ""]
    assert results_table.limit_text(row) == "-5 to 5"



def sample_runs(folder, bench, corner, logs):
    for number, text in enumerate(logs, start=1):
        run = folder / bench / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(text)


def test_samples_span_in_either_order(tmp_path):
    sample_runs(tmp_path, "psrr", "ss_cold", ["min_db = 27.2\n", "min_db = 22.7\n", "min_db = 25\n"])
    sample_runs(tmp_path, "psrr", "ss_hot", ["min_db = 28.6\n", "min_db = 31.9\n"])
    runs = samples_table.read(tmp_path, "psrr")
    assert samples_table.span([run["min_db"] for run in runs["ss_cold"]]) == "22.7 to 27.2"
    assert samples_table.span([run["min_db"] for run in runs["ss_hot"]]) == "28.6 to 31.9"
    assert sorted(runs) == ["ss_cold", "ss_hot"]


def test_samples_ignore_the_nominal_run(tmp_path):
    sample_runs(tmp_path, "psrr", "ss_cold", ["min_db = 24\n"])
    (tmp_path / "psrr" / "ss_cold").mkdir()
    (tmp_path / "psrr" / "ss_cold" / "post.log").write_text("min_db = 99\n")
    assert [run["min_db"] for run in samples_table.read(tmp_path, "psrr")["ss_cold"]] == [24.0]


def test_samples_reject_garbled_and_missing_runs(tmp_path):
    sample_runs(tmp_path, "psrr", "ss_cold", ["min_db 24\n"])
    with pytest.raises(SystemExit):
        samples_table.read(tmp_path, "psrr")
    with pytest.raises(SystemExit):
        samples_table.read(tmp_path, "wake")
    empty = tmp_path / "other"
    (empty / "wake" / "ss_cold_sample_1").mkdir(parents=True)
    with pytest.raises(SystemExit):
        samples_table.read(empty, "wake")



def crossing_runs(folder, entries):
    for (corner, level), text in entries.items():
        run = folder / "wake" / f"{corner}_level_{level}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(text)


def test_crossings_wake_marks_misses(tmp_path, capsys):
    figures = "settle_us = {}\nready_error_pct = 0.4\nhold_offset_mv = 12\nvcm_error_mv = 0.3\nvcm_overshoot_mv = 8\n"
    entries = {(corner, level): figures.format(1.5)
               for corner in crossings_wake_table.CORNERS for level in ("2e-05", "2.5e-05")}
    entries[("tt_cold_1v98", "2.5e-05")] = figures.format(2.31)
    crossing_runs(tmp_path, entries)
    crossings_wake_table.main(tmp_path)
    text = capsys.readouterr().out
    assert text.count("**2.31** (missed)") == 1
    assert "     - 25\n" in text and "     - 20\n" in text


def test_crossings_wake_rejects_a_missing_run(tmp_path):
    crossing_runs(tmp_path, {("ss_cold_rc_low", "2e-05"): "settle_us = 1.5\n"})
    with pytest.raises(SystemExit):
        crossings_wake_table.main(tmp_path)



def paths_run(folder, corner, scale=1.0, drop=None):
    run = folder / "psrr_paths" / corner
    run.mkdir(parents=True)
    lines = ["Circuit: supply rejection of each block's supply pin alone"]
    for index, (path, _) in enumerate(paths_table.PATHS):
        for place, (frequency, _) in enumerate(paths_table.FREQUENCIES):
            name = f"{path}_{frequency}"
            if name != drop:
                lines.append(f"{name:<20}=  {scale * (index + 1) * 10 ** -place:.6e}")
    (run / "run.log").write_text("\n".join(lines) + "\n")


def test_paths_table_reads_each_corner(tmp_path, capsys):
    paths_run(tmp_path, "tt")
    paths_run(tmp_path, "ss_cold", scale=2.0)
    paths_table.main(tmp_path)
    text = capsys.readouterr().out
    assert "   * - Mid-rail driver\n     - ss_cold\n     - 4\n     - 0.4\n" in text
    assert "   * - All four joined\n     - tt\n     - 5\n     - 0.5\n     - 0.05\n     - 0.005" in text


def test_paths_table_rejects_a_missing_measure(tmp_path):
    paths_run(tmp_path, "tt", drop="joined_1mhz")
    with pytest.raises(SystemExit):
        paths_table.read(tmp_path)
