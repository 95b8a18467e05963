import math

import pytest

from measure.tracking import average, code_at, code_moves, low_pass, quiet_figures, ramp_figures, step_figures
from measure.waveform import MeasureError

HIGH = 1.8


def bits(code):
    return {f"v(code{bit})": HIGH * ((code >> bit) & 1) for bit in range(6)}


def table_of(rows):
    names = list(rows[0])
    return {name: [row[name] for row in rows] for name in names}


def pulse(moment, start, width):
    return HIGH if start <= moment < start + width else 0.0


def ramp_table(codes, errors_mv, probe_times, ready=1e-6, restart=9e-6, searched=11e-6, stop=12e-6):
    """One row a nanosecond: the code and the replica error step at the given times."""
    rows = []
    for index in range(int(stop / 1e-9) + 1):
        moment = index * 1e-9
        code = [value for start, value in codes if moment >= start][-1]
        error = [value for start, value in errors_mv if moment >= start][-1]
        supply = 1.8 + 0.01 * moment / stop
        row = {"time": moment, "v(vdd)": supply, "v(xip.vrep)": supply * 2 / 3 + error * 1e-3,
               "v(ready)": HIGH if ready <= moment < restart + 300e-9 or moment >= searched else 0.0,
               "v(restart)": pulse(moment, restart, 200e-9),
               "v(probe_up)": max(pulse(moment, start, 150e-9) for start in probe_times[0::2]),
               "v(probe_down)": max(pulse(moment, start, 150e-9) for start in probe_times[1::2])}
        row.update(bits(code))
        rows.append(row)
    return table_of(rows)


def test_code_from_bits():
    table = table_of([dict(time=0.0, **bits(37)), dict(time=1e-9, **bits(12))])
    assert code_at(table, 0.0, HIGH / 2) == 37
    assert code_at(table, 1e-9, HIGH / 2) == 12


def test_low_pass_reaches_one_time_constant():
    bandwidth = 1e8
    tau = 1 / (2 * math.pi * bandwidth)
    time = [index * 1e-11 for index in range(2000)]
    output = low_pass(time, [1.0] * len(time), bandwidth)
    index = round(tau / 1e-11)
    assert output[0] == 1.0
    output = low_pass(time, [0.0] + [1.0] * (len(time) - 1), bandwidth)
    assert output[index] == pytest.approx(1 - math.exp(-1), abs=0.02)


def test_average_of_a_line():
    assert average([0, 1, 2], [0, 1, 2], 0.5, 1.5) == pytest.approx(1.0)


def test_moves_and_largest_change():
    assert code_moves([5, 5, 6, 6, 5, 7]) == (3, 2)
    assert code_moves([5, 5]) == (0, 0)


def test_ramp_error_from_first_step_on():
    probes = [index * 0.4e-6 + 1.2e-6 for index in range(19)]
    # an error of 25 mV before the first step is not counted, 12 mV after it is
    table = ramp_table(codes=[(0, 30), (3.1e-6, 31), (6.1e-6, 32), (9.6e-6, 33)],
                       errors_mv=[(0, 25), (3.1e-6, -12), (5e-6, 8)], probe_times=probes)
    figures = ramp_figures(table)
    assert figures["held_code"] == 30
    assert figures["tracked_code"] == 32
    assert figures["foreground_code"] == 33
    assert figures["code_lsb"] == 1
    assert figures["steps"] == 2
    assert figures["error_mv"] == pytest.approx(12, abs=0.05)


def test_ramp_without_a_step_fails():
    probes = [index * 0.4e-6 + 1.2e-6 for index in range(19)]
    table = ramp_table(codes=[(0, 30)], errors_mv=[(0, 1)], probe_times=probes)
    with pytest.raises(MeasureError):
        ramp_figures(table)


def quiet_table(bump, ripple=1e-6, track=3e-6, stop=6e-6):
    rows = []
    for index in range(int(stop / 1e-9) + 1):
        moment = index * 1e-9
        row = {"time": moment, "v(vdd)": 1.8, "v(ready)": HIGH if moment >= 0.5e-6 else 0.0,
               "v(track)": HIGH if moment >= track else 0.0,
               "v(probe_up)": pulse(moment, 4e-6, 150e-9), "v(probe_down)": pulse(moment, 4.5e-6, 150e-9)}
        row.update(bits(20))
        for output in range(8):
            current = 100e-6 * (1 + ripple * math.sin(2 * math.pi * 1e6 * moment))
            if moment >= 4.2e-6 and output == 3:
                current += bump * 100e-6
            row[f"i(vmeter{output})"] = current
        rows.append(row)
    return table_of(rows)


def test_quiet_ignores_ripple_present_before_track():
    figures = quiet_figures(quiet_table(bump=0.0, ripple=2e-3), bandwidth=1e9)
    assert figures["moves"] == 0
    assert figures["decisions"] == 2
    assert figures["pct"] < 1e-3


def test_quiet_sees_a_lasting_change():
    figures = quiet_figures(quiet_table(bump=1e-3), bandwidth=1e9)
    assert figures["pct"] == pytest.approx(0.1, rel=0.02)


def test_quiet_needs_a_period_before_track():
    with pytest.raises(MeasureError):
        quiet_figures(quiet_table(bump=0.0, track=1e-6), bandwidth=1e9)


def step_table(codes, ready=1e-6, stop=8e-6):
    rows = []
    for index in range(int(stop / 10e-9) + 1):
        moment = index * 10e-9
        code = [value for start, value in codes if moment >= start][-1]
        rows.append(dict(time=moment, **{"v(vdd)": HIGH, "v(ready)": HIGH if moment >= ready else 0.0},
                         **bits(code)))
    return table_of(rows)


def test_step_codes_and_last_move():
    ready, first, final, last = step_figures(step_table([(0, 8), (0.9e-6, 26), (5.012e-6, 25), (6.512e-6, 24)]))
    assert ready == pytest.approx(1e-6, abs=10e-9)
    assert (first, final) == (26, 24)
    assert last == pytest.approx(6.53e-6)


def test_step_without_ready_fails():
    with pytest.raises(MeasureError):
        step_figures(step_table([(0, 8)], ready=9e-6))
