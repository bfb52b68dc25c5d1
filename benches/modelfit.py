"""Fits of the hogback real-number model's parameters to its block benches."""

import math

import numpy as np

import coremeas
from measure import MeasureError


# Least squares

def levenberg_marquardt(residual, start, iterations=200):
    """Parameters that minimise the sum of squares of residual(parameters), from start."""
    parameters = np.array(start, dtype=float)
    current = residual(parameters)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(current), len(parameters)))
        for k in range(len(parameters)):
            step = 1e-7 * max(1.0, abs(parameters[k]))
            shifted = parameters.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - current) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        try:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
        except np.linalg.LinAlgError as error:
            raise MeasureError(f"the fit is singular ({error})") from error
        trial = parameters + change
        trial_residual = residual(trial)
        if np.all(np.isfinite(trial_residual)) and trial_residual @ trial_residual < current @ current:
            parameters, current = trial, trial_residual
            damping = max(damping / 3, 1e-12)
        else:
            damping *= 4
            if damping > 1e12:
                break
    if not np.all(np.isfinite(current)):
        raise MeasureError("the fit did not reach finite residuals")
    return parameters


def polynomial(x, coefficients):
    """1 + c1*x + c2*x^2 for coefficients (c1, c2)."""
    return 1.0 + coefficients[0] * x + coefficients[1] * x * x


def relative_quadratic(x, values, x0):
    """(value at x0, c1, c2) of value = value0*(1 + c1*(x - x0) + c2*(x - x0)^2), least squares."""
    x = np.asarray(x, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(x) < 3 or len(x) != len(values) or not np.all(np.isfinite(values)):
        raise MeasureError(f"a quadratic needs three or more finite points, got {len(values)}")
    second, first, constant = np.polyfit(x - x0, values, 2)
    if constant == 0:
        raise MeasureError("the fitted value at the fit point is zero")
    return constant, first / constant, second / constant


# Trim DAC

def trim_bits(code):
    if not 0 <= code <= 15 or int(code) != code:
        raise MeasureError(f"trim code {code} is not 0 to 15")
    return [(int(code) >> bit) & 1 for bit in range(4)]


def dac_gain(code, weights):
    """Line gain of the DAC as built: stage 1 divides by 1 - x*trim0 and multiplies by 1 + y*trim1,
    stage 2 multiplies by 1 + a*trim2 + b*trim3 + c*trim2*trim3."""
    bit0, bit1, bit2, bit3 = trim_bits(code)
    return ((1 + weights["y"] * bit1) / (1 - weights["x"] * bit0)
            * (1 + weights["a"] * bit2 + weights["b"] * bit3 + weights["c"] * bit2 * bit3))


def fit_dac(currents):
    """DAC weights from the current at each of the 16 codes, as relative errors. Returns
    (weights, largest relative error of the fit)."""
    codes = sorted(currents)
    if codes != list(range(16)):
        raise MeasureError(f"the trim table needs codes 0 to 15, has {codes}")
    values = np.array([currents[code] for code in codes])
    if np.any(values <= 0):
        raise MeasureError("a trim current is not positive")
    names = ["x", "y", "a", "b", "c"]

    def residual(parameters):
        weights = dict(zip(names, parameters[1:]))
        return np.array([parameters[0] * dac_gain(code, weights) / value - 1 for code, value in zip(codes, values)])

    start = [values[0], values[1] / values[0] - 1, values[2] / values[0] - 1, values[4] / values[0] - 1,
             values[8] / values[0] - 1, 0.0]
    fitted = levenberg_marquardt(residual, start)
    return dict(zip(names, fitted[1:])), float(np.max(np.abs(residual(fitted))))


# Degenerated tuning pair

def gate_drive(current, n_ut, i_spec):
    """Gate-source voltage above threshold for a drain current, from the EKV interpolation."""
    ratio = np.sqrt(np.maximum(current, 1e-18) / max(abs(i_spec), 1e-18))
    return 2 * n_ut * np.log(np.expm1(np.minimum(ratio, 700.0)) + 1e-300)


def pair_current(vd, half, r_deg, n_ut, i_spec, offset, tail_slope):
    """Current that the steering device takes from the timing node. The pair's sources are joined
    by r_deg and each has a tail of half(1 + tail_slope*vd), so that
    vd - offset = r_deg*(i - tail) + Vgs(i) - Vgs(2*tail - i)."""
    vd = np.atleast_1d(np.asarray(vd, dtype=float))
    tail = half * (1 + tail_slope * vd)
    low = np.zeros_like(vd)
    high = 2 * tail
    for _ in range(60):
        middle = (low + high) / 2
        error = r_deg * (middle - tail) + gate_drive(middle, n_ut, i_spec) - gate_drive(2 * tail - middle, n_ut, i_spec) - (vd - offset)
        above = error > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


PAIR_NAMES = ["half", "r_deg", "n_ut", "i_spec", "offset", "tail_slope"]


def fit_pair(vd, current):
    """Pair parameters from the steered current against the differential input. The fit is over
    the points where more than 0.1% of the largest current is steered."""
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(vd) < 8 or len(vd) != len(current) or np.any(np.diff(vd) <= 0):
        raise MeasureError("the tuning sweep needs eight or more points in rising order")
    largest = np.max(current)
    if largest <= 0 or current[-1] < current[0]:
        raise MeasureError("the steered current does not rise with the input")
    used = current > 1e-3 * largest
    scale = np.maximum(current[used], 0.02 * largest)

    def residual(parameters):
        return (pair_current(vd[used], *parameters) - current[used]) / scale

    start = [largest / 2, 1e3, 0.04, 4 * largest, 0.0, 0.0]
    fitted = levenberg_marquardt(residual, start)
    # the drive depends on |i_spec| only
    fitted[3] = abs(fitted[3])
    if fitted[0] <= 0 or fitted[2] <= 0 or fitted[3] <= 0:
        raise MeasureError(f"the pair fit gave a non-physical tail, slope factor or specific current: {fitted}")
    worst = float(np.max(np.abs(pair_current(vd[used], *fitted) - current[used])))
    return dict(zip(PAIR_NAMES, fitted)), worst


def fit_offsets(vd, sweeps, pair):
    """The pair's input offset at each of several timing-node levels, with its other parameters held
    at pair: {level: offset} from {level: steered current over vd}. Only points above 5% of the
    largest current are fitted, where the offset moves the current."""
    vd = np.asarray(vd, dtype=float)
    fixed = [pair[name] for name in PAIR_NAMES]
    offsets = {}
    for level, current in sweeps.items():
        current = np.asarray(current, dtype=float)
        if len(current) != len(vd) or np.max(current) <= 0:
            raise MeasureError(f"the sweep at a timing-node level of {level} V has no steered current or other input points")
        used = current > 0.05 * np.max(current)

        def residual(offset, current=current, used=used):
            trial = fixed.copy()
            trial[PAIR_NAMES.index("offset")] = offset[0]
            return (pair_current(vd[used], *trial) - current[used]) / np.max(current)

        offsets[level] = float(levenberg_marquardt(residual, [pair["offset"]])[0])
    return offsets


# Core waveforms

def core_window(time, xa, xb, outp, outn, start, stop):
    """Period, flip voltage, capacitor slope and mean timing-node level of the core in a window.
    The period is twice the mean half period over whole periods, the flip voltage the mean peak of
    |xa - xb| in each half, and the slope the mean rate of |xa - xb| over the middle half of each ramp.
    The core bench's windows at the lowest current hold three or four flips, so three are enough."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds too few points")
    time, xa, xb, outp, outn = time[inside], xa[inside], xb[inside], outp[inside], outn[inside]
    events = coremeas.flips(time, outp, outn, least=3)
    instants = [instant for instant, _ in events]
    halves = len(instants) - 1
    if halves % 2:
        halves -= 1
    period = 2 * (instants[halves] - instants[0]) / halves
    capacitor = xa - xb
    slopes = []
    for begin, end in zip(instants[:-1], instants[1:]):
        ramp = (time >= begin + 0.25 * (end - begin)) & (time <= end - 0.25 * (end - begin))
        if np.count_nonzero(ramp) < 3:
            raise MeasureError("a ramp holds fewer than three points")
        slopes.append(abs(np.polyfit(time[ramp], capacitor[ramp], 1)[0]))
    return {"period": float(period), "vflip": coremeas.flip_voltage(time, capacitor, events),
            "slope": float(np.mean(slopes)), "level": float(np.mean((xa + xb) / 2))}


# Core period law

def fit_core(sinks, windows):
    """Core parameters from windows at five or more sink currents (the sink on each timing node),
    the first at the nominal current. The slope gives the capacitance and the core's own source
    current. In u = I/I_nominal the flip voltage follows VFLIP + VFLIP_LIN*(u - 1) + VFLIP_LOG*ln(u),
    and the rest of the period is the switching delay, a charge over the current,
    td = (Q_SW + Q_SW_LOG*ln(u) + Q_SW_LOG2*ln(u)^2)/I."""
    sinks = np.asarray(sinks, dtype=float)
    if len(sinks) < 5 or len(windows) != len(sinks):
        raise MeasureError("the core fit needs five or more sink levels, each with its window")
    slopes = np.array([window["slope"] for window in windows])
    slope_per_amp, intercept = np.polyfit(sinks, slopes, 1)
    if slope_per_amp <= 0 or intercept <= 0:
        raise MeasureError("the capacitor slope does not rise with the sink current from a positive value")
    capacitance = 1 / slope_per_amp
    unit = intercept * capacitance
    currents = unit + sinks
    nominal = currents[0]
    logs = np.log(currents / nominal)
    vflip = np.array([window["vflip"] for window in windows])
    shape = np.vstack([np.ones_like(logs), currents / nominal - 1, logs]).T
    flip_coefficients = np.linalg.lstsq(shape, vflip, rcond=None)[0]
    fitted_flip = shape @ flip_coefficients
    period = np.array([window["period"] for window in windows])
    charge = (period - 4 * fitted_flip * capacitance / currents) / 2 * currents
    charge_coefficients = np.linalg.lstsq(np.vstack([np.ones_like(logs), logs, logs * logs]).T, charge, rcond=None)[0]
    level_slope, level = np.polyfit(currents - nominal, [window["level"] for window in windows], 1)
    return {"c_core": capacitance, "i_unit": unit, "i_nominal": nominal,
            "vflip": flip_coefficients[0], "vflip_lin": flip_coefficients[1], "vflip_log": flip_coefficients[2],
            "q_sw": charge_coefficients[0], "q_sw_log": charge_coefficients[1], "q_sw_log2": charge_coefficients[2],
            "level": level, "level_slope": level_slope}


def flip_voltage(core, ratio):
    return core["vflip"] + core["vflip_lin"] * (ratio - 1) + core["vflip_log"] * np.log(ratio)


def switching_delay(core, current, scale=1.0):
    """The switching delay at a current, where the reference's current is scale times the fit point's."""
    log = np.log(current / (core["i_nominal"] * scale))
    return (core["q_sw"] + core["q_sw_log"] * log + core["q_sw_log2"] * log * log) / current


def exact_quadratic(offsets, values):
    """(c1, c2) of value = 1 + c1*d + c2*d^2 through the points (d, value), with value 1 at d = 0
    among them. Two offsets besides zero give an exact fit, one gives a line."""
    points = [(offset, value) for offset, value in zip(offsets, values) if offset != 0]
    if not points:
        raise MeasureError("a correction needs a point away from the fit point")
    rows = np.array([[offset, offset * offset] for offset, _ in points])
    targets = np.array([value - 1 for _, value in points])
    if len(points) == 1:
        return float(targets[0] / rows[0, 0]), 0.0
    solution = np.linalg.lstsq(rows, targets, rcond=None)[0]
    return float(solution[0]), float(solution[1])


# Agreement

def largest_error_pct(model, transistors):
    """Largest frequency error of the model against the transistors in percent, signed, and its index.
    Both are lists over the same sweep points. A transistor point of None had no clock, and its error
    counts as 100%, since the model gives a clock there."""
    if len(model) == 0 or len(model) != len(transistors):
        raise MeasureError(f"the model gave {len(model)} frequencies for {len(transistors)} transistor points")
    model = np.asarray(model, dtype=float)
    stopped = np.array([value is None for value in transistors])
    transistors = np.array([1.0 if value is None else value for value in transistors], dtype=float)
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))) or np.any(transistors <= 0) or np.any(model <= 0):
        raise MeasureError("a frequency is missing, not finite or not positive")
    errors = np.where(stopped, 100.0, 100 * (model / transistors - 1))
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst]), worst


def within(value, low, high, what):
    if not (low <= value <= high) or math.isnan(value):
        raise MeasureError(f"{what} = {value:.4g} is outside {low:.4g} to {high:.4g}")
    return value
