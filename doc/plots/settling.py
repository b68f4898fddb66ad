"""Settling error against time of the extended holds of a settling bench run, as a PNG."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.waveform import crossings, midlevel, read_table, value_at


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="settling.txt written by the settling bench")
    parser.add_argument("png")
    parser.add_argument("--title", default="settling bench, extracted core, ss_hot")
    parser.add_argument("--extended", type=float, default=190e-9, help="shortest extended hold")
    arguments = parser.parse_args()

    table = read_table(arguments.table, ["outa", "outb", "hold_a", "hold_b"])
    time = table["time"]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for channel in "ab":
        hold = table[f"hold_{channel}"]
        level = midlevel(hold)
        falls = crossings(time, hold, level, rising=False)
        for begin in crossings(time, hold, level, rising=True):
            later = falls[falls > begin]
            if later.size == 0 or later[0] - begin < arguments.extended:
                continue
            final = value_at(time, table[f"out{channel}"], later[0] - 1e-9)[0]
            instants = np.linspace(begin + 5e-9, later[0] - 2e-9, 400)
            error = 100 * np.abs(value_at(time, table[f"out{channel}"], instants) - final) / abs(final)
            polarity = "to +0.45 V" if final > 0 else "to -0.45 V"
            axes.semilogy(1e9 * (instants - begin), np.maximum(error, 1e-5), label=f"channel {channel.upper()}, {polarity}")
    axes.axhline(0.05, color="red", linewidth=0.8)
    axes.axvline(40, color="grey", linewidth=0.8)
    axes.set_xlabel("Time after hold begins (ns)")
    axes.set_ylabel("Error against 200 ns value (%)")
    axes.set_title(arguments.title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
