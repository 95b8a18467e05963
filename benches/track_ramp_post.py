import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.tracking import ramp_figures
from measure.waveform import read_table

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
figures = ramp_figures(read_table(folder / "track_ramp.txt"))
for name in ("held_code", "tracked_code", "foreground_code", "steps", "largest_step", "decisions"):
    print(f"{name} = {figures[name]}")
print(f"code_lsb = {figures['code_lsb']}")
print(f"error_mv = {figures['error_mv']:.2f}")
