from pathlib import Path

from measure.model_yield import read_calibrations, read_records
from measure.tracking import CODE_BITS, average, interpolate, probe_edges
from measure.waveform import MeasureError, crossings, read_table

TRACE_COLUMNS = ["time", "v(vdd)", "v(rst_n)", "v(restart)", "v(ready)", "code", "error_mv"]
RAMP_COLUMNS = ["time", "v(vdd)", "v(xip.vrep)", "v(ready)", "v(restart)", "v(probe_up)", "v(probe_down)"] + CODE_BITS
SWEEP_COLUMNS = ["temperature_c", "code", "error_mv"]


def run_file(folder, name):
    """The one file of this name under a signoff run folder."""
    paths = sorted(Path(folder).rglob(name))
    if len(paths) != 1:
        raise MeasureError(f"{folder}: {len(paths)} files named {name}, expected exactly one")
    return paths[0]


def calibration_trace(path):
    """Time in us, code, replica error and ready of the top bench's trace file."""
    table = read_table(path)
    if list(table) != TRACE_COLUMNS:
        raise MeasureError(f"{path}: columns {list(table)}, expected {TRACE_COLUMNS}")
    codes = table["code"]
    if any(code != int(code) or not 0 <= code <= 63 for code in codes):
        raise MeasureError(f"{path}: a code outside 0 to 63")
    supply = table["v(vdd)"][-1]
    if supply <= 0:
        raise MeasureError(f"{path}: supply of {supply:g} V at the end")
    ready = [level > supply / 2 for level in table["v(ready)"]]
    if not any(ready):
        raise MeasureError(f"{path}: ready never rises")
    time_us = [time * 1e6 for time in table["time"]]
    return {
        "time_us": time_us,
        "code": [int(code) for code in codes],
        "error_mv": table["error_mv"],
        "ready": ready,
        "release_us": crossings(time_us, table["v(rst_n)"], supply / 2, "rise"),
        "restart_us": crossings(time_us, table["v(restart)"], supply / 2, "rise"),
    }


def gain_curve(path):
    """Frequency in Hz and gain in dB of one slice, from the calibrated deck's .ac."""
    table = read_table(path)
    names = list(table)
    if names != ["frequency", "gain"]:
        raise MeasureError(f"{path}: columns {names}, expected frequency and gain")
    frequency, gain = table["frequency"], table["gain"]
    if frequency[0] <= 0 or any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasureError(f"{path}: frequency must be positive and rising")
    return frequency, gain


def drift_curve(path):
    """Temperature in C and replica error from 2/3 supply in mV, from the drift bench's sweep."""
    table = read_table(path)
    names = list(table)
    if len(names) != 3 or names[1:] != ["v(vdd)", "v(xip.vrep)"]:
        raise MeasureError(f"{path}: columns {names}, expected the sweep, v(vdd) and v(xip.vrep)")
    temperatures = table[names[0]]
    if len(temperatures) < 2 or any(later <= earlier for earlier, later in zip(temperatures, temperatures[1:])):
        raise MeasureError(f"{path}: temperature must rise through the sweep")
    if any(supply <= 0 for supply in table["v(vdd)"]):
        raise MeasureError(f"{path}: supply at or below zero")
    errors = [(output - 2 * supply / 3) * 1e3 for output, supply in zip(table["v(xip.vrep)"], table["v(vdd)"])]
    return temperatures, errors


def run_temperature(path):
    """The temperature in C that signoff set in a run's deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = [line.split() for line in path.read_text().splitlines() if line.lower().startswith(".temp")]
    if len(found) != 1 or len(found[0]) != 2:
        raise MeasureError(f"{path}: expected one .temp line")
    try:
        return float(found[0][1])
    except ValueError:
        raise MeasureError(f"{path}: .temp of {found[0][1]}") from None


def sample_currents(folder, name="calibrated_currents.txt", count=8):
    """The eight output currents of every mismatch sample under a run folder, by sample folder."""
    folder = Path(folder)
    paths = sorted(folder.rglob(name))
    if not paths:
        raise MeasureError(f"{folder}: no {name}")
    samples = {}
    for path in paths:
        table = read_table(path)
        currents = [abs(values[-1]) for values in list(table.values())[1:]]
        if len(currents) != count:
            raise MeasureError(f"{path}: {len(currents)} currents, expected {count}")
        if min(currents) <= 0:
            raise MeasureError(f"{path}: an output carries no current")
        samples[path.parent.relative_to(folder).as_posix()] = currents
    return samples


def deviations_pct(currents):
    """Each output's distance from the mean of all, in percent of the mean, with its sign."""
    if not currents:
        raise MeasureError("no currents")
    mean = sum(currents) / len(currents)
    if mean <= 0:
        raise MeasureError(f"mean current of {mean:g}")
    return [(current - mean) / mean * 100 for current in currents]


def model_errors(path):
    """Codes and errors in mV of the model's calibrations, from its CSV file."""
    records = read_calibrations(path)
    if not records:
        raise MeasureError(f"{path}: no calibrations")
    return [code for _, code, _ in records], [error for _, _, error in records]


def inside_pct(errors, window_mv):
    """Share of calibrations within +-window_mv, in percent."""
    if not errors:
        raise MeasureError("no calibrations")
    return sum(abs(error) <= window_mv for error in errors) / len(errors) * 100


def sweep_trace(path):
    """Temperature in C, code and replica error in mV of the model's traced part, from its CSV file."""
    records = read_records(path, SWEEP_COLUMNS)
    if len(records) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return ([record["temperature_c"] for record in records], [record["code"] for record in records],
            [record["error_mv"] for record in records])


def ramp_trace(path, period=50e-9, first_edge=5e-9, window=25e-9):
    """Supply, replica error and code of the track_ramp bench against time in us, and the error with the
    probe off before each background decision, as track_error reads it.

    The code is read mid-cycle because the bits change on the clock edge."""
    table = read_table(path)
    if list(table) != RAMP_COLUMNS:
        raise MeasureError(f"{path}: columns {list(table)}, expected {RAMP_COLUMNS}")
    time = table["time"]
    supply = table["v(vdd)"]
    if min(supply) <= 0:
        raise MeasureError(f"{path}: supply at or below zero")

    # the logic swings to the supply at the start of the deck
    level = supply[0] / 2
    ready = crossings(time, table["v(ready)"], level, "rise")
    if not ready:
        raise MeasureError(f"{path}: ready never rises")
    restart = [moment for moment in crossings(time, table["v(restart)"], level, "rise") if moment > ready[0]]
    stop = restart[0] if restart else time[-1]

    moments = [first_edge + period / 2 + index * period for index in range(int((time[-1] - first_edge) / period))]
    codes = [0] * len(moments)
    for bit, name in enumerate(CODE_BITS):
        for index, value in enumerate(interpolate(time, table[name], moments)):
            codes[index] += (value > level) << bit

    probes = [moment for moment in probe_edges(table, level, ready[0], stop) if moment - window >= time[0]]
    probe_errors = [(average(time, table["v(xip.vrep)"], moment - window, moment)
                     - average(time, supply, moment - window, moment) * 2 / 3) * 1e3 for moment in probes]

    return {
        "time_us": [moment * 1e6 for moment in time],
        "supply": supply,
        "error_mv": [(output - 2 * vdd / 3) * 1e3 for output, vdd in zip(table["v(xip.vrep)"], supply)],
        "code_us": [moment * 1e6 for moment in moments],
        "code": codes,
        "ready_us": [moment * 1e6 for moment in ready],
        "restart_us": [moment * 1e6 for moment in restart],
        "probe_us": [moment * 1e6 for moment in probes],
        "probe_error_mv": probe_errors,
    }
