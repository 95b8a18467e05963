import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.outputs import inside_supply, ripple_pct, saturation_margin_mv, slice_cm_mv, spread_pct
from measure.waveform import read_table

folder = Path(os.environ.get("SIGNOFF_DIR", "."))


def row(name):
    table = read_table(folder / name)
    return [values[-1] for values in list(table.values())[1:]]


def pairs(values):
    return list(zip(values[0::2], values[1::2]))


currents = row("calibrated_currents.txt")
slices = row("calibrated_slices.txt")
print(f"spread_pct = {spread_pct(currents):.4f}")
print(f"ripple_pct = {ripple_pct(row('calibrated_ripple.txt'), currents):.4f}")
print(f"tail_margin_mv = {saturation_margin_mv(pairs(row('calibrated_tails.txt'))):.2f}")
bank_nets = row("calibrated_bank_nets.txt")
inside_supply(bank_nets[1:], bank_nets[0])
print(f"bank_margin_mv = {saturation_margin_mv(pairs(row('calibrated_bank.txt'))):.2f}")
print(f"slice_cm_mv = {slice_cm_mv(pairs(slices[1:]), slices[0]):.2f}")
