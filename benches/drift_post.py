import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.waveform import MeasureError, read_table, value_at


def window_edges(temperatures, errors_mv, start, window_mv=30.0):
    """Temperatures below and above start at which the error first leaves +-window_mv.

    None on a side where the error stays inside the window to the end of the sweep.
    """
    if len(temperatures) != len(errors_mv) or len(temperatures) < 2:
        raise MeasureError(f"{len(temperatures)} temperatures against {len(errors_mv)} errors")
    if any(later <= earlier for earlier, later in zip(temperatures, temperatures[1:])):
        raise MeasureError("temperatures must rise through the sweep")
    if not all(math.isfinite(value) for value in list(temperatures) + list(errors_mv)):
        raise MeasureError("value not finite")
    if abs(value_at(temperatures, errors_mv, start)) > window_mv:
        raise MeasureError(f"error already outside {window_mv:g} mV at {start:g} C")

    def edge(indices):
        previous_temperature, previous_error = start, value_at(temperatures, errors_mv, start)
        for index in indices:
            temperature, error = temperatures[index], errors_mv[index]
            if abs(error) > window_mv:
                limit = math.copysign(window_mv, error)
                share = (limit - previous_error) / (error - previous_error)
                return previous_temperature + share * (temperature - previous_temperature)
            previous_temperature, previous_error = temperature, error
        return None

    above = [index for index in range(len(temperatures)) if temperatures[index] > start]
    below = [index for index in reversed(range(len(temperatures))) if temperatures[index] < start]
    return edge(below), edge(above)


def slope_mv_per_k(temperatures, errors_mv, start, span=5.0):
    """Central difference of the error over start +-span, clipped to the sweep."""
    low = max(temperatures[0], start - span)
    high = min(temperatures[-1], start + span)
    if high <= low:
        raise MeasureError(f"no span about {start:g} C")
    return (value_at(temperatures, errors_mv, high) - value_at(temperatures, errors_mv, low)) / (high - low)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasureError("SIGNOFF_TEMP is not set")
    start = float(os.environ["SIGNOFF_TEMP"])
    table = read_table(folder / "drift_sweep.txt")
    names = list(table)
    if len(names) != 3:
        raise MeasureError(f"drift_sweep.txt holds {names}, expected the sweep, v(vdd) and v(xip.vrep)")
    temperatures, supply, replica = (table[name] for name in names)
    errors_mv = [(output - 2 * vdd / 3) * 1e3 for output, vdd in zip(replica, supply)]
    lower, upper = window_edges(temperatures, errors_mv, start)

    print(f"drift_mv_per_k = {slope_mv_per_k(temperatures, errors_mv, start):.3f}")
    for side, edge, end in (("down", lower, temperatures[0]), ("up", upper, temperatures[-1])):
        if edge is None:
            print(f"window held {side} to {end:g} C, the end of the sweep")
            print(f"temp_{side}_k = {abs(end - start):.2f}")
        else:
            print(f"window left {side} at {edge:.2f} C")
            print(f"temp_{side}_k = {abs(edge - start):.2f}")
        print(f"temp_{side}_held = {int(edge is None)}")


if __name__ == "__main__":
    main()
