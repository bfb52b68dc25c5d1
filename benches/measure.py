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
TUNE_STEPS = ["m300", "m200", "m100", "0", "p100", "p200", "p300"]

TRIM_TARGET_MHZ = 100.0
TRIM_CODES = 16
TRIM_STEPS = 5
TRIM_WINDOW = (540e-9, 700e-9)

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


def bisect_codes(evaluate, target, codes=TRIM_CODES, steps=TRIM_STEPS):
    """Find the codes on either side of target when the result rises with the code.

    Returns (code, value) of the code closest to target and every value found. The search stops after
    steps evaluations whatever happens.
    """
    found, low, high = {}, 0, codes
    for _ in range(steps):
        if low >= high:
            break
        middle = (low + high) // 2
        found[middle] = evaluate(middle)
        if found[middle] >= target:
            high = middle
        else:
            low = middle + 1
    if low < high:
        raise MeasureError(f"the search had not closed after {steps} evaluations (codes {low} to {high - 1} left)")
    near = [code for code in (low - 1, low) if code in found]
    if not near:
        raise MeasureError("the search evaluated neither code next to the target")
    best = min(near, key=lambda code: abs(found[code] - target))
    return best, found[best], found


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
    windows, found = read_windows(folder), {}
    for name, volts in (("vdd_162", SUPPLY_LOW), ("vdd_198", SUPPLY_HIGH)):
        if name not in windows:
            raise MeasureError(f"no window {name}")
        wave = load(folder, windows[name])
        if abs(supply_voltage(wave) - volts) > 0.005:
            raise MeasureError(f"window {name} ran at {supply_voltage(wave):.4g} V, not {volts} V")
        found[name] = clock_frequency(wave)
    return {"f_162_mhz": found["vdd_162"] / 1e6, "f_198_mhz": found["vdd_198"] / 1e6,
            "change_pct": change_pct(found["vdd_198"], found["vdd_162"])}, []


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


def measure_tune(folder):
    found, problems = frequencies(folder, TUNE_STEPS, "step")
    figures = {f"f_{name}_mhz": value / 1e6 for name, value in found.items()}
    if not problems:
        figures["up_pct"] = change_pct(found["p300"], found["0"])
        figures["down_pct"] = change_pct(found["m300"], found["0"])
        figures["monotonic"] = int(rises_everywhere([found[name] for name in TUNE_STEPS]))
    return figures, problems


def measure_startup(folder):
    found, problems = frequencies(folder, ["early", "settled", "early_again", "settled_again"], "enable")
    figures = {}
    if "settled" in found:
        figures["f_mhz"] = found["settled"] / 1e6
    for figure, early, settled in (("error_pct", "early", "settled"), ("repulse_error_pct", "early_again", "settled_again")):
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


# Trim search, a command bench

TRIM_DECK = """\
* hogback trim code {code}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/hogback_vco.spice"
.include "{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* supply, enable and code
vsupply vdd 0 {{vdd}}
vload vdd_load 0 {{vdd}}
ven en 0 pwl(0 0 20n 0 20.1n {{vdd}})
{trim_sources}

* zero tuning through 10 kohm
vtune_p_source tune_p_source 0 0.95
vtune_n_source tune_n_source 0 0.95
rtune_p tune_p_source vtune_p 10k
rtune_n tune_n_source vtune_n 10k

xvco vdd 0 en vtune_p vtune_n trim0 trim1 trim2 trim3 clk_p clk_n hogback_vco

* clock loads
xload_p clk_p 0 0 vdd_load vdd_load load_p sky130_fd_sc_hd__inv_4
xload_n clk_n 0 0 vdd_load vdd_load load_n sky130_fd_sc_hd__inv_4
cload_p load_p 0 2f
cload_n load_n 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_p) v(vdd)
tran 10p {stop} {store} 20p
wrdata {data} v(clk_p) v(vdd)
.endc
.end
"""


def trim_sources(code):
    lines = []
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit} 0 pwl(0 0 2n 0 2.1n {level})")
    return "\n".join(lines)


def simulate_code(code, folder, environment):
    name = f"trim_{code:02d}"
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(TRIM_DECK.format(code=code, header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
                                     root=ROOT, pdk_root=environment["PDK_ROOT"], trim_sources=trim_sources(code),
                                     stop=TRIM_WINDOW[1], store=TRIM_WINDOW[0] - 40e-9, data=f"{name}.txt"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0 or SPICE_ERROR.search(log):
        raise MeasureError(f"ngspice failed on code {code}; see {name}.log")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if temperatures != {float(environment["SIGNOFF_TEMP"])}:
        raise MeasureError(f"code {code} ran at {temperatures or 'no'} C, not SIGNOFF_TEMP {environment['SIGNOFF_TEMP']} C")
    wave = read_waveform(Path(folder) / f"{name}.txt").between(*TRIM_WINDOW)
    return clock_frequency(wave) / 1e6


def measure_trim(folder):
    environment = dict(os.environ)
    lacking = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "PDK_ROOT") if not environment.get(name)]
    if lacking:
        raise MeasureError(f"the trim search needs {', '.join(lacking)} in its environment")
    code, value, found = bisect_codes(lambda code: simulate_code(code, folder, environment), TRIM_TARGET_MHZ)
    figures = {f"f_code{number:02d}_mhz": found[number] for number in sorted(found)}
    figures |= {"error_pct": 100.0 * abs(value - TRIM_TARGET_MHZ) / TRIM_TARGET_MHZ, "code": code, "f_mhz": value}
    return figures, []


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
