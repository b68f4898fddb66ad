"""Ideal two-channel sample-and-hold waveforms, written as wrdata tables."""

import numpy as np

PERIOD = 50e-9
FIRST_EDGE = 100e-9
STEP = 0.1e-9
VDD = 1.2


def build(signal, edges, pedestal=0.0, gain_a=1.0, gain_b=1.0, offset_a=0.0, offset_b=0.0,
          delay_a=0.0, delay_b=0.0, settle=None, ready_edge=0, strobe_owner=None, strobe_delay=PERIOD / 2):
    """Waveforms of an ideal sampler whose channel A samples on even edges.

    signal(t) is the differential input; each channel holds gain * signal at
    its sampling instant (edge + delay) plus offset, and adds pedestal when its
    output switch opens.  settle(t_in_hold, final, previous) shapes the hold.
    Each strobe rises strobe_delay after its channel's hold ends and falls at the next edge;
    strobe_owner maps a channel to the strobe line that carries its pulse.  ready rises half
    a period after edges[ready_edge], the divider release half a period before the first edge.
    """
    end = edges[-1] + 2 * PERIOD
    time = np.arange(0.0, end, STEP)
    hold_a = np.zeros_like(time)
    hold_b = np.where(time < edges[0], VDD, 0.0)
    outa = np.zeros_like(time)
    outb = np.zeros_like(time)
    gains = {"a": gain_a, "b": gain_b}
    offsets = {"a": offset_a, "b": offset_b}
    delays = {"a": delay_a, "b": delay_b}
    holds = {"a": hold_a, "b": hold_b}
    outputs = {"a": outa, "b": outb}
    previous = {"a": 0.0, "b": 0.0}

    for index, edge in enumerate(edges):
        channel = "a" if index % 2 == 0 else "b"
        begin = edge + 1e-9
        end_hold = edges[index + 1] if index + 1 < len(edges) else edge + PERIOD
        value = gains[channel] * signal(edge + delays[channel]) + offsets[channel]
        during = (time >= begin) & (time < end_hold)
        holds[channel][during] = VDD
        if settle is None:
            outputs[channel][during] = value
        else:
            outputs[channel][during] = settle(time[during] - begin, value, previous[channel])
        after = time >= end_hold
        outputs[channel][after] = value + pedestal
        previous[channel] = value + pedestal

    owner = strobe_owner or {"a": "a", "b": "b"}
    strobes = {"a": np.zeros_like(time), "b": np.zeros_like(time)}
    for index, edge in enumerate(edges[1:], start=1):
        channel = "a" if (index - 1) % 2 == 0 else "b"
        strobes[owner[channel]][(time >= edge + strobe_delay) & (time < edge + PERIOD)] = VDD
    ready = np.where(time >= edges[ready_edge] + PERIOD / 2, VDD, 0.0)
    divider = np.where(time >= edges[0] - PERIOD / 2, VDD, 0.0)

    clk = np.zeros_like(time)
    for edge in edges:
        clk[(time >= edge) & (time < edge + PERIOD / 2)] = VDD
    sig = np.array([signal(t) for t in time])
    return {"time": time, "sig": sig, "clk": clk, "outa": outa, "outb": outb, "hold_a": hold_a, "hold_b": hold_b,
            "strobe_a": strobes["a"], "strobe_b": strobes["b"], "ready": ready, "divider_rst_n": divider}


def regular_edges(count):
    return [FIRST_EDGE + k * PERIOD for k in range(count)]


def write(path, table, columns=None):
    names = ["time"] + [name for name in (columns or table) if name != "time"]
    data = np.column_stack([table[name] for name in names])
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
