#!/usr/bin/env python3
"""Wiring capacitance on the core's fast nets, from Magic's netlist and the project's own.

Usage: wiring.py KIT_NETLIST OWN_NETLIST

Each figure is the sum of the extracted C elements on a net, to every other net and to ground;
devices (the MIMs included) are not C elements and so are not counted. The own netlist is the
signed-off one, so the budgets of the architecture's wiring table are judged on it; the kit's
column shows what the MIM plane order adds.
"""
import re
import sys

# net: budget in fF (None: reported only)
NETS = {"outp": 50.0, "outn": 50.0, "ga": 35.0, "gb": 35.0, "xa": None, "xb": None,
        "fa": None, "fb": None}
UNITS = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpn]?)F?$", re.IGNORECASE)


def net_capacitance(path):
    """fF on each net of a netlist's C elements"""
    with open(path) as f:
        lines = f.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{path}: no .subckt")
    total = {}
    for line in lines:
        words = line.split("$")[0].split()  # Magic marks internal nets with "$ **FLOATING"
        if not words or words[0][0] not in "Cc":
            continue
        match = VALUE.match(words[3]) if len(words) == 4 else None
        if match is None:
            raise ValueError(f"{path}: unread capacitor line: {line}")
        value = float(match.group(1)) * UNITS[match.group(2).lower()]
        for net in words[1:3]:
            total[net] = total.get(net, 0.0) + value
    return total


def report(kit, own):
    rows = []
    for net, budget in NETS.items():
        if net not in own or net not in kit:
            raise ValueError(f"net {net} has no capacitance in one of the netlists")
        verdict = "" if budget is None else (
            f"budget {budget:.0f} fF: " + ("within" if own[net] <= budget else "OVER"))
        rows.append(f"wiring {net}: {own[net]:.1f} fF own extraction, {kit[net]:.1f} fF kit "
                    f"technology, {kit[net] - own[net]:.1f} fF removed  {verdict}".rstrip())
    return rows


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        rows = report(net_capacitance(argv[1]), net_capacitance(argv[2]))
    except (OSError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
