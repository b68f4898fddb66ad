import math

import numpy as np
import pytest

from measure.__main__ import main
from measure.held import held_samples
from measure.waveform import read_table

import synthetic

LEVELS = [-0.45 + 0.06 * k for k in range(16)]
ORDER = [0, 14, 15, 1, 2, 12, 13, 3, 4, 10, 11, 5, 6, 8, 9, 7]


def step_levels():
    edges = synthetic.regular_edges(18)
    values = {}
    for k, edge in enumerate(edges):
        values[k] = LEVELS[ORDER[k % 16]]
    return edges, values


def held_signal(edges, values):
    def signal(t):
        index = int(np.searchsorted(np.array(edges) + 2e-9, t))
        return values[min(index, len(edges) - 1)]
    return signal


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_held_samples_pair_each_channel_with_its_own_edges(tmp_path):
    edges, values = step_levels()
    table = synthetic.build(held_signal(edges, values), edges, offset_a=1e-3, offset_b=-2e-3)
    samples = held_samples(table)
    assert [s.channel for s in samples[:4]] == ["a", "b", "a", "b"]
    for sample, edge in zip(samples, edges):
        assert sample.instant == pytest.approx(edge, abs=0.2e-9)
    assert samples[0].output - samples[0].input == pytest.approx(1e-3, abs=1e-9)
    assert samples[1].output - samples[1].input == pytest.approx(-2e-3, abs=1e-9)


def test_function_error_and_pedestal(tmp_path, capsys):
    edges, values = step_levels()
    table = synthetic.build(held_signal(edges, values), edges, gain_a=1.004, pedestal=0.5e-3)
    synthetic.write(tmp_path / "function.txt", table)
    assert main(["function", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["error_a_mv"] == pytest.approx(0.45 * 4 + 0.5, abs=0.01)
    assert result["error_b_mv"] == pytest.approx(0.5, abs=0.01)
    assert result["error_mv"] == pytest.approx(2.3, abs=0.01)
    assert result["pedestal_pos_mv"] == pytest.approx(0.5, abs=1e-3)
    assert result["pedestal_neg_mv"] == pytest.approx(0.5, abs=1e-3)
    assert result["pedestal_span_mv"] == pytest.approx(0.0, abs=1e-3)


def test_function_sees_a_channel_error_in_either_channel(tmp_path, capsys):
    edges, values = step_levels()
    for gains, worse in (((1.0, 1.01), "b"), ((1.01, 1.0), "a")):
        table = synthetic.build(held_signal(edges, values), edges, gain_a=gains[0], gain_b=gains[1])
        synthetic.write(tmp_path / "function.txt", table)
        assert main(["function", "--dir", str(tmp_path)]) == 0
        result = figures(capsys)
        assert result["error_mv"] == pytest.approx(result[f"error_{worse}_mv"])
        assert result["error_mv"] == pytest.approx(3.9 if worse == "b" else 4.5, abs=0.01)


def test_function_strobes_find_their_own_channel(tmp_path, capsys):
    edges, values = step_levels()
    table = synthetic.build(held_signal(edges, values), edges, offset_b=1e-3)
    synthetic.write(tmp_path / "function.txt", table)
    assert main(["function", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["strobe_misses"] == 0
    assert result["ready_delay_ns"] == pytest.approx(50.0, abs=0.2)
    assert result["error_b_mv"] == pytest.approx(1.0, abs=0.01)


def test_function_counts_strobes_on_the_wrong_channel_or_edge(tmp_path, capsys):
    edges, values = step_levels()
    cases = (({"a": "b", "b": "a"}, synthetic.PERIOD / 2), (None, 10e-9))
    for owner, delay in cases:
        table = synthetic.build(held_signal(edges, values), edges, strobe_owner=owner, strobe_delay=delay)
        synthetic.write(tmp_path / "function.txt", table)
        main(["function", "--dir", str(tmp_path)])
        assert figures(capsys)["strobe_misses"] == 16


def test_function_counts_strobes_before_ready(tmp_path, capsys):
    edges = synthetic.regular_edges(22)
    values = {k: LEVELS[ORDER[k % 16]] for k in range(len(edges))}
    table = synthetic.build(held_signal(edges, values), edges, ready_edge=4)
    synthetic.write(tmp_path / "function.txt", table)
    assert main(["function", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["strobe_misses"] == 3
    assert result["ready_delay_ns"] == pytest.approx(250.0, abs=0.2)


def test_sfdr_of_an_ideal_sampler_with_gain_mismatch(tmp_path, capsys):
    edges = synthetic.regular_edges(136)
    signal = lambda t: 0.45 * math.sin(2 * math.pi * 4.84375e6 * (t - edges[0]) + 0.4)
    table = synthetic.build(signal, edges, gain_a=1.001, gain_b=0.999)
    synthetic.write(tmp_path / "sfdr.txt", table)
    assert main(["sfdr", "--dir", str(tmp_path), "--cycles", "31", "--length", "128"]) == 0
    result = figures(capsys)
    assert result["image_dbc"] == pytest.approx(20 * math.log10(0.001), abs=0.05)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.05)
    assert result["amplitude_v"] == pytest.approx(0.45, rel=1e-3)


def settling_edges_and_values():
    period = synthetic.PERIOD
    edges = [100e-9 + k * period for k in range(6)]
    edges = edges + [edges[-1] + period, edges[-1] + period + 210e-9]
    edges = edges + [edges[-1] + 210e-9]
    edges = edges + [edges[-1] + k * period for k in range(1, 5)]
    edges = edges + [edges[-1] + period, edges[-1] + period + 210e-9, edges[-1] + period + 420e-9, edges[-1] + period + 470e-9]
    values = {}
    for k in range(len(edges)):
        values[k] = -0.45
    values[6], values[7] = 0.45, 0.45
    for k in range(8, 13):
        values[k] = 0.45
    values[13], values[14] = -0.45, -0.45
    values[15] = -0.45
    return edges, values


def test_settling_worst_of_four_cases(tmp_path, capsys):
    edges, values = settling_edges_and_values()

    def settle(elapsed, final, previous):
        return final + (previous - final) * np.exp(-elapsed / 5.5e-9)

    table = synthetic.build(held_signal(edges, values), edges, settle=settle)
    synthetic.write(tmp_path / "settling.txt", table)
    assert main(["settling", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    expected = 100 * 2 * math.exp(-40e-9 / 5.5e-9)
    assert result["error_pct"] == pytest.approx(expected, rel=1e-2)
    assert set(result) >= {"error_a_pos_pct", "error_b_pos_pct", "error_a_neg_pct", "error_b_neg_pct"}


def test_settling_picks_the_slower_polarity_in_either_order(tmp_path, capsys):
    edges, values = settling_edges_and_values()
    for slow in (1.0, -1.0):
        def settle(elapsed, final, previous):
            tau = 6e-9 if final * slow > 0 else 4e-9
            return final + (previous - final) * np.exp(-elapsed / tau)

        table = synthetic.build(held_signal(edges, values), edges, settle=settle)
        synthetic.write(tmp_path / "settling.txt", table)
        assert main(["settling", "--dir", str(tmp_path)]) == 0
        result = figures(capsys)
        worse = "pos" if slow > 0 else "neg"
        assert result["error_pct"] == pytest.approx(result[f"error_a_{worse}_pct"])
        assert result["error_pct"] == pytest.approx(100 * 2 * math.exp(-40e-9 / 6e-9), rel=1e-2)


def test_mismatch_recovers_gain_skew_and_offset(tmp_path, capsys):
    edges = synthetic.regular_edges(15)
    kinds = ["dc+"] * 4 + ["dc-"] * 4 + ["ramp"] * 6 + ["dc+"]
    slope = 20e-3 / 1e-9

    def signal(t):
        index = int(np.searchsorted(np.array(edges) + 10e-9, t))
        index = min(index, len(edges) - 1)
        kind = kinds[index]
        if kind == "dc+":
            return 0.4
        if kind == "dc-":
            return -0.4
        return slope * (t - edges[index])

    table = synthetic.build(signal, edges, gain_a=1.0004, gain_b=0.9996, offset_a=30e-6, offset_b=-50e-6,
                            delay_a=3e-12, delay_b=-4e-12)
    synthetic.write(tmp_path / "mismatch.txt", table)
    assert main(["mismatch", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["gain_mismatch_pct"] == pytest.approx(0.08, abs=1e-4)
    assert result["skew_ps"] == pytest.approx(7.0, abs=0.05)
    assert result["offset_diff_uv"] == pytest.approx(80.0, abs=0.01)
    gain_term = 0.5 * 0.0008
    skew_term = math.pi * 4.84375e6 * 7e-12
    assert result["image_dbc"] == pytest.approx(20 * math.log10(math.hypot(gain_term, skew_term)), abs=0.02)


def test_mismatch_ignores_the_memory_of_the_other_channel(tmp_path, capsys):
    edges = synthetic.regular_edges(15)
    kinds = ["dc+"] * 4 + ["dc-"] * 4 + ["ramp"] * 6 + ["dc+"]
    slope = 20e-3 / 1e-9

    def signal(t):
        index = min(int(np.searchsorted(np.array(edges) + 10e-9, t)), len(edges) - 1)
        kind = kinds[index]
        return {"dc+": 0.4, "dc-": -0.4}.get(kind, slope * (t - edges[index]))

    memory = 0.005
    table = synthetic.build(signal, edges)
    order = sorted(held_samples(table), key=lambda s: s.instant)
    for first, second in zip(order, order[1:]):
        output = table[f"out{second.channel}"]
        after = table["time"] >= second.release - 40e-9
        output[after & (table["time"] < second.release + 60e-9)] += memory * first.output
    synthetic.write(tmp_path / "mismatch.txt", table)
    assert main(["mismatch", "--dir", str(tmp_path)]) == 0
    result = figures(capsys)
    assert abs(result["gain_mismatch_pct"]) < 0.01
    assert abs(result["skew_ps"]) < 1.0
    assert result["image_dbc"] == -200.0


def test_sfdr_of_another_record_length(tmp_path, capsys):
    edges = synthetic.regular_edges(72)
    signal = lambda t: 0.45 * math.sin(2 * math.pi * 20e6 * 17 / 64 * (t - edges[0]) + 0.4)
    table = synthetic.build(signal, edges, gain_a=1.001, gain_b=0.999)
    synthetic.write(tmp_path / "sfdr.txt", table)
    assert main(["sfdr", "--dir", str(tmp_path), "--skip", "4", "--cycles", "17", "--length", "64"]) == 0
    result = figures(capsys)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.05)


def test_sfdr_refuses_a_record_read_with_the_wrong_cycle_count(tmp_path, capsys):
    edges = synthetic.regular_edges(136)
    signal = lambda t: 0.45 * math.sin(2 * math.pi * 20e6 * 63 / 128 * (t - edges[0]) + 0.4)
    synthetic.write(tmp_path / "sfdr.txt", synthetic.build(signal, edges))
    assert main(["sfdr", "--dir", str(tmp_path), "--cycles", "63", "--length", "128"]) == 0
    capsys.readouterr()
    assert main(["sfdr", "--dir", str(tmp_path), "--cycles", "31", "--length", "128"]) == 1
    assert "sfdr_db" not in capsys.readouterr().out


def test_sfdr_needs_the_record_from_the_bench(tmp_path):
    with pytest.raises(SystemExit):
        main(["sfdr", "--dir", str(tmp_path)])


def test_missing_table_fails(tmp_path, capsys):
    for bench in ("function", "settling", "mismatch"):
        assert main([bench, "--dir", str(tmp_path)]) == 1
    assert main(["sfdr", "--dir", str(tmp_path), "--cycles", "31", "--length", "128"]) == 1


def test_garbled_and_short_tables_fail(tmp_path, capsys):
    (tmp_path / "function.txt").write_text("time sig outa outb hold_a hold_b\n0 0 0 0 0 0\n1e-9 0 0 zero 0 0\n")
    assert main(["function", "--dir", str(tmp_path)]) == 1
    (tmp_path / "function.txt").write_text("time sig outa hold_a hold_b\n0 0 0 0 0\n1e-9 0 0 0 0\n")
    assert main(["function", "--dir", str(tmp_path)]) == 1
    edges, values = step_levels()
    table = synthetic.build(held_signal(edges[:6], values), edges[:6])
    synthetic.write(tmp_path / "function.txt", table)
    assert main(["function", "--dir", str(tmp_path)]) == 1


def test_read_table_refuses_falling_time(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time x\n0 1\n2 1\n1 1\n")
    with pytest.raises(ValueError):
        read_table(path, ["x"])


def settled_after(errors, repeat=16, steady=1e-3):
    from measure.held import Sample
    values = list(errors) + [steady] * (repeat + 6 - len(errors))
    samples = []
    for k, error in enumerate(values[:repeat] + [steady] * 6):
        samples.append(Sample("ab"[k % 2], k * 50e-9, k * 50e-9 + 45e-9, 0.1, 0.1 + error, 0.1 + error))
    return samples


def test_first_valid_sample_after_release():
    from measure.held import first_valid
    assert first_valid(settled_after([0.43, 1.2e-3]), 16, 0.5e-3)[0] == 1
    assert first_valid(settled_after([0.43, 1.6e-3, 0.8e-3]), 16, 0.5e-3)[0] == 2
    assert first_valid(settled_after([1.6e-3, 0.43]), 16, 0.5e-3)[0] == 2
    assert first_valid(settled_after([]), 16, 0.5e-3)[0] == 0


def test_first_valid_needs_valid_samples_to_follow():
    from measure.held import first_valid
    with pytest.raises(ValueError):
        first_valid(settled_after([0.1] * 5)[:20], 16, 0.5e-3)
    with pytest.raises(ValueError):
        first_valid(settled_after([])[:18], 16, 0.5e-3)
