"""Model bench: block runs of the transistors set the Verilog-A parameters, then both run tz_ac.

Run as `python3 -m model.bench` from the project's root, with the sign-off tool's SIGNOFF_*
variables set.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import analysis
from measure.wrdata import MeasureError, emit, read_columns
from model import extract

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ("0.5u", "12.5u", "25u")
TYPICAL_LEVEL = "12.5u"
FIT_LOW, FIT_HIGH = 0.5e-6, 25e-6
POLE_FIT_MAX = 10e6
RESPONSE_FIT_MAX = 20e6
THD_FREQUENCY, THD_PERIODS, THD_SETTLE = 100e3, 10, 10
ENABLE_AT = 100e-9
RAMP_START, RAMP_TIME = 1e-6, 30e-6

# the photodiode of benches/fixture_channel.spice
PD_CAPACITANCE, PD_SHUNT, PD_SERIES = 10e-12, 50e6, 50.0


def temperature(header):
    """The corner's temperature in Celsius, from the .temp card of the run's header."""
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".temp":
            try:
                return float(fields[1])
            except ValueError:
                raise MeasureError(f"{header}: .temp is not a number") from None
    raise MeasureError(f"{header}: no .temp card")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise MeasureError("SIGNOFF_VDD is not a number") from None
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]), vdd


def transistor_deck(title, header, netlist, body, control):
    lines = [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'spice/tia.spice'}",
             f".include {ROOT / 'benches/fixture_channel.spice'}", f".include {ROOT / 'benches/fixture_static.spice'}",
             body, ".control", "set num_threads=1", control, ".endc", ".end", ""]
    return "\n".join(lines)


def model_deck(title, header, parameters, body, control, instance="ndut IN VCM OUT IREF EN HOLD DRIVE VDD 0 channel"):
    card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    lines = [title, f".include {header}",
             f".include {ROOT / 'benches/fixture_channel.spice'}", f".include {ROOT / 'benches/fixture_static.spice'}",
             f".model channel wake_tia {card}", instance,
             body, ".control", "set num_threads=1",
             # 1 pS from every node, the model's internal states too, keeps the enable run from a
             # time step collapse on a state that has nothing else to VSS at ff_cold
             "option rshunt=1e12", f"pre_osdi {ROOT / 'build/model/wake_tia.osdi'}",
             control, ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, text, outputs):
    """Run one deck in batch mode; fail on any error or on a file that it did not write."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if "error" in line.lower() and "no error" not in line.lower()]
    if run.returncode != 0 or errors:
        raise MeasureError(f"{name}: ngspice failed ({errors[0].strip() if errors else f'exit {run.returncode}'}); see {name}.log")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasureError(f"{name}: {output} was not written; see {name}.log")


# block runs of the transistors

CHANNEL = ("xdut Y VCM OUT IREF EN HOLD DRIVE VDD 0 LOOP LOOP PULL PULL OUT VCM X VDD VDD VDD"
           " SOURCE_MIRROR SOURCE_MIRROR COPY_MIRROR COPY_MIRROR tia_open")


def dc_sweep(folder, header, netlist):
    # a slow ramp stands in for a dc sweep: under the tool's hsa compatibility every dc point needs gmin stepping
    body = "\n".join([CHANNEL, "vy IN Y dc 0", f"ipd VCM PDA dc 0 pwl(0 0 {RAMP_START} 0 {RAMP_START + RAMP_TIME} 30u)",
                      ".save v(OUT) v(VCM) v(X) @r.xdut.xgain.x0.rbody[i] i(vboard)"])
    control = "\n".join([f"tran 20n {RAMP_START + RAMP_TIME} 0 20n",
                         "wrdata dc.txt v(OUT) v(VCM) v(X) @r.xdut.xgain.x0.rbody[i] i(vboard)"])
    simulate(folder, "dc", transistor_deck("model bench, slow ramp of the photocurrent", header, netlist, body, control), ["dc.txt"])
    data = read_columns(folder / "dc.txt", ["out", "vcm", "x", "gain_current", "board_current"])
    data["scale"] = np.clip((data["scale"] - RAMP_START) / RAMP_TIME, 0, 1) * 30e-6
    return data


def clip_sweep(folder, header, netlist, vdd):
    # X is driven through 1 kohm from rail to rail; the gain resistor stays on, as in the channel
    body = "\n".join([CHANNEL, "vy IN Y dc 0", "ipd VCM PDA dc 0",
                      f"vx X_SOURCE 0 dc 0 pwl(0 0 {RAMP_START} 0 {RAMP_START + RAMP_TIME} {vdd})", "rx X_SOURCE X 1k",
                      ".save v(OUT)"])
    control = "\n".join([f"tran 20n {RAMP_START + RAMP_TIME} 0 20n", "wrdata clip.txt v(OUT)"])
    simulate(folder, "clip", transistor_deck("model bench, z clipping", header, netlist, body, control), ["clip.txt"])
    return read_columns(folder / "clip.txt", ["out"])


def ac_runs(folder, header, netlist):
    """At each level the photocurrent (the tz_ac bench) and current into X and OUT; current into VCM at one."""
    body = "\n".join([CHANNEL, "vy IN Y dc 0", "ipd VCM PDA dc 0.5u ac 1",
                      "ix 0 X dc 0 ac 0", "iz 0 OUT dc 0 ac 0", "ivcm 0 VCM dc 0 ac 0",
                      ".save v(Y) v(VCM) v(X) v(OUT) i(vy) i(vboard)"])
    control = []
    outputs = []
    for level in LEVELS:
        control += [f"alter ipd dc = {level}",
                    "alter @ipd[acmag] = 1", "alter @iz[acmag] = 0",
                    "ac dec 40 1k 1g", f"wrdata tz_{level}.txt v(OUT) v(VCM) v(X) v(Y) i(vy)", "destroy all",
                    "alter @ipd[acmag] = 0", "alter @ix[acmag] = 1",
                    "ac dec 40 1k 1g", f"wrdata x_{level}.txt v(X) v(VCM)", "destroy all",
                    "alter @ix[acmag] = 0", "alter @iz[acmag] = 1",
                    "ac dec 10 1k 100k", f"wrdata z_{level}.txt v(OUT) i(vboard)", "destroy all"]
        outputs += [f"tz_{level}.txt", f"x_{level}.txt", f"z_{level}.txt"]
    control += ["alter @iz[acmag] = 0", "alter @ivcm[acmag] = 1", f"alter ipd dc = {TYPICAL_LEVEL}",
                "ac dec 40 1k 1g", "wrdata vcm.txt v(VCM) v(X) v(Y) i(vy)"]
    outputs.append("vcm.txt")
    simulate(folder, "ac", transistor_deck("model bench, block responses at three levels", header, netlist, body, "\n".join(control)), outputs)
    runs = {}
    for level in LEVELS:
        runs[level] = {"tz": read_columns(folder / f"tz_{level}.txt", ["out", "vcm", "x", "y", "y_current"]),
                       "x": read_columns(folder / f"x_{level}.txt", ["x", "vcm"]),
                       "z": read_columns(folder / f"z_{level}.txt", ["out", "board_current"])}
    runs["vcm"] = read_columns(folder / "vcm.txt", ["vcm", "x", "y", "y_current"])
    return runs


def enable_run(folder, header, netlist, vdd):
    # the static fixture's enable is replaced by a 2 ns edge through the same 1 kohm, and HOLD is
    # high, as the sequencer holds it through a wake, so the mid-rail filter is precharged
    body = "\n".join(["xdut IN VCM OUT IREF EN_PIN HOLD_PIN DRIVE VDD 0 tia",
                      f"venable ENABLE_SOURCE 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 2e-9} {vdd})",
                      "renable ENABLE_SOURCE EN_PIN 1k", "rhold_high LOGIC HOLD_PIN 1k",
                      "ipd VCM PDA dc 0", ".save v(VCM)"])
    control = "\n".join(["tran 1n 3u 0 1n", "wrdata enable.txt v(VCM)"])
    simulate(folder, "enable", transistor_deck("model bench, enable from power-down", header, netlist, body, control), ["enable.txt"])
    return read_columns(folder / "enable.txt", ["vcm"])


def parameters_from_blocks(dc, clip, runs, enable, vdd, ut):
    current = dc["scale"]
    x = dc["x"] - dc["vcm"]
    window = (current >= FIT_LOW) & (current <= FIT_HIGH)
    r_g = float(np.polyfit(dc["gain_current"][window], x[window], 1)[0])
    if not r_g > 0:
        raise MeasureError(f"gain resistor {r_g:g} ohm is not positive")

    # x node at the typical level: conductance less the gain resistor's, and the capacitance at 1 MHz
    typical = runs[TYPICAL_LEVEL]
    x_impedance = typical["x"]["x"] - typical["x"]["vcm"]
    frequency = typical["x"]["scale"]
    admittance = 1 / x_impedance
    r_x = 1 / max(admittance[0].real - 1 / r_g, 1e-12)
    at = int(np.argmin(np.abs(frequency - 1e6)))
    c_x = max(admittance[at].imag / (2 * np.pi * frequency[at]), 0.0)

    # beta over every level at once, with the X node as modelled
    frequency = typical["tz"]["scale"]
    s = 2j * np.pi * frequency
    x_model = 1 / (1 / r_g + 1 / r_x + s * c_x)
    currents = [float(level.rstrip("u")) * 1e-6 for level in LEVELS]
    copies = [(runs[level]["tz"]["x"] - runs[level]["tz"]["vcm"]) / runs[level]["tz"]["y_current"] / x_model for level in LEVELS]
    i_ab, k_mirror, c_gate6, c_copy = extract.fit_beta(frequency, currents, copies, POLE_FIT_MAX, ut)

    # beta and alpha curvature over the transimpedance range, from the dc sweep, with M7's headroom
    i4 = extract.class_ab_split(current, i_ab)[0]
    beta, beta_2, beta_3, v_dsat = extract.curvature_with_headroom(current, dc["gain_current"] + x / r_x, vdd - dc["x"], i4,
                                                                   FIT_LOW, FIT_HIGH)
    alpha, alpha_2, alpha_3 = extract.curvature(x, dc["out"] - dc["vcm"], x[window][0], x[window][-1])
    v_offset = float(np.interp(0.0, x, dc["out"] - dc["vcm"]))

    # y terminal and its reference: a first guess against VCM at the typical level, the reference from
    # the run that drives VCM, then the terminal over every level against that reference
    run = typical["tz"]
    y_fit = extract.fit_y_terminal(frequency, (run["y"] - run["vcm"]) / run["y_current"], POLE_FIT_MAX * 2)
    driven = runs["vcm"]
    reference = (driven["y"] - driven["y_current"] * extract.y_terminal(frequency, *y_fit)) / driven["vcm"]
    f_reference = extract.fit_lowpass(frequency, reference, POLE_FIT_MAX)[1]
    following = 1 / (1 + 1j * frequency / f_reference)
    impedances = [(runs[level]["tz"]["y"] - following * runs[level]["tz"]["vcm"]) / runs[level]["tz"]["y_current"] for level in LEVELS]
    n_y, a_y, c_rgo, c_cg, c_y = extract.fit_y_over_levels(frequency, currents, impedances, POLE_FIT_MAX * 2, i_ab, ut)

    # mid-rail driver: what the injected current and the channel's returns leave to it
    cathode = driven["y"] + PD_SERIES * driven["y_current"] - driven["vcm"]
    returned = (driven["x"] - driven["vcm"]) / r_g + cathode * (s * PD_CAPACITANCE + 1 / PD_SHUNT)
    r_vcm, f_vcm, r_vcm_high, f_vcm_high, c_vcm = extract.fit_y_terminal(frequency, driven["vcm"] / (1 + returned), RESPONSE_FIT_MAX)

    # follower over every level at once
    g_follower = extract.I_FOLLOWER / (extract.SLOPE_FACTOR * ut)
    followers = [runs[level]["tz"]["out"] / runs[level]["tz"]["x"] for level in LEVELS]
    c_follower, c_zero, c_output, c_load = extract.fit_follower(frequency, followers, RESPONSE_FIT_MAX, g_follower)

    # z output resistance at 1 kHz, with the load's own current taken out
    z_run = runs[TYPICAL_LEVEL]["z"]
    r_z = float((z_run["out"][0] / (1 - z_run["board_current"][0])).real)
    if not r_z > 0:
        raise MeasureError(f"z output resistance {r_z:g} ohm is not positive")

    # clipping, from the ends of the rail-to-rail sweep
    z_low = float(np.min(clip["out"]))
    z_high = float(vdd - np.max(clip["out"]))

    # enable: the driver's slew and time constant, and the bias lag that gives the measured delay
    final = float(np.mean(enable["vcm"][enable["scale"] >= enable["scale"][-1] - 0.5e-6]))
    vcm_slew, tau_vcm, delay = extract.enable_response(enable["scale"], enable["vcm"], ENABLE_AT, final)
    tau_bias = extract.bias_lag(delay, final, vcm_slew, tau_vcm)

    # the time constant is then set by the settling within 1 %, start-up overshoot included; the bias
    # lag keeps the delay's value, because refitting it trades the settling for the delay at ss_cold
    tau_vcm = extract.settling_lag(vcm_settle(enable), final, vcm_slew, tau_bias)

    parameters = {"r_g": r_g, "i_ab": i_ab, "n": extract.SLOPE_FACTOR,
                  "i_pair": extract.I_PAIR, "n_y": n_y, "a_y": a_y, "c_rgo": c_rgo, "c_cg": c_cg, "c_y": c_y,
                  "f_reference": f_reference,
                  "beta": beta, "beta_2": beta_2, "beta_3": beta_3, "v_dsat": v_dsat, "k_mirror": k_mirror, "c_smo": extract.C_SMO,
                  "c_gate6": c_gate6, "c_copy": c_copy, "r_source": extract.R_SOURCE, "r_x": r_x, "c_x": c_x,
                  "alpha": alpha, "alpha_2": alpha_2, "alpha_3": alpha_3, "i_follower": extract.I_FOLLOWER,
                  "c_follower": c_follower, "c_zero": c_zero, "c_output": c_output, "c_load": c_load,
                  "v_offset": v_offset, "r_z": r_z, "z_low": z_low, "z_high": z_high,
                  "mid_ratio": final / vdd, "r_vcm": r_vcm, "f_vcm": f_vcm, "r_vcm_high": r_vcm_high,
                  "f_vcm_high": f_vcm_high, "c_vcm": c_vcm,
                  "vcm_slew": vcm_slew, "tau_vcm": tau_vcm, "tau_bias": tau_bias}
    return parameters


# the same benches on the model

def model_tz(folder, header, parameters):
    body = "\n".join(["ipd VCM PDA dc 0.5u ac 1", ".save v(OUT)"])
    control = []
    for level in LEVELS:
        control += [f"alter ipd dc = {level}", "ac dec 40 1k 1g", f"wrdata model_tz_{level}.txt v(OUT)", "destroy all"]
    simulate(folder, "model_tz", model_deck("model bench, transimpedance of the model", header, parameters, body, "\n".join(control)),
             [f"model_tz_{level}.txt" for level in LEVELS])
    return {level: read_columns(folder / f"model_tz_{level}.txt", ["out"]) for level in LEVELS}


def model_dc(folder, header, parameters):
    body = "\n".join(["ipd VCM PDA dc 0", ".save v(OUT)"])
    control = "\n".join(["dc ipd 0 30u 0.25u", "wrdata model_dc.txt v(OUT)"])
    simulate(folder, "model_dc", model_deck("model bench, dc transfer of the model", header, parameters, body, control),
             ["model_dc.txt"])
    data = read_columns(folder / "model_dc.txt", ["out"])
    return abs(analysis.slope_error_pct(data["scale"], data["out"], parameters["r_g"], FIT_LOW, FIT_HIGH))


def model_enable(folder, header, parameters, vdd):
    # the same edge and HOLD as the transistors' enable run
    body = "\n".join([f"venable ENABLE_SOURCE 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 2e-9} {vdd})",
                      "renable ENABLE_SOURCE EN_PIN 1k", "rhold_high LOGIC HOLD_PIN 1k",
                      "ipd VCM PDA dc 0", ".save v(VCM)"])
    control = "\n".join(["tran 1n 3u 0 1n", "wrdata model_enable.txt v(VCM)"])
    simulate(folder, "model_enable", model_deck("model bench, enable of the model from power-down", header, parameters, body, control,
                                                "ndut IN VCM OUT IREF EN_PIN HOLD_PIN DRIVE VDD 0 channel"), ["model_enable.txt"])
    return read_columns(folder / "model_enable.txt", ["vcm"])


def vcm_settle(enable):
    time, vcm = extract.distinct_times(enable["scale"], enable["vcm"])
    final = float(np.mean(vcm[time >= time[-1] - 0.5e-6]))
    return extract.settle_time(time, vcm, ENABLE_AT, final)


def model_thd(folder, header, parameters):
    period = 1 / THD_FREQUENCY
    stop = (THD_SETTLE + THD_PERIODS) * period
    step = period / 1000
    body = "\n".join([f"ipd VCM PDA dc 12.5u sin(12.5u 10u {THD_FREQUENCY:g})", ".save v(OUT)"])
    control = "\n".join([f"tran {step:g} {stop:g} 0 {step:g}", "wrdata model_thd.txt v(OUT)"])
    simulate(folder, "model_thd", model_deck("model bench, distortion of the model at 100 khz", header, parameters, body, control),
             ["model_thd.txt"])
    data = read_columns(folder / "model_thd.txt", ["out"])
    return extract.thd_pct(data["scale"], data["out"], THD_FREQUENCY, THD_PERIODS), float(np.ptp(data["out"][data["scale"] > THD_SETTLE * period]))


def main():
    try:
        header, netlist, folder, vdd = environment()
        ut = extract.thermal_voltage(temperature(header))
        dc = dc_sweep(folder, header, netlist)
        clip = clip_sweep(folder, header, netlist, vdd)
        runs = ac_runs(folder, header, netlist)
        enable = enable_run(folder, header, netlist, vdd)
        parameters = parameters_from_blocks(dc, clip, runs, enable, vdd, ut)

        model = model_tz(folder, header, parameters)
        transistors, modelled, peaking_errors = [], [], []
        for level in LEVELS:
            label = level.replace(".", "p")
            frequency, response = runs[level]["tz"]["scale"], runs[level]["tz"]["out"]
            reference = analysis.bandwidth(frequency, response)
            value = analysis.bandwidth(model[level]["scale"], model[level]["out"])
            transistors.append(reference)
            modelled.append(value)
            emit(f"bw_transistors_{label}_mhz", reference / 1e6)
            emit(f"bw_model_{label}_mhz", value / 1e6)
            peaking = analysis.peaking_db(frequency, response)
            modelled_peaking = analysis.peaking_db(model[level]["scale"], model[level]["out"])
            peaking_errors.append(abs(modelled_peaking - peaking))
            emit(f"peaking_transistors_{label}_db", peaking)
            emit(f"peaking_model_{label}_db", modelled_peaking)
            emit(f"peaking_error_{label}_db", peaking_errors[-1])
        emit("peaking_error_db", max(peaking_errors))

        # the model's own figures of tz_dc and tz_ac
        emit("model_slope_error_pct", model_dc(folder, header, parameters))
        emit("model_peaking_db", max(analysis.peaking_db(model[level]["scale"], model[level]["out"]) for level in LEVELS))

        # the bandwidth is the worst of the three levels, as tz_ac gives it
        emit("bw_transistors_mhz", min(transistors) / 1e6)
        emit("bw_model_mhz", min(modelled) / 1e6)
        emit("bw_error_pct", 100 * abs(min(modelled) - min(transistors)) / min(transistors))
        emit("bw_level_error_pct", extract.worst_error_pct(modelled, transistors))

        thd, swing = model_thd(folder, header, parameters)
        emit("thd_pct", thd)
        emit("thd_swing_v", swing)

        # VCM within 1% of its rise after EN, HOLD high
        settle = vcm_settle(enable)
        modelled_settle = vcm_settle(model_enable(folder, header, parameters, vdd))
        emit("vcm_settle_transistors_us", settle * 1e6)
        emit("vcm_settle_model_us", modelled_settle * 1e6)
        emit("vcm_settle_error_us", (modelled_settle - settle) * 1e6)

        for name, value in parameters.items():
            emit(f"param_{name}", value)
        for level in LEVELS:
            amps = float(level.rstrip("u")) * 1e-6
            i4, i3 = extract.class_ab_split(amps, parameters["i_ab"])
            gm6 = np.sqrt(parameters["k_mirror"] * i4)
            label = level.replace(".", "p")
            emit(f"mirror_f0_{label}_mhz", gm6 / np.sqrt(parameters["c_smo"] * parameters["c_gate6"]) / (2e6 * np.pi))
            emit(f"i3_{label}_ua", float(i3) * 1e6)
            emit(f"i4_{label}_ua", float(i4) * 1e6)
    except MeasureError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
