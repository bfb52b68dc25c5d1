import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
import waves

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases" / "measure"


def run(bench, folder):
    """Exit code, figures and error text of the measurement script on a run folder."""
    done = subprocess.run([sys.executable, str(SCRIPT), bench, "--dir", str(folder)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def vco_run(folder, **options):
    waves.clocks(folder / "vco.txt", 500e-9, 800e-9, **options)
    waves.windows(folder, [("run", "vco.txt", "540n", "800n")])
    return run("vco", folder)


def frequency_runs(folder, frequencies, prefix, supply=1.8):
    entries = []
    for name, frequency in frequencies.items():
        volts = supply[name] if isinstance(supply, dict) else supply
        waves.clocks(folder / f"{name}.txt", 0, 200e-9, period=1 / frequency, vdd=volts)
        entries.append((f"{prefix}_{name}", f"{name}.txt", "20n", "200n"))
    waves.windows(folder, entries)


# Known answers

def test_frequency_duty_and_current_of_a_known_clock(tmp_path):
    def current(time):
        return -(1.2e-3 + 0.3e-3 * np.sin(2 * np.pi * time / 10e-9))

    code, figures, _ = vco_run(tmp_path, duty_p=0.40, duty_n=0.60, current=current)
    assert code == 0
    assert figures["f_mhz"] == pytest.approx(100.0, rel=1e-6)
    assert figures["duty_p_pct"] == pytest.approx(40.0, abs=0.01)
    assert figures["duty_n_pct"] == pytest.approx(60.0, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(1.2, rel=1e-3)
    assert figures["function"] == 1


def test_frequency_of_a_slower_clock(tmp_path):
    code, figures, _ = vco_run(tmp_path, period=12.5e-9, current=lambda time: np.full_like(time, -2e-3))
    assert code == 0
    assert figures["f_mhz"] == pytest.approx(80.0, rel=1e-6)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("duty_p, duty_n, worst", [(0.46, 0.51, 46.0), (0.51, 0.46, 46.0), (0.49, 0.54, 54.0)])
def test_duty_is_the_clock_farthest_from_half(tmp_path, duty_p, duty_n, worst):
    code, figures, _ = vco_run(tmp_path, duty_p=duty_p, duty_n=duty_n, current=lambda time: np.full_like(time, -1e-3))
    assert code == 0
    assert figures["duty_pct"] == pytest.approx(worst, abs=0.01)


def test_clocks_in_phase_are_not_complementary(tmp_path):
    time = waves.timeline(500e-9, 800e-9)
    code, figures, _ = vco_run(tmp_path, clk_n=waves.clock(time, 10e-9, 0.5, 1.8), current=lambda time: np.full_like(time, -1e-3))
    assert figures["function"] == 0


def test_clock_short_of_the_rails_does_not_function(tmp_path):
    time = waves.timeline(500e-9, 800e-9)
    weak = waves.clock(time, 10e-9, 0.5, 1.8, delay=5e-9, low=0.3, high=1.5)
    code, figures, _ = vco_run(tmp_path, clk_n=weak, current=lambda time: np.full_like(time, -1e-3))
    assert figures["function"] == 0


def test_stopped_clock_gives_no_duty(tmp_path):
    time = waves.timeline(500e-9, 800e-9)
    code, figures, error = vco_run(tmp_path, clk_n=np.full_like(time, 1.8), current=lambda time: np.full_like(time, -1e-3))
    assert code != 0
    assert figures["function"] == 0
    assert "duty_n_pct" not in figures and "duty_pct" not in figures
    assert "clk_n" in error


def supply_runs(folder, low, high, supply=None):
    """Clocks at 1.62 and 1.98 V; low and high map a temperature suffix ("", "_m40", "_125") to a frequency."""
    frequencies, volts = {}, {}
    for suffix in ("", "_m40", "_125"):
        frequencies[f"162{suffix}"], volts[f"162{suffix}"] = low[suffix], 1.62
        frequencies[f"198{suffix}"], volts[f"198{suffix}"] = high[suffix], 1.98
    frequency_runs(folder, frequencies, "vdd", supply=supply if supply is not None else volts)


def test_supply_change_has_the_sign_of_the_rise(tmp_path):
    supply_runs(tmp_path, {"": 100e6, "_m40": 100e6, "_125": 100e6}, {"": 101e6, "_m40": 99e6, "_125": 102e6})
    code, figures, _ = run("supply", tmp_path)
    assert code == 0
    assert figures["change_pct"] == pytest.approx(1.0, abs=1e-4)
    assert figures["change_m40_pct"] == pytest.approx(-1.0, abs=1e-4)
    assert figures["change_125_pct"] == pytest.approx(2.0, abs=1e-4)


def test_supply_run_at_the_wrong_voltage_fails(tmp_path):
    supply_runs(tmp_path, {"": 100e6, "_m40": 100e6, "_125": 100e6}, {"": 101e6, "_m40": 101e6, "_125": 101e6},
                supply=1.8)
    code, figures, error = run("supply", tmp_path)
    assert code != 0 and not figures
    assert "1.62" in error


def test_supply_without_a_temperature_end_fails(tmp_path):
    frequency_runs(tmp_path, {"162": 100e6, "198": 101e6}, "vdd", supply={"162": 1.62, "198": 1.98})
    code, figures, error = run("supply", tmp_path)
    assert code != 0 and not figures
    assert "vdd_162_m40" in error


@pytest.mark.parametrize("frequencies, drift", [
    ({"m40": 96e6, "0": 99e6, "27": 100e6, "85": 101e6, "125": 102e6}, -4.0),
    ({"m40": 99e6, "0": 99.5e6, "27": 100e6, "85": 103e6, "125": 105e6}, 5.0),
])
def test_drift_is_the_largest_signed_deviation(tmp_path, frequencies, drift):
    frequency_runs(tmp_path, frequencies, "temp")
    code, figures, _ = run("drift", tmp_path)
    assert code == 0
    assert figures["drift_pct"] == pytest.approx(drift, abs=1e-3)
    assert figures["f_m40_mhz"] == pytest.approx(frequencies["m40"] / 1e6, rel=1e-6)


def test_drift_prints_the_frequency_at_every_temperature(tmp_path):
    frequencies = {"m40": 96e6, "0": 98e6, "27": 100e6, "85": 103e6, "125": 107e6}
    frequency_runs(tmp_path, frequencies, "temp")
    code, figures, _ = run("drift", tmp_path)
    assert code == 0
    for name, frequency in frequencies.items():
        assert figures[f"f_{name}_mhz"] == pytest.approx(frequency / 1e6, rel=1e-6)
    assert figures["drift_pct"] == pytest.approx(7.0, abs=1e-3)


def test_drift_without_a_temperature_fails(tmp_path):
    frequency_runs(tmp_path, {"m40": 96e6, "0": 99e6, "27": 100e6, "85": 101e6}, "temp")
    code, figures, error = run("drift", tmp_path)
    assert code != 0 and "drift_pct" not in figures
    assert "temp_125" in error


def staircase(folder, frequencies, stopped=(), weak=()):
    """A tune run folder with one window step_MILLIVOLTS for each entry of {millivolts: frequency}."""
    entries = []
    for millivolts, frequency in frequencies.items():
        time = waves.timeline(0, 200e-9)
        clk_p = np.full_like(time, 1.8) if millivolts in stopped else waves.clock(time, 1 / frequency, 0.5, 1.8)
        clk_n = waves.clock(time, 1 / frequency, 0.5, 1.8, delay=0.5 / frequency, low=0.5 if millivolts in weak else 0.0)
        waves.write(folder / f"step{millivolts}.txt", {"v(clk_p)": clk_p, "v(clk_n)": clk_n, "v(vdd)": np.full_like(time, 1.8)}, time)
        entries.append((f"step_{millivolts}", f"step{millivolts}.txt", "20n", "200n"))
    waves.windows(folder, entries)


CORE = [-300, -200, -100, 0, 100, 200, 300]
WHOLE = list(range(-900, 1000, 100))


@pytest.mark.parametrize("steps, monotonic", [
    ([70e6, 80e6, 90e6, 100e6, 110e6, 120e6, 130e6], 1),
    ([70e6, 80e6, 90e6, 100e6, 99e6, 120e6, 130e6], 0),
    ([70e6, 80e6, 90e6, 100e6, 100e6, 120e6, 130e6], 0),
])
def test_tuning_range_and_monotonic(tmp_path, steps, monotonic):
    staircase(tmp_path, dict(zip(CORE, steps)))
    code, figures, _ = run("tune", tmp_path)
    assert code == 0
    assert figures["up_pct"] == pytest.approx(30.0, abs=1e-3)
    assert figures["down_pct"] == pytest.approx(-30.0, abs=1e-3)
    assert figures["monotonic"] == monotonic
    assert figures["f_m300_mhz"] == pytest.approx(70.0, rel=1e-6)


def test_tuning_up_and_down_are_not_swapped(tmp_path):
    staircase(tmp_path, dict(zip(CORE, [80e6, 85e6, 90e6, 100e6, 110e6, 120e6, 140e6])))
    code, figures, _ = run("tune", tmp_path)
    assert code == 0
    assert figures["up_pct"] == pytest.approx(40.0, abs=1e-3)
    assert figures["down_pct"] == pytest.approx(-20.0, abs=1e-3)


def test_whole_range_rising_and_running(tmp_path):
    staircase(tmp_path, {millivolts: 100e6 + 40e3 * millivolts for millivolts in WHOLE})
    code, figures, _ = run("tune", tmp_path)
    assert code == 0
    assert figures["runs_full"] == 1 and figures["monotonic_full"] == 1
    assert figures["f_p900_mhz"] == pytest.approx(136.0, rel=1e-6)
    assert figures["f_m900_mhz"] == pytest.approx(64.0, rel=1e-6)


@pytest.mark.parametrize("fall_pct, where, monotonic", [
    (0.08, -800, 1), (0.12, -800, 0), (0.08, 900, 1), (0.12, 900, 0), (5.0, 600, 0),
])
def test_whole_range_allows_only_a_small_fall(tmp_path, fall_pct, where, monotonic):
    frequencies = {millivolts: 60e6 if millivolts <= -500 else 60e6 + 1e5 * (millivolts + 500) for millivolts in WHOLE}
    frequencies = {millivolts: min(value, 130e6) for millivolts, value in frequencies.items()}
    frequencies[where] = frequencies[where - 100] * (1 - fall_pct / 100)
    if where < 900:
        frequencies[where + 100] = max(frequencies[where + 100], frequencies[where - 100])
    staircase(tmp_path, frequencies)
    code, figures, _ = run("tune", tmp_path)
    assert code == 0
    assert figures["monotonic_full"] == monotonic
    assert figures["runs_full"] == 1


def test_flat_tolerance_is_a_fall_in_percent():
    assert measure.never_falls([100.0, 99.91, 99.91])
    assert not measure.never_falls([100.0, 99.89])
    assert not measure.never_falls([99.89, 100.0, 99.89])
    assert measure.never_falls([0.0, 50.0, 100.0])


@pytest.mark.parametrize("stopped, monotonic", [(-900, 1), (900, 0)])
def test_stopped_step_is_measured_as_not_running(tmp_path, stopped, monotonic):
    staircase(tmp_path, {millivolts: 100e6 + 40e3 * millivolts for millivolts in WHOLE}, stopped=[stopped])
    code, figures, error = run("tune", tmp_path)
    assert code == 0
    assert figures["runs_full"] == 0
    assert figures["monotonic_full"] == monotonic
    assert f"f_{measure.step_name(stopped)}_mhz" not in figures
    assert measure.step_name(stopped) in error


def test_stopped_step_inside_0_3_v_leaves_out_the_range(tmp_path):
    staircase(tmp_path, {millivolts: 100e6 + 40e3 * millivolts for millivolts in WHOLE}, stopped=[-200])
    code, figures, error = run("tune", tmp_path)
    assert "up_pct" not in figures and "down_pct" not in figures and "monotonic" not in figures
    assert figures["runs_full"] == 0 and figures["monotonic_full"] == 0
    assert "m200" in error


def test_short_swing_at_one_step_is_not_running(tmp_path):
    staircase(tmp_path, {millivolts: 100e6 + 40e3 * millivolts for millivolts in WHOLE}, weak=[700])
    code, figures, _ = run("tune", tmp_path)
    assert code == 0
    assert figures["runs_full"] == 0 and figures["monotonic_full"] == 1
    assert figures["f_p700_mhz"] == pytest.approx(128.0, rel=1e-6)


def test_tune_without_a_step_of_0_3_v_fails(tmp_path):
    staircase(tmp_path, {millivolts: 100e6 + 40e3 * millivolts for millivolts in CORE if millivolts != 300})
    code, figures, error = run("tune", tmp_path)
    assert code != 0 and not figures
    assert "p300" in error


def test_tune_with_a_step_left_out_fails(tmp_path):
    staircase(tmp_path, {millivolts: 100e6 + 40e3 * millivolts for millivolts in WHOLE if millivolts != -600})
    code, figures, error = run("tune", tmp_path)
    assert code != 0 and not figures
    assert "not every 100 mV" in error


def test_tune_with_a_stray_window_fails(tmp_path):
    staircase(tmp_path, {millivolts: 100e6 + 40e3 * millivolts for millivolts in CORE})
    with open(tmp_path / "windows.txt", "a") as file:
        file.write("step_up step0.txt 20n 200n\n")
    code, figures, error = run("tune", tmp_path)
    assert code != 0 and not figures
    assert "step_up" in error


def test_startup_error_is_a_magnitude(tmp_path):
    frequency_runs(tmp_path, {"early": 99.5e6, "settled": 100e6, "early_again": 100.8e6}, "enable")
    code, figures, _ = run("startup", tmp_path)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(0.5, abs=1e-4)
    assert figures["repulse_error_pct"] == pytest.approx(0.8, abs=1e-4)


def test_startup_not_running_at_1_us_fails(tmp_path):
    frequency_runs(tmp_path, {"settled": 100e6, "early_again": 100e6}, "enable")
    time = waves.timeline(0, 200e-9)
    waves.write(tmp_path / "early.txt", {"v(clk_p)": np.zeros_like(time), "v(vdd)": np.full_like(time, 1.8)}, time)
    with open(tmp_path / "windows.txt", "a") as file:
        file.write("enable_early early.txt 20n 200n\n")
    code, figures, _ = run("startup", tmp_path)
    assert code != 0 and "error_pct" not in figures
    assert figures["repulse_error_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("early, starts", [(100.5e6, 1), (102e6, 0)])
def test_ramp_start_compares_with_the_settled_clock(tmp_path, early, starts):
    for name, frequency in (("early", early), ("settled", 100e6)):
        waves.clocks(tmp_path / f"{name}.txt", 0, 200e-9, period=1 / frequency)
    waves.windows(tmp_path, [("ramp_early", "early.txt", "20n", "200n"), ("ramp_settled", "settled.txt", "20n", "200n")])
    code, figures, _ = run("ramp_start", tmp_path)
    assert code == 0
    assert figures["starts"] == starts
    assert figures["f_mhz"] == pytest.approx(100.0, rel=1e-6)


def test_en_low_levels_and_current(tmp_path):
    time = waves.timeline(150e-9, 300e-9)
    columns = {"v(clk_p)": np.full_like(time, 0.01), "v(clk_n)": np.full_like(time, 1.79), "v(vdd)": np.full_like(time, 1.8),
               "i(vsupply)": np.full_like(time, -0.5e-6)}
    waves.write(tmp_path / "en_low.txt", columns, time)
    waves.windows(tmp_path, [("held", "en_low.txt", "200n", "300n")])
    code, figures, _ = run("en_low", tmp_path)
    assert code == 0
    assert figures["clk_p_v"] == pytest.approx(0.01, abs=1e-6)
    assert figures["clk_n_v"] == pytest.approx(1.79, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(0.5, rel=1e-6)


# Pieces

def test_crossings_interpolate_and_ignore_a_glitch():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7], dtype=float)
    values = np.array([0, 0.8, 1.0, 0.8, 1.8, 1.8, 0.0, 0.0])
    rising, falling = measure.crossings(time, values, 0.9, 0.18)
    assert rising == pytest.approx([3.1])
    assert falling == pytest.approx([5.5])


def test_spice_numbers():
    assert measure.spice_number("540n") == pytest.approx(540e-9)
    assert measure.spice_number("1.5u") == pytest.approx(1.5e-6)
    assert measure.spice_number("2") == 2.0
    assert measure.spice_number("10meg") == pytest.approx(10e6)
    with pytest.raises(measure.MeasureError):
        measure.spice_number("soon")


def linear_trim(slope=2.0, start=85.0):
    return {code: start + slope * code for code in range(measure.TRIM_CODES)}


@pytest.mark.parametrize("start, code, error", [(85.0, 7, 1.0), (86.6, 7, 0.6), (87.4, 6, 0.6)])
def test_trim_nearest_code_and_its_error(start, code, error):
    figures = measure.trim_figures(linear_trim(start=start))
    assert figures["code"] == code
    assert figures["error_pct"] == pytest.approx(error, abs=1e-9)
    assert figures["f_mhz"] == pytest.approx(start + 2.0 * code)


@pytest.mark.parametrize("bumped", [0, 14])
def test_trim_largest_step_wherever_it_lies(bumped):
    table = linear_trim()
    for code in range(bumped + 1, measure.TRIM_CODES):
        table[code] += 4.0
    figures = measure.trim_figures(table)
    assert figures["step_max_pct"] == pytest.approx(100.0 * 6.0 / table[bumped], rel=1e-9)
    assert figures["monotonic"] == 1
    assert figures["f_code15_mhz"] == pytest.approx(119.0)


def test_trim_step_backwards_counts_by_its_size():
    table = linear_trim()
    table[9] = table[8] * 0.95
    figures = measure.trim_figures(table)
    assert figures["step_max_pct"] == pytest.approx(100.0 * (table[10] - table[9]) / table[9], rel=1e-9)
    assert figures["monotonic"] == 0


def test_trim_table_with_a_code_missing_fails():
    table = linear_trim()
    del table[11]
    with pytest.raises(measure.MeasureError, match="11"):
        measure.trim_figures(table)


def test_trim_table_from_the_windows(tmp_path):
    table = linear_trim()
    entries = []
    for code, value in table.items():
        waves.clocks(tmp_path / f"code_{code}", 340e-9, 450e-9, period=1e-6 / value)
        entries.append((f"trim_{code}", f"code_{code}", "350n", "450n"))
    waves.windows(tmp_path, entries)
    found = measure.trim_table(tmp_path)
    assert sorted(found) == list(range(16))
    assert found[3] == pytest.approx(91.0, rel=1e-6)


def fake_ngspice(folder, monkeypatch, analyses, temp):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/bin/sh\n" + "".join(f"echo 'Doing analysis at TEMP = {temp} and TNOM = 27'\n" for _ in range(analyses)))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")


@pytest.mark.parametrize("analyses, temp", [(15, 27.0), (16, 85.0), (0, 27.0)])
def test_trim_deck_that_ran_short_or_hot_fails(tmp_path, monkeypatch, analyses, temp):
    fake_ngspice(tmp_path, monkeypatch, analyses, temp)
    with pytest.raises(measure.MeasureError, match="trim deck"):
        measure.run_trim_deck(tmp_path, dict(os.environ) | {"SIGNOFF_TEMP": "27"})


def test_trim_deck_is_a_plain_deck_of_the_signoff_files():
    text = measure.TRIM_DECK.read_text()
    assert "$SIGNOFF_HEADER" in text and "$SIGNOFF_NETLIST" in text and "stimulus.inc" in text


def test_trim_without_the_signoff_environment_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    code, figures, error = run("trim", tmp_path)
    assert code != 0 and not figures
    assert "SIGNOFF_HEADER" in error


# Bad inputs

@pytest.mark.parametrize("case", ["truncated", "garbled", "empty", "no_windows", "missing_data", "short", "bad_window"])
def test_bad_input_fails_with_no_figure(tmp_path, case):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    code, figures, error = run("vco", folder)
    assert code != 0
    assert not figures
    assert error


def test_missing_run_folder_fails(tmp_path):
    code, figures, _ = run("vco", tmp_path / "absent")
    assert code != 0 and not figures
