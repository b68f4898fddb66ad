"""Output spectrum of an sfdr bench run, as a PNG for the datasheet."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.held import held_samples, record
from measure.spectrum import analyze_tone, power_spectrum
from measure.waveform import read_table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="sfdr.txt written by the sfdr bench")
    parser.add_argument("png")
    parser.add_argument("--skip", type=int, required=True, help="samples after the divider release that are not used")
    parser.add_argument("--cycles", type=int, required=True, help="input periods in the record")
    parser.add_argument("--length", type=int, required=True, help="samples in the record")
    parser.add_argument("--title", required=True, help="bench, netlist and corner, e.g. 'sfdr bench, extracted core, tt'")
    arguments = parser.parse_args()

    table = read_table(arguments.table, ["sig", "outa", "outb", "hold_a", "hold_b"])
    values = record(held_samples(table), arguments.skip, arguments.length)
    values = values - np.mean(values)
    result = analyze_tone(values, arguments.cycles)
    power = power_spectrum(values)
    level = 10 * np.log10(np.maximum(power / power[result["fundamental_bin"]], 1e-20))
    frequency = np.arange(power.size) * 20.0 / arguments.length

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.vlines(frequency, -160, level, linewidth=1.2)
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, 10)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"{arguments.title}: SFDR {result['sfdr_db']:.1f} dB")
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
