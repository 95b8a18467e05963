import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import characterisation
from measure.model_yield import calibration_yield, read_calibrations
from measure.waveform import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def test_replica_fit_recovers_resistance_and_curvature():
    currents = [20e-6 + 1e-6 * index for index in range(60)]
    drops = [12e3 * current - 3e5 * current ** 2 for current in currents]
    resistance, curvature, worst = characterisation.fit_replica(currents, drops, (0.4, 0.8))
    assert resistance == pytest.approx(12e3, rel=1e-6)
    assert curvature == pytest.approx(-3e5, rel=1e-4)
    assert worst < 1e-9


def test_replica_fit_needs_points_in_the_window():
    with pytest.raises(MeasureError):
        characterisation.fit_replica([1e-6, 2e-6], [0.01, 0.02], (0.5, 0.7))


def replica_table(resistance):
    currents = [20e-6 + 0.5e-6 * index for index in range(141)]
    return {
        "i-sweep": currents,
        "supply": [1.8] * len(currents),
        "replica": [1.8 - resistance * current for current in currents],
        "tap": [1.2] * len(currents),
        "feed": [0.5 + 6e3 * current for current in currents],
    }


def test_replica_crossing_feed_voltage():
    resistance, curvature, _, feed = characterisation.replica(replica_table(12e3))
    assert resistance == pytest.approx(12e3, rel=1e-6)
    assert curvature == pytest.approx(0, abs=1)
    # the drop reaches 0.6 V at 50 uA, where the feed sits at 0.8 V
    assert feed == pytest.approx(0.8, rel=1e-6)


def test_replica_that_never_crosses_fails():
    with pytest.raises(MeasureError):
        characterisation.replica(replica_table(1e3))


def test_dac_gains_and_half_cell():
    reference = [10e-6] * 64
    trimmed = [(27 + code + 0.5) * 1e-6 for code in range(64)]
    gains = characterisation.dac_gains({"reference": reference, "trimmed": trimmed})
    assert gains[0] == pytest.approx(2.75)
    assert gains[63] == pytest.approx(9.05)
    off = {"reference": [10e-6] * 4, "trimmed": [(27 + code) * 1e-6 for code in characterisation.HALF_CODES]}
    assert characterisation.half_gain({"reference": reference, "trimmed": trimmed}, off) == pytest.approx(0.05)


def test_dac_gains_must_rise_with_code():
    trimmed = [(27 + code) * 1e-6 for code in range(64)]
    trimmed[33], trimmed[32] = trimmed[32], trimmed[33]
    with pytest.raises(MeasureError):
        characterisation.dac_gains({"reference": [10e-6] * 64, "trimmed": trimmed})


def test_dac_gains_need_every_code():
    with pytest.raises(MeasureError):
        characterisation.dac_gains({"reference": [10e-6] * 63, "trimmed": [1e-6 * code for code in range(1, 64)]})


def test_dac_time_constant():
    tau, start, final = 25e-9, 48e-6, 56e-6
    time = [index * 1e-9 for index in range(171)]
    trimmed = [start if moment < characterisation.STEP_AT else
               final - (final - start) * math.exp(-(moment - characterisation.STEP_AT) / tau) for moment in time]
    assert characterisation.dac_tau({"time": time, "trimmed": trimmed}, final) == pytest.approx(tau, rel=0.02)


def test_dac_step_that_overshoots_fails():
    time = [index * 1e-9 for index in range(171)]
    trimmed = [48e-6 if moment < characterisation.STEP_AT else 57e-6 for moment in time]
    with pytest.raises(MeasureError):
        characterisation.dac_tau({"time": time, "trimmed": trimmed}, 56e-6)


def test_mismatch_header_turns_the_switch_on():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.include models.spice\n"
    changed = characterisation.mismatch_header(header)
    assert ".param MC_MM_SWITCH=1\n" in changed
    assert ".param MC_PR_SWITCH=0\n" in changed
    assert changed.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0") == header


def test_mismatch_header_without_the_switch_fails():
    with pytest.raises(MeasureError):
        characterisation.mismatch_header("* tt\n.include models.spice\n")


def test_sigma():
    assert characterisation.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(MeasureError):
        characterisation.sigma([1.0])


def test_spread_of_the_copies():
    mean, comparator_sigma, divider_sigma = characterisation.spread([1e-3, -1e-3, 3e-3], [2e-4, -2e-4, 0.0])
    assert mean == pytest.approx(1e-3)
    assert comparator_sigma == pytest.approx(2e-3)
    assert divider_sigma == pytest.approx(2e-4)


def test_copies_that_are_all_alike_fail():
    with pytest.raises(MeasureError):
        characterisation.spread([-0.4e-3] * 30, [1e-4 * index for index in range(30)])
    with pytest.raises(MeasureError):
        characterisation.spread([1e-4 * index for index in range(30)], [0.0] * 30)


def copy_lines(offsets, taps):
    return "".join(f"copy {index} {offset} {tap}\n" for index, (offset, tap) in enumerate(zip(offsets, taps)))


def test_copies_read_in_any_order():
    offsets = [1e-3 * (index - 15) / 5 for index in range(30)]
    taps = [1.2 + 1e-4 * index for index in range(30)]
    text = "ngspice output\n" + copy_lines(offsets, taps)
    shuffled = "".join(reversed(text.splitlines(keepends=True)))
    read_offsets, read_taps = characterisation.copies(shuffled)
    assert read_offsets == pytest.approx(offsets)
    assert read_taps == pytest.approx(taps)


def test_copies_missing_one_fail():
    text = copy_lines([0.0] * 30, [1.2] * 30).splitlines(keepends=True)
    with pytest.raises(MeasureError):
        characterisation.copies("".join(text[:-1]))


def test_copy_at_the_edge_of_the_span_fails():
    offsets = [0.0] * 30
    offsets[7] = characterisation.SPAN * (1 - 2.0 ** -characterisation.TRIALS)
    with pytest.raises(MeasureError):
        characterisation.copies(copy_lines(offsets, [1.2] * 30))


def test_copies_deck_has_every_copy_and_the_header():
    deck = characterisation.copies_deck("header.spice", "cells.spice", count=3, trials=2)
    assert deck.splitlines()[1] == ".include header.spice"
    for index in range(3):
        assert f"xdut{index} vdd 0 inp{index} inn{index} strobe{index} cmp{index} strongarm" in deck
        assert f'echo "copy {index} $&offset{index} $&tap{index}"' in deck
    assert "repeat 2" in deck


def test_parameters_round_trip(tmp_path):
    values = {"reference_current": 8.5e-6, "dac_gain_0": 3.05}
    path = tmp_path / "parameters.txt"
    characterisation.write_parameters(path, values, "tt")
    assert characterisation.read_parameters(path) == pytest.approx(values)


def test_parameters_garbled_line_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("reference_current 8.5e-6\ndac_gain_0 three\n")
    with pytest.raises(MeasureError):
        characterisation.read_parameters(path)


def test_yield_counts_the_window_both_ways():
    errors = [44.9, -44.9, 45.1, -60.0]
    for order in (errors, errors[::-1]):
        records = [(index, 26, error) for index, error in enumerate(order)]
        assert calibration_yield(records, 4) == (50.0, 60.0)


def test_yield_needs_every_calibration():
    with pytest.raises(MeasureError):
        calibration_yield([(0, 26, 1.0)], 2)
    with pytest.raises(MeasureError):
        calibration_yield([(1, 26, 1.0), (0, 26, 1.0)], 2)


def test_calibrations_file(tmp_path):
    path = tmp_path / "calibrations.csv"
    path.write_text("calibration,code,error_mv\n0,26,1.5\n1,24,-12.25\n")
    assert read_calibrations(path) == [(0, 26, 1.5), (1, 24, -12.25)]


@pytest.mark.parametrize("text", [
    "code,error_mv\n26,1.5\n",
    "calibration,code,error_mv\n0,26\n",
    "calibration,code,error_mv\n0,26,lots\n",
    "calibration,code,error_mv\n0,64,1.0\n",
])
def test_garbled_calibrations_fail(tmp_path, text):
    path = tmp_path / "calibrations.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_calibrations(path)


def test_missing_calibrations_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_calibrations(tmp_path / "calibrations.csv")
