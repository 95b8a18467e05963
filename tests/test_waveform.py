import pytest

from measure.waveform import MeasureError, crossings, read_table, value_at


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    table = read_table(write(tmp_path, " time v(a) v(b)\n 0 0 1\n 1e-9 0.5 2\n 2e-9 1.0 3\n"))
    assert table["v(a)"] == [0, 0.5, 1.0]
    assert table["v(b)"] == [1, 2, 3]


def test_repeated_time_keeps_later_row(tmp_path):
    table = read_table(write(tmp_path, " time v(a)\n 0 0\n 1e-9 0.2\n 1e-9 0.4\n 2e-9 1\n"))
    assert table["time"] == [0, 1e-9, 2e-9]
    assert table["v(a)"] == [0, 0.4, 1]


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 0\n 1e-9 garbage\n",
    " time v(a)\n 0 0\n 1e-9\n",
    " time v(a)\n 0 0\n 2e-9 1\n 1e-9 2\n",
    " time v(a)\n 0 nan\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


def test_crossings_of_a_triangle():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 2, 1, 0]
    assert crossings(time, values, 1.5, "rise") == [1.5]
    assert crossings(time, values, 1.5, "fall") == [2.5]
    assert crossings(time, values, 3, "rise") == []


def test_value_at_interpolates_and_refuses_outside():
    assert value_at([0, 2], [1, 3], 0.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        value_at([0, 2], [1, 3], 3)
