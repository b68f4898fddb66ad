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
