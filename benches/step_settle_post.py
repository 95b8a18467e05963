import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.outputs import step_error_lsb
from measure.waveform import MeasureError, read_table

# the code schedule of step_settle.sp, one code every 300 ns
CODES = [26, 27, 26, 34, 26, 24, 32, 31, 32, 24]
HOLD = 300e-9
SETTLE = 100e-9
SETUP_STEPS = {5}

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
table = read_table(folder / "step_settle.txt")
time = table["time"]
replica = table["replica"]

worst = {1: None, 8: None}
for index in range(1, len(CODES)):
    if index in SETUP_STEPS:
        continue
    code_step = CODES[index] - CODES[index - 1]
    size = abs(code_step)
    if size not in worst:
        raise MeasureError(f"step of {code_step} codes in the schedule")
    error = step_error_lsb(time, replica, index * HOLD, code_step, SETTLE, HOLD - 1e-9)
    print(f"step_{CODES[index - 1]}_{CODES[index]}_lsb = {error:.4f}")
    worst[size] = error if worst[size] is None else max(worst[size], error)

print(f"step1_lsb = {worst[1]:.4f}")
print(f"step8_lsb = {worst[8]:.4f}")
