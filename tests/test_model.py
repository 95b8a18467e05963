import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import characterisation
from measure.model_yield import (CYCLE_HEADER, SWEEP_HEADER, calibration_yield, cycle_share, read_calibrations,
                                 read_parts, sweep_yield)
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


def test_mismatch_header_turns_the_switch_on_and_seeds_the_sample():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.include models.spice\n.option seed=1 method=gear\n"
    changed = characterisation.mismatch_header(header, 17)
    assert ".param MC_MM_SWITCH=1\n" in changed
    assert ".param MC_PR_SWITCH=0\n" in changed
    assert ".option seed=17 method=gear\n" in changed
    assert changed.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0").replace("seed=17", "seed=1") == header


def test_mismatch_header_without_the_switch_fails():
    with pytest.raises(MeasureError):
        characterisation.mismatch_header("* tt\n.include models.spice\n.option seed=1\n", 1)


def test_mismatch_header_without_one_seed_fails():
    header = "* tt\n.param MC_MM_SWITCH=0\n.include models.spice\n"
    with pytest.raises(MeasureError):
        characterisation.mismatch_header(header, 1)
    with pytest.raises(MeasureError):
        characterisation.mismatch_header(header + ".option seed=1\n.options seed=2\n", 1)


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


def copy_logs(offsets, taps):
    return [f"ngspice output\ncopy {offset} {tap}\n" for offset, tap in zip(offsets, taps)]


def test_copies_read_in_seed_order():
    offsets = [1e-3 * (index - 15) / 5 for index in range(30)]
    taps = [1.2 + 1e-4 * index for index in range(30)]
    read_offsets, read_taps = characterisation.copies(copy_logs(offsets, taps))
    assert read_offsets == pytest.approx(offsets)
    assert read_taps == pytest.approx(taps)


def test_copies_missing_one_fail():
    with pytest.raises(MeasureError):
        characterisation.copies(copy_logs([0.0] * 29, [1.2] * 29))


def test_copy_without_its_line_fails():
    logs = copy_logs([0.0] * 30, [1.2] * 30)
    logs[4] = "ngspice output\n"
    with pytest.raises(MeasureError):
        characterisation.copies(logs)
    logs[4] = "copy 0.0 1.2\ncopy 0.0 1.2\n"
    with pytest.raises(MeasureError):
        characterisation.copies(logs)
    logs[4] = "copy nan? 1.2\n"
    with pytest.raises(MeasureError):
        characterisation.copies(logs)


def test_copy_at_the_edge_of_the_span_fails():
    offsets = [0.0] * 30
    offsets[7] = characterisation.SPAN * (1 - 2.0 ** -characterisation.TRIALS)
    with pytest.raises(MeasureError):
        characterisation.copies(copy_logs(offsets, [1.2] * 30))


def test_copy_deck_keeps_the_comparator_bench_order():
    deck = characterisation.copy_deck("header.spice", "cells.spice", trials=2)
    assert deck.splitlines()[1] == ".include header.spice"
    assert 'echo "copy $&offset $&tap"' in deck
    assert "repeat 2" in deck

    # the kit draws in instance order, so the devices must come in the bench's order for the same draws
    bench = (Path(__file__).resolve().parent.parent / "benches" / "comparator.sp").read_text()

    def instances(text):
        return [line.split()[0] for line in text[: text.index(".control")].splitlines() if line[:1] == "x"]

    assert instances(deck) == instances(bench)


def test_parameters_round_trip(tmp_path):
    cold = {"reference_current": 7.2e-6, "dac_gain_0": 3.05}
    hot = {"reference_current": 1.0e-5, "dac_gain_0": 3.04}
    path = tmp_path / "parameters.txt"
    characterisation.write_parameters(path, [(-40.0, cold), (105.0, hot)], "tt")
    sets = characterisation.read_parameters(path)
    assert [temperature for temperature, _ in sets] == [-40.0, 105.0]
    assert sets[0][1] == pytest.approx(cold)
    assert sets[1][1] == pytest.approx(hot)


def test_parameters_need_rising_temperatures(tmp_path):
    with pytest.raises(MeasureError):
        characterisation.write_parameters(tmp_path / "parameters.txt", [(27.0, {}), (-40.0, {})], "tt")


def test_parameters_without_a_temperature_stand_at_27_c(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("# one set\nreference_current 8.5e-6\n")
    assert characterisation.read_parameters(path) == [(27.0, {"reference_current": 8.5e-6})]


def test_temperature_header():
    header = "* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
    assert characterisation.temperature_header(header, -40) == header.replace(".temp 27", ".temp -40")
    with pytest.raises(MeasureError):
        characterisation.temperature_header("* tt\n.param vdd=1.8\n", 105)


def test_whole_codes_of_a_quarter_code_sweep():
    sweep = [index / 4 for index in range(253)]
    table = characterisation.whole_codes({"v-sweep": sweep, "trimmed": [2 * value for value in sweep]})
    assert table["v-sweep"] == list(range(64))
    assert table["trimmed"] == [2 * code for code in range(64)]


def test_probe_gains():
    codes = len(characterisation.HALF_CODES)
    off = {"reference": [10e-6] * codes, "trimmed": [30e-6, 38e-6, 46e-6, 54e-6]}
    down = {"reference": [10e-6] * codes, "trimmed": [29e-6, 37e-6, 45e-6, 53e-6]}
    up = {"reference": [10e-6] * codes, "sink": [-1.1e-6] * codes}
    assert characterisation.probe_gains(off, down, up) == pytest.approx((0.11, 0.1))
    with pytest.raises(MeasureError):
        characterisation.probe_gains(off, down, {"reference": [10e-6] * codes, "sink": [1.1e-6] * codes})


def test_probe_resistance_at_the_crossing():
    plain = replica_table(12e3)
    probed = dict(plain, replica=[value - 12e3 * 1e-6 for value in plain["replica"]])
    assert characterisation.probe_resistance(plain, probed, 1e-6) == pytest.approx(12e3)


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


def test_swept_parts(tmp_path):
    path = tmp_path / "track_sweep.csv"
    path.write_text(",".join(SWEEP_HEADER) + "\n0,31.0,25,25,40,21.5\n1,-12.5,29,30,44,30.5\n")
    parts = read_parts(path, SWEEP_HEADER, 2)
    assert parts[1]["final_code"] == 30 and parts[1]["start_c"] == -12.5
    assert sweep_yield(parts, 30.0) == (50.0, 30.5)


def test_cycling_parts(tmp_path):
    path = tmp_path / "track_cycle.csv"
    path.write_text(",".join(CYCLE_HEADER) + "\n0,20.0,26,0\n1,80.0,20,1\n2,100.0,17,6\n3,-5.0,28,2\n")
    assert cycle_share(read_parts(path, CYCLE_HEADER, 4)) == (50.0, 6)


@pytest.mark.parametrize("text", [
    "calibration,temperature_c,code\n0,20.0,26\n",
    ",".join(CYCLE_HEADER) + "\n0,20.0,26\n",
    ",".join(CYCLE_HEADER) + "\n0,20.0,26,one\n",
    ",".join(CYCLE_HEADER) + "\n1,20.0,26,0\n",
])
def test_garbled_parts_fail(tmp_path, text):
    path = tmp_path / "track_cycle.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_parts(path, CYCLE_HEADER, 1)


def test_replica_supply_slope():
    plain = replica_table(12e3)
    low = dict(plain, supply=[1.75] * len(plain["supply"]),
               replica=[1.75 - (1.8 - value) - 0.002 for value in plain["replica"]])
    high = dict(plain, supply=[1.85] * len(plain["supply"]),
                replica=[1.85 - (1.8 - value) + 0.002 for value in plain["replica"]])
    supply, slope = characterisation.replica_supply_slope(plain, low, high)
    assert supply == pytest.approx(1.8)
    assert slope == pytest.approx(-0.04)


def test_dac_supply_sensitivity():
    table = {"supply": [1.75, 1.8, 1.85], "reference": [8.5e-6] * 3,
             "trimmed": [8.5e-6 * 6 * (1 + 0.01 * step) for step in (-0.05, 0.0, 0.05)]}
    assert characterisation.dac_supply_sensitivity(table) == pytest.approx(0.01)
    with pytest.raises(MeasureError):
        characterisation.dac_supply_sensitivity({name: values[:2] for name, values in table.items()})
