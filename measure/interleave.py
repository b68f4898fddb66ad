"""Interleave spurs of a two-channel sample-and-hold from channel mismatch."""

import math

from .spectrum import FLOOR_DBC


def image_spur_dbc(gain_a, gain_b, skew_s, input_hz):
    """Image spur at fs/2 - fin, relative to the tone.

    Half the relative gain mismatch and pi fin times the sampling-instant skew
    add in quadrature.
    """
    if gain_a <= 0.0 or gain_b <= 0.0:
        raise ValueError("channel gains must be positive")
    mean_gain = 0.5 * (gain_a + gain_b)
    gain_term = 0.5 * (gain_a - gain_b) / mean_gain
    skew_term = math.pi * input_hz * skew_s
    level = math.hypot(gain_term, skew_term)
    if level == 0.0:
        return FLOOR_DBC
    return max(FLOOR_DBC, 20.0 * math.log10(level))


def nyquist_spur_dbc(offset_a, offset_b, amplitude):
    """Spur at fs/2 from the channel offset difference, relative to a tone of this amplitude.

    The alternating offset of half the difference has that value as its rms,
    against amplitude over root two for the tone, as the spectrum counts it.
    """
    if amplitude <= 0.0:
        raise ValueError("the tone amplitude must be positive")
    level = 0.5 * abs(offset_a - offset_b) * math.sqrt(2.0) / amplitude
    if level == 0.0:
        return FLOOR_DBC
    return max(FLOOR_DBC, 20.0 * math.log10(level))


def channel_line(levels, held):
    """Least-squares gain and offset of one channel from sampled levels and held outputs."""
    count = len(levels)
    if count < 2 or count != len(held):
        raise ValueError("a channel line needs two or more level and output pairs")
    mean_in = sum(levels) / count
    mean_out = sum(held) / count
    spread = sum((x - mean_in) ** 2 for x in levels)
    if spread == 0.0:
        raise ValueError("the levels must differ")
    gain = sum((x - mean_in) * (y - mean_out) for x, y in zip(levels, held)) / spread
    return gain, mean_out - gain * mean_in


def worst(values):
    """Largest of named figures, with its name."""
    if not values:
        raise ValueError("nothing to pick from")
    name = max(values, key=lambda key: values[key])
    return name, values[name]
