import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "wiring.py"
CASES = ROOT / "tests" / "cases" / "wiring"


def run(kit, own):
    done = subprocess.run([sys.executable, str(SCRIPT), str(kit), str(own)], capture_output=True, text=True)
    rows = {line.split(":")[0].split()[1]: line for line in done.stdout.splitlines()}
    return done.returncode, rows, done.stderr


def test_known_sums_units_and_budgets():
    code, rows, _ = run(CASES / "kit.spice", CASES / "own.spice")
    assert code == 0
    # outp: 2 + 20 own, 30 + 20 kit; the MIM device itself is not counted
    assert rows["outp"].startswith("wiring outp: 22.0 fF own extraction, 50.0 fF kit technology, 28.0 fF removed")
    assert rows["outp"].endswith("within")
    # 0.045p is 45 fF: over the 50 fF drain budget with the 10 fF to gb
    assert "wiring outn: 55.0 fF own" in rows["outn"] and rows["outn"].endswith("OVER")
    # 5000a is 5 fF; gb is over its 35 fF budget in the own netlist only
    assert "wiring ga: 7.0 fF own" in rows["ga"] and rows["ga"].endswith("within")
    assert "wiring gb: 50.0 fF own extraction, 14.0 fF kit" in rows["gb"] and rows["gb"].endswith("OVER")
    assert "wiring xa: 11.0 fF own extraction, 61.0 fF kit technology, 50.0 fF removed" == rows["xa"]


def test_netlists_in_the_other_order_swap_the_columns():
    code, rows, _ = run(CASES / "own.spice", CASES / "kit.spice")
    assert code == 0
    assert "wiring outp: 50.0 fF own extraction, 22.0 fF kit technology, -28.0 fF removed" in rows["outp"]
    assert rows["outp"].endswith("within")


def test_missing_garbled_and_netless_inputs_fail(tmp_path):
    code, _, error = run(CASES / "kit.spice", tmp_path / "none.spice")
    assert code == 1 and "none.spice" in error
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "own.spice").read_text().replace("C4 ga vss 5000a $", "C4 ga vss 5000 aF $"))
    code, _, error = run(CASES / "kit.spice", garbled)
    assert code == 1 and "unread capacitor line" in error
    netless = tmp_path / "netless.spice"
    netless.write_text((CASES / "own.spice").read_text().replace("C9 fa fb 1f\n", ""))
    code, _, error = run(CASES / "kit.spice", netless)
    assert code == 1 and "net fa" in error
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    code, _, error = run(CASES / "kit.spice", empty)
    assert code == 1 and "no .subckt" in error
