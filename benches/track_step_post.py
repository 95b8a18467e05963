import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.track_step import low_pass, step_excursions
from measure.tracking import TAIL_BANDWIDTH
from measure.waveform import MeasureError, read_table

# the measured steps of track_step.sp: start in s, codes before and after
STEPS = [(300e-9, 15, 16), (700e-9, 16, 15), (1700e-9, 31, 32), (2100e-9, 32, 31), (3100e-9, 47, 48), (3500e-9, 48, 47)]
HOLD = 400e-9

CURRENTS = [f"i(vmeter{index})" for index in range(8)] + ["replica"]

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
table = read_table(folder / "track_step.txt")
time = table["time"]
missing = [name for name in CURRENTS if name not in table]
if missing:
    raise MeasureError(f"track_step.txt lacks {missing}")
filtered = {name: low_pass(time, table[name], TAIL_BANDWIDTH) for name in CURRENTS}

worst_beyond = worst_wrong_way = None
for step_time, code, next_code in STEPS:
    beyond = wrong_way = None
    for name in CURRENTS:
        excursion, against = step_excursions(time, filtered[name], step_time, next_code - code, HOLD)
        beyond = excursion if beyond is None else max(beyond, excursion)
        wrong_way = against if wrong_way is None else max(wrong_way, against)
    print(f"excursion_{code}_{next_code}_lsb = {beyond:.4f}")
    print(f"wrong_way_{code}_{next_code}_lsb = {wrong_way:.4f}")
    worst_beyond = beyond if worst_beyond is None else max(worst_beyond, beyond)
    worst_wrong_way = wrong_way if worst_wrong_way is None else max(worst_wrong_way, wrong_way)

print(f"excursion_lsb = {worst_beyond:.4f}")
print(f"wrong_way_lsb = {worst_wrong_way:.4f}")
