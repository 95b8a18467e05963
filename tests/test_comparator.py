import pytest

from measure.comparator import decisions, ramp_offset, slowest_delay
from measure.waveform import MeasureError

SUPPLY = 1.8
PERIOD = 150e-9
STEP = 1e-12


def comparator_record(offset, strobes, difference_of, delay=0.5e-9, hysteresis=0.0):
    """A strobed comparator with a known offset and delay, sampled as ngspice would write it."""
    time, strobe, output, difference = [], [], [], []
    level = 0.0
    for index in range(strobes):
        start = index * PERIOD + 10e-9
        held = difference_of(start)
        threshold = offset - hysteresis if level else offset + hysteresis
        decided = SUPPLY if held > threshold else 0.0
        for moment, strobe_level, output_level in (
                (start - STEP, 0.0, level), (start + STEP, SUPPLY, level),
                (start + delay - STEP, SUPPLY, level), (start + delay + STEP, SUPPLY, decided),
                (start + 50e-9, SUPPLY, decided), (start + 52e-9, 0.0, decided)):
            time.append(moment)
            strobe.append(strobe_level)
            output.append(output_level)
            difference.append(difference_of(moment))
        level = decided
    return time, strobe, output, difference


def triangle(moment, turn=30 * PERIOD, sweep=8e-3):
    slope = 2 * sweep / turn
    return -sweep + slope * moment if moment < turn else sweep - slope * (moment - turn)


@pytest.mark.parametrize("offset", [2e-3, -3e-3])
def test_ramp_offset_recovers_sign_and_size(offset):
    records = decisions(*comparator_record(offset, 60, triangle), SUPPLY)
    found = ramp_offset(records, 0, 30 * PERIOD, 60 * PERIOD)
    assert found == pytest.approx(offset, abs=0.3e-3)


def test_hysteresis_cancels_between_ramps():
    records = decisions(*comparator_record(1e-3, 60, triangle, hysteresis=2e-3), SUPPLY)
    assert ramp_offset(records, 0, 30 * PERIOD, 60 * PERIOD) == pytest.approx(1e-3, abs=0.3e-3)


def test_decision_delay_is_measured_from_the_strobe():
    square = lambda moment: 5e-3 if int(moment / PERIOD) % 2 else -5e-3
    records = decisions(*comparator_record(0, 8, square, delay=0.7e-9), SUPPLY)
    assert slowest_delay(records, 0) == pytest.approx(0.7e-9, rel=0.01)


def test_decision_is_high_when_the_input_is_above():
    records = decisions(*comparator_record(0, 4, lambda moment: 5e-3), SUPPLY)
    assert all(record["above"] for record in records)


def test_ramp_that_never_flips_fails():
    records = decisions(*comparator_record(20e-3, 60, triangle), SUPPLY)
    with pytest.raises(MeasureError):
        ramp_offset(records, 0, 30 * PERIOD, 60 * PERIOD)


def test_missing_strobe_fails():
    with pytest.raises(MeasureError):
        decisions([0, 1e-9, 2e-9], [0, 0, 0], [0, 0, 0], [0, 0, 0], SUPPLY)


def test_no_output_change_fails():
    records = decisions(*comparator_record(0, 4, lambda moment: 5e-3), SUPPLY)
    with pytest.raises(MeasureError):
        slowest_delay(records, 2 * PERIOD)
