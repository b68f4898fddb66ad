import importlib.util
import math
import os
import re
import subprocess

import numpy as np
import pytest

from measure import model
from synthetic import PERIOD, build, regular_edges, write
from measure.waveform import read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "model", "bench.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
CHANNEL_COLUMNS = ["sig", "clk", "outa", "outb", "hold_a", "hold_b"]


# CORE NETS

HIERARCHICAL = """.subckt core vinp sump vdd vss
xcha vinp sump vdd vss channel
.ends core
.subckt channel vin sum vdd vss
.subckt inverter_delay in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.26u
.ends inverter_delay
xinputp vin bottomp vdd vss bootstrap_switch wsw=30u ; Ron from the caller
+ whelp=4u
.ends channel
.subckt bootstrap_switch in out en vss wsw=30u whelp=4u
xmain in gate out vss sg13_lv_nmos w={wsw} l=0.13u
.ends bootstrap_switch
"""

FLAT = """.subckt core vinp sump vdd vss
X0 vinp xcha_xinputp_gate xcha_bottomp vss sg13_lv_nmos w=5u l=0.13u m=4
C1 xcha_xinputp_gate vss 1f
.ends core
"""


def test_core_nets_of_a_hierarchical_and_a_flat_core():
    assert bench.core_path(bench.subcircuits(HIERARCHICAL), "xcha.xinputp.gate") == "xcha.xinputp.gate"
    assert bench.core_path(bench.subcircuits(HIERARCHICAL), "xcha.bottomp") == "xcha.bottomp"
    assert bench.core_path(bench.subcircuits(FLAT), "xcha.xinputp.gate") == "xcha_xinputp_gate"


@pytest.mark.parametrize("netlist", [HIERARCHICAL, FLAT])
@pytest.mark.parametrize("path", ["xcha.xinputp.top", "xchb.bottomp", "xcha.xoutputp.gate"])
def test_a_core_net_that_is_not_there_fails(netlist, path):
    with pytest.raises(bench.Failure):
        bench.core_path(bench.subcircuits(netlist), path)


# INPUT SWITCH

def test_switch_fit_returns_known_terms():
    levels = np.linspace(0.35, 0.85, 11)
    side = levels - 0.6
    r0, r1, r2 = model.fit_switch(levels, 35.0 + 16.0 * side + 3.0 * side ** 2)
    assert r0 == pytest.approx(35.0, abs=1e-9)
    assert r1 == pytest.approx(16.0, abs=1e-9)
    assert r2 == pytest.approx(3.0, abs=1e-6)


def test_switch_fit_sees_curvature_sign():
    levels = np.linspace(0.35, 0.85, 11)
    _, _, r2 = model.fit_switch(levels, 35.0 - 40.0 * (levels - 0.6) ** 2)
    assert r2 == pytest.approx(-40.0, abs=1e-6)


def test_switch_table_round_trip(tmp_path):
    path = tmp_path / "input_switch.txt"
    path.write_text("input_level 0.35 ron 31.9 top_ron 120.3\ninput_level 0.4 ron 32.7 top_ron 120.4\n")
    levels, resistances, top = model.read_switch(path)
    assert list(levels) == [0.35, 0.4]
    assert list(resistances) == [31.9, 32.7]
    assert list(top) == [120.3, 120.4]


@pytest.mark.parametrize("text", ["", "input_level 0.35 ron 31.9\n", "input_level 0.35 ron nan top_ron 120\n",
                                  "level 0.35 ron 31.9 top_ron 120\n", "input_level 0.35 ron 3l.9 top_ron 120\n"])
def test_switch_table_garbled_fails(tmp_path, text):
    path = tmp_path / "input_switch.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.read_switch(path)


def test_switch_fit_refuses_negative_resistance():
    with pytest.raises(ValueError):
        model.fit_switch(np.linspace(0.35, 0.85, 11), np.full(11, -1.0))


# HOLD LOOP

def test_transfer_of_a_linear_ota():
    ota_gain, feedback = 500.0, 0.9
    output = np.linspace(-0.55, 0.55, 23)
    gain1, gain2, gain3, found = model.fit_transfer(output, -output / ota_gain, feedback)
    assert gain1 == pytest.approx(1.0 / (1.0 + 1.0 / (ota_gain * feedback)), rel=1e-9)
    assert gain2 == pytest.approx(0.0, abs=1e-9)
    assert gain3 == pytest.approx(0.0, abs=1e-9)
    assert found == pytest.approx(ota_gain, rel=1e-6)


def test_transfer_compresses_when_the_gain_falls_at_the_peaks():
    feedback = 0.9
    output = np.linspace(-0.55, 0.55, 23)
    gain = 500.0 * (1.0 - 0.2 * output ** 2)
    gain1, _, gain3, found = model.fit_transfer(output, -output / gain, feedback)
    # x = v (1 + (1 + 0.2 v^2) / (A0 b)), so v = x (1 - 1/(A0 b)) - 0.2 x^3 / (A0 b) to first order
    assert gain3 == pytest.approx(-0.2 / (500.0 * feedback), rel=0.1)
    assert gain1 == pytest.approx(1.0 - 1.0 / (500.0 * feedback), abs=2e-5)
    assert found == pytest.approx(500.0, rel=0.01)


@pytest.mark.parametrize("gain3", [-0.0124, 0.0124])
def test_loop_hd3_of_a_cubic(gain3):
    # 0.0124 V^-2 at 0.45 V: 0.0124 * 0.2025 / 4 = 6.28e-4, -64.0 dBc, either sign
    assert model.loop_hd3_dbc(1.0, gain3, 0.45) == pytest.approx(-64.04, abs=0.01)
    assert model.loop_hd3_dbc(1.0, 2 * gain3, 0.45) == pytest.approx(-64.04 + 6.02, abs=0.01)


def test_loop_hd3_checks_the_amplitude():
    with pytest.raises(ValueError):
        model.loop_hd3_dbc(1.0, -0.01, 0.0)


def test_transfer_with_positive_feedback_fails():
    output = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(ValueError):
        model.fit_transfer(output, output / 500.0, 0.9)


@pytest.mark.parametrize("feedback", [0.0, 1.5, -0.9])
def test_transfer_with_a_wrong_feedback_factor_fails(feedback):
    output = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(ValueError):
        model.fit_transfer(output, -output / 500.0, feedback)


def test_printed_values(tmp_path):
    path = tmp_path / "hold_feedback.txt"
    path.write_text("feedback = 9.2128e-01\nfeedback_imag = 3.7e-03\n")
    assert model.read_printed(path) == {"feedback": 0.92128, "feedback_imag": 0.0037}


@pytest.mark.parametrize("text", ["feedback 0.92\n", "feedback = x\n", ""])
def test_printed_values_garbled_fail(tmp_path, text):
    path = tmp_path / "hold_feedback.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.read_printed(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        model.read_printed(tmp_path / "absent.txt")


# CHANNELS

RAMP = 2.0e7
LEVEL = 0.45


def channels_input(edges):
    """0 V four times, a ramp through zero at each of the next three edges, then 0.45 V, as the deck does."""
    def signal(t):
        index = int(np.argmin([abs(t - edge) for edge in edges]))
        if index < 4:
            return 0.0
        if index < 7:
            return (1 if index % 2 == 0 else -1) * RAMP * (t - edges[index])
        return LEVEL
    return signal


def channels_table(tmp_path, count=11, **errors):
    edges = regular_edges(count)
    table = build(channels_input(edges), edges, **errors)
    path = tmp_path / "channels.txt"
    write(path, table, CHANNEL_COLUMNS)
    return read_table(path, CHANNEL_COLUMNS)


@pytest.mark.parametrize("gain_a, gain_b", [(0.998, 0.997), (0.997, 0.998)])
def test_channel_figures_known_errors(tmp_path, gain_a, gain_b):
    table = channels_table(tmp_path, gain_a=gain_a, gain_b=gain_b, offset_a=-250e-6,
                           offset_b=120e-6, delay_a=-1.0e-9, delay_b=-0.95e-9)
    figures = model.channel_figures(table, (0.998, 0.0, 0.0))
    assert figures["a"]["offset"] == pytest.approx(-250e-6, abs=1e-9)
    assert figures["b"]["offset"] == pytest.approx(120e-6, abs=1e-9)
    assert figures["a"]["gain"] == pytest.approx(gain_a / 0.998 - 1.0, abs=1e-9)
    assert figures["b"]["gain"] == pytest.approx(gain_b / 0.998 - 1.0, abs=1e-9)
    # The synthetic clk and hold lines step between two time points, so their crossings fall half a
    # step (50 ps) ahead of the edge and the delays read 50 ps late
    assert figures["a"]["delay"] == pytest.approx(-1.0e-9 + 50e-12, abs=0.5e-12)
    assert figures["b"]["delay"] == pytest.approx(-0.95e-9 + 50e-12, abs=0.5e-12)
    assert figures["hold_time"] == pytest.approx(PERIOD - 1e-9, abs=0.2e-9)


def test_channel_gain_is_relative_to_the_cubic_transfer(tmp_path):
    transfer = (0.998, 0.0, -0.01)
    held = transfer[0] * LEVEL + transfer[2] * LEVEL ** 3
    table = channels_table(tmp_path, gain_a=held / LEVEL, gain_b=held / LEVEL)
    figures = model.channel_figures(table, transfer)
    assert figures["a"]["gain"] == pytest.approx(0.0, abs=1e-9)
    assert figures["b"]["gain"] == pytest.approx(0.0, abs=1e-9)


def test_channel_delay_follows_its_own_gain(tmp_path):
    table = channels_table(tmp_path, gain_a=1.05, gain_b=1.0, delay_a=-1.0e-9, delay_b=-1.0e-9)
    figures = model.channel_figures(table, (1.0, 0.0, 0.0))
    assert figures["a"]["gain"] == pytest.approx(0.05, abs=1e-9)
    # Read with the loop's gain alone, a held -20 mV would come out 47.6 ps early on a 20 mV/ns ramp
    assert figures["a"]["delay"] == pytest.approx(figures["b"]["delay"], abs=0.5e-12)


def test_channel_figures_need_eleven_samples(tmp_path):
    with pytest.raises(ValueError):
        model.channel_figures(channels_table(tmp_path, count=10), (1.0, 0.0, 0.0))


def test_channel_figures_refuse_a_wrong_gain(tmp_path):
    with pytest.raises(ValueError):
        model.channel_figures(channels_table(tmp_path), (0.5, 0.0, 0.0))


def test_channel_figures_refuse_a_gain_beyond_five_percent(tmp_path):
    with pytest.raises(ValueError):
        model.channel_figures(channels_table(tmp_path, gain_a=1.08), (1.0, 0.0, 0.0))


@pytest.mark.parametrize("output, summing, expected", [(0.0, 1e-3, 1e-3), (0.5, 0.0, 1e-3), (-0.5, 2e-3, 1e-3)])
def test_input_offset(output, summing, expected):
    assert model.input_offset(output, summing, 500.0) == pytest.approx(expected, abs=1e-12)


def single_pole_step(slewing_rate, tau, step=0.45):
    time = np.arange(0.0, 200e-9, 0.05e-9)
    hold_b = np.where((time > 100e-9) & (time < 150e-9), 1.2, 0.0)
    linear = min(slewing_rate * tau, step)
    slewing = (step - linear) / slewing_rate
    after = np.clip(time - 100e-9, 0.0, None)
    ota = np.where(after < slewing, slewing_rate * after, step - linear * np.exp(-(after - slewing) / tau))
    return {"time": time, "hold_b": hold_b, "ota": ota}


def test_step_settling_of_a_slewing_single_pole():
    found_tau, found_slew = model.step_settling(single_pole_step(0.1e9, 1.5e-9))
    assert found_tau == pytest.approx(1.5e-9, rel=0.02)
    assert found_slew == pytest.approx(0.1e9, rel=0.02)


def test_step_settling_of_a_linear_single_pole():
    found_tau, found_slew = model.step_settling(single_pole_step(10e9, 1.5e-9))
    assert found_tau == pytest.approx(1.5e-9, rel=0.02)
    # The steepest 0.5 ns of a single pole is its first
    assert found_slew == pytest.approx(0.45 * (1 - math.exp(-0.5 / 1.5)) / 0.5e-9, rel=0.02)


def test_step_settling_of_a_chosen_hold():
    first = single_pole_step(0.1e9, 1.5e-9)
    time = np.arange(0.0, 300e-9, 0.05e-9)
    later = np.where((time > 200e-9) & (time < 250e-9), 1.2, 0.0)
    table = {"time": time, "hold_b": np.concatenate([first["hold_b"], np.zeros(time.size - first["time"].size)]) + later,
             "ota": np.concatenate([first["ota"], np.full(time.size - first["time"].size, first["ota"][-1])])}
    with pytest.raises(ValueError):
        model.step_settling(table)
    found_tau, found_slew = model.step_settling(table, after=50e-9)
    assert found_tau == pytest.approx(1.5e-9, rel=0.02)
    assert found_slew == pytest.approx(0.1e9, rel=0.02)


def test_step_settling_needs_a_step():
    table = single_pole_step(0.1e9, 1.5e-9)
    table["ota"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        model.step_settling(table)


# RECORD

def test_record_and_nyquist_spur(tmp_path):
    length, cycles, offset = 4096, 991, 100e-6
    n = np.arange(length + 4)
    outputs = 0.45 * np.sin(2 * np.pi * cycles * n / length + 0.3) + np.where(n % 2 == 0, offset, 0.0)
    path = tmp_path / "model.txt"
    path.write_text("".join(f"{'ab'[k % 2]} {1e-7 + 5e-8 * k:.6e} {value:.9e}\n" for k, value in enumerate(outputs)))
    channels, values = model.read_record(path)
    assert channels[:3] == ["a", "b", "a"]
    result = model.record_spectrum(values, 4, length, cycles)
    expected = 20 * math.log10(0.5 * offset / (0.45 / math.sqrt(2)))
    assert result["nyquist_dbc"] == pytest.approx(expected, abs=0.01)
    assert result["sndr_db"] == pytest.approx(-expected, abs=0.01)


@pytest.mark.parametrize("text", ["a 1e-7 0.1\na 1.5e-7 0.2\n", "a 1e-7 0.1\nb 0.9e-7 0.2\n",
                                  "a 1e-7 0.1\nc 1.5e-7 0.2\n", "a 1e-7\nb 1.5e-7 0.2\n", "a 1e-7 0.1\n"])
def test_record_garbled_fails(tmp_path, text):
    path = tmp_path / "model.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.read_record(path)


def test_record_too_short_fails():
    with pytest.raises(ValueError):
        model.record_spectrum(np.zeros(100), 18, 128, 31)


@pytest.mark.parametrize("first, second", [(76.7, 74.1), (74.1, 76.7)])
def test_sfdr_delta_in_both_orders(first, second):
    assert model.sfdr_delta(first, second) == pytest.approx(2.6, abs=1e-9)


# MODEL IN ICARUS

PARAMETERS = {"switch_r0": 27.0, "switch_r2": 0.0, "source_r": 200.0, "top_r": 85.0, "sample_cap": 3e-12,
              "loop_gain1": 1.0, "loop_gain2": 0.0, "loop_gain3": 0.0, "settle_tau": 0.5e-9,
              "slew_rate": 2.5e8, "hold_time": 45.7e-9, "gain_a": 0.0, "gain_b": 0.0,
              "offset_a": 61e-6, "offset_b": -61e-6, "skew_a": 86e-12, "skew_b": 86e-12, "noise_rms": 120e-6}


def run_model(folder, parameters, samples):
    path = folder / "parameters.txt"
    bench.write_parameters(path, parameters, 1, 0)
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "model", "sample_hold.sv"),
                    os.path.join(ROOT, "model", "testbench.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+parameters={path}", "+record=model.txt",
                           f"+samples={samples}", "+frequency=4.8388671875e6"], cwd=folder,
                          capture_output=True, text=True)


def test_model_offset_difference_gives_its_nyquist_spur(tmp_path):
    result = run_model(tmp_path, PARAMETERS, 4114)
    assert result.returncode == 0, result.stdout + result.stderr
    channels, outputs = model.read_record(tmp_path / "model.txt")
    assert channels[0] == "a"
    result = model.record_spectrum(outputs, 18, 4096, 991)
    expected = 20 * math.log10(0.5 * 122e-6 / (0.45 / math.sqrt(2)))
    assert result["nyquist_dbc"] == pytest.approx(expected, abs=0.1)


def test_model_gain_difference_gives_its_image_spur(tmp_path):
    parameters = dict(PARAMETERS, offset_a=0.0, offset_b=0.0, gain_a=2e-4, gain_b=-2e-4)
    result = run_model(tmp_path, parameters, 4114)
    assert result.returncode == 0, result.stdout + result.stderr
    _, outputs = model.read_record(tmp_path / "model.txt")
    result = model.record_spectrum(outputs, 18, 4096, 991)
    # Half the gain difference goes to the image: 20 log10(2e-4) = -74.0 dBc
    assert result["image_dbc"] == pytest.approx(-73.98, abs=0.1)


@pytest.mark.parametrize("name", ["gain_a", "gain_b", "offset_b", "noise_rms"])
def test_model_stops_on_a_missing_parameter(tmp_path, name):
    parameters = {key: value for key, value in PARAMETERS.items() if key != name}
    result = run_model(tmp_path, parameters, 100)
    assert result.returncode != 0
    assert f"model parameter {name} missing" in result.stdout + result.stderr
    assert not (tmp_path / "model.txt").exists() or not (tmp_path / "model.txt").read_text()


def test_the_parameter_set_names_every_model_parameter():
    with open(os.path.join(ROOT, "model", "sample_hold.sv"), encoding="ascii") as handle:
        text = handle.read()
    listed = text[text.index("parameter_names = '{"):]
    names = set(re.findall(r'"(\w+)"', listed[:listed.index("};")]))
    assert names == set(PARAMETERS) | {"seed", "noise_on"}
