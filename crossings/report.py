#!/usr/bin/env python3
"""Writes doc/crossings.md from the runs that crossings/run.py left, judging each figure against its rows' limits."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TRIM_CODES = 16
TRIM_LINE = re.compile(r"f_code(\d+)_mhz = (\S+)")
NOT_MEASURED = re.compile(r"row (\S+), not measured: (.*)")


class ReportError(Exception):
    pass


# Configuration

def load_config(path, root=ROOT):
    """The configuration with its includes, as {"corner": [...], "bench": [...], "spec": [...]}."""
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    merged = {"corner": [], "bench": [], "spec": []}
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in load_config(include, root).items():
            merged[key] += entries
    for key in merged:
        merged[key] += table.get(key, [])
    return merged


def rows_of(config, bench):
    """Rows judged on the bench's figures without mismatch samples, in the configuration's order."""
    return [row for row in config["spec"] if row["figure"].split(".")[0] == bench and not row.get("samples")]


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("corners"):
        text += f" (signed off at {', '.join(row['corners'])} only)"
    return text


def misses(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def gates(row):
    """A stretch row, or one signed off at named corners alone, is printed but not counted as a miss here."""
    return not row.get("stretch") and not row.get("corners")


# Run outputs

def read_values(path):
    """{(row, where): value} from a values.csv that signoff sim wrote. A garbled file raises ReportError."""
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise ReportError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise ReportError(f"{path}, line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"{path}, line {number}: value {fields[2]!r} is not a number") from None
        if value != value:
            raise ReportError(f"{path}, line {number}: value is nan")
        values[(fields[0], fields[1])] = value
    return values


def read_reasons(log_path):
    """{row: reason} for the rows that signoff sim reported as not measured."""
    try:
        text = Path(log_path).read_text()
    except OSError:
        return {}
    return {match[1]: match[2] for match in map(NOT_MEASURED.fullmatch, text.splitlines()) if match}


def read_trim_codes(path):
    """{code: MHz} from the log of the trim command. All 16 codes must be there, each once."""
    table = {}
    for line in Path(path).read_text().splitlines():
        match = TRIM_LINE.fullmatch(line.strip())
        if not match:
            continue
        code = int(match[1])
        if code in table:
            raise ReportError(f"{path}: code {code} is printed twice")
        try:
            table[code] = float(match[2])
        except ValueError:
            raise ReportError(f"{path}: code {code} reads {match[2]!r}, not a number") from None
    if sorted(table) != list(range(TRIM_CODES)):
        absent = sorted(set(range(TRIM_CODES)) - set(table))
        raise ReportError(f"{path}: codes {absent} are missing" if absent else f"{path}: codes outside 0 to 15")
    return table


def largest_step(table):
    """(step in % of the lower code, lower code) of the largest step between adjacent codes, by magnitude."""
    steps = [(100.0 * (table[code + 1] - table[code]) / table[code], code) for code in range(TRIM_CODES - 1)]
    return max(steps, key=lambda step: abs(step[0]))


def extracted_cells(folder):
    netlists = Path(folder) / "netlists"
    return sorted(path.stem for path in netlists.glob("*.spice") if ".schematic" not in path.name)


# Collection

def collect(manifest, config, root=ROOT):
    """Every row's figure at every crossing, the trim tables, and the failures, from the runs in the manifest."""
    results, trims, failures, extracted = {}, {}, [], {}
    for run in manifest["runs"]:
        bench, corner = run["bench"], run["corner"]
        folder = root / run["folder"]
        extracted[bench] = sorted(set(extracted.get(bench, [])) | set(extracted_cells(folder)))
        if bench == manifest["trim_bench"]:
            logs = sorted((folder / "spec" / bench).glob("*/command.log"))
            if len(logs) != 1:
                failures.append(f"{bench} at {corner}: {len(logs)} command logs, not one (see {run['log']})")
                trims[corner] = None
                continue
            try:
                trims[corner] = (read_trim_codes(logs[0]), logs[0].parent.name)
            except (OSError, ReportError) as error:
                failures.append(f"{bench} at {corner}: {error}")
                trims[corner] = None
            continue

        try:
            values = read_values(folder / "spec" / "values.csv")
        except (OSError, ReportError) as error:
            failures.append(f"{bench} at {corner}: no figures ({error}); see {run['log']}")
            values = {}
        reasons = read_reasons(root / run["log"])
        for row in rows_of(config, bench):
            value = values.get((row["name"], corner))
            results[(row["name"], corner)] = value
            if value is None:
                reason = reasons.get(row["name"], f"no value, see {run['log']}")
                failures.append(f"{row['name']} at {corner}: {reason}")

    done = {(run["bench"], run["corner"]) for run in manifest["runs"]}
    planned = [(bench, corner) for benches in manifest["blocks"].values() for bench in benches
               for corner in manifest["crossings"]]
    planned += [(manifest["trim_bench"], corner) for corner in manifest["signoff_corners"]]
    failures += [f"{bench} at {corner}: not run" for bench, corner in planned if (bench, corner) not in done]
    return results, trims, failures, extracted


# Document

def number(value, row=None):
    """Four figures, or more where four would round a miss onto its limit."""
    for digits in (4, 6, 8, 12):
        text = f"{value:.{digits}g}"
        if row is None or not misses(row, value) or misses(row, float(text)):
            return text
    return repr(value)


def corner_table(config, names):
    corners = {corner["name"]: corner for corner in config["corner"]}
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |",
             "|---|---|---|---|---|---|"]
    for name in names:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")
    return lines


def block_table(config, benches, crossings, results):
    lines = ["| Row | Figure | Limit | " + " | ".join(crossings) + " |",
             "|---|---|---|" + "---|" * len(crossings)]
    missed = []
    for bench in benches:
        for row in rows_of(config, bench):
            cells = []
            for corner in crossings:
                value = results.get((row["name"], corner))
                if value is None:
                    cells.append("**FAILED, no value**")
                elif misses(row, value) and gates(row):
                    cells.append(f"**{number(value, row)} MISS**")
                    missed.append(f"{row['name']} at {corner}: {number(value, row)} {row.get('unit', '')}".rstrip()
                                  + f" against {limit_text(row)}")
                else:
                    cells.append(number(value))
            unit = f" ({row['unit']})" if row.get("unit") else ""
            lines.append(f"| {row['name']} | {row['figure']}{unit} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return lines, missed


def trim_section(trims, corners, config):
    lines = ["| Code | " + " | ".join(f"{corner} (MHz)" for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for code in range(TRIM_CODES):
        cells = [number(trims[corner][0][code]) if trims.get(corner) else "FAILED" for corner in corners]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    steps = []
    for corner in corners:
        if trims.get(corner):
            step, code = largest_step(trims[corner][0])
            steps.append(f"{step:+.2f}% ({code} to {code + 1})")
        else:
            steps.append("FAILED")
    lines.append("| largest step | " + " | ".join(steps) + " |")
    limit = next((row for row in config["spec"] if row["figure"] == "trim.step_max_pct"), None)
    if limit:
        unit = limit.get("unit", "")
        temperature = limit.get("at", {}).get("temp")
        at = f", at {temperature} C" if temperature is not None else ""
        lines += ["", f"The trim_step row allows a largest step of {limit_text(limit)}{unit}{at}."]
    return lines


def render(manifest, config, results, trims, failures, extracted):
    crossings = manifest["crossings"]
    corners = manifest["signoff_corners"]
    commit = manifest["commit"] + (" with uncommitted changes" if manifest.get("dirty") else "")
    trim_where = sorted({trims[corner][1] for corner in corners if trims.get(corner)})
    temperatures = sorted({where.split("_temp_")[1] for where in trim_where if "_temp_" in where})

    text = ["# Crossing runs", "",
            "Sign-off runs hogback at three corners (tt, slow and fast). This page records each block's short "
            "benches at the crossings between them that the ranges allow, and the frequency of every trim code "
            "at the sign-off corners. It is a record, run once and outside CI, and nothing here gates sign-off.", "",
            f"The figures were made by `{manifest['command']}` on {manifest['date']} at commit {commit}, "
            f"with the configuration {manifest['config']}. Each bench ran through `signoff sim` with no "
            "mismatch samples. The blocks are simulated as schematics, except where the table below "
            "names an extracted cell, which comes from the core's layout (build/layout/hogback_core.gds).", "",
            "| Bench | Block | Extracted cells |", "|---|---|---|"]
    for block, benches in list(manifest["blocks"].items()) + [("trim table", [manifest["trim_bench"]])]:
        for bench in benches:
            text.append(f"| {bench} | {block} | {', '.join(extracted.get(bench, [])) or 'none'} |")

    text += ["", "## Crossings", ""] + corner_table(config, crossings)

    sections, all_missed = [], []
    for block, benches in manifest["blocks"].items():
        table, missed = block_table(config, benches, crossings, results)
        all_missed += missed
        sections += ["", f"## {block.capitalize()}", "", f"Benches: {', '.join(benches)}.", ""] + table

    text += ["", "## Misses and failures", ""]
    if all_missed:
        text += ["These rows are missed at a crossing (a stretch row, or one signed off at named corners only, "
                 "is printed and not counted):", ""] + [f"- {line}" for line in all_missed]
    else:
        text += ["Every gating row is met at every crossing."]
    text += [""]
    if failures:
        text += ["These runs gave no figure, so they count as failures:", ""] + [f"- {line}" for line in failures]
    else:
        text += ["Every run gave all of its figures."]
    text += sections

    where = f"at {', '.join(temperatures)} C" if temperatures else "at the corners' own temperatures"
    text += ["", "## Trim codes", "",
             f"Frequency of each trim code with zero tuning, {where}, from the trim bench "
             f"(extracted core). The slow and fast columns keep their corner's process, supply and passives "
             f"and take the trim rows' temperature. A step is the change from one code to the next in percent "
             f"of the lower code.", ""]
    text += trim_section(trims, corners, config)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default="build/crossings", help="folder with manifest.json")
    parser.add_argument("output", nargs="?", default="doc/crossings.md")
    args = parser.parse_args(argv)
    try:
        manifest = json.loads((Path(args.runs) / "manifest.json").read_text())
        config = load_config(manifest["config"])
        results, trims, failures, extracted = collect(manifest, config)
        document = render(manifest, config, results, trims, failures, extracted)
    except (OSError, KeyError, ValueError, ReportError) as error:
        print(f"crossings: cannot write the report: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(document)
    print(f"crossings: wrote {args.output}, {len(failures)} failures")
    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
