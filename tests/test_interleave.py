import math

import numpy as np
import pytest

from measure.interleave import channel_line, image_spur_dbc, nyquist_spur_dbc, worst
from measure.settling import settling_error_pct
from measure.spectrum import analyze_tone

FS = 20e6
FIN = 4.84375e6
LENGTH = 128
CYCLES = 31


def interleaved(gain_a, gain_b, skew, amplitude=0.45):
    n = np.arange(LENGTH)
    instants = n / FS + np.where(n % 2 == 0, skew / 2, -skew / 2)
    gains = np.where(n % 2 == 0, gain_a, gain_b)
    return gains * amplitude * np.sin(2 * np.pi * FIN * instants + 0.2)


def test_image_from_gain_mismatch_matches_spectrum():
    expected = 20 * math.log10(0.5 * 0.002 / 1.0)
    assert image_spur_dbc(1.001, 0.999, 0.0, FIN) == pytest.approx(expected, abs=1e-9)
    spectrum = analyze_tone(interleaved(1.001, 0.999, 0.0), CYCLES)
    assert spectrum["image_dbc"] == pytest.approx(expected, abs=0.05)


def test_image_from_skew_matches_spectrum():
    skew = 10e-12
    expected = 20 * math.log10(math.pi * FIN * skew)
    assert image_spur_dbc(1.0, 1.0, skew, FIN) == pytest.approx(expected, abs=1e-9)
    spectrum = analyze_tone(interleaved(1.0, 1.0, skew), CYCLES)
    assert spectrum["image_dbc"] == pytest.approx(expected, abs=0.05)


def test_gain_and_skew_add_in_quadrature():
    gain_only = image_spur_dbc(1.0006, 0.9994, 0.0, FIN)
    skew_only = image_spur_dbc(1.0, 1.0, 20e-12, FIN)
    both = image_spur_dbc(1.0006, 0.9994, 20e-12, FIN)
    expected = 10 * math.log10(10 ** (gain_only / 10) + 10 ** (skew_only / 10))
    assert both == pytest.approx(expected, abs=1e-9)
    spectrum = analyze_tone(interleaved(1.0006, 0.9994, 20e-12), CYCLES)
    assert spectrum["image_dbc"] == pytest.approx(both, abs=0.05)


def test_image_is_symmetric_in_channel_order():
    assert image_spur_dbc(1.001, 0.999, 5e-12, FIN) == pytest.approx(image_spur_dbc(0.999, 1.001, -5e-12, FIN))


def test_gain_mismatch_doubled_is_six_db():
    assert image_spur_dbc(1.002, 0.998, 0.0, FIN) - image_spur_dbc(1.001, 0.999, 0.0, FIN) == pytest.approx(6.02, abs=0.01)


def test_bad_gain_is_refused():
    with pytest.raises(ValueError):
        image_spur_dbc(0.0, 1.0, 0.0, FIN)


def test_nyquist_spur_from_offset_difference():
    assert nyquist_spur_dbc(40e-6, -40e-6, 0.45) == pytest.approx(20 * math.log10(40e-6 * math.sqrt(2) / 0.45), abs=1e-9)
    assert nyquist_spur_dbc(80e-6, -80e-6, 0.45) - nyquist_spur_dbc(40e-6, -40e-6, 0.45) == pytest.approx(6.02, abs=0.01)
    assert nyquist_spur_dbc(40e-6, -40e-6, 0.45) == pytest.approx(nyquist_spur_dbc(-40e-6, 40e-6, 0.45))
    with pytest.raises(ValueError):
        nyquist_spur_dbc(0.0, 1e-3, 0.0)


def test_channel_line():
    gain, offset = channel_line([-0.4, 0.0, 0.4], [-0.399 + 2e-3, 2e-3, 0.399 + 2e-3])
    assert gain == pytest.approx(0.9975, rel=1e-12)
    assert offset == pytest.approx(2e-3, abs=1e-12)
    with pytest.raises(ValueError):
        channel_line([0.1, 0.1], [0.2, 0.3])
    with pytest.raises(ValueError):
        channel_line([0.1], [0.2])


def test_worst_in_both_orders():
    assert worst({"a": -70.0, "b": -61.0}) == ("b", -61.0)
    assert worst({"b": -61.0, "a": -70.0}) == ("b", -61.0)
    assert worst({"a": -61.0, "b": -70.0}) == ("a", -61.0)
    with pytest.raises(ValueError):
        worst({})


def test_settling_error():
    assert settling_error_pct(0.4498875, 0.45) == pytest.approx(0.025, rel=1e-9)
    assert settling_error_pct(-0.4498875, -0.45) == pytest.approx(0.025, rel=1e-9)
    assert settling_error_pct(0.45 * (1 - 5e-4), 0.45) == pytest.approx(0.05, rel=1e-9)
    with pytest.raises(ValueError):
        settling_error_pct(0.1, 0.0)
