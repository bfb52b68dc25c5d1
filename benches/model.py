#!/usr/bin/env python3
"""Fits the real-number model to the block benches at one corner, runs it in Icarus over the tuning
sweep, and compares it with the whole oscillator on transistors."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import modelfit
from measure import ROOT, SPICE_ERROR, MeasureError, read_table, read_waveform, step_clock, tune_windows

BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)
SWEEP_SPACING_MV = 50
# timing-node levels of the tuning-stage bench; the middle one is the pair's fit point
NODE_LEVELS = {"low": 0.8, "mid": 1.0, "high": 1.2}
# sink staircase of the core bench, as fractions of the whole tail (2*I_HALF)
SINK_FRACTIONS = (0.0, 0.1, 0.25, 0.5, 0.75, 1.0)


def deck_with(deck, params):
    """The deck's text with .param lines put before its control section; the last .param of a name wins."""
    text = Path(deck).read_text()
    lines = "".join(f".param {name}={value:.9g}\n" for name, value in params.items())
    if ".control" not in text:
        if not text.rstrip().endswith(".end"):
            raise MeasureError(f"{deck} has neither a control section nor an .end line")
        head, _, _ = text.rstrip().rpartition(".end")
        return head + lines + ".end\n"
    head, _, tail = text.partition(".control")
    return head + lines + ".control" + tail


def start_deck(deck, folder, environment, params=None):
    name = Path(deck).stem
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck_with(deck, params or {}))
    log = open(Path(folder) / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, env=environment)
    return process, log, Path(folder) / f"{name}.log"


def finish_deck(started):
    process, log, log_path = started
    code = process.wait()
    log.close()
    text = log_path.read_text(errors="replace")
    if code != 0 or SPICE_ERROR.search(text):
        raise MeasureError(f"ngspice failed on {log_path.stem}; see {log_path.name}")
    return text


def run_deck(deck, folder, environment, params=None):
    return finish_deck(start_deck(deck, folder, environment, params))


def column(path, name):
    names, table = read_table(path)
    if name not in names:
        raise MeasureError(f"{path}: no column {name}")
    return table[:, 0], table[:, names.index(name)]


# Reference

def fit_reference(folder, corner_temp, corner_vdd):
    codes, unit_by_code = column(folder / "ref_trim.txt", "i_unit")
    if list(np.rint(codes).astype(int)) != list(range(16)):
        raise MeasureError("the reference bench did not step through codes 0 to 15")
    weights, dac_error = modelfit.fit_dac(dict(enumerate(unit_by_code)))

    temperatures, unit = column(folder / "ref_temperature.txt", "i_unit")
    _, tail = column(folder / "ref_temperature.txt", "i_tail")
    _, vflip = column(folder / "ref_temperature.txt", "vflip")
    vref, vref_tc1, vref_tc2 = modelfit.relative_quadratic(temperatures, vflip, corner_temp)
    resistance, r_tc1, r_tc2 = modelfit.relative_quadratic(temperatures, vflip / unit, corner_temp)
    ratio_slope, ratio = np.polyfit(temperatures - corner_temp, tail / unit, 1)

    supplies, unit_by_supply = column(folder / "ref_supply.txt", "i_unit")
    _, vflip_by_supply = column(folder / "ref_supply.txt", "vflip")
    vref_supply = np.polyfit(supplies - corner_vdd, vflip_by_supply, 1)
    r_supply = np.polyfit(supplies - corner_vdd, vflip_by_supply / unit_by_supply, 1)
    return {"VREF": vref, "VREF_TC1": vref_tc1, "VREF_TC2": vref_tc2, "VREF_SUPPLY": vref_supply[0] / vref_supply[1],
            "R_REF": resistance, "R_TC1": r_tc1, "R_TC2": r_tc2, "R_SUPPLY": r_supply[0] / r_supply[1],
            "TAIL_TC": ratio_slope / ratio,
            "DAC_X": weights["x"], "DAC_Y": weights["y"], "DAC_A": weights["a"], "DAC_B": weights["b"],
            "DAC_C": weights["c"]}, dac_error


def dac_weights(parameters):
    return {name: parameters[f"DAC_{name.upper()}"] for name in "xyabc"}


def replica_scale(parameters, celsius, supply):
    """The replica's Vflip at (celsius, supply) against the fit point."""
    return (modelfit.polynomial(celsius - parameters["T_FIT"], (parameters["VREF_TC1"], parameters["VREF_TC2"]))
            * (1 + parameters["VREF_SUPPLY"] * (supply - parameters["VDD_FIT"])))


def current_scale(parameters, celsius, supply, code=8):
    """Reference current at (celsius, supply, code) against the fit point, and the tail's against its own."""
    dt = celsius - parameters["T_FIT"]
    resistance = modelfit.polynomial(dt, (parameters["R_TC1"], parameters["R_TC2"])) \
        * (1 + parameters["R_SUPPLY"] * (supply - parameters["VDD_FIT"]))
    weights = dac_weights(parameters)
    scale = replica_scale(parameters, celsius, supply) / resistance * modelfit.dac_gain(code, weights) / modelfit.dac_gain(8, weights)
    return scale, scale * (1 + parameters["TAIL_TC"] * dt)


# Tuning stage

def fit_tuning(folder):
    sweeps = {name: column(folder / f"tune_{name}.txt", "i_steer") for name in NODE_LEVELS}
    vd, middle = sweeps["mid"]
    if any(not np.allclose(points, vd) for points, _ in sweeps.values()):
        raise MeasureError("the tuning sweeps at the three timing-node levels have other input points")
    pair, pair_error = modelfit.fit_pair(vd, middle)
    offsets = modelfit.fit_offsets(vd, {NODE_LEVELS[name]: current for name, (_, current) in sweeps.items()}, pair)
    offset_level = np.polyfit(list(offsets), list(offsets.values()), 1)[0]
    load = (folder / "tune_load.txt").read_text().split()
    if len(load) != 2 or load[0] != "c_node":
        raise MeasureError("tune_load.txt does not hold c_node VALUE")
    return {"I_HALF": pair["half"], "R_DEG": pair["r_deg"], "N_UT": pair["n_ut"], "I_SPEC": pair["i_spec"],
            "V_OFFSET": pair["offset"] + offset_level * (1.0 - NODE_LEVELS["mid"]), "OFFSET_LEVEL": offset_level,
            "TAIL_SLOPE": pair["tail_slope"], "C_TUNE": modelfit.within(float(load[1]), 0, 1e-12, "c_node")}, pair_error


def steered(parameters, vd=0.0, half_scale=1.0, level=1.0):
    return float(modelfit.pair_current(vd, parameters["I_HALF"] * half_scale, parameters["R_DEG"], parameters["N_UT"],
                                       parameters["I_SPEC"], parameters["V_OFFSET"] + parameters["OFFSET_LEVEL"] * (level - 1.0),
                                       parameters["TAIL_SLOPE"])[0])


# Core

def other_conditions(corner_temp, corner_vdd):
    """(temperature, supply, code) of the single-level runs: two other temperatures at the corner's
    supply, two other supplies at its temperature, and codes 0 and 15 at the corner."""
    temperatures = [value for value in TEMPERATURES if abs(value - corner_temp) > 1]
    supplies = [value for value in SUPPLIES if abs(value - corner_vdd) > 0.01]
    if len(temperatures) != 2 or len(supplies) != 2:
        raise MeasureError(f"the corner {corner_temp} C, {corner_vdd} V is not one of the bench's temperatures and supplies")
    return {"a": (temperatures[0], corner_vdd, 8), "b": (temperatures[1], corner_vdd, 8),
            "c": (corner_temp, supplies[0], 8), "d": (corner_temp, supplies[1], 8),
            "e": (corner_temp, corner_vdd, 0), "f": (corner_temp, corner_vdd, 15)}


def core_windows(path, windows):
    wave = read_waveform(path)
    return [modelfit.core_window(wave.time, wave["v(xa)"], wave["v(xb)"], wave["v(outp)"], wave["v(outn)"], start, stop)
            for start, stop in windows]


def fit_core(folder, parameters, sinks, settle, dwell, conditions):
    steps = [(settle - 50e-9, settle)]
    steps += [(settle + k * dwell + 15e-9, settle + (k + 1) * dwell) for k in range(len(SINK_FRACTIONS))]
    measured = core_windows(folder / "core_steps.txt", steps)
    core = modelfit.fit_core(sinks, measured)

    flip, delay, level = {}, {}, {}
    for name, (celsius, supply, code) in conditions.items():
        window = core_windows(folder / f"core_{name}.txt", [(settle - 50e-9, settle)])[0]
        scale, _ = current_scale(parameters, celsius, supply, code)
        current = core["i_unit"] * scale + sinks_at(parameters, celsius, supply, code)
        predicted = replica_scale(parameters, celsius, supply) * modelfit.flip_voltage(core, current / (core["i_nominal"] * scale))
        flip[name] = window["vflip"] / predicted
        measured_delay = (window["period"] - 4 * window["vflip"] * core["c_core"] / current) / 2
        delay[name] = measured_delay / modelfit.switching_delay(core, current, scale)
        level[name] = window["level"] - (core["level"] + core["level_slope"] * (current - core["i_nominal"] * scale))

    dt = [conditions[name][0] - parameters["T_FIT"] for name in "ab"]
    dv = [conditions[name][1] - parameters["VDD_FIT"] for name in "cd"]
    weights = dac_weights(parameters)
    dx = [np.log(modelfit.dac_gain(conditions[name][2], weights) / modelfit.dac_gain(8, weights)) for name in "ef"]
    flip_tc = modelfit.exact_quadratic(dt, [flip["a"], flip["b"]])
    flip_supply = modelfit.exact_quadratic(dv, [flip["c"], flip["d"]])
    flip_trim = modelfit.exact_quadratic(dx, [flip["e"], flip["f"]])
    delay_tc = modelfit.exact_quadratic(dt, [delay["a"], delay["b"]])
    delay_supply = modelfit.exact_quadratic(dv, [delay["c"], delay["d"]])
    delay_trim = modelfit.exact_quadratic(dx, [delay["e"], delay["f"]])
    return {"C_CORE": core["c_core"], "I_UNIT": core["i_unit"], "I_NOMINAL": core["i_nominal"],
            "VFLIP": core["vflip"], "VFLIP_LIN": core["vflip_lin"], "VFLIP_LOG": core["vflip_log"],
            "Q_SW": core["q_sw"], "Q_SW_LOG": core["q_sw_log"], "Q_SW_LOG2": core["q_sw_log2"], "LEVEL": core["level"],
            "LEVEL_SLOPE": core["level_slope"],
            "LEVEL_SUPPLY": float(np.polyfit(dv, [level["c"], level["d"]], 1)[0]),
            "LEVEL_TC": float(np.polyfit(dt, [level["a"], level["b"]], 1)[0]),
            "FLIP_TC1": flip_tc[0], "FLIP_TC2": flip_tc[1], "FLIP_SUPPLY1": flip_supply[0], "FLIP_SUPPLY2": flip_supply[1],
            "FLIP_TRIM1": flip_trim[0], "FLIP_TRIM2": flip_trim[1],
            "DELAY_TC1": delay_tc[0], "DELAY_TC2": delay_tc[1],
            "DELAY_SUPPLY1": delay_supply[0], "DELAY_SUPPLY2": delay_supply[1],
            "DELAY_TRIM1": delay_trim[0], "DELAY_TRIM2": delay_trim[1]}


def sinks_at(parameters, celsius, supply, code=8):
    """The tuning stage's current at zero input, scaled to another temperature, supply and code."""
    _, half_scale = current_scale(parameters, celsius, supply, code)
    return steered(parameters, 0.0, half_scale)


# Icarus

def fit_header(parameters):
    return ",\n".join(f"    .{name}({value:.9g})" for name, value in parameters.items()) + "\n"


def run_model(folder, parameters, points):
    """Frequencies of the model in Hz at points (vdd, celsius, code, vd)."""
    folder = Path(folder)
    (folder / "fit.svh").write_text(fit_header(parameters))
    (folder / "points.txt").write_text("".join(f"{vdd:.6f} {celsius:.6f} {code:d} {vd:.6f}\n" for vdd, celsius, code, vd in points))
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"),
                            str(MODEL / "hogback_vco.sv"), str(MODEL / "hogback_vco_tb.sv")],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stderr.strip() or build.stdout.strip()}")
    run = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+points={folder / 'points.txt'}"],
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=folder)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError("vvp failed; see model.log")
    frequencies = []
    for line in run.stdout.splitlines():
        words = line.split()
        if words and words[0] == "point":
            if len(words) != 7 or int(words[1]) != len(frequencies):
                raise MeasureError(f"model.log: garbled line {line!r}")
            frequencies.append(float(words[6]))
    if len(frequencies) != len(points):
        raise MeasureError(f"the model gave {len(frequencies)} of {len(points)} points; see model.log")
    return frequencies


# Bench

def environment_values():
    environment = dict(os.environ)
    lacking = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "PDK_ROOT")
               if not environment.get(name)]
    if lacking:
        raise MeasureError(f"the model bench needs {', '.join(lacking)} in its environment")
    return environment | {"ROOT": str(ROOT)}, float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"])


def measure_model(folder):
    folder = Path(folder)
    environment, corner_temp, corner_vdd = environment_values()
    parameters = {"T_FIT": corner_temp, "VDD_FIT": corner_vdd}

    # the transistors over the sweep run beside the block benches
    transistors = start_deck(BENCHES / "model_vco.sp", folder, environment)
    try:
        run_deck(BENCHES / "model_ref.sp", folder, environment)
        reference, dac_error = fit_reference(folder, corner_temp, corner_vdd)
        parameters |= reference
        vbt = (folder / "ref_vbt.txt").read_text().split()
        if len(vbt) != 2 or vbt[0] != "vbt":
            raise MeasureError("ref_vbt.txt does not hold vbt VALUE")

        run_deck(BENCHES / "model_tune.sp", folder, environment, {"vbt": float(vbt[1])})
        tuning, pair_error = fit_tuning(folder)
        parameters |= tuning

        nominal = steered(parameters)
        sinks = [nominal] + [fraction * 2 * parameters["I_HALF"] for fraction in SINK_FRACTIONS]
        conditions = other_conditions(corner_temp, corner_vdd)
        settle, dwell = 450e-9, 60e-9
        core_params = {"settle": settle, "dwell": dwell, "c_load": parameters["C_TUNE"], "sink_nominal": sinks[0]}
        core_params |= {f"sink_{k}": sinks[k] for k in range(1, len(sinks))}
        for name, (celsius, supply, code) in conditions.items():
            core_params |= {f"temp_{name}": celsius, f"vdd_{name}": supply, f"sink_{name}": sinks_at(parameters, celsius, supply, code)}
            if name in "ef":
                core_params[f"code_{name}"] = code
        run_deck(BENCHES / "model_core.sp", folder, environment, core_params)
        parameters |= fit_core(folder, parameters, sinks, settle, dwell, conditions)
    except BaseException:
        transistors[0].kill()
        transistors[0].wait()
        transistors[1].close()
        raise
    finish_deck(transistors)

    steps = tune_windows(folder, SWEEP_SPACING_MV)
    measured = {}
    for millivolts, window in steps.items():
        found, runs = step_clock(folder, window)
        measured[millivolts] = found if found and runs else None
    points = [(corner_vdd, corner_temp, 8, millivolts / 1000) for millivolts in measured]
    modelled = run_model(folder, parameters, points)
    error, worst = modelfit.largest_error_pct(modelled, list(measured.values()))
    if stopped := [millivolts for millivolts, found in measured.items() if found is None]:
        print(f"model: the transistors give no clock at {', '.join(map(str, stopped))} mV, "
              "where the error counts as 100%", file=sys.stderr)

    figures = {"error_pct": abs(error), "error_signed_pct": error, "worst_mv": list(measured)[worst],
               "dac_fit_error_pct": 100 * dac_error, "pair_fit_error_ua": 1e6 * pair_error}
    for millivolts, model_hz, transistor_hz in zip(measured, modelled, measured.values()):
        name = f"m{-millivolts}" if millivolts < 0 else f"p{millivolts}"
        figures[f"f_{name}_mhz"] = (transistor_hz or 0.0) / 1e6
        figures[f"model_{name}_mhz"] = model_hz / 1e6
    figures |= {f"fit_{name.lower()}": value for name, value in parameters.items()}
    (folder / "fit.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("model: no run folder (set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = measure_model(folder)
    except (MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
