import math

import pytest

from measure.outputs import inside_supply, ripple_pct, saturation_margin_mv, slice_cm_mv, spread_pct, step_error_lsb
from measure.waveform import MeasureError

EVEN = [100e-6] * 7


def test_spread_of_one_high_output_either_end():
    expected = 1.75 / 100.25 * 100
    assert spread_pct(EVEN + [102e-6]) == pytest.approx(expected)
    assert spread_pct([102e-6] + EVEN) == pytest.approx(expected)


def test_spread_takes_the_larger_side():
    currents = [100e-6] * 6 + [97e-6, 101e-6]
    mean = sum(currents) / 8
    assert spread_pct(currents) == pytest.approx((mean - 97e-6) / mean * 100)
    assert spread_pct(list(reversed(currents))) == pytest.approx((mean - 97e-6) / mean * 100)


def test_spread_ignores_current_sign():
    assert spread_pct([-current for current in EVEN + [102e-6]]) == pytest.approx(1.75 / 100.25 * 100)


def test_ripple_is_relative_to_each_output():
    currents = [100e-6] * 7 + [50e-6]
    ripples = [0.1e-6] * 8
    assert ripple_pct(ripples, currents) == pytest.approx(0.2)
    assert ripple_pct(list(reversed(ripples)), list(reversed(currents))) == pytest.approx(0.2)


def test_ripple_picks_the_worst_either_end():
    ripples = [0.05e-6] * 7 + [0.15e-6]
    assert ripple_pct(ripples, EVEN + [100e-6]) == pytest.approx(0.15)
    assert ripple_pct(list(reversed(ripples)), EVEN + [100e-6]) == pytest.approx(0.15)


@pytest.mark.parametrize("currents", [EVEN, EVEN + [0.0], EVEN + [100e-6, 100e-6]])
def test_wrong_outputs_fail(currents):
    with pytest.raises(MeasureError):
        spread_pct(currents)
    with pytest.raises(MeasureError):
        ripple_pct([0.0] * len(currents), currents)


def test_margin_picks_the_smallest_either_order():
    devices = [(0.30, 0.10), (0.20, 0.12), (0.25, 0.05)]
    assert saturation_margin_mv(devices) == pytest.approx(80)
    assert saturation_margin_mv(list(reversed(devices))) == pytest.approx(80)


def test_margin_goes_negative_out_of_saturation():
    assert saturation_margin_mv([(0.08, 0.10), (0.3, 0.1)]) == pytest.approx(-20)


@pytest.mark.parametrize("devices", [[], [(0.0, 0.1)], [(0.2, -0.1)]])
def test_margin_refuses_garbled_devices(devices):
    with pytest.raises(MeasureError):
        saturation_margin_mv(devices)


def test_nets_inside_the_supply_pass():
    inside_supply([0.3, 0.9, 1.7], 1.8)


@pytest.mark.parametrize("voltages", [[], [0.9, 0.0], [0.0, 0.9], [0.9, 1.8]])
def test_a_net_at_ground_or_the_supply_fails(voltages):
    with pytest.raises(MeasureError):
        inside_supply(voltages, 1.8)


def test_slice_cm_of_a_common_shift():
    outputs = [(1.21, 1.19)] * 8
    assert slice_cm_mv(outputs, 1.8) == pytest.approx(0.0, abs=1e-9)
    assert slice_cm_mv([(1.22, 1.20)] * 8, 1.8) == pytest.approx(10.0)
    assert slice_cm_mv([(1.18, 1.16)] * 8, 1.8) == pytest.approx(30.0)


def test_slice_cm_averages_the_slices_either_order():
    outputs = [(1.2, 1.2)] * 7 + [(1.28, 1.28)]
    assert slice_cm_mv(outputs, 1.8) == pytest.approx(10.0)
    assert slice_cm_mv(list(reversed(outputs)), 1.8) == pytest.approx(10.0)


@pytest.mark.parametrize("outputs, vdd", [([(1.2, 1.2)] * 7, 1.8), ([(1.2, 1.2)] * 7 + [(0.0, 1.2)], 1.8),
                                          ([(1.2, 1.2)] * 8, 0.0), ([(1.2, 1.9)] * 8, 1.8)])
def test_slice_cm_refuses_garbled_outputs(outputs, vdd):
    with pytest.raises(MeasureError):
        slice_cm_mv(outputs, vdd)


def settling(tau, size, rising=True):
    time = [index * 1e-9 for index in range(601)]
    sign = 1 if rising else -1
    values = [50e-6 if t <= 100e-9 else 50e-6 + sign * size * (1 - math.exp(-(t - 100e-9) / tau)) for t in time]
    return time, values


def expected(taus_settled, taus_held, size):
    return size * (math.exp(-taus_settled) - math.exp(-taus_held)) / (1 - math.exp(-taus_held))


def test_step_error_of_one_time_constant():
    time, values = settling(50e-9, 1e-6)
    assert step_error_lsb(time, values, 100e-9, 1, 50e-9, 400e-9) == pytest.approx(expected(1, 8, 1), rel=1e-3)
    time, values = settling(50e-9, 1e-6, rising=False)
    assert step_error_lsb(time, values, 100e-9, -1, 50e-9, 400e-9) == pytest.approx(expected(1, 8, 1), rel=1e-3)


def test_step_error_counts_in_lsb_of_the_step():
    time, values = settling(50e-9, 8e-6)
    assert step_error_lsb(time, values, 100e-9, 8, 100e-9, 400e-9) == pytest.approx(expected(2, 8, 8), rel=1e-3)


@pytest.mark.parametrize("code_step, settle, hold", [(-1, 50e-9, 400e-9), (0, 50e-9, 400e-9),
                                                     (1, 500e-9, 400e-9), (1, 50e-9, 900e-9)])
def test_step_error_refuses_a_wrong_step(code_step, settle, hold):
    time, values = settling(50e-9, 1e-6)
    with pytest.raises(MeasureError):
        step_error_lsb(time, values, 100e-9, code_step, settle, hold)


def test_step_error_refuses_a_flat_record():
    time = [index * 1e-9 for index in range(601)]
    with pytest.raises(MeasureError):
        step_error_lsb(time, [50e-6] * len(time), 100e-9, 1, 50e-9, 400e-9)
