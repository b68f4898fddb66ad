"""Merge identical parallel devices of an extracted netlist by m, which simulates several times faster."""

import argparse
import sys
from collections import OrderedDict


def parameters(fields):
    result = OrderedDict()
    for field in fields:
        name, _, text = field.partition("=")
        if not text:
            raise ValueError(f"not a parameter: {field!r}")
        result[name] = text
    return result


def merge(lines):
    """Lines of one subcircuit with its identical parallel devices merged by m.

    A finger's drain and source may be swapped against its neighbour's, so each MOS is first
    written with its diffusion nets in name order, its junctions following them. Only devices
    whose every parameter is equal are merged, so the result simulates exactly as the fingers do.
    """
    groups = OrderedDict()
    kept = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            kept.append(line)
            continue
        if "cap_cmim" in fields:
            index = fields.index("cap_cmim")
            nets = tuple(fields[1:index])
            parts = parameters(fields[index + 1:])
            if set(parts) != {"w", "l"} or len(nets) != 2:
                raise ValueError(f"unexpected MIM line: {line}")
            if nets[0] == nets[1]:
                continue
            body = f"{' '.join(nets)} cap_cmim w={parts['w']} l={parts['l']}"
        else:
            if len(fields) < 6 or not fields[5].startswith("sg13_lv_"):
                raise ValueError(f"unexpected device line: {line}")
            drain, gate, source, bulk, model = fields[1:6]
            parts = parameters(fields[6:])
            if set(parts) != {"ad", "as", "pd", "ps", "w", "l", "pre_layout"}:
                raise ValueError(f"unexpected MOS parameters: {line}")
            if source < drain:
                drain, source = source, drain
                parts["ad"], parts["as"] = parts["as"], parts["ad"]
                parts["pd"], parts["ps"] = parts["ps"], parts["pd"]
            body = f"{drain} {gate} {source} {bulk} {model} " + " ".join(f"{name}={text}" for name, text in parts.items())
        groups.setdefault(body, []).append(fields[0])

    merged = [f"{names[0]} {body} m={len(names)}" if len(names) > 1 else f"{names[0]} {body}"
              for body, names in groups.items()]
    return kept[:1] + merged + kept[1:]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target")
    arguments = parser.parse_args()
    with open(arguments.source, encoding="ascii") as handle:
        lines = [line.rstrip("\n") for line in handle]
    if not any(line.startswith(".subckt") for line in lines) or not any(line.startswith(".ends") for line in lines):
        print(f"{arguments.source}: no subcircuit", file=sys.stderr)
        return 1
    output = []
    body = []
    inside = False
    for line in lines:
        if line.startswith(".subckt"):
            inside = True
            body = [line]
        elif line.startswith(".ends"):
            output.extend(merge(body))
            output.append(line)
            inside = False
        elif inside:
            body.append(line)
        else:
            output.append(line)
    with open(arguments.target, "w", encoding="ascii") as handle:
        handle.write("\n".join(output) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
