import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure.comparator import decision_time, decisions, flips
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.8
FIRST = 0.1e-6
PERIOD = 150e-9
HIGH = 50e-9
READ = 45e-9
STEP = 1e-12


def threshold(offset, hysteresis, above):
    return offset - hysteresis / 2 if above else offset + hysteresis / 2


def bench_inputs(offset, hysteresis, sweep=50e-3, steps=10, overdrive=5e-3):
    """The inputs that the bench's bisection and timing strobes apply to a comparator whose flip
    lies at offset + hysteresis / 2 from below and offset - hysteresis / 2 from above."""
    inputs = []
    above = False

    def strobe(value):
        nonlocal above
        above = value > threshold(offset, hysteresis, above)
        inputs.append(value)
        return above

    found = 0.0
    for side in (-1, 1):
        lower, upper = -sweep, sweep
        for _ in range(steps):
            strobe(side * sweep)
            trial = (lower + upper) / 2
            if strobe(trial):
                upper = trial
            else:
                lower = trial
        found += (lower + upper) / 4
    sign = -1 if above else 1
    for _ in range(4):
        strobe(found + sign * overdrive)
        sign = -sign
    return inputs


def comparator_table(inputs, offset=0.0, hysteresis=0.0, rise=0.7e-9, fall=1.1e-9):
    """Time, strobe, output and input difference of a strobed comparator, one strobe per input."""
    time, strobe, output, difference = [0.0], [0.0], [0.0], [inputs[0]]
    level = 0.0
    above = False
    for index, value in enumerate(inputs):
        edge = FIRST + index * PERIOD
        above = value > threshold(offset, hysteresis, above)
        decided = SUPPLY if above else 0.0
        delay = rise if above else fall
        previous = difference[-1]
        for moment, strobe_level, output_level, input_level in (
                (edge - 100e-9 - STEP, 0.0, level, previous), (edge - 100e-9, 0.0, level, value),
                (edge - STEP, 0.0, level, value), (edge + STEP, SUPPLY, level, value),
                (edge + delay - STEP, SUPPLY, level, value), (edge + delay + STEP, SUPPLY, decided, value),
                (edge + HIGH, SUPPLY, decided, value), (edge + HIGH + 2 * STEP, 0.0, decided, value)):
            if moment > time[-1]:
                time.append(moment)
                strobe.append(strobe_level)
                output.append(output_level)
                difference.append(input_level)
        level = decided
    return time, strobe, output, difference


def records_of(inputs, **model):
    return decisions(*comparator_table(inputs, **model), SUPPLY, READ)


@pytest.mark.parametrize("offset, hysteresis", [(2.3e-3, 0.6e-3), (-3.7e-3, -0.4e-3), (31e-3, 0.0)])
def test_flips_recover_offset_and_hysteresis(offset, hysteresis):
    inputs = bench_inputs(offset, hysteresis)
    records = records_of(inputs[:40], offset=offset, hysteresis=hysteresis)
    rising, falling = flips(records, resolution=0.1e-3, span=45e-3)
    assert (rising + falling) / 2 == pytest.approx(offset, abs=0.05e-3)
    assert rising - falling == pytest.approx(hysteresis, abs=0.1e-3)


def test_flip_outside_the_sweep_fails():
    inputs = bench_inputs(60e-3, 0.0)
    with pytest.raises(MeasureError, match="no flip"):
        flips(records_of(inputs[:40], offset=60e-3), resolution=0.1e-3, span=45e-3)


def test_short_sweep_fails():
    inputs = bench_inputs(1e-3, 0.0, sweep=40e-3)
    with pytest.raises(MeasureError, match="short of"):
        flips(records_of(inputs[:40], offset=1e-3), resolution=0.1e-3, span=45e-3)


def test_coarse_bracket_fails():
    inputs = bench_inputs(1e-3, 0.0, steps=6)
    with pytest.raises(MeasureError, match="found only"):
        flips(records_of(inputs[:24], offset=1e-3), resolution=0.1e-3, span=45e-3)


def test_decisions_that_disagree_fail():
    records = [{"difference": difference, "above": above, "time": 0, "delay": None}
               for difference, above in ((-50e-3, False), (1e-3, True), (-50e-3, False), (2e-3, False),
                                         (50e-3, True), (0, False))]
    with pytest.raises(MeasureError, match="overlap"):
        flips(records, resolution=0.1e-3, span=45e-3)


def test_decisions_read_level_and_delay():
    records = records_of([5e-3, -5e-3, 5e-3], rise=0.7e-9, fall=1.1e-9)
    assert [record["above"] for record in records] == [True, False, True]
    assert [record["delay"] for record in records] == pytest.approx([0.7e-9, 1.1e-9, 0.7e-9], rel=0.01)
    assert records[1]["difference"] == pytest.approx(-5e-3)


def test_decision_after_the_read_is_not_seen():
    records = records_of([5e-3, -5e-3], rise=60e-9, fall=1e-9)
    assert not records[0]["above"]
    assert records[0]["delay"] is None


def test_output_that_returns_has_no_delay():
    time = [0, 10e-9, 10.1e-9, 12e-9, 12.1e-9, 60e-9]
    strobe = [0, 0, SUPPLY, SUPPLY, SUPPLY, SUPPLY]
    output = [SUPPLY, SUPPLY, SUPPLY, 0, SUPPLY, SUPPLY]
    records = decisions(time, strobe, output, [0] * 6, SUPPLY, READ)
    assert records[0]["above"] and records[0]["delay"] is None


@pytest.mark.parametrize("rise, fall", [(0.7e-9, 1.3e-9), (1.3e-9, 0.7e-9)])
def test_decision_time_takes_the_slower_edge(rise, fall):
    offset = 1.5e-3
    inputs = [offset + 5e-3, offset - 5e-3, offset + 5e-3, offset - 5e-3]
    records = records_of(inputs, offset=offset, rise=rise, fall=fall)
    assert decision_time(records, offset, 5e-3, 0.1e-3) == pytest.approx(1.3e-9, rel=0.01)


def test_decision_at_the_wrong_overdrive_fails():
    records = records_of([3e-3, -3e-3])
    with pytest.raises(MeasureError, match="not 5 mV"):
        decision_time(records, 0.0, 5e-3, 0.1e-3)


def test_decision_the_wrong_way_fails():
    records = records_of([5e-3, -5e-3], offset=10e-3)
    with pytest.raises(MeasureError):
        decision_time(records, 0.0, 5e-3, 0.1e-3)


def test_decision_that_leaves_the_output_fails():
    records = records_of([5e-3, 5e-3, -5e-3])
    with pytest.raises(MeasureError, match="unchanged"):
        decision_time(records, 0.0, 5e-3, 0.1e-3)


def test_decision_time_needs_both_edges():
    records = records_of([5e-3])
    with pytest.raises(MeasureError, match="both"):
        decision_time(records, 0.0, 5e-3, 0.1e-3)


def test_missing_strobe_fails():
    with pytest.raises(MeasureError):
        decisions([0, 1e-9, 2e-9], [0, 0, 0], [0, 0, 0], [0, 0, 0], SUPPLY, READ)


def test_strobes_closer_than_the_read_fail():
    time = [0, 1e-9, 1.1e-9, 20e-9, 21e-9, 21.1e-9, 100e-9]
    strobe = [0, 0, SUPPLY, SUPPLY, 0, SUPPLY, SUPPLY]
    with pytest.raises(MeasureError, match="followed"):
        decisions(time, strobe, [0] * 7, [0] * 7, SUPPLY, READ)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "comparator_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def write_table(path, columns):
    rows = [" time v(strobe) v(cmp) difference"]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_post_prints_the_known_figures(tmp_path):
    offset, hysteresis = -2.2e-3, 0.5e-3
    columns = comparator_table(bench_inputs(offset, hysteresis), offset=offset, hysteresis=hysteresis,
                               rise=0.9e-9, fall=1.6e-9)
    write_table(tmp_path / "comparator.txt", columns)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in re.findall(r"(\w+) = (\S+)", result.stdout)}
    assert figures["offset_mv"] == pytest.approx(-2.2, abs=0.05)
    assert figures["hysteresis_mv"] == pytest.approx(0.5, abs=0.1)
    assert figures["decision_ns"] == pytest.approx(1.6, abs=0.02)


def test_post_fails_on_a_flip_outside_the_sweep(tmp_path):
    write_table(tmp_path / "comparator.txt", comparator_table(bench_inputs(70e-3, 0.0), offset=70e-3))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_post_fails_on_a_missing_table(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_post_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "comparator.txt").write_text(" time v(strobe) v(cmp) difference\n 0 0 0 0\n 1e-9 0 garbage 0\n")
    assert run_post(tmp_path).returncode != 0
