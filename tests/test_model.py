import subprocess
from pathlib import Path

import numpy as np
import pytest

import model
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# a law with no steering, a constant flip voltage and a constant switching charge:
# T = 4*0.25 V*1 pF/100 uA + 2*50 fC/100 uA = 11 ns at code 8
SIMPLE = {"T_FIT": 27.0, "VDD_FIT": 1.8, "VREF": 0.2, "VREF_TC1": 0.0, "VREF_TC2": 0.0, "VREF_SUPPLY": 0.0,
          "R_REF": 5e3, "R_TC1": 0.0, "R_TC2": 0.0, "R_SUPPLY": 0.0, "TAIL_TC": 0.0,
          "DAC_X": 0.035, "DAC_Y": 0.072, "DAC_A": 0.15, "DAC_B": 0.33, "DAC_C": 0.045,
          "I_HALF": 1e-15, "C_CORE": 1e-12, "I_UNIT": 100e-6, "I_NOMINAL": 100e-6,
          "VFLIP": 0.25, "VFLIP_LIN": 0.0, "VFLIP_LOG": 0.0, "Q_SW": 50e-15, "Q_SW_LOG": 0.0, "Q_SW_LOG2": 0.0,
          "FLIP_TC1": 0.0, "FLIP_TC2": 0.0, "FLIP_SUPPLY1": 0.0, "FLIP_SUPPLY2": 0.0,
          "DELAY_TC1": 0.0, "DELAY_TC2": 0.0, "DELAY_SUPPLY1": 0.0, "DELAY_SUPPLY2": 0.0,
          "FLIP_TRIM1": 0.0, "FLIP_TRIM2": 0.0, "DELAY_TRIM1": 0.0, "DELAY_TRIM2": 0.0,
          "R_DEG": 700.0, "N_UT": 0.036, "I_SPEC": 60e-6, "V_OFFSET": 0.0, "OFFSET_LEVEL": 0.0, "TAIL_SLOPE": 0.0,
          "LEVEL": 1.0, "LEVEL_SLOPE": 0.0, "LEVEL_SUPPLY": 0.0, "LEVEL_TC": 0.0}
SIMPLE_HZ = 1 / 11e-9


def test_known_period(tmp_path):
    assert model.run_model(tmp_path, SIMPLE, [(1.8, 27.0, 8, 0.0)])[0] == pytest.approx(SIMPLE_HZ, rel=1e-6)


def test_trim_bits_in_order(tmp_path):
    frequencies = model.run_model(tmp_path, SIMPLE, [(1.8, 27.0, code, 0.0) for code in (0, 1, 2, 4, 8, 15)])
    base = SIMPLE_HZ / 1.33
    assert frequencies[0] == pytest.approx(base, rel=1e-6)
    assert frequencies[1] == pytest.approx(base / (1 - 0.035), rel=1e-6)
    assert frequencies[2] == pytest.approx(base * 1.072, rel=1e-6)
    assert frequencies[3] == pytest.approx(base * 1.15, rel=1e-6)
    assert frequencies[5] == pytest.approx(base * 1.072 / (1 - 0.035) * (1 + 0.15 + 0.33 + 0.045), rel=1e-6)


def test_trim_corrections_act_on_the_flip_and_the_delay(tmp_path):
    # code 0 is a DAC gain of 1/1.33 against code 8, so the corrections read ln(1/1.33)
    parameters = SIMPLE | {"FLIP_TRIM1": 0.1, "DELAY_TRIM2": 2.0}
    log = -np.log(1.33)
    current = 100e-6 / 1.33
    expected = 1 / (4 * 0.25 * (1 + 0.1 * log) * 1e-12 / current + 2 * 50e-15 * (1 + 2.0 * log * log) / current)
    assert model.run_model(tmp_path, parameters, [(1.8, 27.0, 0, 0.0)])[0] == pytest.approx(expected, rel=1e-6)


def test_resistor_coefficient_and_supply_move_the_current(tmp_path):
    parameters = SIMPLE | {"R_TC1": 1e-3, "R_SUPPLY": 0.1}
    hot, high = model.run_model(tmp_path, parameters, [(1.8, 127.0, 8, 0.0), (1.9, 27.0, 8, 0.0)])
    assert hot == pytest.approx(SIMPLE_HZ / 1.1, rel=1e-6)
    assert high == pytest.approx(SIMPLE_HZ / 1.01, rel=1e-6)


def test_tuning_raises_the_frequency_with_vtune_p(tmp_path):
    parameters = SIMPLE | {"I_HALF": 80e-6, "R_DEG": 700.0, "N_UT": 0.036, "I_SPEC": 60e-6, "V_OFFSET": 0.0,
                           "OFFSET_LEVEL": 0.0, "TAIL_SLOPE": 0.0, "LEVEL_SLOPE": 0.0, "I_NOMINAL": 180e-6}
    low, middle, high = model.run_model(tmp_path, parameters, [(1.8, 27.0, 8, vd) for vd in (-0.9, 0.0, 0.9)])
    assert low == pytest.approx(1 / (4 * 0.25e-12 / 100e-6 + 2 * 50e-15 / 100e-6), rel=1e-4)
    assert middle == pytest.approx(1 / (4 * 0.25e-12 / 180e-6 + 2 * 50e-15 / 180e-6), rel=1e-4)
    assert high == pytest.approx(1 / (4 * 0.25e-12 / 260e-6 + 2 * 50e-15 / 260e-6), rel=1e-4)


def test_a_garbled_parameter_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, SIMPLE | {"NO_SUCH_PARAMETER": 1.0}, [(1.8, 27.0, 8, 0.0)])


@pytest.mark.parametrize("bench, passed", [("enable_tb", "enable ok"), ("unknown_pins_tb", "unknown pins ok")])
def test_pins(tmp_path, bench, passed):
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "pins.vvp"), str(ROOT / "model" / "hogback_vco.sv"),
                            str(ROOT / "tests" / "cases" / "model" / f"{bench}.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "pins.vvp")], capture_output=True, text=True)
    assert run.returncode == 0 and passed in run.stdout, run.stdout + run.stderr
