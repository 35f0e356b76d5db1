"""Self-checking bench of the wake-up sequencer: run as `python3 -m tb.seq_bench` from the root."""

import os
import subprocess
import sys
from pathlib import Path

from measure import sequencer
from measure.wrdata import MeasureError, emit, read_columns

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
HOLD_TOLERANCE = 0.02
READY_TOLERANCE_PCT = 1.0
COLUMNS = ["clock", "reset_n", "en_req", "en", "hold", "drive", "ready", "out", "vcm", "board"]

BUILT = {
    "build/wake_seq_bench.so": ["rtl/wake_seq.sv", "tb/wake_seq_bench.sv", "tb/wake_seq_checker.sv"],
    "build/wake_seq_reset.vvp": ["rtl/wake_seq.sv", "tb/wake_seq_reset.sv"],
    "build/model/wake_tia.osdi": ["model/wake_tia.va"],
}


def check_built():
    for built, sources in BUILT.items():
        path = ROOT / built
        if not path.is_file():
            raise MeasureError(f"{built} is missing: run make rtl model")
        newest = max((ROOT / source).stat().st_mtime for source in sources)
        if path.stat().st_mtime < newest:
            raise MeasureError(f"{built} is older than its sources: run make rtl model")


def simulate(folder, plan):
    deck = (ROOT / "benches/seq_bench.sp").read_text().replace("$ROOT", str(ROOT))
    (folder / "seq_bench.sp").write_text(deck)
    (folder / "stimulus.spice").write_text(sequencer.stimulus(plan))
    result = subprocess.run(["ngspice", "-b", "seq_bench.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    data = read_columns(folder / "seq_bench.txt", COLUMNS)
    if data["scale"][-1] < 0.999 * plan.stop_time:
        raise MeasureError(f"the run stopped at {data['scale'][-1] * 1e6:.3f} us")
    return data, result.stdout


def run_scoreboard(log, plan):
    summary, messages = sequencer.scoreboard(log)
    for message in messages:
        print(message, file=sys.stderr)
    if summary["completed"] != 0xFFFF:
        raise MeasureError(f"hold counts reaching READY: {summary['completed']:04x}, not all sixteen")
    if summary["drops_in_hold"] < plan.drops_in_hold or summary["resets_in_wake"] < plan.resets_in_wake:
        raise MeasureError("the scoreboard saw fewer requests dropped in a hold or resets in a wake than were sent")
    return summary["checks"], summary["failures"]


def run_reset_test():
    result = subprocess.run(["vvp", "-n", str(ROOT / "build/wake_seq_reset.vvp")], capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0:
        raise MeasureError(f"the reset test exited with {result.returncode}: {result.stderr.strip()[:200]}")
    for line in result.stdout.splitlines():
        if line.startswith("reset_test:") and " = " not in line:
            print(line, file=sys.stderr)
    return sequencer.reset_test(result.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/seq_bench/run"))
    folder.mkdir(parents=True, exist_ok=True)
    plan = sequencer.standard_plan()
    try:
        check_built()
        data, log = simulate(folder, plan)
        logic_checks, logic_failures = run_scoreboard(log, plan)
        pins = sequencer.pin_checks(data, plan, VDD)
        analog = sequencer.analog_checks(data, plan, VDD, HOLD_TOLERANCE, READY_TOLERANCE_PCT)
        reset = run_reset_test()
    except (MeasureError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"seq_bench: {error}")

    for message in pins.messages[:20] + analog.messages[:20]:
        print(message, file=sys.stderr)
    for name, value in (("scoreboard_checks", logic_checks), ("scoreboard_failures", logic_failures),
                        ("pin_checks", pins.checks), ("pin_failures", pins.failures),
                        ("analog_checks", analog.checks), ("analog_failures", analog.failures),
                        ("reset_samples", reset["samples"]),
                        ("checks", logic_checks + pins.checks + analog.checks + reset["samples"]),
                        ("failures", logic_failures + pins.failures + analog.failures),
                        ("unknown_outputs", reset["unknown_outputs"])):
        emit(name, value, digits=10)
    emit("hold_offset_mv", analog.worst_offset * 1e3)
    emit("ready_error_pct", analog.worst_error_pct)


if __name__ == "__main__":
    main()
