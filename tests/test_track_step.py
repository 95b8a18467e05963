import math

import pytest

from measure.track_step import carry_overlaps, low_pass, read_probe_table, step_excursions
from measure.waveform import MeasureError


def test_low_pass_step_response():
    bandwidth = 1e8
    tau = 1 / (2 * math.pi * bandwidth)
    time = [index * 1e-10 for index in range(201)]
    values = [0.0] + [1.0] * 200
    filtered = low_pass(time, values, bandwidth)
    # the input ramps over the first 0.1 ns, so the response lags a true step by half of that
    expected = 1 - math.exp(-(time[100] - 0.5e-10) / tau)
    assert filtered[100] == pytest.approx(expected, rel=1e-3)


def test_low_pass_ignores_spacing_of_points():
    bandwidth = 5e7
    sparse = [0, 1e-9, 2e-9, 10e-9]
    dense = [index * 0.25e-9 for index in range(41)]
    ramp = lambda moment: min(moment / 2e-9, 1.0)
    coarse = low_pass(sparse, [ramp(moment) for moment in sparse], bandwidth)
    fine = low_pass(dense, [ramp(moment) for moment in dense], bandwidth)
    assert coarse[-1] == pytest.approx(fine[-1], rel=1e-9)


def test_low_pass_shrinks_a_spike():
    time = [0, 10e-9, 10.1e-9, 10.2e-9, 50e-9]
    values = [0, 0, 1, 0, 0]
    filtered = low_pass(time, values, 1e8)
    assert max(filtered) < 0.1


def test_excursions_of_an_overshoot_and_a_dip():
    time = [0, 9e-9, 10e-9, 11e-9, 12e-9, 20e-9, 40e-9]
    values = [1.0, 1.0, 0.8, 2.3, 2.0, 2.0, 2.0]
    beyond, wrong_way = step_excursions(time, values, 10e-9, 1, 30e-9)
    assert beyond == pytest.approx(0.3)
    assert wrong_way == pytest.approx(0.2)


def test_excursions_of_a_falling_step():
    time = [0, 9e-9, 10e-9, 11e-9, 20e-9, 40e-9]
    values = [2.0, 2.0, 2.1, 0.9, 1.0, 1.0]
    beyond, wrong_way = step_excursions(time, values, 10e-9, -1, 30e-9)
    assert beyond == pytest.approx(0.1)
    assert wrong_way == pytest.approx(0.1)


def test_clean_step_reads_zero():
    time = [0, 9e-9, 10e-9, 20e-9, 40e-9]
    values = [1.0, 1.0, 1.5, 2.0, 2.0]
    assert step_excursions(time, values, 10e-9, 1, 30e-9) == (0, 0)


@pytest.mark.parametrize("values, code_step", [
    ([1.0, 1.0, 0.5, 0.5], 1),
    ([1.0, 1.0, 1.0, 1.0], 1),
    ([1.0, 1.0, 2.0, 2.0], 0),
])
def test_step_that_cannot_be_read_fails(values, code_step):
    with pytest.raises(MeasureError):
        step_excursions([0, 9e-9, 20e-9, 40e-9], values, 10e-9, code_step, 30e-9)


def test_bad_filter_input_fails():
    with pytest.raises(MeasureError):
        low_pass([0, 1e-9], [0, 1], 0)
    with pytest.raises(MeasureError):
        low_pass([0, 0], [0, 1], 1e8)


def probe_table(tmp_path, rows):
    path = tmp_path / "track_overlap.txt"
    path.write_text("code probe vrep_mv\n" + "".join(f"{code} {probe} {value}\n" for code, probe, value in rows))
    return path


def carry_rows(step_at_carry=10.0):
    rows = []
    level = 1400.0
    for code in range(7, 24):
        rows.append((code, "off", level))
        rows.append((code, "up", level - 11.0))
        rows.append((code, "down", level + 11.0))
        level -= step_at_carry if code == 15 else 11.0
    return rows


def test_overlap_of_one_lsb_probes(tmp_path):
    outputs = read_probe_table(probe_table(tmp_path, carry_rows()))
    overlaps = carry_overlaps(outputs, 15)
    lsb = (outputs[7, "off"] - outputs[23, "off"]) / 16
    assert overlaps[1] == pytest.approx((22.0 - 10.0) / lsb)
    assert overlaps[0] == pytest.approx(11.0 / lsb)


def test_wide_carry_step_closes_the_band(tmp_path):
    outputs = read_probe_table(probe_table(tmp_path, carry_rows(step_at_carry=25.0)))
    assert min(carry_overlaps(outputs, 15)) < 0


@pytest.mark.parametrize("rows", [
    [(15, "off", 1300.0)],
    [(15, "off", 1300.0), (15, "sideways", 1290.0)],
    [(15, "off", 1300.0), (15, "off", 1290.0)],
    [(15, "off", "nan")],
])
def test_garbled_probe_table_fails(tmp_path, rows):
    with pytest.raises(MeasureError):
        carry_overlaps(read_probe_table(probe_table(tmp_path, rows)), 15)


def test_probe_against_its_direction_fails(tmp_path):
    rows = [(code, probe, value + 30.0 if probe == "up" and code == 15 else value)
            for code, probe, value in carry_rows()]
    with pytest.raises(MeasureError):
        carry_overlaps(read_probe_table(probe_table(tmp_path, rows)), 15)
