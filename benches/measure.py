#!/usr/bin/env python3
"""Clock measurements for the hogback testbenches."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(os.path.abspath(__file__)).parents[1]

# Fraction of vdd that counts as reaching a rail, and the hysteresis about vdd/2
RAIL_MARGIN = 0.1
HYSTERESIS = 0.1

# Largest distance between a clock edge and its opposite edge, as a fraction of the period
SKEW_LIMIT = 0.1

# A window may end this far past the last time point
SPAN_TOLERANCE = 1e-9

SUPPLY_LOW, SUPPLY_HIGH = 1.62, 1.98
TEMPERATURES = {"m40": -40, "0": 0, "27": 27, "85": 85, "125": 125}
TUNE_CORE_MV = [-300, -200, -100, 0, 100, 200, 300]

# Largest fall of frequency from one tuning step to the next that still counts as flat, in percent.
# Where the steering is full the frequency stays put, and a settled clock measured over 100 ns
# repeats within about 0.002%, with the tail of the previous step's settling below 0.05%. A real
# fault of the steering moves it by whole percent per 0.1 V.
TUNE_FLAT_PCT = 0.1

TRIM_TARGET_MHZ = 100.0
TRIM_CODES = 16
TRIM_DECK = ROOT / "benches" / "trim.sp"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted")


class MeasureError(Exception):
    pass


@dataclass
class Window:
    name: str
    file: str
    start: float
    stop: float


@dataclass
class Waveform:
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"no column {name} (has {', '.join(self.columns)})")
        return self.columns[name]

    def between(self, start, stop):
        """The part from start to stop, with points interpolated at both ends."""
        if not (self.time[0] <= start < stop <= self.time[-1] + SPAN_TOLERANCE):
            raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the data ({self.time[0]:.4g} to {self.time[-1]:.4g} s)")
        stop = min(stop, self.time[-1])
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate(([start], self.time[inside], [stop]))
        columns = {name: np.concatenate(([np.interp(start, self.time, values)], values[inside], [np.interp(stop, self.time, values)]))
                   for name, values in self.columns.items()}
        return Waveform(time, columns)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?s?", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# Input files

def read_windows(folder):
    """The windows that the deck asked for, by name, from its windows.txt."""
    path = Path(folder) / "windows.txt"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    windows = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise MeasureError(f"{path}:{number}: expected NAME FILE START STOP, got {line!r}")
        name, file, start, stop = words[0], words[1], spice_number(words[2]), spice_number(words[3])
        if name in windows or start >= stop:
            raise MeasureError(f"{path}:{number}: window {name} is repeated or empty")
        windows[name] = Window(name, file, start, stop)
    if not windows:
        raise MeasureError(f"{path} names no window")
    return windows


def read_table(path):
    """(names, rows) of a table that wrdata wrote with wr_singlescale and wr_vecnames. Every row must
    hold one finite number for each name, so a truncated or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path} has no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(names) or not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: not {len(names)} finite numbers, so the file is truncated or garbled")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} has no data")
    return names, np.array(rows)


def read_waveform(path):
    """A transient table: time first, at least two points, time never running backwards."""
    names, table = read_table(path)
    if names[0] != "time":
        raise MeasureError(f"{path} has no header of vector names")
    if len(table) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return Waveform(table[:, 0], dict(zip(names[1:], table[:, 1:].T)))


def load(folder, window):
    return read_waveform(Path(folder) / window.file).between(window.start, window.stop)


# Edges and cycles

def crossings(time, values, level, hysteresis=0.0):
    """(rising, falling): times where values cross level, interpolated linearly.

    A crossing counts only once the signal has gone past level by the hysteresis, and then the last
    crossing of level itself gives its time.
    """
    rising, falling = [], []
    state = "high" if values[0] > level + hysteresis else "low" if values[0] < level - hysteresis else None
    last_up = last_down = None
    for i in range(1, len(time)):
        before, after = values[i - 1], values[i]
        if (before < level) != (after < level):
            moment = time[i - 1] + (level - before) * (time[i] - time[i - 1]) / (after - before)
            if after > before:
                last_up = moment
            else:
                last_down = moment
        if after > level + hysteresis and state != "high":
            if state == "low" and last_up is not None:
                rising.append(last_up)
            state = "high"
        elif after < level - hysteresis and state != "low":
            if state == "high" and last_down is not None:
                falling.append(last_down)
            state = "low"
    return np.array(rising), np.array(falling)


def edges(wave, name, vdd):
    return crossings(wave.time, wave[name], vdd / 2, HYSTERESIS * vdd)


def frequency(rising, what="clock"):
    """Frequency in Hz from the mean period over the whole cycles between the first and last rising edge."""
    if len(rising) < 3:
        raise MeasureError(f"{what} has {len(rising)} rising edges in its window, too few for a frequency")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def duty(rising, falling, what="clock"):
    """High time over period, in percent, over the whole cycles from rising edge to rising edge."""
    if len(rising) < 2:
        raise MeasureError(f"{what} has {len(rising)} rising edges in its window, too few for a duty cycle")
    high = 0.0
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{what} has {len(inside)} falling edges in the cycle from {start:.4g} s")
        high += inside[0] - start
    return 100.0 * high / (rising[-1] - rising[0])


def full_swing(time, values, rising, falling, vdd):
    """Whether every whole high phase reaches within the margin of vdd and every whole low phase within it of ground."""
    marks = sorted([(moment, "high") for moment in rising] + [(moment, "low") for moment in falling])
    if len(marks) < 3:
        return False
    for (start, phase), (stop, _) in zip(marks[:-1], marks[1:]):
        inside = values[(time > start) & (time < stop)]
        if not len(inside):
            return False
        if phase == "high" and inside.max() < (1 - RAIL_MARGIN) * vdd or phase == "low" and inside.min() > RAIL_MARGIN * vdd:
            return False
    return True


def complementary(edges_p, edges_n, period, start, stop):
    """Whether each edge of either clock has an opposite edge of the other within the skew limit."""
    limit = SKEW_LIMIT * period
    for (rise_a, fall_a), (rise_b, fall_b) in ((edges_p, edges_n), (edges_n, edges_p)):
        for ours, theirs in ((rise_a, fall_b), (fall_a, rise_b)):
            for moment in ours:
                if moment - start < limit or stop - moment < limit:
                    continue
                if not len(theirs) or np.min(np.abs(theirs - moment)) > limit:
                    return False
    return True


def mean(time, values):
    """Time average over the whole span, so that uneven time steps weigh right."""
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))


def supply_voltage(wave):
    return mean(wave.time, wave["v(vdd)"])


def clock_frequency(wave, name="v(clk_p)"):
    vdd = supply_voltage(wave)
    rising, _ = edges(wave, name, vdd)
    return frequency(rising, name)


def running(wave, edges_p, edges_n, vdd):
    """Whether both clocks toggle from rail to rail and stay complementary over the window."""
    if min(len(found[0]) for found in (edges_p, edges_n)) < 3:
        return False
    swings = all(full_swing(wave.time, wave[name], *found, vdd) for name, found in (("v(clk_p)", edges_p), ("v(clk_n)", edges_n)))
    period = 1 / frequency(edges_p[0])
    return swings and complementary(edges_p, edges_n, period, wave.time[0], wave.time[-1])


# Figures from several runs

def change_pct(value, reference):
    return 100.0 * (value - reference) / reference


def worst_from_centre(values, centre):
    """The value farthest from centre, with its sign kept."""
    return max(values, key=lambda value: abs(value - centre))


def largest_deviation_pct(by_temperature, reference=27):
    deviations = [change_pct(value, by_temperature[reference]) for temp, value in by_temperature.items() if temp != reference]
    return worst_from_centre(deviations, 0.0)


def rises_everywhere(values):
    return all(after > before for before, after in zip(values[:-1], values[1:]))


# Benches

def measure_vco(folder):
    figures = {}
    wave = load(folder, read_windows(folder)["run"])
    vdd = supply_voltage(wave)
    edges_p, edges_n = edges(wave, "v(clk_p)", vdd), edges(wave, "v(clk_n)", vdd)
    figures["idd_ma"] = 1e3 * mean(wave.time, -wave["i(vsupply)"])
    figures["function"] = int(running(wave, edges_p, edges_n, vdd))

    problems = []
    try:
        figures["f_mhz"] = frequency(edges_p[0], "clk_p") / 1e6
        figures["duty_p_pct"] = duty(*edges_p, "clk_p")
        figures["duty_n_pct"] = duty(*edges_n, "clk_n")
        figures["duty_pct"] = worst_from_centre([figures["duty_p_pct"], figures["duty_n_pct"]], 50.0)
    except MeasureError as error:
        problems.append(str(error))
    return figures, problems


def measure_supply(folder):
    """Change from 1.62 to 1.98 V at the corner's temperature and at each end of the range."""
    windows, found = read_windows(folder), {}
    for suffix in ("", "_m40", "_125"):
        for name, volts in ((f"vdd_162{suffix}", SUPPLY_LOW), (f"vdd_198{suffix}", SUPPLY_HIGH)):
            if name not in windows:
                raise MeasureError(f"no window {name}")
            wave = load(folder, windows[name])
            if abs(supply_voltage(wave) - volts) > 0.005:
                raise MeasureError(f"window {name} ran at {supply_voltage(wave):.4g} V, not {volts} V")
            found[name] = clock_frequency(wave)
    figures = {"f_162_mhz": found["vdd_162"] / 1e6, "f_198_mhz": found["vdd_198"] / 1e6,
               "change_pct": change_pct(found["vdd_198"], found["vdd_162"]),
               "change_m40_pct": change_pct(found["vdd_198_m40"], found["vdd_162_m40"]),
               "change_125_pct": change_pct(found["vdd_198_125"], found["vdd_162_125"])}
    return figures, []


def frequencies(folder, names, prefix):
    """{name: frequency} of the windows prefix_NAME, and the problems of those that failed."""
    windows, found, problems = read_windows(folder), {}, []
    for name in names:
        try:
            if f"{prefix}_{name}" not in windows:
                raise MeasureError(f"no window {prefix}_{name}")
            found[name] = clock_frequency(load(folder, windows[f"{prefix}_{name}"]))
        except MeasureError as error:
            problems.append(f"{prefix}_{name}: {error}")
    return found, problems


def measure_drift(folder):
    found, problems = frequencies(folder, TEMPERATURES, "temp")
    figures = {f"f_{name}_mhz": value / 1e6 for name, value in found.items()}
    if not problems:
        figures["drift_pct"] = largest_deviation_pct({TEMPERATURES[name]: value for name, value in found.items()})
    return figures, problems


def step_name(millivolts):
    return "0" if millivolts == 0 else f"{'m' if millivolts < 0 else 'p'}{abs(millivolts)}"


def tune_windows(folder, spacing_mv=100):
    """{millivolts: window} of the staircase's windows step_MILLIVOLTS, every spacing_mv."""
    steps = {}
    for name, window in read_windows(folder).items():
        match = re.fullmatch(r"step_(-?\d+)", name)
        if not match:
            raise MeasureError(f"window {name} is not a tuning step")
        steps[int(match[1])] = window
    steps = dict(sorted(steps.items()))
    if steps and list(steps) != list(range(min(steps), max(steps) + 1, spacing_mv)):
        raise MeasureError(f"the steps {', '.join(map(step_name, steps))} are not every {spacing_mv} mV")
    return steps


def step_clock(folder, window):
    """(frequency in Hz or None, whether both clocks run) over one step."""
    wave = load(folder, window)
    vdd = supply_voltage(wave)
    edges_p, edges_n = edges(wave, "v(clk_p)", vdd), edges(wave, "v(clk_n)", vdd)
    found = frequency(edges_p[0]) if len(edges_p[0]) >= 3 else None
    return found, running(wave, edges_p, edges_n, vdd)


def never_falls(values, flat_pct=TUNE_FLAT_PCT):
    """Whether no value lies more than flat_pct below the one before it."""
    return all(after >= before * (1 - flat_pct / 100) for before, after in zip(values[:-1], values[1:]))


def measure_tune(folder):
    """A step where the clock stops is a result, not a fault of the bench: it has no frequency, reads
    as 0 Hz for the whole range, and leaves out the figures that need it."""
    steps = tune_windows(folder)
    core = TUNE_CORE_MV
    if absent := [step_name(millivolts) for millivolts in core if millivolts not in steps]:
        raise MeasureError(f"no window for the steps {', '.join(absent)}")
    found, runs = {}, {}
    for millivolts, window in steps.items():
        found[millivolts], runs[millivolts] = step_clock(folder, window)

    figures = {f"f_{step_name(millivolts)}_mhz": value / 1e6 for millivolts, value in found.items() if value}
    stopped = [step_name(millivolts) for millivolts, value in found.items() if not value]
    if all(found[millivolts] for millivolts in core):
        figures["up_pct"] = change_pct(found[300], found[0])
        figures["down_pct"] = change_pct(found[-300], found[0])
        figures["monotonic"] = int(rises_everywhere([found[millivolts] for millivolts in core]))
    figures["runs_full"] = int(all(runs.values()))
    figures["monotonic_full"] = int(never_falls([found[millivolts] or 0.0 for millivolts in steps]))
    if stopped:
        print(f"tune: no clock at the steps {', '.join(stopped)}", file=sys.stderr)
    return figures, []


def measure_startup(folder):
    found, problems = frequencies(folder, ["early", "settled", "early_again"], "enable")
    figures = {}
    if "settled" in found:
        figures["f_mhz"] = found["settled"] / 1e6
    for figure, early, settled in (("error_pct", "early", "settled"), ("repulse_error_pct", "early_again", "settled")):
        if early in found and settled in found:
            figures[figure] = abs(change_pct(found[early], found[settled]))
    return figures, problems


def measure_ramp_start(folder):
    windows = read_windows(folder)
    found, figures = {}, {}
    for name in ("early", "settled"):
        if f"ramp_{name}" not in windows:
            raise MeasureError(f"no window ramp_{name}")
        wave = load(folder, windows[f"ramp_{name}"])
        vdd = supply_voltage(wave)
        edges_p, edges_n = edges(wave, "v(clk_p)", vdd), edges(wave, "v(clk_n)", vdd)
        found[name] = frequency(edges_p[0]) if running(wave, edges_p, edges_n, vdd) else None
    early, settled = found["early"], found["settled"]
    figures["starts"] = int(bool(early and settled and abs(change_pct(early, settled)) <= 1.0))
    if not settled:
        return figures, ["the clocks are not running in window ramp_settled"]
    figures["f_mhz"] = settled / 1e6
    return figures, []


def measure_en_low(folder):
    wave = load(folder, read_windows(folder)["held"])
    return {"clk_p_v": float(np.max(wave["v(clk_p)"])), "clk_n_v": float(np.min(wave["v(clk_n)"])),
            "idd_ua": 1e6 * mean(wave.time, -wave["i(vsupply)"])}, []


# Trim table, a command bench

def trim_steps_pct(table):
    """Change from each code to the next, in percent of the lower code's frequency."""
    codes = sorted(table)
    if codes != list(range(TRIM_CODES)):
        absent = sorted(set(range(TRIM_CODES)) - set(codes))
        raise MeasureError(f"the trim table lacks codes {absent} or holds others ({codes})")
    return [change_pct(table[code + 1], table[code]) for code in codes[:-1]]


def nearest_code(table, target=TRIM_TARGET_MHZ):
    return min(table, key=lambda code: (abs(table[code] - target), code))


def run_trim_deck(folder, environment):
    """Runs the trim deck once in folder and returns the log. Every code must have run at SIGNOFF_TEMP."""
    done = subprocess.run(["ngspice", "-b", str(TRIM_DECK)], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=environment | {"ROOT": str(ROOT)})
    log = done.stdout + done.stderr
    (Path(folder) / "trim.log").write_text(log)
    if done.returncode != 0 or SPICE_ERROR.search(log):
        raise MeasureError("ngspice failed on the trim deck; see trim.log")
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if len(temperatures) != TRIM_CODES or set(temperatures) != {float(environment["SIGNOFF_TEMP"])}:
        raise MeasureError(f"the trim deck ran {len(temperatures)} analyses at {sorted(set(temperatures)) or 'no'} C, "
                           f"not {TRIM_CODES} at SIGNOFF_TEMP {environment['SIGNOFF_TEMP']} C")
    return log


def trim_table(folder):
    """{code: frequency in MHz} from the windows trim_CODE that the trim deck wrote."""
    table = {}
    for name, window in read_windows(folder).items():
        match = re.fullmatch(r"trim_(\d+)", name)
        if not match:
            raise MeasureError(f"window {name} is not a trim code")
        table[int(match[1])] = clock_frequency(load(folder, window)) / 1e6
    return table


def trim_figures(table):
    steps = trim_steps_pct(table)
    code = nearest_code(table)
    figures = {f"f_code{code:02d}_mhz": value for code, value in sorted(table.items())}
    figures["step_max_pct"] = max(abs(step) for step in steps)
    figures["monotonic"] = int(all(step > 0 for step in steps))
    figures |= {"error_pct": 100.0 * abs(table[code] - TRIM_TARGET_MHZ) / TRIM_TARGET_MHZ, "code": code, "f_mhz": table[code]}
    return figures


def measure_trim(folder):
    environment = dict(os.environ)
    lacking = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "PDK_ROOT") if not environment.get(name)]
    if lacking:
        raise MeasureError(f"the trim table needs {', '.join(lacking)} in its environment")
    run_trim_deck(folder, environment)
    return trim_figures(trim_table(folder)), []


BENCHES = {"vco": measure_vco, "supply": measure_supply, "drift": measure_drift, "tune": measure_tune,
           "startup": measure_startup, "ramp_start": measure_ramp_start, "en_low": measure_en_low, "trim": measure_trim}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print(f"{args.bench}: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures, problems = BENCHES[args.bench](folder)
    except MeasureError as error:
        figures, problems = {}, [str(error)]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"{args.bench}: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
