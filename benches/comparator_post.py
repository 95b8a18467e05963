import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import decisions, ramp_offset, slowest_delay
from measure.waveform import read_table

table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "comparator.txt")
supply = float(os.environ["SIGNOFF_VDD"])
records = decisions(table["time"], table["v(strobe)"], table["v(cmp)"], table["difference"], supply)
offset = ramp_offset(records, start=0.3e-6, turn=5.1e-6, stop=9.9e-6)
print(f"offset_mv = {offset * 1e3:.3f}")
print(f"decision_ns = {slowest_delay(records, start=9.9e-6) * 1e9:.3f}")
