from pathlib import Path

import pytest

from measure import seq_flow
from measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
SLOW = CASES / "seq_flow_timing_slow.log"
FAST = CASES / "seq_flow_timing_fast.log"
CLEAN = CASES / "seq_flow_route_clean.log"


def figures(argv, capsys):
    status = seq_flow.main(argv)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}


def test_corner_log_gives_its_own_slacks():
    assert seq_flow.corner_slacks(SLOW) == (72.0257, 0.4335)
    assert seq_flow.corner_slacks(FAST) == (73.9729, 0.1440)


# the slow corner has the worse setup and the fast corner the worse hold
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners_in_either_order(order, capsys):
    logs = {"slow": SLOW, "fast": FAST}
    timing = [f"{corner}={logs[corner]}" for corner in order]
    status, printed = figures(["--timing", *timing, "--route", str(CLEAN)], capsys)
    assert status == 0
    assert printed["setup_slack_ns"] == pytest.approx(72.026)
    assert printed["hold_slack_ns"] == pytest.approx(0.144)
    assert printed["hold_slack_slow_ns"] == pytest.approx(0.4335)


def test_clean_route_counts_the_last_pass():
    assert seq_flow.route_violations(CLEAN) == (0, 0)


def test_route_with_violations_left_adds_drc_and_antennas(capsys):
    assert seq_flow.route_violations(CASES / "seq_flow_route_dirty.log") == (3, 2)
    status, printed = figures(["--timing", f"slow={SLOW}", "--route",
                               str(CASES / "seq_flow_route_dirty.log")], capsys)
    assert status == 0
    assert printed["violations"] == 5


@pytest.mark.parametrize("case", ["seq_flow_timing_garbled.log", "seq_flow_timing_unconstrained.log",
                                  "seq_flow_timing_missing.log"])
def test_unreadable_timing_fails(case, capsys):
    with pytest.raises(MeasureError):
        seq_flow.corner_slacks(CASES / case)
    status, printed = figures(["--timing", f"slow={SLOW}", f"fast={CASES / case}",
                               "--route", str(CLEAN)], capsys)
    assert status == 1
    assert printed == {}


@pytest.mark.parametrize("case", ["seq_flow_route_cut.log", "seq_flow_route_missing.log"])
def test_unreadable_route_fails(case, capsys):
    with pytest.raises(MeasureError):
        seq_flow.route_violations(CASES / case)
    status, printed = figures(["--timing", f"slow={SLOW}", "--route", str(CASES / case)], capsys)
    assert status == 1
    assert "violations" not in printed


def test_one_corner_given_twice_fails(capsys):
    status, printed = figures(["--timing", f"slow={SLOW}", f"slow={FAST}", "--route", str(CLEAN)], capsys)
    assert status == 1
    assert printed == {}
