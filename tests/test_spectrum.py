import math

import numpy as np
import pytest

from measure.interleave import nyquist_spur_dbc
from measure.spectrum import alias_bin, analyze_tone, power_spectrum

LENGTH = 128
CYCLES = 31


def tone(cycles, amplitude=1.0, length=LENGTH, phase=0.3):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * n / length + phase)


def test_power_of_a_tone():
    power = power_spectrum(tone(CYCLES, amplitude=0.45))
    assert power[CYCLES] == pytest.approx(0.45**2 / 2, rel=1e-9)
    assert np.sum(power) == pytest.approx(0.45**2 / 2, rel=1e-9)


def test_alias_bins():
    assert alias_bin(2 * CYCLES, LENGTH) == 62
    assert alias_bin(3 * CYCLES, LENGTH) == 35
    assert alias_bin(5 * CYCLES, LENGTH) == 27
    assert alias_bin(LENGTH // 2 - CYCLES, LENGTH) == 33


def test_sfdr_of_a_known_third_harmonic():
    signal = tone(CYCLES, 0.45) + tone(3 * CYCLES, 0.45 * 10 ** (-70 / 20), phase=1.1)
    result = analyze_tone(signal, CYCLES)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.01)
    assert result["harmonics_dbc"][3] == pytest.approx(-70.0, abs=0.01)
    assert result["worst_spur_bin"] == 35
    assert result["amplitude"] == pytest.approx(0.45, rel=1e-9)


def test_sfdr_picks_the_larger_spur_in_either_order():
    small = 0.45 * 10 ** (-80 / 20)
    large = 0.45 * 10 ** (-66 / 20)
    first = analyze_tone(tone(CYCLES, 0.45) + tone(2 * CYCLES, large) + tone(3 * CYCLES, small), CYCLES)
    second = analyze_tone(tone(CYCLES, 0.45) + tone(2 * CYCLES, small) + tone(3 * CYCLES, large), CYCLES)
    assert first["sfdr_db"] == pytest.approx(66.0, abs=0.01)
    assert second["sfdr_db"] == pytest.approx(66.0, abs=0.01)
    assert first["worst_spur_bin"] == 62
    assert second["worst_spur_bin"] == 35


def test_fifth_harmonic_found_at_its_alias():
    signal = tone(CYCLES) + tone(5 * CYCLES, 10 ** (-75 / 20))
    result = analyze_tone(signal, CYCLES)
    assert result["harmonics_dbc"][5] == pytest.approx(-75.0, abs=0.01)
    assert result["harmonics_dbc"][3] <= -150


def test_sndr_of_two_spurs():
    spur = 10 ** (-60 / 20)
    signal = tone(CYCLES) + tone(2 * CYCLES, spur) + tone(7, spur)
    result = analyze_tone(signal, CYCLES)
    assert result["sndr_db"] == pytest.approx(60.0 - 10 * math.log10(2), abs=0.01)


def test_nyquist_spur_from_alternating_offset():
    n = np.arange(LENGTH)
    offset = 1e-3 * (-1.0) ** n
    result = analyze_tone(tone(CYCLES, 0.45) + offset, CYCLES)
    assert result["nyquist_dbc"] == pytest.approx(nyquist_spur_dbc(1e-3, -1e-3, 0.45), abs=0.01)
    assert result["nyquist_dbc"] == pytest.approx(20 * math.log10(1e-3 / 0.45) + 3.01, abs=0.01)


def test_amplitude_error_by_two_is_seen():
    result = analyze_tone(tone(CYCLES, 0.9) + tone(3 * CYCLES, 0.45e-3), CYCLES)
    assert result["sfdr_db"] == pytest.approx(66.0, abs=0.1)


def test_tone_outside_the_named_bin_is_refused():
    with pytest.raises(ValueError, match="bin 63"):
        analyze_tone(tone(63, 0.45), CYCLES)
    assert analyze_tone(tone(63, 0.45), 63)["fundamental_bin"] == 63


def test_incoherent_record_is_refused():
    with pytest.raises(ValueError):
        analyze_tone(tone(32), 32)


def test_garbled_record_is_refused():
    signal = tone(CYCLES)
    signal[5] = np.nan
    with pytest.raises(ValueError):
        analyze_tone(signal, CYCLES)
    with pytest.raises(ValueError):
        analyze_tone(np.zeros(LENGTH), CYCLES)
    with pytest.raises(ValueError):
        power_spectrum([1.0, 2.0])
