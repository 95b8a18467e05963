import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.outputs import spread_pct
from measure.waveform import read_table

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
table = read_table(folder / "core_currents.txt")
currents = [values[-1] for values in list(table.values())[1:]]
print(f"spread_pct = {spread_pct(currents):.4f}")
print(f"iout_mean_ua = {sum(abs(current) for current in currents) / len(currents) * 1e6:.3f}")
