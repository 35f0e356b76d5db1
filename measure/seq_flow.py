"""Figures of the sequencer's routed layout, from the logs that flow/run.sh leaves.

Run as `python3 -m measure.seq_flow --timing slow=LOG fast=LOG --route LOG` from the project's root.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from measure.wrdata import MeasureError, emit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# OpenSTA gives about 1e30 s for a slack with no constrained path behind it
LARGEST_SLACK_NS = 1e6


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing (the step that writes it did not run)")
    return path.read_text(errors="replace")


def figure(text, name, source):
    """The one value printed as `name = number` in text."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise MeasureError(f"{source}: no {name}")
    if len(lines) > 1:
        raise MeasureError(f"{source}: {name} printed {len(lines)} times")
    match = re.fullmatch(rf"\s*{name}\s*=\s*({NUMBER})\s*", lines[0])
    if not match:
        raise MeasureError(f"{source}: {name} is not a number: {lines[0].strip()!r}")
    value = float(match.group(1))
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise MeasureError(f"{source}: {name} = {value} (no constrained path)")
    return value


def corner_slacks(path):
    """Worst setup and hold slack (ns) in one corner's timing log."""
    text = read_text(path)
    return figure(text, "setup_slack_ns", path), figure(text, "hold_slack_ns", path)


def last_count(text, pattern, what, source):
    counts = re.findall(pattern, text)
    if not counts:
        raise MeasureError(f"{source}: no count of {what}")
    return int(counts[-1])


def route_violations(path):
    """Routing DRC violations after the last pass of the detailed router, plus antenna violations.

    The router and the antenna check print their counts after every pass, so the last of each is
    the final one.
    """
    text = read_text(path)
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise MeasureError(f"{path}: detailed routing did not complete")
    drc = last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                     "routing violations", path)
    antenna = last_count(text, r"\[INFO ANT-0001\] Found (\d+) pin violations\.",
                         "antenna violations", path)
    return drc, antenna


def corner_log(argument):
    name, separator, path = argument.partition("=")
    if not separator or not re.fullmatch(r"[a-z]\w*", name) or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=LOG, got {argument!r}")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.seq_flow")
    parser.add_argument("--timing", type=corner_log, nargs="+", required=True)
    parser.add_argument("--route", required=True)
    arguments = parser.parse_args(argv)
    try:
        setup, hold = {}, {}
        for corner, path in arguments.timing:
            if corner in setup:
                raise MeasureError(f"corner {corner} given twice")
            setup[corner], hold[corner] = corner_slacks(path)
        drc, antenna = route_violations(arguments.route)
    except MeasureError as error:
        print(f"measure.seq_flow: {error}", file=sys.stderr)
        return 1

    for corner in setup:
        emit(f"setup_slack_{corner}_ns", setup[corner])
        emit(f"hold_slack_{corner}_ns", hold[corner])
    emit("setup_slack_ns", min(setup.values()))
    emit("hold_slack_ns", min(hold.values()))
    emit("drc_violations", drc)
    emit("antenna_violations", antenna)
    emit("violations", drc + antenna)
    return 0


if __name__ == "__main__":
    sys.exit(main())
