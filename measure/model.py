"""Parameters of the real-number model from its block runs, and its held-sample records."""

import math
import re

import numpy as np

from .held import held_samples
from .spectrum import FLOOR_DBC, analyze_tone
from .waveform import crossings, midlevel, value_at

SOURCE_OHM = 200.0        # sensor buffer, each side
SAMPLE_CAP = 3.0e-12      # sampling capacitor of one side
COMMON_MODE = 0.6         # input common mode
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_printed(path):
    """Values of an ngspice print, one 'name = value' a line."""
    values = {}
    for number, line in enumerate(_lines(path), start=1):
        if not line.strip():
            continue
        match = PRINTED.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a 'name = value' line")
        values[match.group(1)] = _number(match.group(2), path, number)
    if not values:
        raise ValueError(f"{path} holds no value")
    return values


def read_columns(path, count):
    """Rows of a whitespace table with a header line and count numeric columns."""
    lines = [line for line in _lines(path) if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds fewer than two rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != count:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {count}")
        rows.append([_number(field, path, number) for field in fields])
    return np.array(rows)


# INPUT SWITCH

def read_switch(path):
    """Levels, input switch and top-plate switch on-resistances of the input switch deck."""
    levels, resistances, top = [], [], []
    for number, line in enumerate(_lines(path), start=1):
        fields = line.split()
        if len(fields) != 6 or fields[0] != "input_level" or fields[2] != "ron" or fields[4] != "top_ron":
            raise ValueError(f"{path}:{number}: not an 'input_level V ron OHM top_ron OHM' line")
        levels.append(_number(fields[1], path, number))
        resistances.append(_number(fields[3], path, number))
        top.append(_number(fields[5], path, number))
    return np.array(levels), np.array(resistances), np.array(top)


def fit_switch(levels, resistances, common_mode=COMMON_MODE):
    """Resistance at the common mode and its curvature over the swing, R = r0 + r1 d + r2 d^2."""
    levels = np.asarray(levels, dtype=float)
    resistances = np.asarray(resistances, dtype=float)
    if levels.size < 5 or levels.size != resistances.size:
        raise ValueError("the switch fit needs five or more levels with one resistance each")
    if np.any(resistances <= 0.0):
        raise ValueError("an on-resistance is not positive")
    r2, r1, r0 = np.polyfit(levels - common_mode, resistances, 2)
    return float(r0), float(r1), float(r2)


# HOLD LOOP

def fit_transfer(output, summing, feedback):
    """Static transfer of the hold loop from the DC sweep.

    The charge on the summing node gives the sampled voltage x = output - summing / feedback
    for every held output. Returns the linear, square and cubic terms of the output as a
    polynomial of x, and the OTA's differential gain at mid-scale.
    """
    output = np.asarray(output, dtype=float)
    summing = np.asarray(summing, dtype=float)
    if output.size < 7 or output.size != summing.size:
        raise ValueError("the transfer fit needs seven or more levels")
    if not 0.1 < feedback <= 1.0:
        raise ValueError(f"feedback factor {feedback:.4g} is outside 0.1 to 1")
    sampled = output - summing / feedback
    _, gain1, gain2, gain3 = np.polyfit(sampled, output, 3)[::-1]
    middle = np.argsort(np.abs(output))[:3]
    slope = np.polyfit(summing[middle], output[middle], 1)[0]
    if slope >= 0.0:
        raise ValueError("the OTA output rises with the summing node: the loop is not negative")
    return float(gain1), float(gain2), float(gain3), float(-slope)


def loop_hd3_dbc(gain1, gain3, amplitude):
    """Third harmonic of the hold loop's static transfer for a tone of this amplitude."""
    if gain1 <= 0.0 or amplitude <= 0.0:
        raise ValueError("the linear term and the amplitude must be positive")
    level = abs(gain3) * amplitude ** 2 / (4.0 * gain1)
    if level == 0.0:
        return FLOOR_DBC
    return max(FLOOR_DBC, 20.0 * math.log10(level))


# CHANNELS

def transfer_value(transfer, level):
    """Hold loop output for a sampled level, from its linear, square and cubic terms."""
    gain1, gain2, gain3 = transfer
    return gain1 * level + gain2 * level ** 2 + gain3 * level ** 3


def channel_figures(table, transfer):
    """Offset, gain error and sampling delay of each channel from the channels deck.

    The deck holds eleven samples in the order a b a b ...: 0 V four times, three on a ramp
    through zero at their clk edges, then 0.45 V four times. Offsets come from samples 2 and 3,
    delays from samples 5 and 6 and gains from samples 10 and 11, each of whose neighbours is of
    its own kind. transfer holds the hold loop's linear, square and cubic terms. A channel's gain
    error is relative to that transfer, as the model applies it, and its own gain turns a held
    ramp sample back into the input it sampled.
    """
    time = table["time"]
    edges = crossings(time, table["clk"], midlevel(table["clk"]), rising=True)
    samples = held_samples(table)
    if len(samples) != 11 or [s.channel for s in samples] != list("abababababa"):
        raise ValueError(f"{len(samples)} held samples, eleven expected in the order a b a b ...")
    if max(abs(s.input) for s in samples[:4]) > 1e-3:
        raise ValueError("the first four held levels are not 0 V")
    levels = [s.input for s in samples[7:]]
    if min(levels) < 0.3 or max(levels) - min(levels) > 1e-3:
        raise ValueError("the last four held levels are not one level of 0.3 V or more")
    gain1 = transfer[0]
    if not 0.9 < gain1 < 1.1:
        raise ValueError(f"hold loop gain {gain1:.4g} is outside 0.9 to 1.1")

    figures = {}
    offsets = {"a": samples[2].output, "b": samples[1].output}
    for channel, ramp, level in (("a", 4, 10), ("b", 5, 9)):
        held = samples[level]
        gain = (held.output - offsets[channel]) / transfer_value(transfer, held.input) - 1.0
        if abs(gain) > 0.05:
            raise ValueError(f"channel {channel}: gain error {gain:.4g} is beyond 5%")

        sample = samples[ramp]
        window = value_at(time, table["sig"], [sample.instant - 1e-9, sample.instant + 1e-9])
        slope = float(window[1] - window[0]) / 2e-9
        if abs(slope) < 1e6:
            raise ValueError(f"channel {channel}: the ramp sample sits on no ramp")
        before = edges[edges <= sample.instant]
        if before.size == 0:
            raise ValueError(f"channel {channel}: no clk edge before its ramp sample")
        sampled = (sample.output - offsets[channel]) / (gain1 * (1.0 + gain))
        effective = sample.instant + (sampled - sample.input) / slope
        figures[channel] = {"offset": offsets[channel], "gain": gain, "delay": effective - before[-1]}

    # Hold time at the normal 50 ns period: the period less the delays at both ends of a hold
    first = samples[0]
    rises = crossings(time, table["hold_a"], midlevel(table["hold_a"]), rising=True)
    begun = rises[rises < first.release]
    end_edges = edges[edges <= first.release + 1e-9]
    start_edges = edges[edges <= first.instant + 1e-9]
    if begun.size == 0 or start_edges.size == 0 or end_edges.size == 0:
        raise ValueError("channel a: no hold start or clk edge around its first sample")
    figures["hold_time"] = 50e-9 - (begun[-1] - start_edges[-1]) + (first.release - end_edges[-1])
    return figures


def input_offset(output, summing, ota_gain):
    """Input-referred offset of the OTA from its differential output and input at one point."""
    if ota_gain <= 0.0:
        raise ValueError("the OTA gain must be positive")
    return summing + output / ota_gain


def step_settling(table, channel="b", after=None):
    """Time constant and slew rate of the OTA output over one hold of the channel.

    The hold is the channel's first to begin after the time given, or its last. It starts with a
    step and lasts to its release or to the end of the run. The time
    constant comes from the times where the remaining error falls through 10% and 1% of the
    step; the slew rate is the steepest slope over 0.5 ns.
    """
    time = table["time"]
    output = table["ota"]
    hold = table[f"hold_{channel}"]
    rises = crossings(time, hold, midlevel(hold), rising=True)
    falls = crossings(time, hold, midlevel(hold), rising=False)
    if after is not None:
        rises = rises[rises > after][:1]
    if rises.size == 0:
        raise ValueError(f"channel {channel} never holds")
    begin = rises[-1]
    later = falls[falls > begin]
    end = later[0] if later.size else time[-1]
    window = (time >= begin - 2e-9) & (time <= end - 1e-9)
    if np.count_nonzero(window) < 20:
        raise ValueError("the step's hold holds too few points")
    t = time[window]
    v = output[window]
    start = v[0]
    final = v[-1]
    step = final - start
    if abs(step) < 0.3:
        raise ValueError(f"the step into channel {channel}'s hold is {step:.3g} V, a full-scale one expected")
    error = np.abs(v - final) / abs(step)
    times = []
    for share in (0.1, 0.01):
        above = np.nonzero(error > share)[0]
        if above.size == 0 or above[-1] + 1 >= t.size:
            raise ValueError(f"the error never falls below {share:.0%} of the step")
        index = above[-1]
        fraction = (error[index] - share) / (error[index] - error[index + 1])
        times.append(t[index] + fraction * (t[index + 1] - t[index]))
    tau = (times[1] - times[0]) / math.log(10.0)
    grid = np.arange(t[0], t[-1], 0.05e-9)
    resampled = np.interp(grid, t, v)
    slew = float(np.max(np.abs(resampled[10:] - resampled[:-10])) / 0.5e-9)
    if tau <= 0.0 or slew <= 0.0:
        raise ValueError("the step gives no positive time constant or slew rate")
    return float(tau), slew


# MODEL RECORD

def read_record(path):
    """Held samples of the model: channel, read time and output, in sampling order."""
    channels, times, outputs = [], [], []
    for number, line in enumerate(_lines(path), start=1):
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ("a", "b"):
            raise ValueError(f"{path}:{number}: not a 'channel time output' line")
        channels.append(fields[0])
        times.append(_number(fields[1], path, number))
        outputs.append(_number(fields[2], path, number))
    if len(outputs) < 2:
        raise ValueError(f"{path} holds fewer than two samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path}: read times do not rise")
    if any(first == second for first, second in zip(channels, channels[1:])):
        raise ValueError(f"{path}: a channel holds twice in a row")
    return channels, np.array(outputs)


def record_spectrum(outputs, skip, length, cycles):
    """Tone figures of length samples after skip, mean removed."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size < skip + length:
        raise ValueError(f"{outputs.size} samples held, {skip + length} needed")
    values = outputs[skip:skip + length]
    return analyze_tone(values - np.mean(values), cycles)


def sfdr_delta(model_sfdr, transistor_sfdr):
    """Distance between the model's SFDR and the transistors', dB."""
    return abs(model_sfdr - transistor_sfdr)


def _lines(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not lines:
        raise ValueError(f"{path} is empty")
    return lines


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}:{number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}:{number}: {text!r} is not a finite number")
    return value
