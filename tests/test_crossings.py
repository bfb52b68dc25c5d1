import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))
import report

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


def test_values_known_answer():
    values = report.read_values(CASES / "values_good.csv")
    assert values[("centre_frequency", "tt_rc_high")] == pytest.approx(70.6108)
    assert values[("function", "tt_rc_high")] == 1.0
    assert ("centre_frequency", "tt") not in values


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_short.csv", "values_header.csv"])
def test_values_garbled_fail(name):
    with pytest.raises(report.ReportError):
        report.read_values(CASES / name)


def test_values_missing_fails():
    with pytest.raises(OSError):
        report.read_values(CASES / "no_such.csv")


def test_trim_known_answer():
    table = report.read_trim_codes(CASES / "trim_good.log")
    assert len(table) == 16
    assert table[0] == 80 and table[15] == pytest.approx(102.16)
    step, code = report.largest_step(table)
    assert step == pytest.approx(-12.0) and code == 10


def table_from_steps(steps_pct):
    table = {0: 100.0}
    for code, step in enumerate(steps_pct):
        table[code + 1] = table[code] * (1 + step / 100)
    return table


def test_largest_step_both_orders():
    steps = [3.0] * 15
    steps[5], steps[11] = 10.0, -5.0
    assert report.largest_step(table_from_steps(steps)) == (pytest.approx(10.0), 5)
    steps[5], steps[11] = 5.0, -10.0
    assert report.largest_step(table_from_steps(steps)) == (pytest.approx(-10.0), 11)


@pytest.mark.parametrize("name", ["trim_missing.log", "trim_garbled.log", "no_such.log"])
def test_trim_bad_fails(name):
    with pytest.raises((report.ReportError, OSError)):
        report.read_trim_codes(CASES / name)


def test_limits_and_misses():
    low = {"min": 80, "max": 120}
    assert report.misses(low, 70.6) and report.misses(low, 120.5) and not report.misses(low, 100)
    assert report.misses({"max": -25}, -20) and not report.misses({"max": -25}, -30)
    assert report.misses({"min": 1}, 0) and not report.misses({"min": 1}, 1)
    assert report.limit_text(low) == "80 to 120"
    assert report.number(2.00031, {"max": 2}) == "2.00031"
    assert report.number(1.99996, {"max": 2}) == "2"


def make_runs(folder):
    """A manifest with a vco run at tt_rc_high that gave figures and one at sf that gave none."""
    good = folder / "vco.tt_rc_high" / "spec"
    good.mkdir(parents=True)
    shutil.copy(CASES / "values_good.csv", good / "values.csv")
    (folder / "vco.sf").mkdir()
    shutil.copy(CASES / "sim_not_measured.log", folder / "vco.sf.log")
    (folder / "vco.tt_rc_high.log").write_text("")
    trim = folder / "trim.tt" / "spec" / "trim" / "tt_temp_27"
    trim.mkdir(parents=True)
    shutil.copy(CASES / "trim_good.log", trim / "command.log")
    runs = [{"block": "whole oscillator", "bench": "vco", "corner": corner, "folder": str(folder / f"vco.{corner}"),
             "log": str(folder / f"vco.{corner}.log"), "exit": 1} for corner in ("tt_rc_high", "sf")]
    runs.append({"block": "trim table", "bench": "trim", "corner": "tt", "folder": str(folder / "trim.tt"),
                 "log": str(folder / "trim.tt.log"), "exit": 0})
    manifest = {"command": "make crossings", "config": str(CASES / "config.toml"), "date": "today",
                "commit": "0000000", "dirty": False, "crossings": ["tt_rc_high", "sf"], "signoff_corners": ["tt"],
                "blocks": {"whole oscillator": ["vco"]}, "trim_bench": "trim", "runs": runs}
    (folder / "manifest.json").write_text(json.dumps(manifest))


def test_report_marks_misses_and_failures(tmp_path):
    make_runs(tmp_path)
    output = tmp_path / "crossings.md"
    assert report.main([str(tmp_path), str(output)]) == 1
    text = output.read_text()
    assert "| centre_frequency | vco.f_mhz (MHz) | 80 to 120 | **70.61 MISS** | **FAILED, no value** |" in text
    assert "| duty | vco.duty_pct (%) | 47 to 53 | 50.46 | **FAILED, no value** |" in text
    assert "duty at sf: 1 of 1 runs gave no value: at sf, vco: no clock" in text
    assert "duty_mismatch" not in text
    assert "| 15 | 102.2 |" in text
    assert "-12.00% (10 to 11)" in text


def test_report_missing_manifest_fails(tmp_path):
    assert report.main([str(tmp_path), str(tmp_path / "crossings.md")]) == 2
    assert not (tmp_path / "crossings.md").exists()
