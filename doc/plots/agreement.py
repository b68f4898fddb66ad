"""Model and transistor output spectra of one agreement bench run, as a PNG for the datasheet."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.model import read_record
from measure.spectrum import analyze_tone, power_spectrum


def spectrum(path, skip, length, cycles):
    _, outputs = read_record(path)
    if outputs.size < skip + length:
        raise ValueError(f"{path}: {outputs.size} samples, {skip + length} needed")
    values = outputs[skip:skip + length]
    values = values - np.mean(values)
    result = analyze_tone(values, cycles)
    power = power_spectrum(values)
    level = 10 * np.log10(np.maximum(power / power[result["fundamental_bin"]], 1e-20))
    return level, result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the agreement bench")
    parser.add_argument("png")
    parser.add_argument("--skip", type=int, required=True, help="samples after the divider release that are not used")
    parser.add_argument("--cycles", type=int, default=31)
    parser.add_argument("--length", type=int, default=128)
    parser.add_argument("--title", default="agreement bench, model and extracted core, tt")
    arguments = parser.parse_args()

    # The model's lines are drawn 60 kHz to the right so that both stay visible
    records = (("transistors", "agreement_transistor.txt", "tab:blue", 0.0),
               ("model, drawn 60 kHz right", "agreement_model.txt", "tab:orange", 0.06))
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, name, colour, shift in records:
        level, result = spectrum(os.path.join(arguments.folder, name), arguments.skip, arguments.length,
                                 arguments.cycles)
        frequency = np.arange(level.size) * 20.0 / arguments.length + shift
        axes.vlines(frequency, -160, level, linewidth=1.2, colors=colour,
                    label=f"{label}, SFDR {result['sfdr_db']:.1f} dB")
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, 10.2)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title(arguments.title)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
