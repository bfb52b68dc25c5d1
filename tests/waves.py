"""Synthetic clock waveforms in the layout that wrdata writes."""

from pathlib import Path

import numpy as np

STEP = 20e-12
EDGE = 100e-12


def clock(time, period, duty, vdd, delay=0.0, low=0.0, high=None):
    """A trapezoid clock whose rising edges cross vdd/2 at delay + k*period, high for duty of each period."""
    high = vdd if high is None else high
    phase = np.mod(time - delay + EDGE / 2, period)
    width = duty * period
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - width) / EDGE, 0, 1)
    return low + (high - low) * (rising - falling)


def write(path, columns, time):
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def timeline(start, stop):
    return np.arange(start, stop + STEP / 2, STEP)


def clocks(path, start, stop, period=10e-9, duty_p=0.5, duty_n=0.5, vdd=1.8, current=None, skew=0.0, clk_n=None):
    """clk_p and clk_n, with clk_n's rising edge at clk_p's falling edge plus skew, and the supply."""
    time = timeline(start, stop)
    clk_p = clock(time, period, duty_p, vdd)
    if clk_n is None:
        clk_n = clock(time, period, duty_n, vdd, delay=duty_p * period + skew)
    columns = {"v(clk_p)": clk_p, "v(clk_n)": clk_n, "v(vdd)": np.full_like(time, vdd)}
    if current is not None:
        columns["i(vsupply)"] = current(time)
    write(path, columns, time)
    return time


def windows(folder, entries):
    Path(folder, "windows.txt").write_text("".join(f"{name} {file} {start} {stop}\n" for name, file, start, stop in entries))
