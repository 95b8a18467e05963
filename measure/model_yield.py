import csv
import math
from pathlib import Path

from .waveform import MeasureError

WINDOW_MV = 45.0


def read_records(path, header):
    """Rows of a table that the model writes, as dicts keyed by its header, with whole numbers in the fields named
    calibration or ending in code or moves and finite reals in the rest."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != header:
        raise MeasureError(f"{path}: the header is not {','.join(header)}")
    records = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        record = {}
        for name, field in zip(header, row):
            try:
                whole = name == "calibration" or name.endswith(("code", "moves"))
                record[name] = int(field) if whole else float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {name} {field!r} is not a number") from None
            if not math.isfinite(record[name]):
                raise MeasureError(f"{path}:{number}: {name} not finite")
        if not 0 <= record.get("code", 0) <= 63:
            raise MeasureError(f"{path}:{number}: code {record['code']} outside 0 to 63")
        records.append(record)
    return records


def read_calibrations(path):
    """Rows (calibration, code, error_mv) of a calibrations.csv whose header is calibration,code,error_mv."""
    records = read_records(path, ["calibration", "code", "error_mv"])
    calibrations = [record["calibration"] for record in records]
    if len(set(calibrations)) != len(calibrations):
        raise MeasureError(f"{path}: a calibration is repeated")
    return [(record["calibration"], record["code"], record["error_mv"]) for record in records]


def calibration_yield(records, expected, window_mv=WINDOW_MV):
    """Share in percent of calibrations whose error lies within the window, and the largest error in mV."""
    if len(records) != expected:
        raise MeasureError(f"{len(records)} calibrations, expected {expected}")
    if [index for index, _, _ in records] != list(range(expected)):
        raise MeasureError("the calibrations are not numbered 0 onwards")
    errors = [abs(error) for _, _, error in records]
    passed = sum(error <= window_mv for error in errors)
    return 100.0 * passed / expected, max(errors)


SWEEP_HEADER = ["calibration", "start_c", "ready_code", "final_code", "moves", "worst_mv"]
CYCLE_HEADER = ["calibration", "temperature_c", "code", "moves"]


def read_parts(path, header, expected):
    """Rows of a part table written by the model's sweep or cycle mode, numbered 0 onwards."""
    records = read_records(path, header)
    if [record["calibration"] for record in records] != list(range(expected)):
        raise MeasureError(f"{path}: {len(records)} parts, expected {expected} numbered 0 onwards")
    return records


def sweep_yield(records, window_mv):
    """Share in percent of swept parts whose largest error stays within the window, and that largest error."""
    worst = max(record["worst_mv"] for record in records)
    passed = sum(record["worst_mv"] <= window_mv for record in records)
    return 100.0 * passed / len(records), worst


def cycle_share(records, allowed_moves=1):
    """Share in percent of parts whose code moved more than allowed_moves, and the most moves of any part."""
    cycling = sum(record["moves"] > allowed_moves for record in records)
    return 100.0 * cycling / len(records), max(record["moves"] for record in records)
