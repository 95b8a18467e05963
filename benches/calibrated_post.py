import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.outputs import ripple_pct, spread_pct, tail_margin_mv
from measure.waveform import read_table

folder = Path(os.environ.get("SIGNOFF_DIR", "."))


def row(name):
    table = read_table(folder / name)
    return [values[-1] for values in list(table.values())[1:]]


currents = row("calibrated_currents.txt")
tails = row("calibrated_tails.txt")
print(f"spread_pct = {spread_pct(currents):.4f}")
print(f"ripple_pct = {ripple_pct(row('calibrated_ripple.txt'), currents):.4f}")
print(f"tail_margin_mv = {tail_margin_mv(list(zip(tails[0::2], tails[1::2]))):.2f}")
