"""Stimulus and checks of the wake-up sequencer's bench around the channel model."""

import re
from dataclasses import dataclass, field

import numpy as np

from measure.wrdata import MeasureError

PERIOD = 125e-9
INPUT_DELAY = 5e-9
INPUT_EDGE = 2e-9
PIN_WINDOW = 20e-9
DRIVE_CYCLES = 5
READY_CYCLES = 15
SETTLE_CYCLES = 7
PINS = ("en", "hold", "drive", "ready")


def edge_time(edge):
    return edge * PERIOD


def expected_cycles(count):
    """Cycles after EN at which HOLD falls, DRIVE rises and READY rises."""
    return count, min(DRIVE_CYCLES, count), max(READY_CYCLES, count + SETTLE_CYCLES)


@dataclass
class Episode:
    """One interval of EN high: the edge that raises it, and the edge or reset time that ends it."""
    count: int
    start: int
    end_edge: int = None
    reset_time: float = None

    @property
    def end_time(self):
        return self.reset_time if self.reset_time is not None else edge_time(self.end_edge)

    def _before_end(self, edge):
        if self.reset_time is not None:
            return edge_time(edge) < self.reset_time
        return edge < self.end_edge

    @property
    def reaches_ready(self):
        return self._before_end(self.start + expected_cycles(self.count)[2])

    def transitions(self):
        """Expected pin transitions as {pin: [(time, rising)]}."""
        hold_fall, drive_rise, ready_rise = (self.start + cycles for cycles in expected_cycles(self.count))
        events = {"en": [(edge_time(self.start), True), (self.end_time, False)]}
        for pin, edge, rising in (("hold", hold_fall, False), ("drive", drive_rise, True), ("ready", ready_rise, True)):
            events[pin] = [(edge_time(edge), rising), (self.end_time, not rising)] if self._before_end(edge) else []
        return events


@dataclass
class Plan:
    """Input changes on clock edges, with the episodes of EN that they must give."""
    reset_release: float = 200e-9
    edge: int = 3
    request: list = field(default_factory=list)
    reset: list = field(default_factory=list)
    count: list = field(default_factory=list)
    episodes: list = field(default_factory=list)
    drops_in_hold: int = 0
    resets_in_wake: int = 0
    finish_edge: int = None
    stop_time: float = None

    def _set(self, changes, level):
        changes.append((self.edge, level))

    def sleep(self, cycles):
        self.edge += cycles

    def wake(self, count, active=48, sleep=16, recount=None):
        """One wake; recount = (cycle, value) moves the count pins during it, which must change nothing."""
        self.count.append((self.edge, count))
        self.sleep(1)
        self._set(self.request, 1)
        if recount is not None:
            cycle, value = recount
            self.count.append((self.edge + cycle, value))
        self._run(count, active)
        self._set(self.request, 0)
        self.sleep(sleep)

    def _run(self, count, active):
        episode = Episode(count, self.edge + 1, end_edge=self.edge + 1 + active)
        self.episodes.append(episode)
        self.edge += active

    def wake_with_drop(self, count, drop_at, gap, active=48, sleep=16):
        """Request dropped while HOLD is high, then raised again."""
        if not 0 < drop_at < count:
            raise ValueError("the drop must fall inside the hold")
        self.count.append((self.edge, count))
        self.sleep(1)
        self._set(self.request, 1)
        self._run(count, drop_at)
        self._set(self.request, 0)
        self.sleep(gap)
        self._set(self.request, 1)
        self._run(count, active)
        self.drops_in_hold += 1
        self._set(self.request, 0)
        self.sleep(sleep)

    def wake_with_reset(self, count, reset_at, length, active=48, sleep=16, offset=40e-9):
        """RESET_N asserted between clock edges during a wake, with the request held high."""
        self.count.append((self.edge, count))
        self.sleep(1)
        self._set(self.request, 1)
        start = self.edge + 1
        fall = edge_time(start + reset_at) + offset
        self.episodes.append(Episode(count, start, reset_time=fall + INPUT_EDGE / 2))
        self.reset.append((fall, 0))
        self.reset.append((edge_time(start + reset_at + length) + offset, 1))
        self.edge = start + reset_at + length
        self._run(count, active)
        self.resets_in_wake += 1
        self._set(self.request, 0)
        self.sleep(sleep)

    def finish(self, cycles=3):
        self.finish_edge = self.edge
        self.stop_time = edge_time(self.edge + cycles)

    def transitions(self):
        events = {pin: [] for pin in PINS}
        for episode in self.episodes:
            for pin, items in episode.transitions().items():
                events[pin].extend(items)
        for items in events.values():
            items.sort()
        return events


def standard_plan():
    plan = Plan()
    for count in range(16):
        plan.wake(count)
    plan.wake(12, recount=(3, 2))
    plan.wake_with_drop(8, drop_at=4, gap=2)
    plan.wake_with_reset(8, reset_at=3, length=1)
    plan.wake_with_reset(8, reset_at=10, length=2)
    plan.finish()
    return plan


def pwl(changes):
    """A PWL source body that starts at 0 and ramps to each (time, level) over INPUT_EDGE."""
    points = [(0.0, "0")]
    for time, level in changes:
        if time <= points[-1][0]:
            raise ValueError(f"input changes at {time:g} s are out of order")
        points += [(time, points[-1][1]), (time + INPUT_EDGE, level)]
    return "pwl(" + " ".join(f"{time:.9g} {level}" for time, level in points) + ")"


def stimulus(plan):
    """SPICE lines for the plan's inputs, each through 1 kohm like the channel's fixture."""
    def at_edges(changes):
        return [(edge_time(edge) + INPUT_DELAY, value) for edge, value in changes]

    def source(name, node, changes):
        body = pwl([(time, "{vdd}" if value else "0") for time, value in changes])
        return [f"v{name} {node}_SOURCE 0 {body}", f"r{name} {node}_SOURCE {node} 1k", f"c{name} {node} 0 10f"]

    request = at_edges(plan.request)
    lines = [f".param stop_time={plan.stop_time:.9g}"]
    lines += source("reset", "RESET_N", [(plan.reset_release, 1)] + plan.reset)
    lines += source("request", "EN_REQ", request)
    for bit in range(4):
        lines += source(f"count{bit}", f"COUNT{bit}", at_edges([(edge, (value >> bit) & 1) for edge, value in plan.count]))
    lines += source("finish", "FINISH", at_edges([(plan.finish_edge, 1)]))
    lines.append("* reference current follows the request")
    lines.append(f"iref VDD IREF {pwl([(time, '10u' if value else '0') for time, value in request])}")
    return "\n".join(lines) + "\n"


def transitions(time, value, level):
    """Crossings of level as a list of (time, rising), interpolated between samples."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs two or more points and a time for each")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise MeasureError("a waveform is not finite or its time does not rise")
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), bool(above[index + 1])))
    return found


def match_transitions(expected, actual, window=PIN_WINDOW, after=0.0):
    """Failures among expected transitions of one pin, and unexpected ones after `after`.

    Each expected (time, rising) needs an actual one of the same sense in [time, time + window].
    Returns (checks, failures, messages).
    """
    actual = [item for item in actual if item[0] >= after]
    used = set()
    checks = failures = 0
    messages = []
    for time, rising in expected:
        checks += 1
        match = next((index for index, (when, sense) in enumerate(actual)
                      if index not in used and sense == rising and time <= when <= time + window), None)
        if match is None:
            failures += 1
            messages.append(f"no {'rise' if rising else 'fall'} within {window * 1e9:.0f} ns of {time * 1e6:.4f} us")
        else:
            used.add(match)
    for index, (when, rising) in enumerate(actual):
        if index not in used:
            checks += 1
            failures += 1
            messages.append(f"unexpected {'rise' if rising else 'fall'} at {when * 1e6:.4f} us")
    return checks, failures, messages


def hold_offset(time, out, board, en, hold, start, stop, level):
    """Largest |OUT - board| while EN and HOLD are both above level between start and stop (None if never)."""
    time = np.asarray(time, float)
    window = (time >= start) & (time <= stop) & (np.asarray(en) > level) & (np.asarray(hold) > level)
    if not window.any():
        return None
    return float(np.max(np.abs(np.asarray(out)[window] - np.asarray(board)[window])))


def final_value(time, out, vcm, start, stop, drift_limit=1e-3):
    """Mean OUT and its step from VCM over start to stop, refused if OUT still drifts.

    The drift, a straight-line fit over the window, may be at most drift_limit of the step per us.
    """
    time = np.asarray(time, float)
    window = (time >= start) & (time <= stop)
    if window.sum() < 5:
        raise MeasureError(f"too few points between {start:g} and {stop:g} s for a final value")
    final = float(np.mean(np.asarray(out)[window]))
    step = final - float(np.mean(np.asarray(vcm)[window]))
    if step == 0:
        raise MeasureError("no step between VCM and the final value")
    drift = np.polyfit(time[window] * 1e6, np.asarray(out)[window], 1)[0]
    if abs(drift) > drift_limit * abs(step):
        raise MeasureError(f"OUT still drifts {drift * 1e3:.3g} mV/us before {stop * 1e6:.3f} us")
    return final, step


@dataclass
class Tally:
    checks: int = 0
    failures: int = 0
    messages: list = field(default_factory=list)
    worst_offset: float = 0.0
    worst_error_pct: float = 0.0

    def judge(self, passed, message):
        self.checks += 1
        if not passed:
            self.failures += 1
            self.messages.append(message)


def pin_checks(data, plan, vdd):
    """Each pin at its reset level once reset is released, then each of its edges where the plan puts it."""
    time, level = data["scale"], vdd / 2
    tally = Tally()
    quiet = plan.reset_release
    for pin, resting in zip(PINS, (False, True, False, False)):
        tally.judge((np.interp(quiet, time, data[pin]) > level) == resting,
                    f"{pin} is not at its reset level at {quiet * 1e6:.2f} us")
    for pin, expected in plan.transitions().items():
        actual = transitions(time, data[pin], level)
        checks, failures, messages = match_transitions(expected, actual, after=quiet)
        tally.checks += checks
        tally.failures += failures
        tally.messages += [f"{pin}: {message}" for message in messages]
    return tally


def analog_checks(data, plan, vdd, hold_tolerance, ready_tolerance_pct, final_window=1e-6):
    """OUT at the board's mid-rail while EN and HOLD are high, and settled to its final value at READY.

    A pin counts as high above 90% of vdd, so that OUT is not judged while DRIVE rises on the edge
    that lowers HOLD.
    """
    time = data["scale"]
    tally = Tally()
    for episode in plan.episodes:
        start = edge_time(episode.start) - PERIOD / 2
        label = f"wake at {edge_time(episode.start) * 1e6:.3f} us with {episode.count} hold cycles"
        if episode.count > 0:
            offset = hold_offset(time, data["out"], data["board"], data["en"], data["hold"],
                                 start, episode.end_time, 0.9 * vdd)
            if offset is None:
                tally.judge(False, f"{label}: EN and HOLD are never high together")
            else:
                tally.worst_offset = max(tally.worst_offset, offset)
                tally.judge(offset <= hold_tolerance, f"{label}: OUT is {offset * 1e3:.1f} mV from mid-rail")
        if not episode.reaches_ready:
            continue
        final, step = final_value(time, data["out"], data["vcm"], episode.end_time - final_window, episode.end_time)
        rises = [when for when, rising in transitions(time, data["ready"], vdd / 2)
                 if rising and start <= when <= episode.end_time]
        if not rises:
            tally.judge(False, f"{label}: READY never rises")
            continue
        error = 100.0 * abs(np.interp(rises[0], time, data["out"]) - final) / abs(step)
        tally.worst_error_pct = max(tally.worst_error_pct, error)
        tally.judge(error <= ready_tolerance_pct, f"{label}: OUT is {error:.2f}% of the step from final at READY")
    return tally


SUMMARY = re.compile(r"^seq_check: (\w+) = (\w+)\s*$")
SUMMARY_KEYS = ("edges", "checks", "failures", "completed", "drops_in_hold", "resets_in_wake")


def scoreboard(log):
    """The scoreboard's summary and its failure messages from the simulator's output.

    A missing or repeated summary line means that the sequence did not run to its end.
    """
    summary, messages = {}, []
    for line in log.splitlines():
        match = SUMMARY.match(line)
        if match:
            name, value = match.groups()
            if name in summary:
                raise MeasureError(f"scoreboard printed {name} twice")
            try:
                summary[name] = int(value, 16) if name == "completed" else int(value)
            except ValueError:
                raise MeasureError(f"scoreboard: {name} = {value!r} is not a number") from None
        elif line.startswith("seq_check:"):
            messages.append(line.strip())
    missing = [name for name in SUMMARY_KEYS if name not in summary]
    if missing:
        raise MeasureError(f"scoreboard summary lacks {', '.join(missing)}, so the sequence did not finish")
    return summary, messages


def reset_test(log):
    """Samples and unknown outputs printed by the Icarus reset test."""
    values = {}
    for name, pattern in (("samples", r"^reset_test: samples = (\d+)\s*$"),
                          ("unknown_outputs", r"^unknown_outputs = (\d+)\s*$")):
        found = re.findall(pattern, log, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"reset test printed {name} {len(found)} times")
        values[name] = int(found[0])
    if values["samples"] == 0:
        raise MeasureError("reset test took no samples")
    return values
