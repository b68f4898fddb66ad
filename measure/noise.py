"""Integrated noise of the .noise runs, total and by block."""

import math
import re

LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")

# Groups in the order they are tried; a device goes to the first that matches its path
GROUPS = (
    ("ota_input_pair", (".xota.xinp.", ".xota.xinn.")),
    ("ota", (".xota.",)),
    ("output_switch", (".xoutputp.", ".xoutputn.")),
    ("loop_switches", (".xflipp.", ".xflipn.", ".xsumming.")),
    ("cmfb", (".xcmfb.",)),
    ("reference_bias", (".xref.", ".xbias.")),
)


def read_totals(path):
    """Integrated output noise of a noise2 print: the total and each device's share.

    A device's share is the root sum of squares of its listed sources. Its own
    total line is used only where it lists no sources, because the OSDI devices'
    total lines are not their sources' sum.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    entries = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a 'name = value' line")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}:{number}: the value is not a number") from None
        if not math.isfinite(value) or value < 0.0:
            raise ValueError(f"{path}:{number}: the noise is not a finite positive number")
        entries.append((match.group(1), value))
    totals = [value for name, value in entries if name == "onoise_total"]
    if len(totals) != 1:
        raise ValueError(f"{path} has {len(totals)} onoise_total lines, expected one")

    prefix = "onoise_total_"
    sources = [(name[len(prefix):], value) for name, value in entries if name.startswith(prefix)]
    names = {name for name, _ in sources}

    # A device is a name with no other name ahead of it at an underscore; a hold-loop print
    # holds some 20,000 lines, so each name is looked up by its own prefixes.
    def prefixes(name):
        return (name[:index] for index, letter in enumerate(name) if letter == "_")

    tops = {name for name in names if not any(head in names for head in prefixes(name))}
    parts = {name: [] for name in tops}
    largest = {}
    for name, value in sources:
        if name in tops:
            largest[name] = max(value, largest.get(name, value))
            continue
        for head in prefixes(name):
            if head in tops:
                parts[head].append(value)
                break
    devices = {}
    for name in tops:
        if parts[name]:
            devices[name] = math.sqrt(sum(value * value for value in parts[name]))
        else:
            devices[name] = largest[name]
    if not devices:
        raise ValueError(f"{path} lists no device")
    return totals[0], devices


def group_of(device):
    for group, markers in GROUPS:
        if any(marker in device for marker in markers):
            return group
    return "other"


def grouped(devices):
    """Root sum of squares of the devices in each group."""
    power = {group: 0.0 for group, _ in GROUPS}
    power["other"] = 0.0
    for device, value in devices.items():
        power[group_of(device)] += value * value
    return {group: math.sqrt(total) for group, total in power.items()}
