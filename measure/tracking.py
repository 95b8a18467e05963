import bisect
import math

from .track_step import low_pass
from .waveform import MeasureError, crossings, value_at

# the gain slice's tail node falls 3 db at 87 mhz at tt, 89 mhz at ss_cold and 84 mhz at ff_hot;
# the widest passes the most of a switching spike
TAIL_BANDWIDTH = 89e6

CODE_BITS = [f"v(code{bit})" for bit in range(6)]


def code_at(table, when, level):
    """The search's code from its six bit lines at one moment."""
    return sum((value_at(table["time"], table[name], when) > level) << bit for bit, name in enumerate(CODE_BITS))


def average(time, values, start, stop):
    """Trapezoidal mean of values from start to stop, both inside the record."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the record {time[0]:g} to {time[-1]:g}")
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def edge(table, name, level, number, start=0.0):
    """Time of the number-th rising edge of a line after start."""
    found = [moment for moment in crossings(table["time"], table[name], level, "rise") if moment > start]
    if len(found) < number:
        raise MeasureError(f"{name} rises {len(found)} times after {start:g} s, expected at least {number}")
    return found[number - 1]


def probe_edges(table, level, start, stop):
    """Rising edges of either probe between start and stop, in order."""
    found = []
    for name in ("v(probe_up)", "v(probe_down)"):
        found += crossings(table["time"], table[name], level, "rise")
    return sorted(moment for moment in found if start < moment < stop)


def code_moves(codes):
    """Number of code changes in a sequence, and the largest single change."""
    changes = [abs(later - earlier) for earlier, later in zip(codes, codes[1:]) if later != earlier]
    return len(changes), max(changes, default=0)


def ramp_figures(table, window=25e-9):
    """Replica error from 2/3 vdd with the probe off, from the first background step to the restart,
    and the tracked code less the code of the foreground search that the restart runs.

    The error is the mean of vrep less 2/3 vdd over window before each probe turns on, which is at
    least two clocks after the last probe turned off."""
    time = table["time"]
    level = table["v(vdd)"][0] / 2
    ready = edge(table, "v(ready)", level, 1)
    restart = edge(table, "v(restart)", level, 1, ready)
    searched = edge(table, "v(ready)", level, 1, restart)
    held = code_at(table, ready + 100e-9, level)

    samples = probe_edges(table, level, ready, restart)
    if not samples:
        raise MeasureError("no background decision between ready and restart")
    codes = [code_at(table, moment - 1e-9, level) for moment in samples]
    moves, largest = code_moves([held] + codes)
    stepped = [index for index, code in enumerate(codes) if code != held]
    if not stepped:
        raise MeasureError(f"the code stayed at {held} through the ramp, so no background step was seen")

    error = table["v(xip.vrep)"]
    supply = table["v(vdd)"]
    errors = []
    for moment in samples[stepped[0]:]:
        replica = average(time, error, moment - window, moment)
        target = average(time, supply, moment - window, moment) * 2 / 3
        errors.append((replica - target) * 1e3)

    tracked = code_at(table, restart - 10e-9, level)
    foreground = code_at(table, time[-1], level)
    if time[-1] < searched + 100e-9:
        raise MeasureError("the record ends within 100 ns of the second ready")
    return {
        "held_code": held,
        "tracked_code": tracked,
        "foreground_code": foreground,
        "code_lsb": abs(tracked - foreground),
        "steps": moves,
        "largest_step": largest,
        "decisions": len(samples),
        "error_mv": max(abs(value) for value in errors),
    }


def interpolate(time, values, moments):
    """values at each of moments, all inside the record, by linear interpolation."""
    result = []
    for moment in moments:
        if not time[0] <= moment <= time[-1]:
            raise MeasureError(f"time {moment:g} outside the record {time[0]:g} to {time[-1]:g}")
        index = min(max(bisect.bisect_left(time, moment), 1), len(time) - 1)
        span = time[index] - time[index - 1]
        share = (moment - time[index - 1]) / span if span > 0 else 1.0
        result.append(values[index - 1] + share * (values[index] - values[index - 1]))
    return result


def quiet_figures(table, bandwidth, period=1e-6, step=1e-9, outputs=8):
    """Code moves after ready, and the largest change of any filtered output current from its value at
    the same phase of the ripple period recorded just before track rose, in percent of its mean there.

    The comparison at the same phase takes out the supply ripple's own share, which is there with
    track low too."""
    time = table["time"]
    level = max(table["v(vdd)"]) / 2
    ready = edge(table, "v(ready)", level, 1)
    track = edge(table, "v(track)", level, 1)
    if track - period < ready + 100e-9:
        raise MeasureError(f"track rises {track - ready:g} s after ready, less than one ripple period and 100 ns")

    count = int((time[-1] - ready - 100e-9) / 50e-9)
    codes = [code_at(table, ready + 100e-9 + index * 50e-9, level) for index in range(count)]
    moves, _ = code_moves(codes)
    decisions = len(probe_edges(table, level, track, time[-1]))

    reference_times = [track - period + index * step for index in range(int(round(period / step)))]
    later_count = int((time[-1] - track) / step)
    later_times = [track + index * step for index in range(later_count)]
    worst = 0.0
    for output in range(outputs):
        name = f"i(vmeter{output})"
        if name not in table:
            raise MeasureError(f"no column {name}")
        filtered = low_pass(time, table[name], bandwidth)
        reference = interpolate(time, filtered, reference_times)
        mean = abs(sum(reference) / len(reference))
        if mean <= 0:
            raise MeasureError(f"{name} carries no current")
        later = interpolate(time, filtered, later_times)
        for index, value in enumerate(later):
            worst = max(worst, abs(value - reference[index % len(reference)]) / mean * 100)
    return {"moves": moves, "decisions": decisions, "pct": worst}


def step_figures(table, period=50e-9, first_edge=5e-9):
    """Code at ready, code at the end of the record and the moment of its last change, sampled mid-cycle, from
    a deck whose logic swings to its first supply."""
    level = table["v(vdd)"][0] / 2
    ready = edge(table, "v(ready)", level, 1)
    moments = []
    moment = first_edge + period / 2
    while moment <= table["time"][-1]:
        if moment > ready:
            moments.append(moment)
        moment += period
    if not moments:
        raise MeasureError("the record ends at ready")
    codes = [code_at(table, when, level) for when in moments]
    changes = [when for when, earlier, later in zip(moments[1:], codes, codes[1:]) if later != earlier]
    return ready, codes[0], codes[-1], changes[-1] if changes else ready
