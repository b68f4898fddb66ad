"""Reading ngspice wrdata tables and finding events in them."""

import numpy as np


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Every named column must be there, every row must parse, and time must rise.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not lines:
        raise ValueError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in ["time", *columns] if name not in names]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not a number")
    table = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(table["time"]) < 0.0):
        raise ValueError(f"{path}: time does not rise")
    return table


def crossings(time, values, level, rising):
    """Times where values cross level in one direction, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = values[index]
    v1 = values[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, instants):
    """Values at given instants, linearly interpolated; instants must lie inside the run."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("an instant lies outside the simulated time")
    return np.interp(instants, time, values)


def midlevel(values):
    """Half-way between the lowest and highest value of a logic signal."""
    low = float(np.min(values))
    high = float(np.max(values))
    if high - low <= 0.0:
        raise ValueError("the signal never switches")
    return 0.5 * (low + high)
