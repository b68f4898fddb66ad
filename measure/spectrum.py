"""Coherent tone analysis of a sampled record."""

import math

import numpy as np


def alias_bin(frequency_bin, length):
    """Bin where a tone at frequency_bin (in bins of fs/length) lands after sampling."""
    folded = frequency_bin % length
    return int(min(folded, length - folded))


def power_spectrum(samples):
    """Single-sided power per bin of a coherent record, no window."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 8:
        raise ValueError("a record needs at least 8 samples in one dimension")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is not a number")
    length = values.size
    spectrum = np.fft.rfft(values) / length
    power = np.abs(spectrum) ** 2
    power[1:] *= 2.0
    if length % 2 == 0:
        power[-1] /= 2.0
    return power


def analyze_tone(samples, cycles, harmonics=9):
    """SFDR, SNDR, harmonics and interleave spurs of a coherent record.

    cycles is the number of input periods in the record; it must be prime to
    the record length so that every sample lands on its own phase.
    """
    values = np.asarray(samples, dtype=float)
    length = values.size
    if math.gcd(int(cycles), length) != 1:
        raise ValueError(f"{cycles} cycles in {length} samples is not coherent")
    power = power_spectrum(values)
    fundamental_bin = alias_bin(cycles, length)
    fundamental = power[fundamental_bin]
    if fundamental <= 0.0:
        raise ValueError("the record has no power at the input frequency")
    largest_bin = int(np.argmax(power[1:])) + 1
    if largest_bin != fundamental_bin:
        raise ValueError(f"the largest tone is in bin {largest_bin}, not in bin {fundamental_bin} "
                         f"of {cycles} cycles in {length} samples")

    spurs = power.copy()
    spurs[0] = 0.0
    spurs[fundamental_bin] = 0.0
    worst_bin = int(np.argmax(spurs))
    worst = spurs[worst_bin]

    harmonic_levels = {}
    for order in range(2, harmonics + 1):
        index = alias_bin(order * cycles, length)
        if index in (0, fundamental_bin):
            continue
        harmonic_levels[order] = _dbc(power[index], fundamental)

    image_bin = alias_bin(length // 2 - cycles, length)
    nyquist_bin = length // 2
    noise_and_distortion = float(np.sum(spurs))

    return {
        "fundamental_bin": fundamental_bin,
        "amplitude": math.sqrt(2.0 * fundamental),
        "sfdr_db": -_dbc(worst, fundamental),
        "worst_spur_bin": worst_bin,
        "sndr_db": -_dbc(noise_and_distortion, fundamental),
        "harmonics_dbc": harmonic_levels,
        "image_dbc": _dbc(power[image_bin], fundamental),
        "nyquist_dbc": _dbc(power[nyquist_bin], fundamental),
    }


FLOOR_DBC = -200.0    # reported for a spur with no power at all


def _dbc(level, fundamental):
    if level <= 0.0:
        return FLOOR_DBC
    return max(FLOOR_DBC, 10.0 * math.log10(level / fundamental))
