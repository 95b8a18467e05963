import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import dac_copies
from measure.waveform import MeasureError

UNIT = 0.111


def sweep(unit_errors, reference=8.5e-6):
    """A copy's table in quarter steps, with bit k carrying 2^k units plus its error, in units of the reference."""
    base, half, up, down = 27 * UNIT, UNIT / 2, UNIT, UNIT
    gains = [base + half]
    for bit in range(6):
        gains.append(gains[-1] + (1 << bit) * UNIT + unit_errors[bit])
    gains.append(gains[6] - half)
    gains.append(gains[7] - down)
    gains.append(gains[7])
    steps = [index / 4 for index in range(4 * dac_copies.STEPS + 1)]
    trimmed, sink = [], []
    for step in steps:
        lower = int(step)
        share = step - lower
        upper = min(lower + 1, dac_copies.STEPS)
        trimmed.append(reference * (gains[lower] + share * (gains[upper] - gains[lower])))
        sink.append(-reference * up if step >= dac_copies.STEPS else 0.0)
    return {"v-sweep": steps, "trimmed": trimmed, "sink": sink}


def test_terms_by_superposition():
    gains, sink = dac_copies.copy_gains(sweep([0.0] * 6), 8.5e-6)
    terms = dict(zip(dac_copies.TERMS, dac_copies.terms(gains, sink)))
    assert terms["base"] == pytest.approx(27 * UNIT)
    assert terms["half"] == pytest.approx(UNIT / 2)
    assert terms["bit5"] == pytest.approx(32 * UNIT)
    assert terms["up"] == pytest.approx(UNIT)
    assert terms["down"] == pytest.approx(UNIT)


def test_carry_error_of_two_copies():
    copies = []
    for sign in (1, -1):
        gains, sink = dac_copies.copy_gains(sweep([0, 0, 0, 0, 0, sign * 0.1 * UNIT]), 8.5e-6)
        copies.append(dac_copies.terms(gains, sink))
    table, means = dac_copies.errors(copies)
    assert table[0][dac_copies.TERMS.index("bit5")] == pytest.approx(0.1 * UNIT)
    assert dac_copies.carry_sigma_lsb(table, means) == pytest.approx(0.1 * 2 ** 0.5)


def test_copies_that_are_all_alike_fail():
    gains, sink = dac_copies.copy_gains(sweep([0.0] * 6), 8.5e-6)
    with pytest.raises(MeasureError):
        dac_copies.errors([dac_copies.terms(gains, sink)] * 30)


def test_a_sweep_missing_a_step_fails():
    table = sweep([0.0] * 6)
    short = {name: values[:-1] for name, values in table.items()}
    with pytest.raises(MeasureError):
        dac_copies.copy_gains(short, 8.5e-6)


def test_copies_file(tmp_path):
    path = tmp_path / "dac_copies.txt"
    dac_copies.write_copies(path, [[0.001 * index for index in range(10)]])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# copy base bit0")
    assert lines[1].split()[0] == "0" and len(lines[1].split()) == 11
    with pytest.raises(MeasureError):
        dac_copies.write_copies(path, [[float("nan")] * 10])
