import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.comparator import decision_time, decisions, flips
from measure.waveform import MeasureError, read_table

# the deck strobes every 150 ns from 0.1 us and reads each decision 45 ns later: 40 strobes of bisection,
# then 4 of decision time
SEARCH_END = 6.025e-6
SEARCH_STROBES = 40
TIMING_STROBES = 4

table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "comparator.txt")
supply = float(os.environ["SIGNOFF_VDD"])
records = decisions(table["time"], table["v(strobe)"], table["v(cmp)"], table["difference"], supply,
                    read_after=45e-9)
search = [record for record in records if record["time"] < SEARCH_END]
timing = [record for record in records if record["time"] >= SEARCH_END]
if len(search) != SEARCH_STROBES or len(timing) != TIMING_STROBES:
    raise MeasureError(f"{len(search)} search and {len(timing)} timing strobes, "
                       f"expected {SEARCH_STROBES} and {TIMING_STROBES}")

rising, falling = flips(search, resolution=0.1e-3, span=45e-3)
offset = (rising + falling) / 2
print(f"offset_mv = {offset * 1e3:.3f}")
print(f"hysteresis_mv = {(rising - falling) * 1e3:.3f}")
print(f"decision_ns = {decision_time(timing, offset, overdrive=5e-3, tolerance=0.1e-3) * 1e9:.3f}")
