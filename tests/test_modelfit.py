import numpy as np
import pytest

import model
import modelfit
from measure import MeasureError
from test_coremeas import core_waves

WEIGHTS = {"x": 0.035, "y": 0.072, "a": 0.15, "b": 0.33, "c": 0.045}
PAIR = {"half": 85e-6, "r_deg": 700.0, "n_ut": 0.036, "i_spec": 60e-6, "offset": 0.012, "tail_slope": 0.07}


# trim DAC

def test_dac_gain_follows_the_bit_order():
    assert modelfit.dac_gain(0, WEIGHTS) == 1.0
    assert modelfit.dac_gain(1, WEIGHTS) == pytest.approx(1 / (1 - 0.035))
    assert modelfit.dac_gain(2, WEIGHTS) == pytest.approx(1.072)
    assert modelfit.dac_gain(4, WEIGHTS) == pytest.approx(1.15)
    assert modelfit.dac_gain(8, WEIGHTS) == pytest.approx(1.33)
    assert modelfit.dac_gain(12, WEIGHTS) == pytest.approx(1 + 0.15 + 0.33 + 0.045)


def test_fit_dac_recovers_the_weights():
    currents = {code: 30e-6 * modelfit.dac_gain(code, WEIGHTS) for code in range(16)}
    weights, error = modelfit.fit_dac(currents)
    for name, value in WEIGHTS.items():
        assert weights[name] == pytest.approx(value, abs=1e-6)
    assert error < 1e-6


def test_fit_dac_tells_reversed_bits_apart():
    reversed_currents = {code: 30e-6 * modelfit.dac_gain(int(f"{code:04b}"[::-1], 2), WEIGHTS) for code in range(16)}
    weights, _ = modelfit.fit_dac(reversed_currents)
    assert weights["b"] != pytest.approx(WEIGHTS["b"], abs=0.01)


@pytest.mark.parametrize("currents", [{code: 1e-6 for code in range(15)},
                                      {code: (1e-6 if code != 3 else -1e-6) for code in range(16)}])
def test_fit_dac_refuses_a_short_or_garbled_table(currents):
    with pytest.raises(MeasureError):
        modelfit.fit_dac(currents)


# tuning pair

def test_pair_current_is_balanced_at_the_offset_and_limited_by_the_tail():
    at_offset = modelfit.pair_current(PAIR["offset"], **PAIR)[0]
    tail = PAIR["half"] * (1 + PAIR["tail_slope"] * PAIR["offset"])
    assert at_offset == pytest.approx(tail, rel=1e-6)
    low, high = modelfit.pair_current([-0.9, 0.9], **PAIR)
    assert low < 1e-3 * PAIR["half"]
    assert high == pytest.approx(2 * PAIR["half"] * (1 + 0.9 * PAIR["tail_slope"]), rel=1e-3)


def test_fit_pair_recovers_the_pair():
    vd = np.arange(-0.9, 0.9001, 0.025)
    fitted, error = modelfit.fit_pair(vd, modelfit.pair_current(vd, **PAIR))
    assert error < 1e-9
    for name in ("half", "r_deg", "offset", "tail_slope"):
        assert fitted[name] == pytest.approx(PAIR[name], rel=1e-3, abs=1e-5)


def test_fit_pair_refuses_a_falling_or_short_sweep():
    vd = np.arange(-0.9, 0.9001, 0.025)
    with pytest.raises(MeasureError):
        modelfit.fit_pair(vd, modelfit.pair_current(-vd, **PAIR))
    with pytest.raises(MeasureError):
        modelfit.fit_pair(vd[:5], modelfit.pair_current(vd[:5], **PAIR))


def test_fit_offsets_reads_each_level_in_either_order():
    vd = np.arange(-0.9, 0.9001, 0.025)
    sweeps = {0.8: modelfit.pair_current(vd, **(PAIR | {"offset": 0.020})),
              1.2: modelfit.pair_current(vd, **(PAIR | {"offset": 0.004}))}
    for order in (1, -1):
        offsets = modelfit.fit_offsets(vd, dict(list(sweeps.items())[::order]), PAIR)
        assert offsets[0.8] == pytest.approx(0.020, abs=1e-6)
        assert offsets[1.2] == pytest.approx(0.004, abs=1e-6)


def test_fit_offsets_refuses_a_sweep_with_no_current():
    vd = np.arange(-0.9, 0.9001, 0.025)
    with pytest.raises(MeasureError):
        modelfit.fit_offsets(vd, {1.0: np.zeros_like(vd)}, PAIR)


# core waveforms

def core_columns(period, flip):
    """time, xa, xb, outp and outn of the synthetic core that the core measurements are tested on."""
    time, columns = core_waves(period=period, flip=flip)
    return time, columns["v(xvco.xa)"], columns["v(xvco.xb)"], columns["v(xvco.outp)"], columns["v(xvco.outn)"]


def test_core_window_reads_period_flip_slope_and_level():
    period, flip = 10e-9, 0.2
    window = modelfit.core_window(*core_columns(period, flip), 50e-9, 150e-9)
    assert window["period"] == pytest.approx(period, rel=1e-3)
    assert window["vflip"] == pytest.approx(flip, rel=1e-3)
    assert window["slope"] == pytest.approx(4 * flip / period, rel=1e-3)
    assert window["level"] == pytest.approx(1.0, abs=1e-3)


def test_core_window_reads_a_longer_period_with_a_smaller_flip():
    window = modelfit.core_window(*core_columns(20e-9, 0.1), 50e-9, 150e-9)
    assert window["period"] == pytest.approx(20e-9, rel=1e-3)
    assert window["vflip"] == pytest.approx(0.1, rel=1e-3)


def test_core_window_refuses_a_window_with_no_flips():
    time, xa, xb, outp, outn = core_columns(10e-9, 0.2)
    with pytest.raises(MeasureError):
        modelfit.core_window(time, xa, xb, np.full_like(outp, 1.8), np.full_like(outn, 1.45), 50e-9, 150e-9)


def law_window(capacitance, unit, sink, nominal, shape, charge):
    current = unit + sink
    ratio = current / nominal
    vflip = shape[0] + shape[1] * (ratio - 1) + shape[2] * np.log(ratio)
    delay = (charge[0] + charge[1] * np.log(ratio) + charge[2] * np.log(ratio) ** 2) / current
    period = 4 * vflip * capacitance / current + 2 * delay
    return {"period": period, "vflip": vflip, "slope": current / capacitance, "level": 1.0 - 500 * (current - nominal)}


def test_fit_core_recovers_the_period_law():
    capacitance, unit, shape, charge = 1.3e-12, 34e-6, (0.22, 0.03, 0.08), (25e-15, -4e-15, 6e-15)
    sinks = [80e-6, 0.0, 17e-6, 40e-6, 120e-6, 170e-6]
    windows = [law_window(capacitance, unit, sink, unit + sinks[0], shape, charge) for sink in sinks]
    core = modelfit.fit_core(sinks, windows)
    assert core["c_core"] == pytest.approx(capacitance, rel=1e-6)
    assert core["i_unit"] == pytest.approx(unit, rel=1e-6)
    assert (core["vflip"], core["vflip_lin"], core["vflip_log"]) == pytest.approx(shape, rel=1e-6)
    assert (core["q_sw"], core["q_sw_log"], core["q_sw_log2"]) == pytest.approx(charge, rel=1e-6)
    assert core["level_slope"] == pytest.approx(-500, rel=1e-6)


def test_fit_core_refuses_a_slope_that_falls_with_current():
    sinks = [80e-6, 0.0, 40e-6, 120e-6, 170e-6]
    windows = [law_window(1.3e-12, 34e-6, sink, 114e-6, (0.22, 0.0, 0.0), (0.0, 0.0, 0.0)) for sink in sinks]
    for window, sink in zip(windows, sinks):
        window["slope"] = 1e8 - sink * 1e11
    with pytest.raises(MeasureError):
        modelfit.fit_core(sinks, windows)


# corrections and agreement

def test_exact_quadratic_goes_through_both_points():
    assert modelfit.exact_quadratic([-67, 98], [0.9, 1.2]) == pytest.approx(
        np.linalg.solve([[-67, 67 ** 2], [98, 98 ** 2]], [-0.1, 0.2]))
    assert modelfit.exact_quadratic([0.18], [1.036]) == pytest.approx((0.2, 0.0))
    with pytest.raises(MeasureError):
        modelfit.exact_quadratic([0.0], [1.0])


def test_relative_quadratic_reads_value_and_coefficients():
    x = np.arange(-40, 126, 15.0)
    value, first, second = modelfit.relative_quadratic(x, 5e3 * (1 + 0.5e-3 * (x - 27) + 1.2e-6 * (x - 27) ** 2), 27)
    assert (value, first, second) == pytest.approx((5e3, 0.5e-3, 1.2e-6), rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_picks_the_worst_point_in_either_order(order):
    model_hz = [100e6, 97e6, 101e6][::order]
    transistor_hz = [100e6, 100e6, 100e6]
    error, worst = modelfit.largest_error_pct(model_hz, transistor_hz)
    assert error == pytest.approx(-3.0)
    assert model_hz[worst] == 97e6


def test_largest_error_is_signed_model_over_transistors():
    assert modelfit.largest_error_pct([102e6], [100e6])[0] == pytest.approx(2.0)
    assert modelfit.largest_error_pct([100e6], [102e6])[0] == pytest.approx(100 * (100 / 102 - 1))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_counts_a_stopped_clock_as_100_percent(order):
    model_hz = [50e6, 60e6][::order]
    transistor_hz = [None, 62e6][::order]
    error, worst = modelfit.largest_error_pct(model_hz, transistor_hz)
    assert error == 100.0
    assert transistor_hz[worst] is None


@pytest.mark.parametrize("model_hz, transistor_hz", [([], []), ([1e8], [1e8, 1e8]), ([float("nan")], [1e8]), ([1e8], [0.0]),
                                                     ([-1e8], [1e8])])
def test_largest_error_refuses_missing_or_garbled_frequencies(model_hz, transistor_hz):
    with pytest.raises(MeasureError):
        modelfit.largest_error_pct(model_hz, transistor_hz)


# decks

def test_deck_with_puts_parameters_before_the_control_section(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vbt=0.7\n.control\nop\n.endc\n.end\n")
    text = model.deck_with(deck, {"vbt": 0.698})
    assert text.index(".param vbt=0.698") > text.index(".param vbt=0.7")
    assert text.index(".param vbt=0.698") < text.index(".control")


def test_deck_with_refuses_a_deck_with_no_end(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\n")
    with pytest.raises(MeasureError):
        model.deck_with(deck, {"x": 1.0})


def test_other_conditions_leave_out_the_corner():
    conditions = model.other_conditions(-40.0, 1.62)
    assert conditions == {"a": (27.0, 1.62, 8), "b": (125.0, 1.62, 8), "c": (-40.0, 1.8, 8), "d": (-40.0, 1.98, 8),
                          "e": (-40.0, 1.62, 0), "f": (-40.0, 1.62, 15)}
    with pytest.raises(MeasureError):
        model.other_conditions(60.0, 1.8)
