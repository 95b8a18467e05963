import math
from pathlib import Path

from .waveform import MeasureError, value_at


def low_pass(time, values, bandwidth):
    """First-order low-pass at bandwidth in Hz, exact for the linear interpolation between points.

    The output starts at the first value, as from a settled operating point.
    """
    if bandwidth <= 0:
        raise MeasureError(f"bandwidth of {bandwidth:g} Hz")
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError(f"{len(time)} times for {len(values)} values")
    tau = 1 / (2 * math.pi * bandwidth)
    filtered = [values[0]]
    for index in range(1, len(time)):
        span = time[index] - time[index - 1]
        if span <= 0:
            raise MeasureError(f"time does not rise at {time[index]:g} s")
        decay = math.exp(-span / tau)
        slope = (values[index] - values[index - 1]) / span
        start = filtered[-1] - values[index - 1] + slope * tau
        filtered.append(values[index] - slope * tau + start * decay)
    return filtered


def step_excursions(time, values, step_time, code_step, hold):
    """Largest excursion beyond the final value, and against the step's direction, in LSB of the step.

    The value before the step is read 1 ns ahead of it and the final value 1 ns before the hold
    ends; a step against the code's direction or of no size is refused.
    """
    if code_step == 0:
        raise MeasureError("a code step of zero")
    start = step_time - 1e-9
    end = step_time + hold - 1e-9
    before = value_at(time, values, start)
    final = value_at(time, values, end)
    change = final - before
    if change * code_step <= 0:
        raise MeasureError(f"step of {code_step:+d} codes at {step_time:g} s moved the value by {change:g}")
    size = abs(change) / abs(code_step)
    direction = 1 if change > 0 else -1
    window = [value for moment, value in zip(time, values) if start <= moment <= end]
    beyond = max([0.0] + [direction * (value - final) for value in window]) / size
    wrong_way = max([0.0] + [direction * (before - value) for value in window]) / size
    return beyond, wrong_way


def read_probe_table(path):
    """Replica outputs in mV by code and probe state ('off', 'up', 'down') from track_overlap.txt."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or lines[0] != ["code", "probe", "vrep_mv"]:
        raise MeasureError(f"{path}: no table of code, probe and vrep_mv")
    outputs = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3 or fields[1] not in ("off", "up", "down"):
            raise MeasureError(f"{path}:{number}: {' '.join(fields)}")
        try:
            code, value = int(fields[0]), float(fields[2])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not math.isfinite(value) or (code, fields[1]) in outputs:
            raise MeasureError(f"{path}:{number}: {' '.join(fields)}")
        outputs[code, fields[1]] = value
    return outputs


def band_overlap_lsb(outputs, code, lsb):
    """Overlap of the + test at code and the - test at code + 1, less that step, in LSB.

    The replica output falls as the code rises; probe up lowers it and probe down raises it.
    """
    try:
        step = outputs[code, "off"] - outputs[code + 1, "off"]
        up = outputs[code, "off"] - outputs[code, "up"]
        down = outputs[code + 1, "down"] - outputs[code + 1, "off"]
    except KeyError as error:
        raise MeasureError(f"no replica output for {error.args[0]}") from None
    for name, value in (("step", step), ("probe up", up), ("probe down", down), ("lsb", lsb)):
        if value <= 0:
            raise MeasureError(f"{name} of {value:g} mV at code {code}")
    return (up + down - step) / lsb


def carry_overlaps(outputs, carry, span=8):
    """Band overlaps in LSB at the codes carry - 1, carry and carry + 1.

    The LSB is the mean step from carry - span to carry + span, which no single unit's error moves much.
    """
    try:
        lsb = (outputs[carry - span, "off"] - outputs[carry + span, "off"]) / (2 * span)
    except KeyError as error:
        raise MeasureError(f"no replica output for {error.args[0]}") from None
    return [band_overlap_lsb(outputs, code, lsb) for code in (carry - 1, carry, carry + 1)]
