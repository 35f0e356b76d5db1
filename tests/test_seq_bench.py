from pathlib import Path

import numpy as np
import pytest

from measure import sequencer
from measure.sequencer import PERIOD, Plan, edge_time
from measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def test_crossings_of_a_known_pulse():
    time = np.arange(6) * 1e-9
    value = np.array([0, 0, VDD, VDD, 0, 0])
    found = sequencer.transitions(time, value, VDD / 2)
    assert [rising for _, rising in found] == [True, False]
    assert [when for when, _ in found] == pytest.approx([1.5e-9, 3.5e-9], abs=1e-15)


@pytest.mark.parametrize("time, value", [
    (np.arange(4.0), np.array([0, np.nan, 1, 1])),
    (np.array([0, 2, 1, 3.0]), np.zeros(4)),
    (np.arange(4.0), np.zeros(3)),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasureError):
        sequencer.transitions(time, value, 0.5)


def test_edges_in_their_window_pass():
    expected = [(100e-9, True), (300e-9, False)]
    assert sequencer.match_transitions(expected, [(102e-9, True), (305e-9, False)])[:2] == (2, 0)


def test_swapped_late_and_extra_edges_fail():
    expected = [(100e-9, True), (300e-9, False)]
    checks, failures, _ = sequencer.match_transitions(expected, [(102e-9, False), (305e-9, True)])
    assert (checks, failures) == (4, 4)
    late = [(102e-9, True), (300e-9 + 2 * sequencer.PIN_WINDOW, False)]
    assert sequencer.match_transitions(expected, late)[:2] == (3, 2)
    extra = [(102e-9, True), (200e-9, True), (305e-9, False)]
    assert sequencer.match_transitions(expected, extra)[:2] == (3, 1)
    early = [(50e-9, False), (102e-9, True), (305e-9, False)]
    assert sequencer.match_transitions(expected, early, after=80e-9)[:2] == (2, 0)


@pytest.mark.parametrize("count, cycles", [(0, (0, 0, 15)), (3, (3, 3, 15)), (8, (8, 5, 15)),
                                           (9, (9, 5, 16)), (15, (15, 5, 22))])
def test_expected_cycles(count, cycles):
    assert sequencer.expected_cycles(count) == cycles


def test_a_dropped_request_ends_the_wake_inside_its_hold():
    plan = Plan()
    plan.wake_with_drop(8, drop_at=4, gap=2)
    first, second = plan.episodes
    assert second.start == first.start + 6
    events = first.transitions()
    assert events["en"] == [(edge_time(first.start), True), (edge_time(first.start + 4), False)]
    assert events["hold"] == events["drive"] == events["ready"] == []
    assert second.transitions()["hold"][0] == (edge_time(second.start + 8), False)
    assert second.transitions()["ready"][0] == (edge_time(second.start + 15), True)


def test_a_reset_ends_the_wake_between_edges():
    plan = Plan()
    plan.wake_with_reset(8, reset_at=10, length=2)
    interrupted, restarted = plan.episodes
    reset_time = interrupted.end_time
    assert edge_time(interrupted.start + 10) < reset_time < edge_time(interrupted.start + 11)
    events = interrupted.transitions()
    assert events["hold"] == [(edge_time(interrupted.start + 8), False), (reset_time, True)]
    assert events["drive"] == [(edge_time(interrupted.start + 5), True), (reset_time, False)]
    assert events["ready"] == []
    assert restarted.start == interrupted.start + 13


def test_pwl_ramps_from_the_previous_level():
    assert sequencer.pwl([(1e-6, "{vdd}"), (2e-6, "0")]) == "pwl(0 0 1e-06 0 1.002e-06 {vdd} 2e-06 {vdd} 2.002e-06 0)"
    with pytest.raises(ValueError):
        sequencer.pwl([(2e-6, "1"), (1e-6, "0")])


def two_wakes(counts):
    plan = Plan()
    for count in counts:
        plan.wake(count)
    plan.finish()
    return plan


def synthetic(plan, offsets=(0.0, 0.0), errors=(0.0, 0.0), final=1.3, shift=0.0):
    """Ideal pins 2 ns after each planned edge (shifted by `shift` for HOLD), OUT with given misses."""
    time = np.arange(0, plan.stop_time, 1e-9)
    data = {"scale": time, "board": np.full_like(time, VDD / 2), "vcm": np.full_like(time, VDD / 2)}
    for pin, events in plan.transitions().items():
        value = np.full_like(time, VDD if pin == "hold" else 0.0)
        for when, rising in events:
            late = shift if pin == "hold" and not rising else 0.0
            value = np.where(time >= when + 2e-9 + late, VDD if rising else 0.0, value)
        data[pin] = value
    out = np.full_like(time, VDD / 2)
    step = final - VDD / 2
    for episode, offset, error in zip(plan.episodes, offsets, errors):
        begin = edge_time(episode.start) + 2e-9
        release = edge_time(episode.start + episode.count) + 2e-9
        ready = edge_time(episode.start + sequencer.expected_cycles(episode.count)[2]) + 2e-9
        out = np.where((time >= begin) & (time < release), VDD / 2 + offset, out)
        out = np.where((time >= release) & (time < ready + 50e-9), final + error * step, out)
        out = np.where((time >= ready + 50e-9) & (time < episode.end_time + 2e-9), final, out)
    data["out"] = out
    return data


def test_ideal_pins_pass_and_a_late_hold_fails():
    plan = two_wakes([3, 8])
    tally = sequencer.pin_checks(synthetic(plan), plan, VDD)
    assert tally.failures == 0
    assert tally.checks == 4 + 4 * 2 * 2
    late = sequencer.pin_checks(synthetic(plan, shift=PERIOD), plan, VDD)
    assert late.failures == 4


@pytest.mark.parametrize("order", [0, 1])
def test_worst_hold_offset_and_ready_error_in_either_order(order):
    offsets, errors = [0.005, -0.030], [0.005, 0.02]
    if order:
        offsets.reverse()
        errors.reverse()
    plan = two_wakes([8, 12])
    tally = sequencer.analog_checks(synthetic(plan, offsets, errors), plan, VDD, 0.02, 1.0)
    assert tally.checks == 4
    assert tally.failures == 2
    assert tally.worst_offset == pytest.approx(0.030, abs=1e-9)
    assert tally.worst_error_pct == pytest.approx(2.0, rel=1e-6)


def test_count_zero_has_no_hold_to_judge():
    plan = two_wakes([0, 0])
    tally = sequencer.analog_checks(synthetic(plan), plan, VDD, 0.02, 1.0)
    assert (tally.checks, tally.failures) == (2, 0)


def test_an_output_still_drifting_has_no_final_value():
    plan = two_wakes([8, 8])
    data = synthetic(plan)
    data["out"] = data["out"] + 0.01 * data["scale"] / 1e-6
    with pytest.raises(MeasureError):
        sequencer.analog_checks(data, plan, VDD, 0.02, 1.0)


def test_a_wake_that_never_holds_fails():
    plan = two_wakes([8, 8])
    data = synthetic(plan)
    data["hold"] = np.where(data["en"] > VDD / 2, 0.0, data["hold"])
    tally = sequencer.analog_checks(data, plan, VDD, 0.02, 1.0)
    assert tally.failures == 2


def test_scoreboard_summary_and_messages():
    summary, messages = sequencer.scoreboard((CASES / "seq_check.log").read_text())
    assert summary == {"edges": 1263, "checks": 5394, "failures": 2, "completed": 0xFFFF,
                       "drops_in_hold": 1, "resets_in_wake": 2}
    assert len(messages) == 2 and "hold length" in messages[1]


def test_scoreboard_garbled_cut_or_repeated_fails():
    with pytest.raises(MeasureError):
        sequencer.scoreboard((CASES / "seq_check_garbled.log").read_text())
    text = (CASES / "seq_check.log").read_text()
    with pytest.raises(MeasureError):
        sequencer.scoreboard(text.replace("seq_check: completed = ffff\n", ""))
    with pytest.raises(MeasureError):
        sequencer.scoreboard(text + "seq_check: failures = 0\n")
    with pytest.raises(MeasureError):
        sequencer.scoreboard("")


def test_reset_test_log():
    text = (CASES / "reset_test.log").read_text()
    assert sequencer.reset_test(text) == {"samples": 843, "unknown_outputs": 1}
    for broken in (text.replace("unknown_outputs = 1", "unknown_outputs = one"),
                   text.replace("reset_test: samples = 843\n", ""),
                   text.replace("samples = 843", "samples = 0")):
        with pytest.raises(MeasureError):
            sequencer.reset_test(broken)
