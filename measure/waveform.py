import math
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: {names[0]} runs backwards")
    # ngspice repeats a time point at breakpoints; the later row stands
    keep = [index for index in range(len(scale)) if index + 1 == len(scale) or scale[index + 1] > scale[index]]
    return {name: [values[index] for index in keep] for name, values in columns.items()}


def crossings(time, values, level, edge):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if edge == "rise" and before < 0 <= after or edge == "fall" and before > 0 >= after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """Linear interpolation of values at one time inside the record."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:g} outside the record {time[0]:g} to {time[-1]:g}")
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            share = (when - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]
