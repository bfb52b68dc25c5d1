"""Start-up from enable, from the waveform of a signoff run of the startup bench."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402

# en edges as benches/startup.sp and benches/stimulus.inc set them
EN_DROP = 1320e-9
EN_WIDTH = 20e-9
EN_RISE_AGAIN = EN_DROP + EN_WIDTH
SETTLED_WINDOW = (1200e-9, 1300e-9)
READ_WINDOW = (2340e-9, 2400e-9)


def cycle_frequencies(wave, name, vdd):
    """(middle, frequency) of every whole cycle before the enable pulse and after it, in ns and MHz."""
    rising, _ = measure.edges(wave, name, vdd)
    parts = []
    for part in (rising[rising < EN_DROP], rising[rising > EN_RISE_AGAIN]):
        if len(part) < 3:
            raise measure.MeasureError(f"{name} has {len(part)} rising edges on one side of the enable pulse, too few to plot")
        middles = ((part[1:] + part[:-1]) / 2 - EN_RISE_AGAIN) * 1e9
        parts.append((middles, 1e-6 / np.diff(part)))
    return parts


def plot(data, png):
    wave = measure.read_waveform(data)
    vdd = measure.supply_voltage(wave)
    nanoseconds = (wave.time - EN_RISE_AGAIN) * 1e9

    cycles = cycle_frequencies(wave, "v(clk_p)", vdd)
    settled = measure.clock_frequency(wave.between(*SETTLED_WINDOW)) / 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4), dpi=100)

    # clocks around the restart
    shown = (nanoseconds > -40) & (nanoseconds < 260)
    top.plot(nanoseconds[shown], wave["v(clk_p)"][shown], color="tab:blue", linewidth=0.8, label="clk_p")
    if "v(clk_n)" in wave.columns:
        top.plot(nanoseconds[shown], wave["v(clk_n)"][shown], color="tab:orange", linewidth=0.8, label="clk_n")
    top.axvspan(-EN_WIDTH * 1e9, 0, color="0.85", label="en low")
    top.set_xlim(-40, 260)
    top.set_ylabel("clock (V)")
    top.legend(loc="center left", bbox_to_anchor=(0.14, 0.5), fontsize=7)

    # cycle frequency over the whole record
    bottom.axhspan(0.99 * settled, 1.01 * settled, color="tab:green", alpha=0.2, label="settled ±1%")
    bottom.axvspan(-EN_WIDTH * 1e9, 0, color="0.85")
    bottom.axvspan(*[(moment - EN_RISE_AGAIN) * 1e9 for moment in READ_WINDOW], color="tab:red", alpha=0.2,
                   label="read 1 µs after en")
    for middles, frequencies in cycles:
        bottom.plot(middles, frequencies, ".-", color="tab:blue", markersize=2, linewidth=0.6)
    bottom.set_xlim(nanoseconds[0], nanoseconds[-1])
    bottom.set_ylim(0, 1.2 * max(frequencies.max() for _, frequencies in cycles))
    bottom.set_xlabel("time from en rising (ns)")
    bottom.set_ylabel("clk_p cycle (MHz)")
    bottom.legend(loc="lower right", fontsize=7)

    for axes in (top, bottom):
        axes.tick_params(labelsize=7)
        axes.xaxis.label.set_size(8)
        axes.yaxis.label.set_size(8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="startup.txt from the run folder of the startup bench")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        plot(args.data, args.png)
    except measure.MeasureError as error:
        print(f"startup_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
