"""Held output samples of both channels, as the sub-ADCs keep them."""

from dataclasses import dataclass

import numpy as np

from .waveform import crossings, midlevel, value_at


@dataclass
class Sample:
    channel: str
    instant: float    # end of the channel's track phase
    release: float    # the channel's output switch opens
    input: float
    output: float
    before: float     # output just before the switch opens


def held_samples(table, read_delay=5e-9, before=1e-9):
    """Pairs of sampled input and held output, in sampling order.

    A channel samples on the edge where the other channel's hold ends, and its
    sub-ADC takes the value present after its own hold signal falls.
    """
    time = table["time"]
    falls = {}
    for channel in ("a", "b"):
        hold = table[f"hold_{channel}"]
        falls[channel] = crossings(time, hold, midlevel(hold), rising=False)

    samples = []
    for channel, other in (("a", "b"), ("b", "a")):
        output = table[f"out{channel}"]
        for instant in falls[other]:
            later = falls[channel][falls[channel] > instant]
            if later.size == 0 or later[0] + read_delay > time[-1]:
                continue
            release = float(later[0])
            samples.append(Sample(
                channel=channel,
                instant=float(instant),
                release=release,
                input=float(value_at(time, table["sig"], instant)[0]),
                output=float(value_at(time, output, release + read_delay)[0]),
                before=float(value_at(time, output, release - before)[0]),
            ))
    samples.sort(key=lambda sample: sample.instant)
    for first, second in zip(samples, samples[1:]):
        if first.channel == second.channel:
            raise ValueError(f"channel {first.channel} sampled twice in a row at {second.instant:.4g} s")
    return samples


def record(samples, skip, length):
    """Held outputs of length samples in sampling order, after skipping the first ones."""
    if len(samples) < skip + length:
        raise ValueError(f"{len(samples)} samples held, {skip + length} needed")
    return np.array([sample.output for sample in samples[skip:skip + length]])


@dataclass
class Strobe:
    channel: str
    time: float       # rising edge, where the sub-ADC samples
    sample: Sample    # the latest held sample when the strobe rose
    value: float      # the strobe's own channel output at that edge


# The strobe must rise on the first falling clk edge after its channel's hold ends
STROBE_WINDOW = (20e-9, 30e-9)
# Largest change of the held output between the switch opening and the strobe. A strobe that
# reads the other channel or a track phase is tens of millivolts off, while the OTA's next step
# couples less than 1 mV onto the open output; that part is judged as error, not as a miss.
STROBE_DRIFT = 5e-3


def strobed_samples(table, expected):
    """Strobes after ready, each paired with the held sample it finds, and the misses.

    A strobe misses when it rises before ready, when the latest hold to end belongs to the
    other channel, when it is outside its window after that hold ends, or when its own
    output has moved from the held value. Strobes short of expected count as misses.
    """
    time = table["time"]
    level = midlevel(table["hold_a"])
    ready_rise = crossings(time, table["ready"], level, rising=True)
    if ready_rise.size == 0:
        return [], expected, None
    ready = float(ready_rise[0])

    samples = held_samples(table)
    if sum(1 for s in samples if s.release > ready - STROBE_WINDOW[1]) < expected:
        raise ValueError(f"fewer than {expected} samples are held after ready")
    edges = sorted((float(t), channel) for channel in "ab"
                   for t in crossings(time, table[f"strobe_{channel}"], level, rising=True))
    after = [(t, c) for t, c in edges if t >= ready]
    misses = len(edges) - len(after) + max(0, expected - len(after))
    strobes = []
    for edge, channel in after[:expected]:
        earlier = [s for s in samples if s.release < edge]
        if not earlier:
            misses += 1
            continue
        sample = max(earlier, key=lambda s: s.release)
        value = float(value_at(time, table[f"out{channel}"], edge)[0])
        delay = edge - sample.release
        if (sample.channel != channel or not STROBE_WINDOW[0] <= delay <= STROBE_WINDOW[1]
                or abs(value - sample.output) > STROBE_DRIFT):
            misses += 1
            continue
        strobes.append(Strobe(channel=channel, time=edge, sample=sample, value=value))
    return strobes, misses, ready


def first_valid(samples, repeat, tolerance):
    """Index of the first sample from which every sample's error is within tolerance of the
    error of the sample repeat places later, which carries the same input level."""
    deltas = [abs((later.output - later.input) - (early.output - early.input))
              for early, later in zip(samples, samples[repeat:])]
    for index in range(len(deltas), 0, -1):
        if deltas[index - 1] > tolerance:
            if index + 4 > len(deltas):
                raise ValueError(f"fewer than four valid samples follow sample {index} in the record")
            return index, deltas
    if len(deltas) < 4:
        raise ValueError(f"{len(samples)} samples held, {repeat + 4} needed")
    return 0, deltas
