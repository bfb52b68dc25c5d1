#!/usr/bin/env python3
"""Runs each block's shortest benches at the corner crossings, and the trim table at the sign-off corners."""

import argparse
import datetime
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/crossings.toml"

CROSSINGS = ["ss_cold_rc_low", "ff_hot_low_vdd_rc_high", "sf", "fs", "tt_rc_low", "tt_rc_high"]
SIGNOFF_CORNERS = ["tt", "slow", "fast"]

# The reference has three benches of a few seconds each, and each judges different rows, so all
# three run. core_flip takes ten times as long as core_balance and is left out.
BLOCKS = {
    "core": ["core_balance"],
    "reference": ["swing_loop", "ref_start", "ref_temp"],
    "tuning stage": ["tune_block"],
    "buffer": ["buf_block"],
    "whole oscillator": ["vco"],
}
TRIM_BENCH = "trim"


def plan():
    """Every (block, bench, corner) to run, the longest benches first."""
    runs = [("trim table", TRIM_BENCH, corner) for corner in SIGNOFF_CORNERS]
    runs += [("whole oscillator", "vco", corner) for corner in CROSSINGS]
    runs += [(block, bench, corner) for block, benches in BLOCKS.items() if block != "whole oscillator"
             for bench in benches for corner in CROSSINGS]
    return runs


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def run_one(block, bench, corner, out):
    folder = out / f"{bench}.{corner}"
    log = out / f"{bench}.{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    print(f"{bench} at {corner}: exit {done.returncode}", flush=True)
    return {"block": block, "bench": bench, "corner": corner, "folder": str(folder.relative_to(ROOT)),
            "log": str(log.relative_to(ROOT)), "exit": done.returncode}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    started = datetime.datetime.now(datetime.timezone.utc)
    manifest = {"command": "make crossings", "config": CONFIG,
                "date": started.strftime("%Y-%m-%d %H:%M UTC"),
                "commit": git("rev-parse", "--short", "HEAD"), "dirty": bool(git("status", "--porcelain")),
                "crossings": CROSSINGS, "signoff_corners": SIGNOFF_CORNERS, "blocks": BLOCKS,
                "trim_bench": TRIM_BENCH}

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        manifest["runs"] = list(pool.map(lambda job: run_one(*job, out), plan()))

    (out / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
