import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
RESULT = re.compile(r"^mim_case (kit|corrected): device ([0-9.]+) fF, plate to plate besides it ([0-9.]+) fF \(([0-9.]+)%\)$")


def run_case(rcfile, out):
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout/mim_case.tcl")],
                   cwd=ROOT, env={**os.environ, "MIM_CASE_OUT": str(out)}, stdin=subprocess.DEVNULL,
                   capture_output=True, text=True, timeout=300)


def test_kit_counts_the_overlap_and_the_corrected_plane_order_does_not(tmp_path):
    subprocess.run([str(ROOT / "layout/mim_tech.sh"), str(tmp_path / "tech")], check=True, capture_output=True)
    run_case(KIT_MAGICRC, tmp_path)
    run_case(tmp_path / "tech/sky130A.magicrc", tmp_path)
    results = {}
    for tag in ("kit", "corrected"):
        match = RESULT.match((tmp_path / f"{tag}.txt").read_text().strip())
        assert match, tag
        results[tag] = [float(value) for value in match.groups()[1:]]
    # 17 um: 2 fF/um2 over (17 + dw)^2, then 84 aF/um2 of metal4 over metal3 (4.2%) plus fringe
    for tag in results:
        assert 570 < results[tag][0] < 610
    assert 3.5 < results["kit"][2] < 5.5
    assert results["corrected"][2] < 1.0


def test_no_result_without_an_output_folder(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "MIM_CASE_OUT"}
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT_MAGICRC), str(ROOT / "layout/mim_case.tcl")],
                          cwd=tmp_path, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert "MIM_CASE_OUT" in done.stdout + done.stderr
    assert not list(tmp_path.rglob("*.txt"))
