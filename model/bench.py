"""Command benches of the real-number model: its block runs, its own record and its agreement run."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import model as fits  # noqa: E402
from measure.held import held_samples, record  # noqa: E402
from measure.noise import read_totals  # noqa: E402
from measure.spectrum import analyze_tone  # noqa: E402
from measure.waveform import read_table  # noqa: E402

DECKS = os.path.join(ROOT, "model", "decks")
MARKER = re.compile(r"<([a-z0-9_.]+)>")

# Model record: an odd cycle count prime to the length, near 4.84 MHz at 20 MS/s
MODEL_CYCLES = 991
MODEL_LENGTH = 4096
MODEL_SKIP = 18
SAMPLE_RATE = 20.0e6
AMPLITUDE = 0.45

# The sfdr bench's record and input
SFDR_CYCLES = 31
SFDR_LENGTH = 128
SFDR_SKIP = 6
SFDR_HZ = 4.84375e6
SFDR_PHASE_DEG = 17.0
FIRST_EDGE = 120.0e-9
RELEASE = 145.2e-9


# Largest difference of the OTA's input-referred offset at the operating point between the hold
# loop and channels decks of one run. At tt with mismatch sample 2 the decks gave -119.098 uV and
# -119.015 uV, and a tenfold tighter reltol moved the hold loop's figure by 0.083 uV and the
# channels deck's by less than 0.001 uV. The limit sits ten times above that error. The hold loop
# deck without its phase generator gave -974 uV at the same sample.
OFFSET_AGREEMENT = 1e-6


class Failure(Exception):
    pass


def emit(name, value):
    if not math.isfinite(value):
        raise Failure(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


# NETLIST

def subcircuits(text):
    """Nets and instances of every subcircuit of a SPICE netlist, nested ones included."""
    cells = {}
    stack = []
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            stack.append({"nets": set(f.lower() for f in fields[2:] if "=" not in f), "instances": {}})
            cells[fields[1].lower()] = stack[-1]
        elif keyword == ".ends":
            if stack:
                stack.pop()
        elif stack and not keyword.startswith("."):
            current = stack[-1]
            nodes = [f for f in fields[1:] if "=" not in f]
            if keyword.startswith("x") and len(nodes) >= 2:
                current["instances"][keyword] = nodes[-1].lower()
                nodes = nodes[:-1]
            elif keyword[0] in "rcv" and len(nodes) > 2:
                nodes = nodes[:2]
            current["nets"].update(node.lower() for node in nodes)
    return cells


def core_path(cells, path):
    """Name of a net inside the core instance for a path such as xcha.xinputp.top.

    An extracted core is flat, with the path's dots turned into underscores; a schematic
    core keeps its hierarchy. A path that reaches no net fails, because ngspice would
    silently make a new node for it.
    """
    if "core" not in cells:
        raise Failure("the netlist has no core subcircuit")
    flat = path.replace(".", "_")
    if "xcha" not in cells["core"]["instances"]:
        if flat not in cells["core"]["nets"]:
            raise Failure(f"core net {path}: no net {flat} in the flat core")
        return flat
    cell = "core"
    parts = path.split(".")
    for instance in parts[:-1]:
        child = cells.get(cell, {}).get("instances", {}).get(instance)
        if child is None or child not in cells:
            raise Failure(f"core net {path}: no instance {instance} in {cell}")
        cell = child
    if parts[-1] not in cells[cell]["nets"]:
        raise Failure(f"core net {path}: no net {parts[-1]} in {cell}")
    return path


def check_latch(cells):
    """The channels deck pulls the divider latch through these names at its operating point."""
    nets = cells.get("phase_generator", {}).get("nets", set())
    missing = [net for net in ("state_1", "state_2") if net not in nets]
    if missing:
        raise Failure(f"the phase generator has no net {', '.join(missing)} for the latch ties")


def render(deck, folder, cells, header, netlist):
    with open(os.path.join(DECKS, deck), encoding="ascii") as handle:
        text = handle.read()
    text = text.replace("@HEADER@", header).replace("@NETLIST@", netlist).replace("@ROOT@", ROOT)
    text = MARKER.sub(lambda match: core_path(cells, match.group(1)), text)
    path = os.path.join(folder, deck)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    return path


# RUNS

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log_name):
    log = os.path.join(folder, log_name)
    with open(log, "w", encoding="ascii", errors="replace") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|timestep too small|no such vector", line, re.I)]
    if status != 0 or bad:
        detail = bad[0].strip() if bad else f"exit status {status}"
        raise Failure(f"{' '.join(command[:2])} failed ({detail}); see {log}")


def ngspice(deck, folder, outputs):
    name = os.path.splitext(os.path.basename(deck))[0]
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    start = cpu_seconds()
    run(["ngspice", "-b", deck], folder, f"{name}.log")
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            raise Failure(f"{name} wrote no {output}")
    print(f"{name} deck took {cpu_seconds() - start:.1f} CPU s")


# BLOCK RUNS

def block_runs(folder, cells, header, netlist):
    """Model parameters from the hold loop, input switch and channels decks."""
    deck = render("hold_loop.sp", folder, cells, header, netlist)
    ngspice(deck, folder, ["hold_op.txt", "hold_transfer.txt", "hold_feedback.txt",
                           "noise_hold.txt", "noise_sample.txt"])
    operating = fits.read_printed(os.path.join(folder, "hold_op.txt"))
    missing = [name for name in ("op_level", "op_output", "op_summing", "cm_error") if name not in operating]
    if missing:
        raise Failure(f"hold_op.txt has no {', '.join(missing)}")
    if abs(operating["op_level"]) > 1e-9:
        raise Failure(f"the hold loop's operating point is read at {operating['op_level']:.3g} V, not 0 V")
    transfer = fits.read_columns(os.path.join(folder, "hold_transfer.txt"), 3)
    feedback = fits.read_printed(os.path.join(folder, "hold_feedback.txt"))["feedback"]
    gain1, gain2, gain3, ota_gain = fits.fit_transfer(transfer[:, 1], transfer[:, 2], feedback)
    hold_offset = fits.input_offset(operating["op_output"], operating["op_summing"], ota_gain)

    noise_hold, _ = read_totals(os.path.join(folder, "noise_hold.txt"))
    noise_sample, _ = read_totals(os.path.join(folder, "noise_sample.txt"))

    deck = render("input_switch.sp", folder, cells, header, netlist)
    ngspice(deck, folder, ["input_switch.txt"])
    levels, resistances, top = fits.read_switch(os.path.join(folder, "input_switch.txt"))
    if levels.size != 11:
        raise Failure(f"input switch deck gave {levels.size} levels, 11 expected")
    switch_r0, switch_r1, switch_r2 = fits.fit_switch(levels, resistances)
    top_r = float(top.mean())

    check_latch(cells)
    deck = render("channels.sp", folder, cells, header, netlist)
    ngspice(deck, folder, ["channels.txt"])
    table = read_table(os.path.join(folder, "channels.txt"),
                       ["sig", "clk", "outa", "outb", "hold_a", "hold_b", "ota", "sum"])
    channels = fits.channel_figures(table, (gain1, gain2, gain3))
    step = table["time"][np.argmax(table["sig"] > 0.3)]
    settle_tau, slew = fits.step_settling(table, "b", after=step)

    # Both decks start from the same tied state, so the core's mismatch must give one offset
    if table["time"][0] != 0.0:
        raise Failure("channels.txt does not start at the operating point")
    channels_offset = fits.input_offset(table["ota"][0], table["sum"][0], ota_gain)
    if abs(channels_offset - hold_offset) > OFFSET_AGREEMENT:
        raise Failure(f"the OTA offset at the operating point is {1e6 * hold_offset:.3f} uV in the hold loop "
                      f"deck and {1e6 * channels_offset:.3f} uV in the channels deck, more than "
                      f"{1e6 * OFFSET_AGREEMENT:.3g} uV apart: the decks do not draw the same core")

    # The model lags the input by the tracking RC after its sampling instant, so its skew is the
    # measured effective delay with that lag added back.
    lag = (fits.SOURCE_OHM + top_r + switch_r0) * fits.SAMPLE_CAP
    parameters = {
        "switch_r0": switch_r0,
        "switch_r2": switch_r2,
        "source_r": fits.SOURCE_OHM,
        "top_r": top_r,
        "sample_cap": fits.SAMPLE_CAP,
        "loop_gain1": gain1,
        "loop_gain2": gain2,
        "loop_gain3": gain3,
        "settle_tau": settle_tau,
        "slew_rate": slew,
        "hold_time": channels["hold_time"],
        "gain_a": channels["a"]["gain"],
        "gain_b": channels["b"]["gain"],
        "offset_a": channels["a"]["offset"],
        "offset_b": channels["b"]["offset"],
        "skew_a": channels["a"]["delay"] + lag,
        "skew_b": channels["b"]["delay"] + lag,
        "noise_rms": math.hypot(noise_hold, noise_sample),
    }
    figures = {
        "switch_r0_ohm": switch_r0,
        "switch_r1_ohm_per_v": switch_r1,
        "switch_r2_ohm_per_v2": switch_r2,
        "top_r_ohm": top_r,
        "loop_gain1": gain1,
        "loop_gain2_per_v": gain2,
        "loop_gain3_per_v2": gain3,
        "static_gain_error_pct": 100.0 * (1.0 - gain1),
        "loop_hd3_dbc": fits.loop_hd3_dbc(gain1, gain3, AMPLITUDE),
        "ota_gain_db": 20.0 * math.log10(ota_gain),
        "feedback": feedback,
        "out_cm_error_mv": 1e3 * operating["cm_error"],
        "settle_tau_ns": 1e9 * settle_tau,
        "slew_v_per_ns": 1e-9 * slew,
        "hold_time_ns": 1e9 * channels["hold_time"],
        "gain_a_pct": 100.0 * channels["a"]["gain"],
        "gain_b_pct": 100.0 * channels["b"]["gain"],
        "gain_diff_pct": 100.0 * (channels["a"]["gain"] - channels["b"]["gain"]),
        "offset_a_uv": 1e6 * channels["a"]["offset"],
        "offset_b_uv": 1e6 * channels["b"]["offset"],
        "offset_diff_uv": 1e6 * (channels["a"]["offset"] - channels["b"]["offset"]),
        "delay_a_ps": 1e12 * channels["a"]["delay"],
        "delay_b_ps": 1e12 * channels["b"]["delay"],
        "skew_ps": 1e12 * (channels["a"]["delay"] - channels["b"]["delay"]),
        "lag_ps": 1e12 * lag,
        "noise_hold_uv": 1e6 * noise_hold,
        "noise_sample_uv": 1e6 * noise_sample,
        "noise_rms_uv": 1e6 * parameters["noise_rms"],
        "op_offset_hold_loop_uv": 1e6 * hold_offset,
        "op_offset_channels_uv": 1e6 * channels_offset,
    }
    return parameters, figures


def write_parameters(path, parameters, seed, noise_on):
    with open(path, "w", encoding="ascii") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.12e}\n")
        handle.write(f"seed {seed}\n")
        handle.write(f"noise_on {noise_on}\n")


def run_model(folder, parameter_file, record_file, samples, frequency, phase_deg):
    folder = os.path.abspath(folder)
    parameter_file = os.path.abspath(parameter_file)
    binary = os.path.join(folder, "model.vvp")
    run(["iverilog", "-g2012", "-o", binary,
         os.path.join(ROOT, "model", "sample_hold.sv"), os.path.join(ROOT, "model", "testbench.sv")],
        folder, "iverilog.log")
    path = os.path.join(folder, record_file)
    if os.path.exists(path):
        os.remove(path)
    run(["vvp", "-n", binary, f"+parameters={parameter_file}", f"+record={record_file}",
         f"+samples={samples}", f"+frequency={frequency!r}", f"+amplitude={AMPLITUDE!r}",
         f"+phase={phase_deg!r}", f"+first_edge={FIRST_EDGE!r}", f"+release={RELEASE!r}"],
        folder, f"{os.path.splitext(record_file)[0]}.log")
    channels, outputs = fits.read_record(path)
    if len(outputs) != samples or channels[0] != "a":
        raise Failure(f"{record_file}: {len(outputs)} samples starting with channel {channels[0]}, "
                      f"{samples} starting with a expected")
    return outputs


def sfdr_deck(folder, header, netlist):
    """The sfdr bench's own deck with signoff's header and netlist in place of its includes.

    The deck's include of the core's schematic is dropped, because the netlist brings the core.
    """
    with open(os.path.join(ROOT, "benches", "sfdr.sp"), encoding="ascii") as handle:
        title, *body = handle.read().splitlines()
    body = [line for line in body if line != ".include $ROOT/design/core.sp"]
    lines = [f"model agreement: {title}", f".include {header}", f".include {netlist}", *body]
    path = os.path.join(folder, "sfdr_transistor.sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines).replace("$ROOT", ROOT) + "\n")
    return path


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise Failure(f"{', '.join(missing)} not set; this command runs under signoff")
    folder, header, netlist = (os.path.abspath(os.environ[name]) for name in names)
    with open(netlist, encoding="ascii") as handle:
        cells = subcircuits(handle.read())
    return folder, header, netlist, cells


# BENCHES

def bench_model():
    folder, header, netlist, cells = environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    parameters, figures = block_runs(folder, cells, header, netlist)
    blocks_cpu = cpu_seconds()
    for name, value in figures.items():
        emit(name, value)

    parameter_file = os.path.join(folder, "model_parameters.txt")
    write_parameters(parameter_file, parameters, seed, 1)
    print(f"model noise is on, {1e6 * parameters['noise_rms']:.4g} uV rms from the .noise estimate, seed {seed}")
    frequency = MODEL_CYCLES * SAMPLE_RATE / MODEL_LENGTH
    outputs = run_model(folder, parameter_file, "model.txt", MODEL_SKIP + MODEL_LENGTH, frequency, 0.0)
    result = fits.record_spectrum(outputs, MODEL_SKIP, MODEL_LENGTH, MODEL_CYCLES)
    emit("sndr_db", result["sndr_db"])
    emit("sfdr_db", result["sfdr_db"])
    emit("hd3_dbc", result["harmonics_dbc"][3])
    emit("image_dbc", result["image_dbc"])
    emit("nyquist_dbc", result["nyquist_dbc"])
    print(f"block runs took {blocks_cpu:.1f} CPU s, the whole run {cpu_seconds():.1f} CPU s")


def bench_agreement():
    folder, header, netlist, cells = environment()
    parameters, figures = block_runs(folder, cells, header, netlist)
    for name in ("offset_diff_uv", "skew_ps", "loop_gain3_per_v2"):
        emit(name, figures[name])

    # Model, noise off: ngspice transients are noiseless
    parameter_file = os.path.join(folder, "model_parameters.txt")
    write_parameters(parameter_file, parameters, 1, 0)
    print("model noise is off for the comparison with the noiseless transistor transient")
    emit("model_noise_on", 0)
    outputs = run_model(folder, parameter_file, "agreement_model.txt", SFDR_SKIP + SFDR_LENGTH,
                        SFDR_HZ, SFDR_PHASE_DEG)
    model_result = fits.record_spectrum(outputs, SFDR_SKIP, SFDR_LENGTH, SFDR_CYCLES)

    # Transistors: the sfdr bench's deck on the same input
    deck = sfdr_deck(folder, header, netlist)
    ngspice(deck, folder, ["sfdr.txt"])
    transistor_result = transistor_record(folder)

    emit("model_sfdr_db", model_result["sfdr_db"])
    emit("transistor_sfdr_db", transistor_result["sfdr_db"])
    emit("sfdr_delta_db", fits.sfdr_delta(model_result["sfdr_db"], transistor_result["sfdr_db"]))
    emit("model_nyquist_dbc", model_result["nyquist_dbc"])
    emit("transistor_nyquist_dbc", transistor_result["nyquist_dbc"])
    emit("model_image_dbc", model_result["image_dbc"])
    emit("transistor_image_dbc", transistor_result["image_dbc"])
    emit("model_hd3_dbc", model_result["harmonics_dbc"][3])
    emit("transistor_hd3_dbc", transistor_result["harmonics_dbc"][3])
    print(f"the run took {cpu_seconds():.1f} CPU s")


def transistor_record(folder):
    """Tone figures of the transistor run's record; writes its held samples as the model's are."""
    table = read_table(os.path.join(folder, "sfdr.txt"), ["sig", "outa", "outb", "hold_a", "hold_b"])
    samples = held_samples(table)
    values = record(samples, SFDR_SKIP, SFDR_LENGTH)
    with open(os.path.join(folder, "agreement_transistor.txt"), "w", encoding="ascii") as handle:
        for sample in samples:
            handle.write(f"{sample.channel} {sample.release + 5e-9:.6e} {sample.output:.9e}\n")
    return analyze_tone(values - values.mean(), SFDR_CYCLES)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 model/bench.py")
    parser.add_argument("bench", choices=["model", "agreement"])
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "model":
            bench_model()
        else:
            bench_agreement()
    except (Failure, ValueError, OSError) as error:
        print(f"model bench {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
