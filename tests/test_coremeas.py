import math

import numpy as np
import pytest

import coremeas

STEP = 5e-12


def write(path, columns, first="time"):
    """columns holds the sweep variable first, as wrdata writes it with wr_singlescale."""
    names = [first, *list(columns)[1:]]
    table = np.column_stack(list(columns.values()))
    rows = [" ".join(f"{name:<18}" for name in names)]
    rows += [" ".join(f"{value: .10e}" for value in row) for row in table]
    path.write_text("\n".join(rows) + "\n")


def core_waves(period=10e-9, flip=0.2, reference=0.2, swing=0.35, off_drop=0.002, settle=100e-12, vdd=1.8,
               stop=200e-9):
    """A core at its steady state: the capacitor ramps between -flip and +flip, the drains switch at
    each flip, and the clamp gate of side a reaches its level an exact time after its drain falls."""
    time = np.arange(0, stop, STEP)
    half = period / 2
    phase = np.mod(time, period)
    a_on = phase < half
    within = np.where(a_on, phase, phase - half)
    ramp = flip - 2 * flip * within / half
    vx = np.where(a_on, -ramp, ramp)
    edge = 20e-12
    fall = np.clip(within / edge, 0, 1)
    on_level = vdd - swing
    off_level = vdd - off_drop
    outp = np.where(a_on, off_level - (off_level - on_level) * fall, on_level + (off_level - on_level) * fall)
    outn = 2 * vdd - swing - off_drop - outp
    gate_on, gate_off = 0.4, 0.7
    # the gate lags the drain crossing (at edge/2) by settle, then sits within 1 mV
    gate = np.where(a_on, np.where(within < edge / 2 + settle, gate_off, gate_on + 0.001), gate_off)
    xa = 1.0 + vx / 2
    xb = 1.0 - vx / 2
    return time, {
        "v(xvco.xa)": xa, "v(xvco.xb)": xb, "v(xvco.outp)": outp, "v(xvco.outn)": outn,
        "v(xvco.xcore.ga)": gate, "v(xvco.xref.s1)": np.full_like(time, 1.1),
        "v(xvco.xref.s2)": np.full_like(time, 1.1 - reference), "v(vdd)": np.full_like(time, vdd),
    }


def test_flip_levels_and_settling_of_a_known_core(tmp_path):
    time, columns = core_waves(flip=0.2, reference=0.19, swing=0.35, off_drop=0.002, settle=150e-12)
    write(tmp_path / "core_flip.txt", {"time": time, **columns})
    figures = coremeas.measure_flip(tmp_path)
    assert figures["flip_v"] == pytest.approx(0.2, rel=0.01)
    assert figures["ref_vflip_v"] == pytest.approx(0.19, rel=1e-6)
    assert figures["flip_error_pct"] == pytest.approx(100 * (0.2 - 0.19) / 0.19, abs=0.6)
    assert figures["swing_v"] == pytest.approx(0.35, abs=0.002)
    assert figures["off_drop_mv"] == pytest.approx(2.0, abs=0.5)
    assert figures["gate_settle_ps"] == pytest.approx(150, abs=10)


def test_flip_error_has_the_sign_of_the_difference(tmp_path):
    time, columns = core_waves(flip=0.18, reference=0.2)
    write(tmp_path / "core_flip.txt", {"time": time, **columns})
    assert coremeas.measure_flip(tmp_path)["flip_error_pct"] == pytest.approx(-10, abs=0.6)


def test_settling_is_the_longest_edge(tmp_path):
    time, columns = core_waves(settle=100e-12)
    slow = core_waves(settle=400e-12)[1]["v(xvco.xcore.ga)"]
    gate = columns["v(xvco.xcore.ga)"].copy()
    late = time > 100e-9
    gate[late] = slow[late]
    columns["v(xvco.xcore.ga)"] = gate
    write(tmp_path / "core_flip.txt", {"time": time, **columns})
    assert coremeas.measure_flip(tmp_path)["gate_settle_ps"] == pytest.approx(400, abs=10)


def test_a_core_that_does_not_switch_fails(tmp_path):
    time, columns = core_waves()
    columns["v(xvco.outp)"] = np.full_like(time, 1.5)
    columns["v(xvco.outn)"] = np.full_like(time, 1.8)
    write(tmp_path / "core_flip.txt", {"time": time, **columns})
    with pytest.raises(coremeas.MeasureError):
        coremeas.measure_flip(tmp_path)


def start_waves(path, enable_final=0.2, late=0.0, ramp_final=0.2):
    time = np.arange(0, 3e-6 + 0.5e-9, 1e-9)
    value = np.where(time < 50e-9, 0.0, enable_final * (1 - np.exp(-(time - 50e-9) / 30e-9)))
    value = np.where((time > 1.5e-6) & (time < 1.52e-6), 0.0, value)
    after = time >= 1.52e-6
    value[after] = enable_final * (1 - np.exp(-(time[after] - 1.52e-6) / 30e-9))
    value = value + np.where((time > 300e-9) & (time < 400e-9), late, 0.0)
    write(path / "ref_start_enable.txt", {"time": time, "imaster": value, "v(vdd)": np.full_like(time, 1.8)})
    ramp_time = np.arange(0, 12e-6 + 1e-9, 2e-9)
    ramp = np.where(ramp_time < 10e-6, ramp_final * ramp_time / 10e-6, ramp_final)
    write(path / "ref_start_ramp.txt", {"time": ramp_time, "imaster": ramp, "v(vdd)": 1.8 * np.minimum(ramp_time / 10e-6, 1)})


def test_reference_that_settles_starts(tmp_path):
    start_waves(tmp_path)
    figures = coremeas.measure_ref_start(tmp_path)
    assert figures["starts"] == 1
    assert figures["enable_error_pct"] < 0.1


@pytest.mark.parametrize("late, ramp_final, starts", [(0.01, 0.2, 0), (0.0, 0.1, 0), (0.0, 0.2, 1)])
def test_reference_late_or_stuck_does_not_start(tmp_path, late, ramp_final, starts):
    start_waves(tmp_path, late=late, ramp_final=ramp_final)
    assert coremeas.measure_ref_start(tmp_path)["starts"] == starts


def test_reference_that_never_starts_does_not_start(tmp_path):
    start_waves(tmp_path, enable_final=0.0)
    figures = coremeas.measure_ref_start(tmp_path)
    assert figures["starts"] == 0
    assert figures["enable_error_pct"] == 100.0


def test_reference_start_with_a_short_enable_run_fails(tmp_path):
    start_waves(tmp_path)
    lines = (tmp_path / "ref_start_enable.txt").read_text().splitlines()
    (tmp_path / "ref_start_enable.txt").write_text("\n".join(lines[:400]) + "\n")
    with pytest.raises(coremeas.MeasureError):
        coremeas.measure_ref_start(tmp_path)


@pytest.mark.parametrize("cold, hot, worst", [(0.96, 1.05, 5.0), (0.95, 1.1, 10.0), (0.8, 1.05, -20.0)])
def test_reference_drift_is_the_largest_signed_deviation(tmp_path, cold, hot, worst):
    temperature = np.arange(-40, 126, 1.0)
    shape = np.interp(temperature, [-40, 27, 125], [cold, 1.0, hot])
    vflip = 0.2 * shape
    write(tmp_path / "ref_temp.txt", {"temp": temperature, "vflip": vflip, "vr": vflip, "vsw": 0.35 * np.ones_like(temperature)},
          first="temp-sweep")
    figures = coremeas.measure_ref_temp(tmp_path)
    assert figures["vflip_27_v"] == pytest.approx(0.2, rel=1e-3)
    assert figures["vflip_drift_pct"] == pytest.approx(worst, abs=0.01)
    assert figures["loop_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_short_temperature_sweep_fails(tmp_path):
    temperature = np.arange(0, 126, 5.0)
    ones = np.ones_like(temperature)
    write(tmp_path / "ref_temp.txt", {"temp": temperature, "vflip": ones, "vr": ones, "vsw": ones}, first="temp-sweep")
    with pytest.raises(coremeas.MeasureError):
        coremeas.measure_ref_temp(tmp_path)


@pytest.mark.parametrize("content", ["", "frequency v(a)\n", "frequency tv_re tv_im\n1e3 0.7\n", "frequency tv_re tv_im\n1e3 0.7 x\n"])
def test_garbled_files_fail_with_no_figure(tmp_path, capsys, content):
    loop_files(tmp_path, 1.0, 0.1)
    (tmp_path / "ref_loop_v_8.txt").write_text(content)
    assert coremeas.main(["loop", "--folder", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert coremeas.main(["flip", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_white_noise_jitter_matches_the_random_walk():
    frequency = np.logspace(3, 12, 4000)
    density = np.full_like(frequency, 4e-12)
    current = 140e-6
    expected = math.sqrt(4e-12 ** 2 * 5e-9 / 2) / current
    assert coremeas.half_period_jitter(frequency, density, current) == pytest.approx(expected, rel=0.01)
    assert coremeas.half_period_jitter(frequency, 2 * density, current) == pytest.approx(2 * expected, rel=0.01)
    assert coremeas.half_period_jitter(frequency, density, 2 * current) == pytest.approx(expected / 2, rel=0.01)


def test_jitter_from_files(tmp_path):
    frequency = np.logspace(3, 11, 161)
    write(tmp_path / "jitter_noise.txt", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 4e-12)}, first="frequency")
    write(tmp_path / "jitter_op.txt", {"vdd": np.array([1.8]), "itiming": np.array([-140e-6]), "ib": np.array([7e-6])}, first="vdd")
    expected = math.sqrt(2) * math.sqrt(4e-12 ** 2 * 5e-9 / 2) / 140e-6 * 1e12
    figures = coremeas.measure_jitter(tmp_path)
    assert figures["period_ps"] == pytest.approx(expected, rel=0.02)
    assert figures["timing_current_ua"] == pytest.approx(140, rel=1e-6)


def test_jitter_sweep_too_short_fails(tmp_path):
    frequency = np.logspace(3, 8, 101)
    write(tmp_path / "jitter_noise.txt", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 4e-12)}, first="frequency")
    write(tmp_path / "jitter_op.txt", {"vdd": np.array([1.8]), "itiming": np.array([140e-6])}, first="vdd")
    with pytest.raises(coremeas.MeasureError):
        coremeas.measure_jitter(tmp_path)


def test_table_with_a_nan_fails(tmp_path):
    temperature = np.linspace(-40, 125, 34)
    vflip = np.full_like(temperature, 0.2)
    vflip[10] = np.nan
    write(tmp_path / "ref_temp.txt", {"temp-sweep": temperature, "vflip": vflip, "vr": vflip, "vsw": vflip + 0.17},
          first="temp-sweep")
    with pytest.raises(coremeas.MeasureError, match="finite"):
        coremeas.measure_ref_temp(tmp_path)


def two_pole_gain(frequency, dc, first, second):
    s = 2j * math.pi * np.asarray(frequency)
    return dc / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def expected_margin(dc, first, second):
    frequency = np.logspace(3, 10, 200001)
    gain = two_pole_gain(frequency, dc, first, second)
    k = np.argmax(np.abs(gain) < 1)
    return 180 + math.degrees(np.angle(gain[k])), frequency[k]


@pytest.mark.parametrize("second", [3e6, 10e6, 100e6])
def test_loop_margin_of_a_known_two_pole_loop(second):
    frequency = np.logspace(3, 10, 281)
    margin, crossover = coremeas.loop_margin(frequency, two_pole_gain(frequency, 1000, 1e4, second))
    want_margin, want_crossover = expected_margin(1000, 1e4, second)
    assert margin == pytest.approx(want_margin, abs=1.0)
    assert crossover == pytest.approx(want_crossover, rel=0.03)


def test_loop_margin_rejects_positive_feedback_and_a_gain_that_never_crosses():
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(coremeas.MeasureError):
        coremeas.loop_margin(frequency, -two_pole_gain(frequency, 1000, 1e4, 1e7))
    with pytest.raises(coremeas.MeasureError):
        coremeas.loop_margin(frequency, two_pole_gain(frequency, 0.5, 1e4, 1e7))
    with pytest.raises(coremeas.MeasureError):
        coremeas.loop_margin(frequency[:5], two_pole_gain(frequency[:5], 1000, 1e4, 1e7))


def swing_files(path, second=1e7, final=0.2, late=0.0):
    for code in coremeas.LOOP_CODES:
        loop_files(path, 1e3, 1e6, second=second, prefix="swing_loop", code=code)
    time = np.arange(0, 1.5e-6 + 0.5e-9, 1e-9)
    vflip = np.where(time < 50e-9, 0.0, final * (1 - np.exp(-(time - 50e-9) / 100e-9)))
    vflip = vflip + np.where((time > 1.0e-6) & (time < 1.1e-6), late, 0.0)
    write(path / "swing_start.txt", {"time": time, "vflip": vflip})


def test_swing_loop_figures(tmp_path):
    swing_files(tmp_path)
    figures = coremeas.measure_swing_loop(tmp_path)
    assert figures["phase_margin_deg"] == pytest.approx(expected_margin(1000 / 1.001, 1e4, 1e7)[0], abs=1.0)
    assert figures["starts"] == 1
    assert figures["vflip_v"] == pytest.approx(0.2, rel=1e-3)


def test_swing_loop_late_start_does_not_start(tmp_path):
    swing_files(tmp_path, late=0.01)
    assert coremeas.measure_swing_loop(tmp_path)["starts"] == 0


def test_swing_loop_missing_current_run_fails(tmp_path, capsys):
    swing_files(tmp_path)
    (tmp_path / "swing_loop_i_8.txt").unlink()
    assert coremeas.main(["swing_loop", "--folder", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def track_file(path, flip, reference):
    time, columns = core_waves(flip=flip, reference=reference)
    keep = {name: columns[name] for name in ["v(xvco.xa)", "v(xvco.xb)", "v(xvco.outp)", "v(xvco.outn)",
                                             "v(xvco.xref.s1)", "v(xvco.xref.s2)"]}
    write(path, {"time": time, **keep})


@pytest.mark.parametrize("up, down, worst", [(0.211, 0.19, 5.5), (0.189, 0.21, -5.5)])
def test_tracking_takes_the_worst_case_with_its_sign(tmp_path, up, down, worst):
    track_file(tmp_path / "track_tune_up.txt", up, 0.2)
    track_file(tmp_path / "track_tune_down.txt", down, 0.2)
    track_file(tmp_path / "track_code_0.txt", 0.201, 0.2)
    track_file(tmp_path / "track_code_15.txt", 0.2, 0.2)
    figures = coremeas.measure_track(tmp_path)
    assert figures["tune_up_error_pct"] == pytest.approx(100 * (up - 0.2) / 0.2, abs=0.3)
    assert figures["worst_error_pct"] == pytest.approx(worst, abs=0.3)


def test_tracking_with_a_case_missing_fails(tmp_path, capsys):
    track_file(tmp_path / "track_tune_up.txt", 0.2, 0.2)
    assert coremeas.main(["track", "--folder", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def loop_files(path, driver, load, second=1e7, frequency=None, prefix="ref_loop", code=None):
    """The two injection runs at a break between a driver of impedance driver and a load of
    impedance load (ohms, real), around a forward gain K: Tv = K + driver/load, and
    Ti = (1 + K)*load/driver, while the loop gain is K*load/(driver + load). Without a code,
    every code gets the same runs."""
    frequency = np.logspace(3, 10, 281) if frequency is None else frequency
    forward = two_pole_gain(frequency, 1000, 1e4, second)
    ratio = driver / load
    tv = forward + ratio
    ti = (1 + forward) / ratio
    through = ti / (1 + ti)
    for each in coremeas.LOOP_CODES if code is None else [code]:
        write(path / f"{prefix}_v_{each}.txt", {"frequency": frequency, "tv_re": tv.real, "tv_im": tv.imag},
              first="frequency")
        write(path / f"{prefix}_i_{each}.txt", {"frequency": frequency, "ti_re": through.real,
                                                "ti_im": through.imag}, first="frequency")
    return forward / (1 + ratio)


@pytest.mark.parametrize("driver, load", [(1e3, 1e6), (2e5, 1e4), (5e4, 5e4)])
def test_loop_recovers_the_loaded_gain_from_both_injections(tmp_path, driver, load):
    frequency = np.logspace(3, 10, 281)
    loaded = loop_files(tmp_path, driver, load, frequency=frequency)
    figures = coremeas.measure_loop(tmp_path)
    want_margin, want_crossover = coremeas.loop_margin(frequency, loaded)
    assert figures["phase_margin_deg"] == pytest.approx(want_margin, abs=0.1)
    assert figures["crossover_code8_mhz"] == pytest.approx(want_crossover / 1e6, rel=1e-3)


def test_loop_is_not_read_from_the_voltage_ratio_alone(tmp_path):
    # with the driver at 0.3 of the load the voltage ratio alone puts the crossover 60% higher
    frequency = np.logspace(3, 10, 281)
    loaded = loop_files(tmp_path, 3e4, 1e5, frequency=frequency)
    want = coremeas.loop_margin(frequency, loaded)[1] / 1e6
    voltage_only = coremeas.loop_margin(frequency, two_pole_gain(frequency, 1000, 1e4, 1e7) + 0.3)[1] / 1e6
    assert coremeas.measure_loop(tmp_path)["crossover_code0_mhz"] == pytest.approx(want, rel=1e-3)
    assert abs(voltage_only / want - 1) > 0.1


@pytest.mark.parametrize("low_code, prefix", [(0, "ref_loop"), (15, "ref_loop"), (0, "swing_loop"), (15, "swing_loop")])
def test_loop_margin_is_the_worst_code(tmp_path, low_code, prefix):
    # one code with its second pole at 3 MHz (about 20 deg), the others at 100 MHz (about 90 deg)
    for code in coremeas.LOOP_CODES:
        loop_files(tmp_path, 1e3, 1e6, second=3e6 if code == low_code else 1e8, prefix=prefix, code=code)
    figures = coremeas.loop_figures(tmp_path, prefix)
    low = figures[f"margin_code{low_code}_deg"]
    assert low == pytest.approx(expected_margin(1000 / 1.001, 1e4, 3e6)[0], abs=1.0)
    assert figures["phase_margin_deg"] == low
    assert all(figures[f"margin_code{code}_deg"] > low + 50 for code in coremeas.LOOP_CODES if code != low_code)


def test_loop_runs_on_different_frequencies_fail(tmp_path):
    loop_files(tmp_path, 1e3, 1e6)
    frequency = np.logspace(3, 9, 281)
    other = two_pole_gain(frequency, 1000, 1e4, 1e7)
    write(tmp_path / "ref_loop_i_8.txt", {"frequency": frequency, "ti_re": other.real, "ti_im": other.imag},
          first="frequency")
    with pytest.raises(coremeas.MeasureError):
        coremeas.measure_loop(tmp_path)


@pytest.mark.parametrize("missing", ["ref_loop_i_8.txt", "ref_loop_v_15.txt", "ref_loop_v_0.txt"])
def test_loop_missing_run_fails(tmp_path, capsys, missing):
    loop_files(tmp_path, 1e3, 1e6)
    (tmp_path / missing).unlink()
    assert coremeas.main(["loop", "--folder", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
