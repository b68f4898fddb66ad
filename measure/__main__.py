"""Figures of the whole-circuit benches, from the tables their decks write.

Run as `python3 -m measure BENCH` after the deck, in the run's folder
($SIGNOFF_DIR); prints `name = value` lines and exits non-zero when a table
is missing, garbled or short.
"""

import argparse
import math
import os
import sys

import numpy as np

from .held import first_valid, held_samples, record, strobed_samples
from .interleave import channel_line, image_spur_dbc, nyquist_spur_dbc
from .noise import grouped, read_totals
from .settling import settling_error_pct
from .spectrum import analyze_tone
from .waveform import crossings, midlevel, read_table, value_at

INPUT_HZ = 4.84375e6      # mismatch bench: image spur frequency
FULL_SWING = 0.45         # differential peak at 0.9 Vpp


def emit(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def bench_function(folder, arguments):
    columns = ["sig", "outa", "outb", "hold_a", "hold_b", "divider_rst_n", "ready", "strobe_a", "strobe_b"]
    table = read_table(os.path.join(folder, "function.txt"), columns)
    strobes, misses, ready = strobed_samples(table, arguments.samples)
    emit("strobe_misses", misses)
    if ready is None:
        raise ValueError("ready never rises")
    release = crossings(table["time"], table["divider_rst_n"], midlevel(table["hold_a"]), rising=True)
    if release.size == 0 or release[0] > ready:
        raise ValueError("the divider is not released before ready")
    emit("ready_delay_ns", 1e9 * (ready - release[0]))

    errors = {channel: [s.value - s.sample.input for s in strobes if s.channel == channel] for channel in "ab"}
    for channel in "ab":
        if not errors[channel]:
            raise ValueError(f"no strobe of channel {channel} found its held value")
        emit(f"error_{channel}_mv", 1e3 * max(abs(e) for e in errors[channel]))
    emit("error_mv", 1e3 * max(abs(s.value - s.sample.input) for s in strobes))

    samples = [s.sample for s in strobes]
    highest = max(samples, key=lambda s: s.input)
    lowest = min(samples, key=lambda s: s.input)
    pedestal_pos = 1e3 * (highest.output - highest.before)
    pedestal_neg = 1e3 * (lowest.output - lowest.before)
    emit("pedestal_pos_mv", pedestal_pos)
    emit("pedestal_neg_mv", pedestal_neg)
    emit("pedestal_span_mv", abs(pedestal_pos - pedestal_neg))


def bench_release(folder, arguments):
    for run, release in zip(("early", "late"), arguments.releases):
        table = read_table(os.path.join(folder, f"release_{run}.txt"), ["sig", "outa", "outb", "hold_a", "hold_b"])
        samples = [s for s in held_samples(table) if s.instant > release]
        index, deltas = first_valid(samples, 16, arguments.tolerance)
        emit(f"{run}_first_valid", index)
        emit(f"{run}_first_delta_mv", 1e3 * deltas[0])


def bench_sfdr(folder, arguments):
    table = read_table(os.path.join(folder, "sfdr.txt"), ["sig", "outa", "outb", "hold_a", "hold_b"])
    samples = held_samples(table)
    values = record(samples, arguments.skip, arguments.length)
    result = analyze_tone(values - np.mean(values), arguments.cycles)
    emit("sfdr_db", result["sfdr_db"])
    emit("sndr_db", result["sndr_db"])
    emit("amplitude_v", result["amplitude"])
    for order in (2, 3, 5):
        emit(f"hd{order}_dbc", result["harmonics_dbc"][order])
    emit("image_dbc", result["image_dbc"])
    emit("nyquist_dbc", result["nyquist_dbc"])
    emit("worst_spur_bin", result["worst_spur_bin"])


def bench_settling(folder, arguments):
    table = read_table(os.path.join(folder, "settling.txt"), ["outa", "outb", "hold_a", "hold_b"])
    time = table["time"]
    errors = {}
    for channel in "ab":
        hold = table[f"hold_{channel}"]
        level = midlevel(hold)
        rises = crossings(time, hold, level, rising=True)
        falls = crossings(time, hold, level, rising=False)
        for begin in rises:
            later = falls[falls > begin]
            if later.size == 0 or later[0] - begin < arguments.extended:
                continue
            output = table[f"out{channel}"]
            value, final = value_at(time, output, [begin + arguments.after, later[0] - 1e-9])
            polarity = "pos" if final > 0.0 else "neg"
            name = f"error_{channel}_{polarity}_pct"
            if name in errors:
                raise ValueError(f"two extended holds of channel {channel} end {polarity}")
            errors[name] = settling_error_pct(value, final)
    if len(errors) != arguments.cases:
        raise ValueError(f"{len(errors)} extended holds found, {arguments.cases} expected")
    for name in sorted(errors):
        emit(name, errors[name])
    emit("error_pct", max(errors.values()))


def bench_mismatch(folder, arguments):
    table = read_table(os.path.join(folder, "mismatch.txt"), ["sig", "clk", "outa", "outb", "hold_a", "hold_b"])
    time = table["time"]
    clock_edges = crossings(time, table["clk"], midlevel(table["clk"]), rising=True)
    samples = held_samples(table)[arguments.skip:]

    # The shared amplifier keeps a small memory of the other channel's last sample, so a
    # sample counts only when the one before it had the same kind: the same steady level,
    # or a ramp through zero. Both channels then see the same memory.
    slopes = []
    for sample in samples:
        window = value_at(time, table["sig"], [sample.instant - 1e-9, sample.instant + 1e-9])
        slopes.append(float(window[1] - window[0]) / 2e-9)

    lines = {}
    delays = {}
    for channel in "ab":
        steady = []
        ramps = []
        for index in range(1, len(samples)):
            sample, previous = samples[index], samples[index - 1]
            if sample.channel != channel:
                continue
            slope, previous_slope = slopes[index], slopes[index - 1]
            if abs(slope) < arguments.steady:
                if abs(previous_slope) < arguments.steady and abs(previous.input - sample.input) < 1e-3:
                    steady.append(sample)
            elif abs(slope) > arguments.ramp and abs(previous_slope) > arguments.ramp:
                ramps.append((sample, slope))
        if len({round(s.input, 3) for s in steady}) < 2 or not ramps:
            raise ValueError(f"channel {channel}: {len(steady)} steady and {len(ramps)} ramp samples")
        gain, offset = channel_line([s.input for s in steady], [s.output for s in steady])
        lines[channel] = (gain, offset)

        channel_delays = []
        for sample, slope in ramps:
            edge = clock_edges[clock_edges <= sample.instant]
            if edge.size == 0:
                raise ValueError(f"channel {channel}: no clock edge before {sample.instant:.4g} s")
            sampled = (sample.output - offset) / gain
            effective = sample.instant + (sampled - sample.input) / slope
            channel_delays.append(effective - edge[-1])
        delays[channel] = float(np.mean(channel_delays))

    (gain_a, offset_a), (gain_b, offset_b) = lines["a"], lines["b"]
    skew = delays["a"] - delays["b"]
    emit("gain_a", gain_a)
    emit("gain_b", gain_b)
    emit("gain_mismatch_pct", 100.0 * (gain_a - gain_b) / (0.5 * (gain_a + gain_b)))
    emit("delay_a_ps", 1e12 * delays["a"])
    emit("delay_b_ps", 1e12 * delays["b"])
    emit("skew_ps", 1e12 * skew)
    emit("offset_diff_uv", 1e6 * abs(offset_a - offset_b))
    emit("nyquist_dbc", nyquist_spur_dbc(offset_a, offset_b, FULL_SWING))
    emit("image_dbc", image_spur_dbc(gain_a, gain_b, skew, INPUT_HZ))


def bench_noise(folder, arguments):
    hold, hold_devices = read_totals(os.path.join(folder, "noise_hold.txt"))
    sample, _ = read_totals(os.path.join(folder, "noise_sample.txt"))
    emit("noise_uv", 1e6 * math.hypot(hold, sample))
    emit("sample_uv", 1e6 * sample)
    emit("hold_uv", 1e6 * hold)
    groups = grouped(hold_devices)
    ota = math.hypot(groups["ota"], groups["ota_input_pair"])
    if ota == 0.0:
        # An extracted core renumbers its devices, so only a schematic run is split by block
        print("noise by block: no OTA device found by name, so no split is printed")
        return
    emit("hold_ota_uv", 1e6 * ota)
    emit("ota_input_pair_pct", 100.0 * (groups["ota_input_pair"] / ota) ** 2 if ota > 0.0 else 0.0)
    for group in ("output_switch", "loop_switches", "cmfb", "reference_bias", "other"):
        emit(f"hold_{group}_uv", 1e6 * groups[group])


BENCHES = {
    "function": bench_function,
    "sfdr": bench_sfdr,
    "settling": bench_settling,
    "mismatch": bench_mismatch,
    "noise": bench_noise,
    "release": bench_release,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--samples", type=int, default=16, help="function: samples the deck makes")
    parser.add_argument("--skip", type=int, default=0, help="samples after reset that are not used")
    parser.add_argument("--cycles", type=int, help="sfdr: input periods in the record")
    parser.add_argument("--length", type=int, help="sfdr: samples in the record")
    parser.add_argument("--cases", type=int, default=4, help="settling: extended holds the deck makes")
    parser.add_argument("--extended", type=float, default=190e-9, help="settling: shortest extended hold")
    parser.add_argument("--after", type=float, default=40e-9, help="settling: read time after hold begins")
    parser.add_argument("--steady", type=float, default=1e3, help="mismatch: largest slope of a steady level, V/s")
    parser.add_argument("--ramp", type=float, default=1e6, help="mismatch: smallest slope of a ramp, V/s")
    parser.add_argument("--releases", type=float, nargs=2, default=(145.2e-9, 995.2e-9),
                        help="release: early and late divider release, s")
    parser.add_argument("--tolerance", type=float, default=0.5e-3,
                        help="release: largest change of a sample's error against its repeat, V")
    arguments = parser.parse_args(argv)
    if arguments.bench == "sfdr" and (arguments.cycles is None or arguments.length is None):
        parser.error("sfdr needs --cycles and --length from the bench's record")
    try:
        BENCHES[arguments.bench](arguments.dir, arguments)
    except ValueError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
