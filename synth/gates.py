import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
PORTS = ["vdd", "vss", "clk", "rst_n", "hold_a", "hold_b", "divider_rst_n", "ready", "strobe_a", "strobe_b"]
OUTPUTS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}


def kit_pins(spice):
    """Pin order of every kit subcircuit, as the kit's transistor netlist gives it."""
    pins = {}
    for line in spice.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def synthesise(rtl, liberty, ready_periods, work):
    netlist = work / "control.json"
    script = "; ".join([
        f"read_liberty -lib {liberty}",
        f"read_slang -G READY_PERIODS={ready_periods} {rtl}",
        "synth -top control -flatten",
        f"dfflibmap -liberty {liberty}",
        # dfflibmap gives every falling-edge flop its own clock inverter
        "opt_merge",
        f"abc -liberty {liberty}",
        "opt_clean",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_json {netlist}",
    ])
    with open(work / "yosys.log", "w") as log:
        done = subprocess.run(["yosys", "-p", script], stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        sys.exit(f"yosys failed, see {work / 'yosys.log'}")
    return json.loads(netlist.read_text())["modules"]["control"]


def node_names(module):
    """A SPICE node for every bit: the port's name, else a public wire's, else a number."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            if bit in names:
                sys.exit(f"ports {names[bit]} and {name} share one net, which a subcircuit can't express")
            names[bit] = name if len(bits) == 1 else f"{name}_{index}"
    for name, wire in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        if wire.get("hide_name"):
            continue
        bits = wire["bits"]
        for index, bit in enumerate(bits):
            plain = re.sub(r"\W", "_", name if len(bits) == 1 else f"{name}_{index}")
            names.setdefault(bit, plain)
    return names


def write(module, pins, output, ready_periods):
    names = node_names(module)
    used = set(names.values())
    serial = 0

    def node(bits):
        nonlocal serial
        if len(bits) != 1 or bits[0] in ("0", "1", "x", "z"):
            sys.exit(f"unmapped constant or bus {bits} left in the netlist")
        if bits[0] not in names:
            serial += 1
            while f"n{serial}" in used:
                serial += 1
            names[bits[0]] = f"n{serial}"
        return names[bits[0]]

    if sorted(PORTS[2:]) != sorted(module["ports"]):
        sys.exit(f"control has the ports {', '.join(module['ports'])}, not {', '.join(PORTS[2:])}")
    lines = [f"* control logic on the kit's standard cells, READY_PERIODS = {ready_periods}",
             f".subckt control {' '.join(PORTS)}"]
    count = {}
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"{kind} is not a subcircuit of the kit's netlist")
        connections = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                connections.append(node(cell["connections"][pin]))
            elif pin in OUTPUTS:
                connections.append(f"open{index}_{pin.lower()}")
            else:
                sys.exit(f"input {pin} of {kind} is left open")
        if extra := set(cell["connections"]) - set(pins[kind]):
            sys.exit(f"{kind} has no pin {', '.join(sorted(extra))} in the kit's netlist")
        lines.append(f"x{index + 1} {' '.join(connections)} {kind}")
        count[kind] = count.get(kind, 0) + 1
    lines += [".ends control", ""]
    output.write_text("\n".join(lines))
    return count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rtl", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--liberty", type=Path, required=True)
    parser.add_argument("--kit-spice", type=Path, required=True)
    parser.add_argument("--ready-periods", type=int, required=True)
    arguments = parser.parse_args()

    work = arguments.output.parent
    work.mkdir(parents=True, exist_ok=True)
    module = synthesise(arguments.rtl, arguments.liberty, arguments.ready_periods, work)
    pins = kit_pins(arguments.kit_spice)
    count = write(module, pins, arguments.output, arguments.ready_periods)

    # Transistor count from the kit's own subcircuits
    text = arguments.kit_spice.read_text()
    devices = {}
    for body in re.split(r"(?im)^\.subckt\s+", text)[1:]:
        name = body.split(None, 1)[0]
        devices[name] = len(re.findall(r"(?im)^x\S*\s.*\bsg13_lv_[np]mos\b", body.split("\n.ends")[0]))
    transistors = sum(devices[kind] * number for kind, number in count.items())
    print(f"{arguments.output}: {sum(count.values())} cells, {transistors} transistors")


if __name__ == "__main__":
    main()
