import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.track_step import carry_overlaps, read_probe_table

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
outputs = read_probe_table(folder / "track_overlap.txt")

smallest = None
for carry in (15, 31, 47):
    overlaps = carry_overlaps(outputs, carry)
    print(f"overlap_{carry}_{carry + 1}_lsb = {overlaps[1]:.4f}")
    smallest = min(overlaps) if smallest is None else min([smallest] + overlaps)

print(f"overlap_lsb = {smallest:.4f}")
