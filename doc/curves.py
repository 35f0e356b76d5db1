"""Draw the datasheet's curves from the run folder of `signoff run signoff/wake.toml`.

Usage: curves.py RUN_SPEC_FOLDER OUTPUT_FOLDER, for example build/signoff/wake/spec doc.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wrdata import MeasureError, read_columns  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
SIZE = (6.0, 3.4)


def corner_folders(spec, bench):
    found = [(corner, spec / bench / corner) for corner in CORNERS if (spec / bench / corner).is_dir()]
    if not found:
        raise MeasureError(f"{spec / bench}: no corner folders")
    return found


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def transimpedance(spec, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, folder in corner_folders(spec, "tz_ac"):
        data = read_columns(folder / "tz_ac_12.5u.txt", ["out"])
        axis.semilogx(data["scale"], 20 * np.log10(np.abs(data["out"])), label=corner)
    axis.set_xlim(1e3, 1e8)
    axis.set_ylim(40, 95)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|OUT / I(IN)| (dBΩ)")
    axis.set_title("Transimpedance at 12.5 µA, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, output / "tz_ac.png")


def transfer(spec, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, folder in corner_folders(spec, "tz_dc"):
        data = read_columns(folder / "tz_dc.txt", ["out", "vcm", "x", "in", "gain_current", "vhigh"])
        axis.plot(1e6 * data["scale"], data["out"] - data["vcm"], label=corner)
    axis.set_xlabel("photocurrent (µA)")
    axis.set_ylabel("OUT − VCM (V)")
    axis.set_title("DC transfer, extracted core")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, output / "tz_dc.png")


def waveform(spec, bench, names, shown, title, output, end_us=None):
    folder = spec / bench / "tt"
    data = read_columns(folder / f"{bench}.txt", names)
    time = 1e6 * data["scale"]
    if end_us is not None:
        kept = time <= end_us
        time = time[kept]
        data = {name: values[kept] for name, values in data.items()}
    figure, (analog, logic) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 2]})
    for name in shown:
        analog.plot(time, data[name], label=name.upper())
    analog.set_ylabel("V")
    analog.set_title(title)
    analog.grid(True, alpha=0.3)
    analog.legend(fontsize=8)
    logic_names = [name for name in ("en_req", "en", "hold", "drive", "ready") if name in data]
    for offset, name in enumerate(logic_names):
        level = data[name] / max(np.max(data[name]), 1e-9)
        logic.plot(time, level + 1.3 * offset)
        logic.text(time[-1], 1.3 * offset + 0.3, name.upper(), fontsize=7, ha="right")
    logic.set_yticks([])
    logic.set_xlabel("time (µs)")
    save(figure, output / f"{bench}.png")


def main(spec, output):
    spec, output = Path(spec), Path(output)
    transimpedance(spec, output)
    transfer(spec, output)
    waveform(spec, "wake", ["out", "vcm", "board", "en_req", "en", "hold", "drive", "ready"],
             ["out", "vcm"], "Wake with 20 µA, tt, extracted core", output, end_us=3.5)
    waveform(spec, "pulse", ["out", "vcm", "x", "gain_current", "hold", "ready", "en_req", "vhigh"],
             ["out", "vcm", "vhigh"], "Duty-cycled pulse, tt, extracted core", output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    main(sys.argv[1], sys.argv[2])
