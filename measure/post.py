"""Figures of each bench, from the files that its deck wrote into the run folder.

Run as `python3 -m measure.post BENCH` from the project's root; the sign-off tool names the
run folder in SIGNOFF_DIR.
"""

import sys

import numpy as np

from measure import analysis
from measure.wrdata import MeasureError, emit, read_columns, run_dir

FIT_LOW = 0.5e-6
FIT_HIGH = 25e-6


def tz_dc(folder):
    data = read_columns(folder / "tz_dc.txt", ["out", "vcm", "x", "in", "gain_current", "vhigh"])
    current = data["scale"]

    def slope(values):
        return analysis.fit_slope(current, values, FIT_LOW, FIT_HIGH)

    gain_resistance = slope(data["x"] - data["vcm"]) / slope(data["gain_current"])
    error = analysis.slope_error_pct(current, data["out"], gain_resistance)
    emit("slope_error_pct", abs(error))
    emit("slope_error_signed_pct", error)
    emit("gain_kohm", gain_resistance / 1e3)
    emit("beta", slope(data["gain_current"]))
    emit("alpha", slope(data["out"]) / slope(data["x"]))
    emit("vcm_ohm", slope(data["vcm"]))
    if not current[0] <= 0 <= current[-1]:
        raise MeasureError("the sweep does not pass zero input")
    emit("in_offset_mv", 1e3 * float(np.interp(0.0, current, data["in"] - data["vcm"])))

    # the follower hands Z to MH7 at VHIGH, inside the fit
    vhigh = float(np.median(data["vhigh"]))
    emit("vhigh_v", vhigh)
    step = 1e3 * analysis.step_across(data["x"], data["out"] - data["x"], vhigh, 0.15)
    emit("vhigh_step_mv", abs(step))
    emit("vhigh_step_signed_mv", step)


def tz_ac(folder):
    worst, highest = None, None
    for level in ("0.5u", "12.5u", "25u"):
        data = read_columns(folder / f"tz_ac_{level}.txt", ["out"])
        value = analysis.bandwidth(data["scale"], data["out"])
        peak = analysis.peaking_db(data["scale"], data["out"])
        label = level.replace('.', 'p')
        emit(f"bw_{label}_mhz", value / 1e6)
        emit(f"peaking_{label}_db", peak)
        worst = value if worst is None else min(worst, value)
        highest = peak if highest is None else max(highest, peak)
    emit("bw_mhz", worst / 1e6)
    emit("peaking_db", highest)


def worst_margin(folder, prefix, points, label="pm", total=True):
    worst = None
    for point in points:
        voltage_run = read_columns(folder / f"{prefix}_voltage_{point}.txt", ["sense", "probe"])
        current_run = read_columns(folder / f"{prefix}_current_{point}.txt", ["sense", "probe"])
        if not np.array_equal(voltage_run["scale"], current_run["scale"]):
            raise MeasureError(f"{prefix} {point}: the two probe runs have different frequencies")
        # ngspice counts a source's current from its + node, here the sensing node, through it
        loop = analysis.tian_loop_gain(voltage_run["sense"], -voltage_run["probe"],
                                       current_run["sense"], -current_run["probe"])
        margin = analysis.phase_margin(voltage_run["scale"], loop)
        emit(f"{label}_{point}_deg".replace(".", "p"), margin)
        worst = margin if worst is None else min(worst, margin)
    if total:
        emit("pm_deg", worst)
    return worst


def rgc_loop(folder):
    error_loop = worst_margin(folder, "rgc_loop", ("0", "0.5u", "25u"), total=False)
    # the class-ab loop at the pull-down gate bypasses RGO and RGI, so it is probed apart
    class_ab_loop = worst_margin(folder, "class_ab_loop", ("25u",), label="class_ab_pm", total=False)
    emit("pm_deg", min(error_loop, class_ab_loop))


def local_loop(folder):
    source_mirror = worst_margin(folder, "source_mirror", ("0", "25u"), label="source_mirror_pm", total=False)
    copy_mirror = worst_margin(folder, "copy_mirror", ("0", "25u"), label="copy_mirror_pm", total=False)
    emit("source_mirror_pm_deg", source_mirror)
    emit("copy_mirror_pm_deg", copy_mirror)


def follower_loop(folder):
    worst_margin(folder, "follower_loop", [str(point) for point in range(10)])


def vcm_loop(folder):
    worst_margin(folder, "vcm_loop", ("0", "25u"))


def supply_voltage():
    import os
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def z_swing(folder):
    data = read_columns(folder / "z_swing.txt", ["x", "z", "vcm", "vhigh", "vlow"])
    low, high = analysis.alpha_range(data["x"], data["z"], float(np.median(data["vcm"])))
    emit("low_v", low)
    emit("high_headroom_v", supply_voltage() - high)
    for name in ("vcm", "vhigh", "vlow"):
        emit(f"{name}_shift_mv", 1e3 * float(np.ptp(data[name])))


SEQUENCED = ["out", "vcm", "board", "en_req", "en", "hold", "drive", "ready"]


def wake(folder):
    data = read_columns(folder / "wake.txt", SEQUENCED)
    time = data["scale"]
    vdd = supply_voltage()
    request = analysis.crossing_time(time, data["en_req"], vdd / 2)
    enable = analysis.crossing_time(time, data["en"], vdd / 2, after=request - 10e-9)
    release = analysis.crossing_time(time, data["hold"], vdd / 2, rising=False, after=enable)
    ready = analysis.crossing_time(time, data["ready"], vdd / 2, after=enable)
    settle, final, step = analysis.settle_time(time, data["out"], data["vcm"], request)
    emit("settle_us", settle * 1e6)
    emit("enable_latency_ns", (enable - request) * 1e9)
    emit("release_us", (release - request) * 1e6)
    emit("ready_us", (ready - request) * 1e6)
    out_at_ready = analysis.value_at(time, data["out"], ready)
    emit("ready_error_pct", 100.0 * abs(out_at_ready - final) / abs(step))
    vcm_final = analysis.window_mean(time, data["vcm"], time[-1] - 1e-6, time[-1])
    emit("vcm_error_mv", 1e3 * abs(analysis.value_at(time, data["vcm"], release + 0.5e-6) - vcm_final))
    # the driver's start-up alone: the hold switch's own kick on VCM as HOLD falls is left to the settle
    emit("vcm_overshoot_mv", 1e3 * analysis.excursion_after_crossing(time, data["vcm"], vcm_final, enable, release))
    held = (time >= request) & (time <= release)
    emit("hold_offset_mv", 1e3 * float(np.max(np.abs(data["out"][held] - data["board"][held]))))


def supply(folder):
    blocks = ["core", "mid", "references", "logic"]
    data = read_columns(folder / "supply.txt", ["supply_current", "out", "board"] + blocks)
    time = data["scale"]
    drawn = -data["supply_current"]
    load = np.maximum((data["out"] - data["board"]) / 10e3, 0.0)
    emit("powerdown_na", 1e9 * analysis.window_mean(time, drawn, 1.5e-6, 2.5e-6))
    emit("active_ua", 1e6 * analysis.window_mean(time, drawn - load, 6.5e-6, 7.5e-6))

    # each block's share; the core's includes what the follower sends into the load
    shared = 0.0
    for block in blocks:
        share = analysis.window_mean(time, data[block], 6.5e-6, 7.5e-6)
        if block == "core":
            share -= analysis.window_mean(time, load, 6.5e-6, 7.5e-6)
        shared += share
        emit(f"active_{block}_ua", 1e6 * share)
    emit("active_iref_ua", 1e6 * (analysis.window_mean(time, drawn - load, 6.5e-6, 7.5e-6) - shared))


def pulse(folder):
    names = ["out", "vcm", "x", "gain_current", "hold", "ready", "en_req", "vhigh"]
    data = read_columns(folder / "pulse.txt", names)
    time = data["scale"]
    vdd = supply_voltage()
    ready = analysis.crossing_time(time, data["ready"], vdd / 2)
    if ready > 2.6e-6:
        raise MeasureError(f"ready rose at {ready * 1e6:.2f} us, after the dark sample began")

    def sample(name, low, high):
        return analysis.window_mean(time, data[name], low, high)

    dark = {name: sample(name, 2.6e-6, 3.0e-6) for name in ("out", "x", "vcm", "gain_current")}
    light = {name: sample(name, 4.5e-6, 5.0e-6) for name in ("out", "x", "vcm", "gain_current")}
    current_step = light["gain_current"] - dark["gain_current"]
    if current_step <= 0:
        raise MeasureError("no current step in the gain resistor")
    gain_resistance = ((light["x"] - light["vcm"]) - (dark["x"] - dark["vcm"])) / current_step
    step = light["out"] - dark["out"]
    emit("overshoot_pct", analysis.overshoot_pct(time, data["out"], 3.0e-6, 4.5e-6, dark["out"], light["out"]))
    error = 100.0 * (step / (20e-6 * gain_resistance) - 1.0)
    emit("gain_error_pct", abs(error))
    emit("gain_error_signed_pct", error)
    emit("step_v", step)
    emit("vhigh_clearance_v", light["out"] - analysis.window_mean(time, data["vhigh"], 4.5e-6, 5.0e-6))
    release = analysis.crossing_time(time, data["hold"], vdd / 2, rising=False)
    emit("vcm_error_mv", 1e3 * abs(analysis.value_at(time, data["vcm"], release + 0.5e-6) - dark["vcm"]))
    # the sleep request must fall inside the run, so that the last point shows OUT left to the load
    analysis.crossing_time(time, data["en_req"], vdd / 2, rising=False)
    emit("sleep_out_mv", 1e3 * abs(analysis.value_at(time, data["out"], time[-1]) - vdd / 2))


PSRR_LEVELS = {"0": "dark", "12.5u": "12p5u"}


def rejection_db(frequency, difference, supply):
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    if np.any(np.abs(supply) == 0):
        raise MeasureError("no signal on the supply")
    ratio = np.abs(difference / supply)
    if np.any(ratio == 0):
        raise MeasureError("OUT - VCM is exactly zero, so the supply signal never reached the channel")
    return -20 * np.log10(ratio)


def psrr(folder):
    worst = {}
    for level, label in PSRR_LEVELS.items():
        data = read_columns(folder / f"psrr_{level}.txt", ["difference", "supply"])
        frequency = data["scale"]
        if frequency[0] > 100 * (1 + 1e-6) or frequency[-1] < 8e6:
            raise MeasureError(f"psrr {level}: the sweep must run from 100 Hz to 8 MHz at least")
        rejection = rejection_db(frequency, data["difference"], data["supply"])

        # log-frequency interpolation between the sweep's points, so the band ends exactly at 1 MHz
        def at(point):
            return float(np.interp(np.log10(point), np.log10(frequency), rejection))

        band = (frequency >= 100) & (frequency <= 1e6)
        figures = {"min": min(float(np.min(rejection[band])), at(100), at(1e6)),
                   "at_2mhz": at(2e6), "at_8mhz": at(8e6)}
        for name, value in figures.items():
            emit(f"{name}_{label}_db", value)
            worst[name] = value if name not in worst else min(worst[name], value)
    for name, value in worst.items():
        emit(f"{name}_db", value)


RAMP_GUARD = 0.03
RAMP_WINDOW = 0.02


def ramp_halves(x, y):
    """The rising and falling halves of a ramp, each without the turns at its ends.

    The run is split at the highest X, and the points within RAMP_GUARD of the swept span from
    either end are left out, because OUT - X steps by twice the follower's lag where the ramp turns.
    """
    if len(x) < 20:
        raise MeasureError("too few points in the ramp")
    top = int(np.argmax(x))
    low, high = float(np.min(x)), float(np.max(x))
    span = high - low
    if span <= 10 * RAMP_WINDOW:
        raise MeasureError(f"X sweeps only {1e3 * span:.1f} mV")
    inside = (x > low + RAMP_GUARD * span) & (x < high - RAMP_GUARD * span)
    halves = {}
    for name, part in (("rise", slice(0, top + 1)), ("fall", slice(top, len(x)))):
        kept = inside[part]
        half_x, half_y = x[part][kept], y[part][kept]
        if half_x.size < 20:
            raise MeasureError(f"the {name} of the ramp has too few points")
        if np.ptp(half_x) < 0.5 * span:
            raise MeasureError(f"the {name} of the ramp covers under half the span of X")
        halves[name] = (half_x, half_y)
    return halves


def ramp_departure(x, y, window=RAMP_WINDOW):
    """Largest distance of y from quadratics fitted to the window of X just before and just after each point.

    A step between two points stands out in full against the side it left, and a glitch against
    both sides, while the curvature of a smooth curve over the window moves the fits by microvolts.
    """
    worst = 0.0
    for index in range(len(x)):
        distance = x - x[index]
        for side in (slice(0, index), slice(index + 1, len(x))):
            near = np.abs(distance[side]) <= window
            if near.sum() < 8:
                continue
            fit = np.polyfit(distance[side][near], y[side][near], 2)
            worst = max(worst, abs(y[index] - fit[-1]))
    return worst


def ramp(folder):
    data = read_columns(folder / "ramp.txt", ["out", "x"])
    x = data["x"]
    offset = 1e3 * (data["out"] - x)
    halves = ramp_halves(x, offset)
    departures = {name: ramp_departure(*half) for name, half in halves.items()}
    for name, value in departures.items():
        emit(f"departure_{name}_mv", value)
    emit("departure_mv", max(departures.values()))

    # the lag of the follower shows here as well as any hysteresis of its handovers
    rise_x, rise_y = halves["rise"]
    fall_x, fall_y = halves["fall"]
    common = rise_x[(rise_x >= fall_x.min()) & (rise_x <= fall_x.max())]
    if common.size < 2:
        raise MeasureError("the two halves of the ramp share no range of X")
    rise_order, fall_order = np.argsort(rise_x), np.argsort(fall_x)
    rise_at = np.interp(common, rise_x[rise_order], rise_y[rise_order])
    fall_at = np.interp(common, fall_x[fall_order], fall_y[fall_order])
    emit("hysteresis_mv", float(np.max(np.abs(fall_at - rise_at))))


BENCHES = {"tz_dc": tz_dc, "tz_ac": tz_ac, "rgc_loop": rgc_loop, "local_loop": local_loop,
           "follower_loop": follower_loop, "vcm_loop": vcm_loop, "z_swing": z_swing, "wake": wake,
           "supply": supply, "pulse": pulse, "psrr": psrr, "ramp": ramp}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m measure.post {{{'|'.join(BENCHES)}}}")
    try:
        BENCHES[argv[1]](run_dir())
    except MeasureError as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
