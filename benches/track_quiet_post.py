import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.tracking import TAIL_BANDWIDTH, quiet_figures
from measure.waveform import read_table

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
figures = quiet_figures(read_table(folder / "track_quiet.txt"), TAIL_BANDWIDTH)
print(f"decisions = {figures['decisions']}")
print(f"moves = {figures['moves']}")
print(f"pct = {figures['pct']:.4f}")
