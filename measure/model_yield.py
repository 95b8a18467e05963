import csv
import math
from pathlib import Path

from .waveform import MeasureError

WINDOW_MV = 45.0


def read_calibrations(path):
    """Rows (calibration, code, error_mv) of a calibrations.csv whose header is calibration,code,error_mv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["calibration", "code", "error_mv"]:
        raise MeasureError(f"{path}: the header is not calibration,code,error_mv")
    records = []
    seen = set()
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected 3")
        try:
            records.append((int(row[0]), int(row[1]), float(row[2])))
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        calibration, code, error = records[-1]
        if not 0 <= code <= 63:
            raise MeasureError(f"{path}:{number}: code {code} outside 0 to 63")
        if not math.isfinite(error):
            raise MeasureError(f"{path}:{number}: error not finite")
        if calibration in seen:
            raise MeasureError(f"{path}:{number}: calibration {calibration} repeated")
        seen.add(calibration)
    return records


def calibration_yield(records, expected, window_mv=WINDOW_MV):
    """Share in percent of calibrations whose error lies within the window, and the largest error in mV."""
    if len(records) != expected:
        raise MeasureError(f"{len(records)} calibrations, expected {expected}")
    if [index for index, _, _ in records] != list(range(expected)):
        raise MeasureError("the calibrations are not numbered 0 onwards")
    errors = [abs(error) for _, _, error in records]
    passed = sum(error <= window_mv for error in errors)
    return 100.0 * passed / expected, max(errors)
