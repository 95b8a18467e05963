import pytest

from measure.outputs import ripple_pct, spread_pct, tail_margin_mv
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


def test_tail_margin_picks_the_smallest_either_order():
    devices = [(0.30, 0.10), (0.20, 0.12), (0.25, 0.05)]
    assert tail_margin_mv(devices) == pytest.approx(80)
    assert tail_margin_mv(list(reversed(devices))) == pytest.approx(80)


def test_tail_margin_goes_negative_out_of_saturation():
    assert tail_margin_mv([(0.08, 0.10), (0.3, 0.1)]) == pytest.approx(-20)


@pytest.mark.parametrize("devices", [[], [(0.0, 0.1)], [(0.2, -0.1)]])
def test_tail_margin_refuses_garbled_devices(devices):
    with pytest.raises(MeasureError):
        tail_margin_mv(devices)
