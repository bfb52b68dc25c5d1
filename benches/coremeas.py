#!/usr/bin/env python3
"""Core and reference measurements for the hogback testbenches."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, change_pct, crossings, read_table, worst_from_centre

# The clamp gate has settled once it stays this close to its mid-half-period value
SETTLE_BAND = 0.01


def read_columns(path, names):
    """The sweep variable and the named columns of a wrdata table, the sweep strictly increasing."""
    header, data = read_table(path)
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    sweep = data[:, 0]
    if len(sweep) > 1 and np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return sweep, columns


def flips(time, outp, outn, least=5):
    """Instants where the pair changes state, and which side turned on after each; at least least of them."""
    rising, falling = crossings(time, outp - outn, 0.0)
    events = sorted([(t, "n") for t in rising] + [(t, "p") for t in falling])
    if len(events) < least:
        raise MeasureError(f"only {len(events)} flips in the window")
    return events


def sample(time, values, instant):
    return float(np.interp(instant, time, values))


def flip_voltage(time, vx, events):
    """Mean magnitude of the capacitor voltage at each flip (the extreme of each ramp)."""
    peaks = []
    for (start, _), (stop, _) in zip(events[:-1], events[1:]):
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasureError("a half period holds no sample")
        peaks.append(np.max(np.abs(vx[inside])))
    return float(np.mean(peaks))


def drain_levels(time, outp, events):
    """On and off levels of one drain, sampled in the middle of each half period."""
    on, off = [], []
    for (start, side), (stop, _) in zip(events[:-1], events[1:]):
        level = sample(time, outp, (start + stop) / 2)
        (on if side == "p" else off).append(level)
    if not on or not off:
        raise MeasureError("the drain never changes state")
    return float(np.mean(on)), float(np.mean(off))


def gate_settling(time, outp, gate, events, band=SETTLE_BAND):
    """Longest time from the drain's mid-swing crossing to the clamp gate staying within band
    of its mid-half-period value, over the half periods in which this side is on."""
    on, off = drain_levels(time, outp, events)
    middle = (on + off) / 2
    falling = crossings(time, outp, middle)[1]
    worst = None
    for (start, side), (stop, _) in zip(events[:-1], events[1:]):
        if side != "p":
            continue
        drain_edges = falling[(falling > start - (stop - start) / 2) & (falling < stop)]
        if len(drain_edges) == 0:
            continue
        edge = drain_edges[0]
        settled = sample(time, gate, (start + stop) / 2)
        inside = (time >= edge) & (time <= (start + stop) / 2)
        outside = np.abs(gate[inside] - settled) > band
        if np.any(outside):
            last = time[inside][np.where(outside)[0][-1]]
        else:
            last = edge
        delay = last - edge
        worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise MeasureError("no drain edge found for the settling time")
    return float(worst)


FLIP_COLUMNS = ["v(xvco.xa)", "v(xvco.xb)", "v(xvco.outp)", "v(xvco.outn)", "v(xvco.xref.s1)", "v(xvco.xref.s2)"]


def flip_and_reference(time, c):
    """The core's flip events, its mean flip voltage and the replica's mean Vflip."""
    events = flips(time, c["v(xvco.outp)"], c["v(xvco.outn)"])
    flip = flip_voltage(time, c["v(xvco.xa)"] - c["v(xvco.xb)"], events)
    reference = float(np.mean(c["v(xvco.xref.s1)"] - c["v(xvco.xref.s2)"]))
    if reference <= 0:
        raise MeasureError("the replica's Vflip is not positive")
    return events, flip, reference


def measure_flip(folder):
    time, c = read_columns(folder / "core_flip.txt", FLIP_COLUMNS + ["v(xvco.xcore.ga)", "v(vdd)"])
    events, flip, reference = flip_and_reference(time, c)
    vdd = float(np.mean(c["v(vdd)"]))
    on, off = drain_levels(time, c["v(xvco.outp)"], events)
    settle = gate_settling(time, c["v(xvco.outp)"], c["v(xvco.xcore.ga)"], events)
    return {
        "flip_v": flip,
        "ref_vflip_v": reference,
        "flip_error_pct": 100 * (flip - reference) / reference,
        "swing_v": vdd - on,
        "off_drop_mv": 1000 * (vdd - off),
        "gate_settle_ps": 1e12 * settle,
    }


TRACK_CASES = ["tune_up", "tune_down", "code_0", "code_15"]


def tracking_error_pct(path):
    """Flip voltage of the core against the replica's Vflip in one run, in percent."""
    _, flip, reference = flip_and_reference(*read_columns(path, FLIP_COLUMNS))
    return 100 * (flip - reference) / reference


def measure_track(folder):
    figures = {f"{case}_error_pct": tracking_error_pct(folder / f"track_{case}.txt") for case in TRACK_CASES}
    figures["worst_error_pct"] = float(worst_from_centre(list(figures.values()), 0.0))
    return figures


def injected_loop_gain(voltage_ratio, current_ratio):
    """Loop gain from a voltage and a current injection at the same break (Tian's method).
    voltage_ratio is -v(driver side)/v(load side) with the series source driven, current_ratio
    is -i(driver side)/i(load side) with the shunt source driven."""
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    return (tv * ti - 1) / (tv + ti + 2)


# trim codes at which both loops are opened: a part may be trimmed to any code
LOOP_CODES = (0, 8, 15)


def broken_loop(folder, prefix, code):
    """Phase margin and crossover of the loop broken at one point, from the voltage and the
    current injection runs prefix_v_CODE.txt and prefix_i_CODE.txt."""
    frequency, v = read_columns(folder / f"{prefix}_v_{code}.txt", ["tv_re", "tv_im"])
    frequency_i, i = read_columns(folder / f"{prefix}_i_{code}.txt", ["ti_re", "ti_im"])
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i, rtol=1e-9):
        raise MeasureError("the two injection runs do not share their frequencies")
    # i(vopen) runs from the gates to the amplifier, against the driver side's own current
    through = i["ti_re"] + 1j * i["ti_im"]
    gain = injected_loop_gain(v["tv_re"] + 1j * v["tv_im"], through / (1 - through))
    return loop_margin(frequency, gain)


def loop_figures(folder, prefix):
    """Each code's margin and crossover, and the worst margin over the codes."""
    figures = {}
    for code in LOOP_CODES:
        margin, crossover = broken_loop(folder, prefix, code)
        figures[f"margin_code{code}_deg"] = margin
        figures[f"crossover_code{code}_mhz"] = crossover / 1e6
    figures["phase_margin_deg"] = min(figures[f"margin_code{code}_deg"] for code in LOOP_CODES)
    return figures


def measure_loop(folder):
    return loop_figures(folder, "ref_loop")


# swing loop: enable at 50 ns, start-up judged 1 us later against the mean from 1.3 to 1.5 us
SWING_START = (1.05e-6, 1.3e-6, 1.5e-6)


def loop_margin(frequency, gain):
    """Phase margin in degrees and crossover frequency of a loop gain given as complex values
    over rising frequency. The phase is unwrapped from the lowest frequency, where the gain
    of a negative-feedback loop must be large and near 0 degrees."""
    frequency = np.asarray(frequency)
    gain = np.asarray(gain)
    magnitude = np.abs(gain)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the ac sweep is too short or not rising")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain at {frequency[0]:.3g} Hz is {magnitude[0]:.3g}, not above 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} degrees: not a negative-feedback loop")
    below = np.where(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls below 1")
    k = below[0]
    # crossover by interpolation in log magnitude against log frequency
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossover = math.exp(math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    phase_at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180.0 + phase_at, crossover


def measure_swing_loop(folder):
    figures = loop_figures(folder, "swing_loop")
    time, start = read_columns(folder / "swing_start.txt", ["vflip"])
    error, final = settled_error(time, start["vflip"], *SWING_START)
    figures.update({"start_error_pct": error, "vflip_v": final, "starts": int(error < START_LIMIT_PCT)})
    return figures


def settled_error(time, values, instant, final_start, final_stop):
    """Error of values at instant against their mean over the final window, in percent."""
    if instant > time[-1] or final_stop > time[-1] * (1 + 1e-9):
        raise MeasureError("the run ends before the window")
    window = (time >= final_start) & (time <= final_stop)
    if np.count_nonzero(window) < 3:
        raise MeasureError("too few samples in the final window")
    final = float(np.mean(values[window]))
    if abs(final) < 1e-6:
        raise MeasureError("no settled value: the reference did not start")
    return 100 * abs(sample(time, values, instant) - final) / abs(final), final


# enable at 50 ns, low from 1.5 us to 1.52 us; the ramp case reaches vdd at 10 us
START_CHECKS = {
    "enable_error_pct": (350e-9, 1.3e-6, 1.5e-6),
    "pulse_error_pct": (1.82e-6, 2.8e-6, 3.0e-6),
}
START_LIMIT_PCT = 1.0

# master current (as the voltage across R) below which the reference has not started
NO_CURRENT = 1e-6


def measure_ref_start(folder):
    figures = {}
    time, c = read_columns(folder / "ref_start_enable.txt", ["imaster"])
    window = (time >= START_CHECKS["enable_error_pct"][1]) & (time <= START_CHECKS["enable_error_pct"][2])
    if np.count_nonzero(window) >= 3 and abs(float(np.mean(c["imaster"][window]))) < NO_CURRENT:
        # a reference that stays at zero current is a measured failure to start, not a broken run
        return {"enable_error_pct": 100.0, "pulse_error_pct": 100.0, "ramp_error_pct": 100.0, "starts": 0}
    finals = []
    for name, (instant, start, stop) in START_CHECKS.items():
        figures[name], final = settled_error(time, c["imaster"], instant, start, stop)
        finals.append(final)
    time, c = read_columns(folder / "ref_start_ramp.txt", ["imaster"])
    window = (time >= 11.5e-6) & (time <= 12e-6)
    if time[-1] < 12e-6 * (1 - 1e-9) or np.count_nonzero(window) < 3:
        raise MeasureError("the ramp run ends before its final window")
    ramp_final = float(np.mean(c["imaster"][window]))
    figures["ramp_error_pct"] = 100 * abs(ramp_final - finals[0]) / abs(finals[0])
    figures["starts"] = int(all(value < START_LIMIT_PCT for value in figures.values()))
    return figures


def deviation_pct(values, reference):
    """The largest deviation from the reference value, in percent, with its sign."""
    return float(worst_from_centre([change_pct(value, reference) for value in values], 0.0))


def measure_ref_temp(folder):
    temperature, c = read_columns(folder / "ref_temp.txt", ["vflip", "vr", "vsw"])
    if temperature[0] > -40 + 1e-6 or temperature[-1] < 125 - 1e-6:
        raise MeasureError("the sweep does not span -40 to 125 C")
    figures = {}
    for name in ("vflip", "vsw"):
        figures[f"{name}_27_v"] = sample(temperature, c[name], 27)
    figures["vflip_drift_pct"] = deviation_pct(c["vflip"], figures["vflip_27_v"])
    figures["vsw_drift_pct"] = deviation_pct(c["vsw"], figures["vsw_27_v"])
    # how well the loop holds Vflip across R; it fails where the replica collapses
    figures["loop_error_pct"] = float(np.max(100 * np.abs(c["vr"] - c["vflip"]) / np.maximum(np.abs(c["vflip"]), 1e-3)))
    return figures


# Half period at 100 MHz, and the lowest noise frequency counted: a PLL tracks slower wander
JITTER_HALF_PERIOD = 5e-9
JITTER_LOWEST_HZ = 1e6


def half_period_jitter(frequency, density, current, half_period=JITTER_HALF_PERIOD, lowest=JITTER_LOWEST_HZ):
    """Rms time error of one ramp: the noise current (one-sided density, A/rtHz) integrated on the
    capacitor over the half period, divided by the ramp current. The window of an integration over
    tau has |H(f)|^2 = (sin(pi f tau) / (pi f))^2."""
    frequency = np.asarray(frequency)
    density = np.asarray(density)
    keep = frequency >= lowest
    if np.count_nonzero(keep) < 10 or frequency[-1] < 10 / half_period:
        raise MeasureError("the noise sweep does not cover the ramp's bandwidth")
    window = (np.sin(np.pi * frequency * half_period) / (np.pi * frequency)) ** 2
    charge = math.sqrt(np.trapezoid((density ** 2 * window)[keep], frequency[keep]))
    if current <= 0:
        raise MeasureError("no timing current at the operating point")
    return charge / current


def measure_jitter(folder):
    _, op = read_columns(folder / "jitter_op.txt", ["itiming"])
    frequency, noise = read_columns(folder / "jitter_noise.txt", ["onoise_spectrum"])
    half = half_period_jitter(frequency, noise["onoise_spectrum"], abs(float(op["itiming"][0])))
    # two ramps a period, taken as independent
    return {"period_ps": 1e12 * math.sqrt(2) * half, "timing_current_ua": 1e6 * abs(float(op["itiming"][0]))}


MODES = {"flip": measure_flip, "swing_loop": measure_swing_loop, "track": measure_track, "jitter": measure_jitter, "loop": measure_loop, "ref_start": measure_ref_start, "ref_temp": measure_ref_temp}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        print("no run folder: set SIGNOFF_DIR or --folder", file=sys.stderr)
        return 2
    try:
        figures = MODES[args.mode](Path(args.folder))
    except (MeasureError, OSError, ValueError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
